* Row step by hand: B0 rises with B2 B1 low and A all high, so PP0 to PP8 rise and CORR stays low
* The test replaces MODELS and NETLIST before it runs the deck. NETLIST holds the extracted BENC and
* BSEL and the row's subcircuit. The 20% to 80% input slew of 0.0531329 ns is a straight ramp of
* 0.0885548 ns from 0 to 1.8 V, starting 3 ns into the run as the bench's first step does.
.lib MODELS tt
.option seed=1
.temp 25
.include NETLIST

xrow b2 b1 b0 a a a a a a a a pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 corr vpwr 0 JBT_ROW
vvpwr vpwr 0 1.8
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 pwl(0 0 3n 0 3.0885548n 1.8 6.01n 1.8)
va a 0 1.8
cpp0 pp0 0 8.847744f
cpp1 pp1 0 8.847744f
cpp2 pp2 0 8.847744f
cpp3 pp3 0 8.847744f
cpp4 pp4 0 8.847744f
cpp5 pp5 0 8.847744f
cpp6 pp6 0 8.847744f
cpp7 pp7 0 8.847744f
cpp8 pp8 0 8.847744f
ccorr corr 0 8.847744f

.option method=gear reltol=1e-4 trtol=0.1 klu
.tran 2p 6.01n

* delay of every column, and the step's supply charge
.meas tran pp0_delay trig v(b0) val=0.9 rise=1 targ v(pp0) val=0.9 rise=1
.meas tran pp1_delay trig v(b0) val=0.9 rise=1 targ v(pp1) val=0.9 rise=1
.meas tran pp2_delay trig v(b0) val=0.9 rise=1 targ v(pp2) val=0.9 rise=1
.meas tran pp3_delay trig v(b0) val=0.9 rise=1 targ v(pp3) val=0.9 rise=1
.meas tran pp4_delay trig v(b0) val=0.9 rise=1 targ v(pp4) val=0.9 rise=1
.meas tran pp5_delay trig v(b0) val=0.9 rise=1 targ v(pp5) val=0.9 rise=1
.meas tran pp6_delay trig v(b0) val=0.9 rise=1 targ v(pp6) val=0.9 rise=1
.meas tran pp7_delay trig v(b0) val=0.9 rise=1 targ v(pp7) val=0.9 rise=1
.meas tran pp8_delay trig v(b0) val=0.9 rise=1 targ v(pp8) val=0.9 rise=1
.meas tran step_charge integ i(vvpwr) from=3n to=6n
.end
