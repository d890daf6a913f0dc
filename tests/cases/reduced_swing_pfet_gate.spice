* Breaking case: the nfet-pulled node R drives an inverter, so also a pfet gate
.subckt PFET_GATE A S SN Y VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYN Y R VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends PFET_GATE
