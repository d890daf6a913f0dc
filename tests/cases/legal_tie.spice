* Legal constant outputs: each node is driven one way only and never switches
.subckt LEGAL_TIE HI LO VGND VNB VPB VPWR
XHI HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLO LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends LEGAL_TIE
