* INV_TX and NAND_T extracted
.subckt INV_TX A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
.SUBCKT NAND_T A B
+ VGND VNB
+ VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
