* BSEL select to PP delay with A and AM driven through 5 kohm
* The runner fills in the models, netlist, corner, temperature and supply before it runs the deck.
* The 20% to 80% select slew of 0.0531329 ns is a straight ramp of 0.0885548 ns from rail to rail.
.lib MODELS CORNER
.option seed=1
.temp TEMPERATURE
.param vdd=SUPPLY
.include NETLIST

* supplies and held inputs
vpwr vpwr 0 {vdd}
vz z 0 {vdd}
vzn zn 0 0
vneg neg 0 0
va a 0 {vdd}
vam am 0 0

* swap the selects, X up and X2 down at 1 ns and back at 3 ns
vx x 0 pwl(0 0 1n 0 1.0885548n {vdd} 3n {vdd} 3.0885548n 0 5n 0)
vx2 x2 0 pwl(0 {vdd} 1n {vdd} 1.0885548n 0 3n 0 3.0885548n {vdd} 5n {vdd})

* a-lines through 5 kohm, each into four cells
ra a a_source 5k
ram am am_source 5k
xsource1 a_source am_source x x2 z zn neg pp_source1 0 0 vpwr vpwr BSEL
xsource2 a_source am_source x x2 z zn neg pp_source2 0 0 vpwr vpwr BSEL
xsource3 a_source am_source x x2 z zn neg pp_source3 0 0 vpwr vpwr BSEL
xsource4 a_source am_source x x2 z zn neg pp_source4 0 0 vpwr vpwr BSEL
cpp_source1 pp_source1 0 8.847744f
cpp_source2 pp_source2 0 8.847744f
cpp_source3 pp_source3 0 8.847744f
cpp_source4 pp_source4 0 8.847744f

* a-lines straight from the sources, each into four cells
xideal1 a am x x2 z zn neg pp_ideal1 0 0 vpwr vpwr BSEL
xideal2 a am x x2 z zn neg pp_ideal2 0 0 vpwr vpwr BSEL
xideal3 a am x x2 z zn neg pp_ideal3 0 0 vpwr vpwr BSEL
xideal4 a am x x2 z zn neg pp_ideal4 0 0 vpwr vpwr BSEL
cpp_ideal1 pp_ideal1 0 8.847744f
cpp_ideal2 pp_ideal2 0 8.847744f
cpp_ideal3 pp_ideal3 0 8.847744f
cpp_ideal4 pp_ideal4 0 8.847744f

* Limit the step to 1 ps, 5000 steps over the run, so that a corner's delays are not set by
* where the truncation error happens to put the points on the select ramps.
.option method=gear reltol=1e-4 klu
.tran 1p 5n 0 1p

* measure cell 1 of each group
.meas tran x_rise_source trig v(x) val='vdd/2' rise=1 targ v(pp_source1) val='vdd/2' rise=1
.meas tran x2_rise_source trig v(x2) val='vdd/2' rise=1 targ v(pp_source1) val='vdd/2' fall=1
.meas tran x_rise_ideal trig v(x) val='vdd/2' rise=1 targ v(pp_ideal1) val='vdd/2' rise=1
.meas tran x2_rise_ideal trig v(x2) val='vdd/2' rise=1 targ v(pp_ideal1) val='vdd/2' fall=1
.end
