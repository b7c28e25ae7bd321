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
* the operating point is found by a 100 us transient from zero, because gmin and source stepping fail on this
* circuit and ngspice's own fallback can stop before the pair's bias servo has settled; a reset drops it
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
