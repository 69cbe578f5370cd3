// rhc_buf_1: test model for tests/test_verilog.py, in the form of the models in cells/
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
    // end of written specify
endmodule
`endcelldefine
