// rhc_inv_1: inverter, drive 1
`timescale 1ns / 1ps
`celldefine
module rhc_inv_1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    assign Y = ~A;
    // specify: written by ratehalfclock/verilog.py from the Liberty file
    specify
        (A => Y) = (0.299371, 0.219982);
    endspecify
    // end of written specify
endmodule
`endcelldefine
