* sky130_fd_sc_hd__fa_1 CIN to COUT energy by hand: one input pulse, both side states, 0.0531329 ns slew, 8.847744 fF
* The test replaces MODELS and NETLIST before it runs the deck. The 20% to 80% input slew of
* 0.0531329 ns is a straight ramp of 0.0885548 ns from 0 to 1.8 V. VPB shares each copy's VPWR
* source, so the integral holds the current of both, and SUM is left unloaded.
.lib MODELS tt
.option seed=1
.temp 25
.include NETLIST

* side states A=0 B=1 and A=1 B=0 of the positive arc, each copy on its own supply
xlow zero one cin 0 0 vpwr_low vpwr_low cout_low sum_low sky130_fd_sc_hd__fa_1
xhigh one zero cin 0 0 vpwr_high vpwr_high cout_high sum_high sky130_fd_sc_hd__fa_1
vpwr_low vpwr_low 0 1.8
vpwr_high vpwr_high 0 1.8
vone one 0 1.8
vzero zero 0 0
vcin cin 0 pwl(0 0 0.1n 0 0.1885548n 1.8 4n 1.8 4.0885548n 0 8n 0)
cload_low cout_low 0 8.847744f
cload_high cout_high 0 8.847744f

.option method=gear reltol=1e-4 klu
.tran 2p 8n

* the input rises in the first half and falls in the second
.meas tran rise_delay_low trig v(cin) val=0.9 rise=1 targ v(cout_low) val=0.9 rise=1
.meas tran fall_delay_low trig v(cin) val=0.9 fall=1 targ v(cout_low) val=0.9 fall=1
.meas tran rise_charge_low integ i(vpwr_low) from=0 to=4n
.meas tran fall_charge_low integ i(vpwr_low) from=4n to=8n
.meas tran rise_delay_high trig v(cin) val=0.9 rise=1 targ v(cout_high) val=0.9 rise=1
.meas tran fall_delay_high trig v(cin) val=0.9 fall=1 targ v(cout_high) val=0.9 fall=1
.meas tran rise_charge_high integ i(vpwr_high) from=0 to=4n
.meas tran fall_charge_high integ i(vpwr_high) from=4n to=8n
.end
