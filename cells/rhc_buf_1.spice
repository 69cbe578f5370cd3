* rhc_buf_1: buffer, drive 1
.subckt rhc_buf_1 A X VGND VNB VPB VPWR
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends rhc_buf_1
