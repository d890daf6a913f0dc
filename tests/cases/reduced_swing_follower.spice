* Breaking case: R controls an nfet that pulls up from VPWR, a second threshold drop
.subckt FOLLOWER A S SN Y VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYUP VPWR R Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYN Y SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends FOLLOWER
