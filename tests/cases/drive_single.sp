* One BSEL from ideal sources: X rises as X2 falls, 0.0531329 ns slew, 8.847744 fF
* The test replaces MODELS and NETLIST before it runs the deck. The selects are pulses with a
* 0.0885548 ns edge, the straight 0 to 1.8 V ramp of the 20% to 80% slew.
.lib MODELS tt
.option seed=1
.temp 25
.include NETLIST

* A=1 AM=0 Z=1 ZN=0 NEG=0, so PP follows X
xcell one zero x x2 one zero zero pp 0 0 vpwr vpwr BSEL
vpwr vpwr 0 1.8
vone one 0 1.8
vzero zero 0 0
vx x 0 pulse(0 1.8 0.5n 0.0885548n 0.0885548n 10n 20n)
vx2 x2 0 pulse(1.8 0 0.5n 0.0885548n 0.0885548n 10n 20n)
cpp pp 0 8.847744f

.option method=gear reltol=1e-4 klu
.tran 1p 2n 0 1p

.meas tran single_x_rise trig v(x) val=0.9 rise=1 targ v(pp) val=0.9 rise=1
.end
