* Breaking case: the node under R's nfet also serves a second output, so it is no stack
.subckt SHARED_STACK A S SN Y1 Y2 VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XA Y1 R MID VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB MID S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XC Y2 SN MID VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XY1P Y1 S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY2P Y2 S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends SHARED_STACK
