* Inverter on an n-channel device that the kit does not define
.subckt NOKIT_INVERTER A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends NOKIT_INVERTER
