ctia test circuit: loop gain by Tian's method at PRE, broken between the output stage's drains (PREX) and PRE
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 prex pre ctia
vtian pre prex dc 0 ac 0
itian 0 prex dc 0 ac 0

.control
optran 0 0 1 10n 100u 0

* high gain, voltage injection and then current injection into PREX
alter @vtian[acmag] = 1
ac dec 20 100k 10g
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 20 100k 10g
let voltage_ratio = -ac1.v(prex) / ac1.v(pre)
let current_ratio = -(i(vtian) + 1) / i(vtian)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac high_cross_hz when loop_db = 0 fall = last
meas ac high_deg find loop_deg when loop_db = 0 fall = last
print high_cross_hz high_deg

* low gain
alter vhg dc = 0
alter @itian[acmag] = 0
alter @vtian[acmag] = 1
ac dec 20 100k 10g
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 20 100k 10g
let voltage_ratio = -ac3.v(prex) / ac3.v(pre)
let current_ratio = -(i(vtian) + 1) / i(vtian)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac low_cross_hz when loop_db = 0 fall = last
meas ac low_deg find loop_deg when loop_db = 0 fall = last
print low_cross_hz low_deg
.endc
.end
