// rhc_detcg_1: dual-edge clock gate, GCLK toggles at every CLK edge while EN is 1 and holds while EN is 0
`timescale 1ns / 1ps
`celldefine
module rhc_detcg_1 (
    input EN,
    input CLK,
    output GCLK
`ifdef USE_POWER_PINS
    , inout VGND
    , inout VNB
    , inout VPB
    , inout VPWR
`endif
);
    reg IQ;

    // no reset, and the power-up level is not defined: simulation starts IQ (GCLK) at 0, as
    // sign-off's start and every bench's .ic do, so the first CLK rise with EN at 1 makes it rise
    initial IQ = 1'b0;

    always @(posedge CLK or negedge CLK)
        if (EN)
            IQ <= !IQ;

    assign GCLK = IQ;
    // specify: written by ratehalfclock/verilog.py from the Liberty file
    specify
        (posedge CLK => (GCLK : EN)) = (0.854705, 0.7648);
        (negedge CLK => (GCLK : EN)) = (0.803631, 0.854936);
        $setup(EN, posedge CLK, 0.856735);
        $setup(EN, negedge CLK, 0.875758);
        $hold(posedge CLK, EN, -0.153575);
        $hold(negedge CLK, EN, 0.0422009);
    endspecify
    // end of written specify
endmodule
`endcelldefine
