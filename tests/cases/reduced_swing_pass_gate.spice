* Breaking case: the nfet-pulled node R controls a pass nfet
.subckt PASS_GATE A B C S SN Y VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XBPASS B R M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XCN C SN M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XCP C S M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XYN Y M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends PASS_GATE
