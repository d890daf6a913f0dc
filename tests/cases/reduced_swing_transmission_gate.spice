* Breaking case: R feeds a transmission gate, whose pfet does not restore it
.subckt TRANSMISSION_GATE A S SN T TN Y VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XTN R T M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XTP R TN M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XYN Y M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends TRANSMISSION_GATE
