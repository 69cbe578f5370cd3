* rhc_buf_4: buffer, drive 4 (one-finger input stage, four-finger output stage)
.subckt rhc_buf_4 A X VGND VNB VPB VPWR
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5 m=4
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 m=4
.ends rhc_buf_4
