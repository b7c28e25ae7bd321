sizing test circuit: PRE's 10 to 90 % rise, against its peak, after 3 fC in 40 ps (10 ps edges), high gain at a fixed trim code

.param trim_code = 7
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
iin 0 in dc 0 pulse(0 100u 1n 10p 10p 20p 200n)
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia
* nodesets

.control
tran 2p 5n
meas tran before find v(xdut.pre) at=1n
let drop = before - v(xdut.pre)
meas tran peak max drop from=1n to=5n
let low = 0.1 * peak
let high = 0.9 * peak
meas tran t10 when drop = low rise=1
meas tran t90 when drop = high rise=1
let rise_ns = (t90 - t10) * 1e9
let peak_mv = peak * 1000
print rise_ns peak_mv
.endc
.end
