* an inverter extracted with resistance and capacitance
.subckt INV A Y VGND VNB VPB VPWR
X0 Y A_t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3
+ w=0.42 l=0.15
X1 Y A_t1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.84 l=0.15
Rw0 A A_t0 120.5
Rw1 A A_t1 98.25
Cw0 A VGND 1.2e-16
Cw1 Y VGND 2.5e-16
.ends INV
