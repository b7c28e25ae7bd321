ctia noise bench: output noise of .noise from 10 kHz to 1 GHz over the peak output per nA of a 5 ns pulse, high gain

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
* a 1 uA pulse of 5 ns with 100 ps edges, well inside the linear range
iin 0 in dc 0 ac 1 pulse(0 1u 2n 100p 100p 4.9n 200n)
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
noise v(out) iin dec 20 10k 1g
* the integrated plot is the current one after noise, and its number depends on the runs before it
let out_noise = onoise_total
set out_noise = "$&out_noise"
tran 25p 60n
meas tran baseline find v(out) at=1.9n
meas tran crest max v(out) from=2n to=30n
let zt_kohm = (crest - baseline) / 1e-6 / 1000
let in_rms_na = $out_noise / ((crest - baseline) / 1000)
print zt_kohm
print in_rms_na
.endc
.end
