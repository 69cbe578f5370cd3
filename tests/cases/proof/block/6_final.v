// Hand-made stand-in for the routed proof block: two gates, a pair in domain A and one from A into B.
module rhc_block (CLK, EN_A, EN_B, DOMAIN_IN, DOMAIN_OUT);
  input CLK;
  input EN_A;
  input EN_B;
  input DOMAIN_IN;
  output DOMAIN_OUT;

  wire clk_tree;
  wire gate_a_enable;
  wire gclk_a;
  wire gclk_a_tree;
  wire gclk_b;
  wire gclk_b_tree;
  wire a0_Q;
  wire a0_link_X;
  wire a1_Q;
  wire a1_link_Y;

  rhc_buf_1 clock_driver (.A(CLK), .X(clk_tree));
  rhc_dff_1 enable_a (.D(EN_A), .CLK(clk_tree), .Q(gate_a_enable));
  rhc_detcg_1 gate_a (.EN(gate_a_enable), .CLK(clk_tree), .GCLK(gclk_a));
  rhc_detcg_1 gate_b (.EN(EN_B), .CLK(clk_tree), .GCLK(gclk_b));
  rhc_buf_4 gclk_a_driver (.A(gclk_a), .X(gclk_a_tree));
  rhc_buf_4 gclk_b_driver (.A(gclk_b), .X(gclk_b_tree));
  rhc_detff_1 a0 (.D(DOMAIN_IN), .CLK(gclk_a_tree), .Q(a0_Q));
  rhc_buf_1 a0_link (.A(a0_Q), .X(a0_link_X));
  rhc_detff_1 a1 (.D(a0_link_X), .CLK(gclk_a_tree), .Q(a1_Q));
  rhc_inv_1 a1_link (.A(a1_Q), .Y(a1_link_Y));
  rhc_detff_1 b0 (.D(a1_link_Y), .CLK(gclk_b_tree), .Q(DOMAIN_OUT));
endmodule
