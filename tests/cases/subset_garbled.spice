* Instance whose parameters follow its name at once
.subckt GARBLED A Y VGND VNB
X0 w=0.42 l=0.15
.ends GARBLED
