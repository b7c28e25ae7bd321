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
* source stepping stalls near 70 % of the supply, where the bias servo leaves its rail, so a 100 us transient
* from there sets the operating point, in 10 ns steps because at 100 ns newton can put over 20 V across RO's body,
* where res_xhigh_po's voltage coefficient turns it negative, and the run stays on that false state
optran 0 0 1 10n 100u 0
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
set trim_settle
trim_search

* the supply from a short transient, because the branch currents of an operating point that ngspice took from its
* transient fallback still hold the capacitors' currents of the transient's last step
tran 100p 5n
meas tran idd_average avg i(vdd) from=1n to=5n
let idd_ma = -1000 * idd_average
print idd_ma
.endc
.end
