* A plain latch used as a clock gate: GCLK = CLK while EN is 1, held while EN is 0, and no wait.
* Its storage node is store_hi, so the glitch bench's power-up line reaches it.
.subckt rhc_detcg_1 EN CLK GCLK VGND VNB VPB VPWR
XMN1 enn EN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 enn EN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN2 CLK EN store_hi VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP2 CLK enn store_hi VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN3 out_hi store_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP3 out_hi store_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMN4 store_hi out_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
XMP4 store_hi out_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.0
XMN5 GCLK out_hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=3
XMP5 GCLK out_hi VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=3
.ends rhc_detcg_1
