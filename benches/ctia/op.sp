ctia operating point bench: quiescent supply current in high gain, trimmed at 27 C first

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
* the operating point is found by a 100 us transient from zero, because gmin and source stepping fail on this
* circuit and ngspice's own fallback can stop before the pair's bias servo has settled
optran 0 0 1 10n 100u 0
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
set trim_settle
trim_search
op
let idd_ma = -1000 * i(vdd)
print idd_ma
.endc
.end
