// rhc_detff_1: dual-edge flip-flop, Q takes D at every CLK edge
`timescale 1ns / 1ps
`celldefine
module rhc_detff_1 (
    input D,
    input CLK,
    output reg Q
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    always @(posedge CLK or negedge CLK)
        Q <= D;
    // specify: written by ratehalfclock/verilog.py from the Liberty file
    specify
        (posedge CLK => (Q +: D)) = (0.831096, 0.722311);
        (negedge CLK => (Q +: D)) = (0.792859, 0.811416);
        $setup(D, posedge CLK, 0.0666549);
        $setup(D, negedge CLK, 0.100897);
        $hold(posedge CLK, D, 0.102946);
        $hold(negedge CLK, D, 0.257188);
    endspecify
    // end of written specify
endmodule
`endcelldefine
