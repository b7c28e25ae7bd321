ctia test circuit: A2's transconductance and tail current at the deck's temperature, high gain, no input
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
optran 0 0 1 10n 100u 0
op
let a2_gm_ms = 1000 * (@m.xdut.xma1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xma2.msky130_fd_pr__pfet_01v8[gm]) / 2
let a2_tail_ua = 1e6 * abs(@m.xdut.xmat.msky130_fd_pr__pfet_01v8[id])
let loop_ua = 1e6 * abs(@m.xdut.xmga.msky130_fd_pr__pfet_01v8[id])
print a2_gm_ms a2_tail_ua loop_ua
.endc
.end
