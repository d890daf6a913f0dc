* Breaking case: the pfet-pulled node L drives an inverter, so also an nfet gate
.subckt LOW_NFET_GATE A S SN Y VGND VNB VPB VPWR
XLPASS A SN L VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLHOLD L S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XYN Y L VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XYP Y L VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends LOW_NFET_GATE
