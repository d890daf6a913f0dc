* BENC radix-4 Booth encoder
.subckt BENC B2 B1 B0 NEG X X2 Z ZN VGND VNB VPB VPWR

* steer B1 by B0 into x_n = !(B1 ^ B0)
Xb0n_n1 b0_n B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xb0n_n2 b0_n B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xb0n_p1 b0_n B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xb0n_p2 b0_n B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xtgp_n x_n B0 B1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xtgp_p x_n b0_n B1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xpip_n x_n B1 B0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xpip_p x_n B1 b0_n VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* steer B1 by B2 into qn = !(B1 ^ B2)
Xb2n_n1 b2_n B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xb2n_n2 b2_n B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xb2n_p1 b2_n B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xb2n_p2 b2_n B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xtgq_n qn B2 B1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xtgq_p qn b2_n B1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xpiq_n qn B1 B2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xpiq_p qn B1 b2_n VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* restore q
Xq_n q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xq_p q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* gate x2_n = !(x_n & q)
Xx2n_n1 x2_n x_n x2s VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2n_n2 x2s q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2n_n3 x2_n x_n x2s VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2n_n4 x2s q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2n_p1 x2_n x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx2n_p2 x2_n q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* gate z_p = !(x_n & qn)
Xzp_n1 z_p qn zps VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xzp_n2 zps x_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xzp_p1 z_p x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xzp_p2 z_p qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* invert z_p into z_n
Xzn_n z_n z_p VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xzn_p z_n z_p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* drive the selects, three fingers for X and X2 and two for the rest
Xneg_n1 NEG b2_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xneg_n2 NEG b2_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xneg_p1 NEG b2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xneg_p2 NEG b2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx_n1 X x_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx_n2 X x_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx_p1 X x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx_p2 X x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx_n3 X x_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx_p3 X x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx2_n1 X2 x2_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2_n2 X2 x2_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2_p1 X2 x2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx2_p2 X2 x2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xx2_n3 X2 x2_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xx2_p3 X2 x2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xz_n1 Z z_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xz_n2 Z z_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xz_p1 Z z_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xz_p2 Z z_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xzn_out_n1 ZN z_p VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xzn_out_n2 ZN z_p VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xzn_out_p1 ZN z_p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xzn_out_p2 ZN z_p VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends BENC
