ctia test circuit: OUT's response to SH alone and to VB2T, a port that the test gives R_H's return and A2's second gate
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
iin 0 in dc 0 ac 1
vb2t vb2t 0 dc 0 ac 0
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 vb2t ctia

.control
optran 0 0 1 10n 100u 0

* signal through C_H with VB2T quiet
ac dec 20 1meg 200meg
let own = v(out) / v(xdut.sh)

* VB2T driven, with SH following it through R_H. What OUT does beyond A2's response to SH is its response to VB2T,
* and SH and VB2T moving together give the sum of the two.
alter @iin[acmag] = 0
alter @vb2t[acmag] = 1
ac dec 20 1meg 200meg
let common = ac1.own + (v(out) - ac1.own * v(xdut.sh)) / v(vb2t)
let common_db = db(common) - db(ac1.own)
meas ac common_worst_db max common_db
let last = length(common_db) - 1
let common_200m_db = common_db[last]
let sh_gain_db = db(ac1.own[0])
let vb2t_200m_db = db(v(out)[last])
print common_worst_db common_200m_db sh_gain_db vb2t_200m_db
.endc
.end
