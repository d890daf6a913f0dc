* BSEL partial-product select
.subckt BSEL A AM X X2 Z ZN NEG PP VGND VNB VPB VPWR

* select into sel_n = !(X & A | X2 & AM)
* X and X2 sit next to sel_n, so the select node's swing does not couple into the a-line through A and AM.
Xsel_n1 select_x A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xsel_n2 sel_n X select_x VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xsel_n3 select_x2 AM VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xsel_n4 sel_n X2 select_x2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xsel_p1 select_up X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p2 select_up A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p3 sel_n X2 select_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xsel_p4 sel_n AM select_up VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* both polarities of NEG, so that NEG drives only gates
Xnegn_n neg_n NEG VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xnegn_p neg_n NEG VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xlocal_n neg_local neg_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xlocal_p neg_local neg_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* steer by NEG into pick = sel_n ^ NEG
Xtgn_n pick neg_n sel_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xtgn_p pick NEG sel_n VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xpi_n pick sel_n neg_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xpi_p pick sel_n neg_local VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* pass pick by Z, else hold gated at VPWR
Xtgz_n gated Z pick VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xtgz_p gated ZN pick VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xhold_z gated Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* drive PP = !gated
Xpp_n PP gated VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
Xpp_p PP gated VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends BSEL
