// rhc_dff_1: flip-flop, Q takes D at every CLK rise
`timescale 1ns / 1ps
`celldefine
module rhc_dff_1 (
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
    always @(posedge CLK)
        Q <= D;
    // specify: written by ratehalfclock/verilog.py from the Liberty file
    specify
        (posedge CLK => (Q +: D)) = (0.781833, 1.19943);
        $setup(D, posedge CLK, 0.0980861);
        $hold(posedge CLK, D, 0.0211715);
    endspecify
    // end of written specify
endmodule
`endcelldefine
