ctia supply rejection bench: a small ripple on VDD against its share at OUT at 10 MHz, high gain

vdd vdd 0 dc {vdd} ac 0
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
* source stepping stalls near 70 % of the supply, where the bias servo leaves its rail, so a 100 us transient
* from there sets the operating point, in 10 ns steps because at 100 ns newton can put over 20 V across RO's body,
* where res_xhigh_po's voltage coefficient turns it negative, and the run stays on that false state; a reset drops it
optran 0 0 1 10n 100u 0
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
set trim_settle
trim_search

* the search ran with the input's AC source; the ripple takes its place
alter @iin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10meg 10meg
let psrr_db = -db(v(out))
print psrr_db
.endc
.end
