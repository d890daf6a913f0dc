* Breaking case: R is pulled up from a transmission-gate node rather than a restored net or an input
.subckt UNRESTORED_SOURCE C S SN T TN Y VGND VNB VPB VPWR
XMN C T M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP C TN M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPASS M S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYN Y R VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends UNRESTORED_SOURCE
