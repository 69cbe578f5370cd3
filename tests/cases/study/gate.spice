* A made-up clock gate and flip-flop clock pin, capacitors only, for the gate study's C V^2 figures
.subckt rhc_detcg_1 EN CLK GCLK VGND VNB VPB VPWR
Cw0 clkn VGND 25f
Cw1 GCLK VGND 10f
Cw2 CLK VGND 5f
Cw3 EN VGND 1f
.ends rhc_detcg_1

.subckt rhc_detff_1 D CLK Q VGND VNB VPB VPWR
Cw0 CLK VGND 2.5f
.ends rhc_detff_1
