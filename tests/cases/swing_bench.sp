* Swing bench case: two cells with hand-set levels
* swing data swing.dat
* swing supply v(vpwr)
* swing step_ns 10
* swing cell ONE 4
* swing node ONE mid high v(xone.mid)
* swing node ONE Y output v(one_y)
* swing cell TWO 3
* swing node TWO nl inner v(xtwo.nl)
* swing node TWO lo low v(xtwo.lo)
* swing node TWO Z output v(two_z)
* swing node TWO ZN output v(two_zn)

vsupply vpwr 0 1.8
.end
