// rhc_inv_4: inverter, drive 4
`timescale 1ns / 1ps
`celldefine
module rhc_inv_4 (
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
        (A => Y) = (0.175425, 0.111042);
    endspecify
    // end of written specify
endmodule
`endcelldefine
