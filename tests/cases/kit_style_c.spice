* an inverter extracted with capacitance only
.subckt INV A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.84 l=0.15
Cw0 A VGND 1.2e-16
Cw1 Y VGND
+ 2.5e-16
.ends INV
