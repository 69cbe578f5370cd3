* rhc_dff_1: master-slave flip-flop, Q takes D at every CLK rise
.subckt rhc_dff_1 D CLK Q VGND VNB VPB VPWR
* local clock: clkn = !CLK, clkp = CLK
XMN1 clkn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN2 clkp clkn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* master latch, open while CLK is low: store_m, out_m = !store_m, weak keeper
XMN3 D clkn store_m VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP3 D clkp store_m VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN4 out_m store_m VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP4 out_m store_m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN5 store_m out_m VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMP5 store_m out_m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
* slave latch, open while CLK is high: store_s = out_m, out_s = !store_s, weak keeper
XMN6 out_m clkp store_s VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP6 out_m clkn store_s VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN7 out_s store_s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP7 out_s store_s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN8 store_s out_s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMP8 store_s out_s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
* output inverter
XMN9 Q store_s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP9 Q store_s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends rhc_dff_1
