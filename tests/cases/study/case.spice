* rhc_case_1: a made-up clock inverter with wiring, for the capacitance figures
.subckt rhc_case_1 D CLK Q VGND VNB VPB VPWR
X0 clkn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.5
X1 clkn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=2.0
+ as=0.2 ps=2.0 w=1 l=0.5
X2 Q clkn D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2
Cw0 CLK VGND 1e-15
Cw1 clkn CLK 0.5f
.ends rhc_case_1
