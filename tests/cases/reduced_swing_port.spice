* Breaking case: a reduced-swing node leaves the cell as its output
.subckt REDUCED_PORT A S SN R VGND VNB VPB VPWR
XRPASS A S R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRHOLD R SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends REDUCED_PORT
