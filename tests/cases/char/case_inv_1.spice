* case_inv_1: a plain inverter for the characteriser's tests, not a library cell
.subckt case_inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.17225 pd=1.83 as=0.17225 ps=1.83 w=0.65 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1.0 l=0.5
.ends case_inv_1
