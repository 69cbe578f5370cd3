* rhc_detff_1: parallel-latch dual-edge flip-flop, Q takes D at every CLK edge
.subckt rhc_detff_1 D CLK Q VGND VNB VPB VPWR
* local clock: clkn = !CLK, clkp = CLK
XMN1 clkn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN2 clkp clkn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* latch open while CLK is high: store_hi, out_hi = !store_hi, weak keeper
XMN3 D clkp store_hi VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP3 D clkn store_hi VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN4 out_hi store_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP4 out_hi store_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN5 store_hi out_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMP5 store_hi out_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
* latch open while CLK is low: store_lo, out_lo = !store_lo, weak keeper
XMN6 D clkn store_lo VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP6 D clkp store_lo VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN7 out_lo store_lo VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP7 out_lo store_lo VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN8 store_lo out_lo VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMP8 store_lo out_lo VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
* mux passes the closed latch: out_lo while CLK is high, out_hi while CLK is low
XMN9 out_lo clkp mux VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP9 out_lo clkn mux VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN10 out_hi clkn mux VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP10 out_hi clkp mux VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* output inverter
XMN11 Q mux VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP11 Q mux VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends rhc_detff_1
