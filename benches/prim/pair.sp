pair offset bench: both halves diode-connected at 20 uA each, offset is the gate difference

vdd vdd 0 {vdd}
ia vdd da 20u
ib vdd db 20u
xdut da db da db 0 0 pair

.control
op
let vos_mv = 1000 * (v(da) - v(db))
print vos_mv
.endc
.end
