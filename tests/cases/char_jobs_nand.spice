* NAND_T from the library's devices, with a little output and internal wiring
.subckt NAND_T A B VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 Y VGND 0.5f
C1 n1 VGND 0.2f
.ends
