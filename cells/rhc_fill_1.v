// rhc_fill_1: filler, no logic
`timescale 1ns / 1ps
`celldefine
module rhc_fill_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
