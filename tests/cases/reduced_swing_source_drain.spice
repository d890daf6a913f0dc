* Breaking case: the nfet-pulled node R is passed on through another nfet
.subckt SOURCE_DRAIN A S SN T Y VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPASS R T M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMHOLD M SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYN Y M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends SOURCE_DRAIN
