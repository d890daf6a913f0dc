* BSEL partial-product select
.subckt BSEL A AM X X2 Z ZN NEG PP VGND VNB VPB VPWR

* select into sel_n = !(X & A | X2 & AM)
* X and X2 sit next to sel_n, so the select node's swing does not couple into the a-line through A and AM.
Xsel_n1 select_x A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xsel_n2 sel_n X select_x VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xsel_n3 select_x2 AM VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xsel_n4 sel_n X2 select_x2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xsel_p1 select_up X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p2 select_up A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p3 sel_n X2 select_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p4 sel_n AM select_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* undo the inversion by NEG into pick = !(sel_n ^ NEG)
Xnegn_n neg_n NEG VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnegn_p neg_n NEG VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
Xtgn_n pick NEG sel_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xtgn_p pick neg_n sel_n VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
Xpi_n pick sel_n NEG VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpi_p pick sel_n neg_n VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* pass pick by Z, else hold gated at VGND
Xtgz_n gated Z pick VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xtgz_p gated ZN pick VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
Xhold_zn gated ZN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* drive PP
Xppn_n pp_n gated VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xppn_p pp_n gated VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
Xpp_n PP pp_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpp_p PP pp_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
.ends BSEL
