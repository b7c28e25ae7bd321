ctia test circuit: OUT's peak for 100 nA and for 10 uA in high gain from one transient, trimmed at 27 C first
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
* 100 nA for 5 ns at 2 ns, then 10 uA for 5 ns at 62 ns, after the first pulse has recovered
iin 0 in dc 0 ac 1 pwl(0 0 2n 0 2.1n 100n 7n 100n 7.1n 0 62n 0 62.1n 10u 67n 10u 67.1n 0)
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
optran 0 0 1 10n 100u 0
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
set trim_settle
trim_search
tran 25p 120n
meas tran small_base find v(out) at=1.9n
meas tran small_top max v(out) from=2n to=30n
meas tran large_base find v(out) at=61.9n
meas tran large_top max v(out) from=62n to=90n
let error_pct = 100 * ((large_top - large_base) / (100 * (small_top - small_base)) - 1)
let swing_v = large_top - large_base
print error_pct swing_v
.endc
.end
