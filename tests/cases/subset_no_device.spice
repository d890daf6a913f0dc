* Tap cell without any device
.subckt TAP_ONLY VGND VNB VPB VPWR
R0 VGND VNB 0.1
R1 VPWR VPB 0.1
.ends TAP_ONLY
