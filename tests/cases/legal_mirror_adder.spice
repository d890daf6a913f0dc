* Legal static CMOS: a mirror full adder with output inverters
.subckt MIRROR_ADDER A B CIN SUM COUT VGND VNB VPB VPWR
* carry, complemented
XP1 C1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 C1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 COUTB CIN C1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 C2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 COUTB B C2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 C3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 C3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 COUTB CIN C3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 C4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 COUTB B C4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* sum, complemented
XP6 S1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 S1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP8 S1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP9 SUMB COUTB S1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP10 S2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP11 S3 B S2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP12 SUMB CIN S3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN6 S4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 S4 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 S4 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 SUMB COUTB S4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 S5 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN11 S6 B S5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN12 SUMB CIN S6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverters
XP13 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN13 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP14 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN14 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends MIRROR_ADDER
