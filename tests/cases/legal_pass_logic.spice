* Legal full-swing pass logic: a 6T XOR and a transmission-gate mux
.subckt PASS_LOGIC A B S C D Y Z VGND VNB VPB VPWR
* invert B
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* Y is A xor B
XTN A BN Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XTP A B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIP B A Y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIN Y A BN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* Z selects C or D by Y, through transmission gates held low by S
XYP YN Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XYN YN Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XCN C YN M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XCP C Y M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XDN D Y M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDP D YN M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XHOLD M S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XZP Z M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XZN Z M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends PASS_LOGIC
