* Swing of one pass nfet, measured by hand beside the level script
* swing data swing.dat
* swing supply v(vpwr)
* swing step_ns 20
* swing cell PASS 3
* swing node PASS r high v(r)
* swing node PASS y output v(y)
.lib MODELS tt
.option seed=1
.temp 25

* A passes through an nfet whose gate is at VPWR into 2 fF, and an inverter drives Y from A
vsupply vpwr 0 1.8
va a 0 pwl(0 0 20n 0 20.1n 1.8 40n 1.8 40.1n 0 60n 0)
xpass r vpwr a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
cr r 0 2f
xyn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xyp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
cy y 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option method=gear
tran 10p 60n
wrdata swing.dat v(vpwr) v(r) v(y)
meas tran r_first find v(r) at=20n
meas tran r_high find v(r) at=40n
meas tran r_last find v(r) at=60n
meas tran y_high find v(y) at=20n
meas tran y_low find v(y) at=40n
.endc
.end
