* rs, pulled up only through XN2, reaches the restored output Y through the pass nfet XN3
.subckt BACKDRIVE A B Y Z VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 rs B VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 Y B rs VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 Z rs VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends BACKDRIVE
