* Legal reduced-swing nodes: nfet muxes restored through pull-down stacks
.subckt LEGAL_STACK A AN S SN EN Y YN VGND VNB VPB VPWR
* make R and RN through pass nfets, held low while S is low
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRNPASS AN S RN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRNHOLD RN SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* restore them with cross-coupled pfets over two-high stacks
XYUP Y YN VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15
XYTOP Y R 1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XYBOT 1 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XYNUP YN Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XYNTOP YN RN 2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XYNBOT 2 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends LEGAL_STACK
