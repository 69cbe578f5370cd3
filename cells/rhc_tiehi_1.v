// rhc_tiehi_1: constant 1
`timescale 1ns / 1ps
`celldefine
module rhc_tiehi_1 (
    output HI
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    assign HI = 1'b1;
endmodule
`endcelldefine
