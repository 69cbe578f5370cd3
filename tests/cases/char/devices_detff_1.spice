* rhc_detff_1: the right ports around a device line that ngspice cannot read, for the characteriser's tests
.subckt rhc_detff_1 D CLK Q VGND VNB VPB VPWR
X0 VGND CLK clkn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=
X1 Q clkn VGND VNB nosuchdevice w=0.62 l=0.5
.ends rhc_detff_1
