ctia stability bench: high-gain peaking of |f Z_pre| from AC, then PRE's ringing after a 100 uA, 5 ns pulse in low gain

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1 pulse(0 100u 2n 100p 100p 4.9n 200n)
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
ac dec 50 1meg 3g
let reach = mag(v(xdut.pre)) * frequency
meas ac reach_10m find reach at=10meg
meas ac reach_top max reach from=10meg to=3g
let peaking_high_db = 20 * log10(reach_top / reach_10m)
print peaking_high_db

* low gain: the pulse ends at 7 ns, PRE's step is read at its end and the ringing 8 to 10 ns later
alter vhg dc = 0
tran 25p 20n
meas tran pre_before find v(xdut.pre) at=1.9n
meas tran pre_end find v(xdut.pre) at=7.1n
meas tran ring_high max v(xdut.pre) from=15.1n to=17.1n
meas tran ring_low min v(xdut.pre) from=15.1n to=17.1n
let ring_low_pct = 100 * (ring_high - ring_low) / abs(pre_end - pre_before)
print ring_low_pct
.endc
.end
