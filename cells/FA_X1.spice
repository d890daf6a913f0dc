* FA_X1: mirror full adder with restoring output inverters
.subckt FA_X1 A B CIN SUM COUT VGND VNB VPB VPWR

* carry pull-down
XN1 carry_series_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 cout_n A carry_series_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 carry_shared_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 carry_shared_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 cout_n CIN carry_shared_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* carry pull-up
XP1 carry_series_p B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP2 cout_n A carry_series_p VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP3 carry_shared_p A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP4 carry_shared_p B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP5 cout_n CIN carry_shared_p VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* carry output
XN6 COUT cout_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 COUT cout_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* sum pull-down
XN7 sum_series_n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 sum_series_n1 CIN sum_series_n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 sum_n B sum_series_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 sum_shared_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN11 sum_shared_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN12 sum_shared_n CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN13 sum_n cout_n sum_shared_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* sum pull-up
XP7 sum_series_p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP8 sum_series_p1 CIN sum_series_p2 VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP9 sum_n B sum_series_p1 VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP10 sum_shared_p A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP11 sum_shared_p B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP12 sum_shared_p CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XP13 sum_n cout_n sum_shared_p VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* sum output
XN14 SUM sum_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP14 SUM sum_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

.ends FA_X1
