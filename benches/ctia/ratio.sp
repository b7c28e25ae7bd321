ctia gain ratio bench: peak output in high gain over peak output in low gain for one 5 ns pulse of 1 uA, both modes of one sample

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1 pulse(0 1u 2n 100p 100p 4.9n 200n)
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

* source stepping can land the operating point on a false state with R_F's body far outside its range (design
* review C12 and C19), so the operating points of both measured transients come from the transient alone
optran 0 0 0 10n 100u 0
tran 25p 60n
meas tran high_base find v(out) at=1.9n
meas tran high_top max v(out) from=2n to=30n
let high_peak = high_top - high_base
set high_peak = "$&high_peak"

* low gain in the same deck and sample: HG is altered without a reset, because a reset here loses the
* operating point in some samples and at ff_cold, even with a transient operating point asked for again
alter vhg dc = 0
tran 25p 60n
meas tran low_base find v(out) at=1.9n
meas tran low_top max v(out) from=2n to=30n
let gain_ratio = $high_peak / (low_top - low_base)
print gain_ratio
.endc
.end
