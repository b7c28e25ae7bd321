ctia test circuit: HG lowered at 1 us and raised again at 21 us at tt (1.8 V), code held at 7, no input; PRE, OUT and IN written to hg_step.txt
vdd vdd 0 {vdd}
ibias vdd ibias 10u
* the deck runs at tt only, so HG swings between 1.8 V and 0 with 1 ns edges
vhg hg 0 pwl(0 1.8 1u 1.8 1.001u 0 21u 0 21.001u 1.8)
.include $ROOT/benches/ctia/trim_pins.spice
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
optran 0 0 1 10n 100u 0
op
* the group switch's gate capacitance while it conducts, for the hand estimate of its charge
alter vhg pwl = [ 0 0 1 0 ]
op
let msw_cgg = @m.xdut.xmsw.msky130_fd_pr__nfet_01v8[cgg]
print msw_cgg
alter vhg pwl = [ 0 1.8 1u 1.8 1.001u 0 21u 0 21.001u 1.8 ]
tran 1n 40u
wrdata hg_step.txt v(xdut.pre) v(out) v(in) v(hg)
.endc
.end
