ctia pulse bench: linear ranges of both gain modes from 5 ns pulses, and the high-gain recovery at the largest linear input

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1 pulse(0 100n 2n 100p 100p 4.9n 200n)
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

* high gain: the straight line through the peak at 100 nA, then the search from the hand-calculated swing
* (0.4 V of PRE on 250 fF for 5 ns is 20 uA), doubling while inside 5 % and halving the bracket after
set pulse_low = 0
set pulse_reference = 100e-9
set pulse_start = 20e-6
pulse_search
set linear_high = $pulse_best
let linear_ua = $linear_high * 1e6
print linear_ua

* recovery at the largest linear input: from the end of the pulse at 7.1 ns until OUT stays within 5 % of its
* peak excursion from the baseline
alter @iin[pulse] = [ 0 $linear_high 2n 100p 100p 4.9n 200n ]
tran 25p 60n
meas tran recovery_base find v(out) at=1.9n
meas tran recovery_top max v(out) from=2n to=30n
let recovery_band = 0.05 * (recovery_top - recovery_base)
let recovery_outside = abs(v(out) - recovery_base) gt recovery_band
let recovery_index = length(time) - 1
while recovery_index gt 0
  if recovery_outside[recovery_index] gt 0
    break
  end
  let recovery_index = recovery_index - 1
end
let recovery_ns = (time[recovery_index] - 7.1e-9) * 1e9
print recovery_ns

* low gain: the line through the peak at 3 uA, the search from 0.4 V on 7.75 pF for 5 ns, 620 uA
* HG is altered without a reset, which here loses the operating point at ff_cold
alter vhg dc = 0

* source stepping can land this operating point on a false state with R_F's body far outside its range (design
* review C12 and C19), so it goes straight to the transient operating point
optran 0 0 0 10n 100u 0
set pulse_low = 1
set pulse_reference = 3e-6
set pulse_start = 620e-6
pulse_search
set linear_low = $pulse_best
let linear_low_ua = $linear_low * 1e6
print linear_low_ua
.endc
.end
