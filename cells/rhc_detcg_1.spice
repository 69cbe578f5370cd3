* rhc_detcg_1: dual-edge clock gate, GCLK toggles at every CLK edge while EN is 1 and holds while EN is 0
.subckt rhc_detcg_1 EN CLK GCLK VGND VNB VPB VPWR
* local clock: clkn = !CLK, clkp = CLK
XMN1 clkn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN2 clkp clkn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* next state: next = EN ^ GCLK, a transmission-gate mux of GCLK and gclkn = !GCLK on EN.
* next reaches a latch through two transmission gates in series, so the keepers are twice
* as long as in rhc_detff_1.
XMN3 enn EN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP3 enn EN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN4 gclkn GCLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP4 gclkn GCLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN5 GCLK enn next VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP5 GCLK EN next VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN6 gclkn EN next VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP6 gclkn enn next VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* latch open while CLK is high: store_hi, out_hi = !store_hi, weak keeper
XMN7 next clkp store_hi VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP7 next clkn store_hi VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN8 out_hi store_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP8 out_hi store_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN9 store_hi out_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
XMP9 store_hi out_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.0
* latch open while CLK is low: store_lo, out_lo = !store_lo, weak keeper
XMN10 next clkn store_lo VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP10 next clkp store_lo VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN11 out_lo store_lo VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP11 out_lo store_lo VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN12 store_lo out_lo VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
XMP12 store_lo out_lo VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.0
* mux passes the closed latch: out_lo while CLK is high, out_hi while CLK is low
XMN13 out_lo clkp mux VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP13 out_lo clkn mux VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN14 out_hi clkn mux VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP14 out_hi clkp mux VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
* output inverter, three fingers to drive a domain's clock pins
XMN15 GCLK mux VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=3
XMP15 GCLK mux VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=3
.ends rhc_detcg_1
