// rhc_buf_1: buffer, drive 1
`timescale 1ns / 1ps
`celldefine
module rhc_buf_1 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    assign X = A;
    // specify: written by ratehalfclock/verilog.py from the Liberty file
    specify
        (A => X) = (0.312293, 0.323762);
    endspecify
    // end of written specify
endmodule
`endcelldefine
