// rhc_buf_4: buffer, drive 4
`timescale 1ns / 1ps
`celldefine
module rhc_buf_4 (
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
        (A => X) = (0.313994, 0.370334);
    endspecify
    // end of written specify
endmodule
`endcelldefine
