// Hand-made stage that tests/test_proof_sta.py puts into block/6_final.v ahead of a0, whose D it
// then drives: u0, an ungated DETFF on its own clock buffer below clk_tree, and its link buffer.
  wire u0_clock;
  wire u0_Q;
  wire u0_link_X;
  rhc_buf_1 u0_clock_driver (.A(clk_tree), .X(u0_clock));
  rhc_detff_1 u0 (.D(DOMAIN_IN), .CLK(u0_clock), .Q(u0_Q));
  rhc_buf_1 u0_link (.A(u0_Q), .X(u0_link_X));
