ctia test circuit: each trim switch's share of its branch in the ctia's R_H with VB2 at VSS, every bit on
itest 0 sh dc 10u
xdut sh 0 trim3 trim2 trim1 trim0 vdd 0 rh_trim
vdd vdd 0 {vdd}
.param trim_code = 15
.include $ROOT/benches/ctia/trim_pins.spice

.control
op

* the same current crosses the branch resistor and its switch
let share_0 = v(xdut.n0) / (v(sh) - v(xdut.n0))
let share_1 = v(xdut.n1) / (v(sh) - v(xdut.n1))
let share_2 = v(xdut.n2) / (v(sh) - v(xdut.n2))
let share_3 = v(xdut.n3) / (v(sh) - v(xdut.n3))
print share_0 share_1 share_2 share_3
.endc
.end
