* Breaking case: a reduced-swing node has only a number for a name
.subckt BARE_NAME A S SN Y VGND VNB VPB VPWR
XRPASS A S 7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD 7 SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYN Y 7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends BARE_NAME
