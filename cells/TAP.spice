* TAP: well and substrate ties, no devices
.subckt TAP VGND VPWR
.ends TAP
