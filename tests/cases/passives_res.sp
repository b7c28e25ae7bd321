passives resistor bench: R_H at 1 uA, its far end and substrate grounded
iin 0 top 1u
xdut top 0 0 rh
.control
op
let r_h = v(top) / 1u
print r_h
.endc
.end
