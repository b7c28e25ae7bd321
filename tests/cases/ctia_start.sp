ctia test circuit: start-up from every node at zero, with the supply and IBIAS ramped from 0 in 100 ns, high gain
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias pwl(0 0 100n 10u)
vhg hg vdd 0
.include $ROOT/benches/ctia/trim_pins.spice
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
* the pair stays off for about 4 us at ss and -40 C, until PB has come down through RPB against the gates of its
* mirrors, and PG then settles through RB1 and CC1. 1000 points of 20 ns bring the pair within 1 % of its operating point.
save all @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 20n 20u 0 20n uic
let pair_ma = 1000 * @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let pair_end_ma = pair_ma[last]
let x_end_v = v(xdut.x)[last]
let pair_peak_ma = vecmax(pair_ma)
let supply_peak_ma = -1000 * vecmin(i(vdd))
let band = 0 * pair_ma + 0.97 * pair_end_ma
meas tran pair_on_s when pair_ma = 1 rise = 1
meas tran settled_s when pair_ma = band cross = last
print pair_end_ma x_end_v pair_peak_ma supply_peak_ma pair_on_s settled_s
.endc
.end
