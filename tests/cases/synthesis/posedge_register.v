// A 4-bit register on the rising clock edge, the kind of RTL that must map onto rhc_dff_1.
module posedge_register (
    input clk,
    input [3:0] d,
    output reg [3:0] q
);
    always @(posedge clk)
        q <= d;
endmodule
