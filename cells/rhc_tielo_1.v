// rhc_tielo_1: constant 0
`timescale 1ns / 1ps
`celldefine
module rhc_tielo_1 (
    output LO
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    assign LO = 1'b0;
endmodule
`endcelldefine
