ctia test circuit: the input pair's saturation margins and current at the deck's corner, high gain, no input
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
* newton and gmin stepping never converge on the ctia, and at ff and 85 C source stepping fails too, after which
* ngspice takes the end of a transient as the operating point. That transient runs 10000 steps to 100 us because its
* default 10 us ends before PG has settled through RB1.
optran 0 0 1 10n 100u 0
op

* the kit's models give vds and vdsat of a pfet as source over drain, so the margins read alike
let mn1_margin = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let mnc_margin = @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let mp1_margin = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let pair_ma = 1000 * @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
let x_v = v(xdut.x)
let pg_mv = 1000 * (v(xdut.pg) - v(xdut.vb1))
print mn1_margin mnc_margin mp1_margin pair_ma x_v pg_mv
.endc
.end
