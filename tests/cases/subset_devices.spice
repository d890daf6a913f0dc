* One instance of each device, every one loaded by a resistor and a capacitor
vsupply supply 0 {supply}
vgate gate 0 pwl(0 0 0.1n 0 0.3n {supply} 1.3n {supply} 1.5n 0 2.5n 0)

* n-channel devices pull their loads down from the supply
vnfet_lvt supply nfet_lvt_load 0
rnfet_lvt nfet_lvt_load nfet_lvt 10k
cnfet_lvt nfet_lvt 0 2f
xnfet_lvt nfet_lvt gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

vnfet supply nfet_load 0
rnfet nfet_load nfet 10k
cnfet nfet 0 2f
xnfet nfet gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* p-channel devices pull their loads up to the supply
vpfet pfet_load 0 0
rpfet pfet pfet_load 10k
cpfet pfet 0 2f
xpfet pfet gate supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

vpfet_hvt pfet_hvt_load 0 0
rpfet_hvt pfet_hvt pfet_hvt_load 10k
cpfet_hvt pfet_hvt 0 2f
xpfet_hvt pfet_hvt gate supply supply sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
