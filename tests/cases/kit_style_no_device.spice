* a tap: capacitance and no device
.subckt TAP VGND VPWR
Cw0 VGND VPWR 4.8682e-16
Rw0 VGND VPWR 10.0
.ends TAP
