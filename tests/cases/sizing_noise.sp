sizing test circuit: output noise with every device's share, the 5 ns pulse's peak, the band edge and tau_H, high gain at a fixed trim code

.param trim_code = 7
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
iin 0 in dc 0 ac 1 pulse(0 1u 2n 100p 100p 4.9n 200n)
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia
* nodesets

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
set wr_singlescale
noise v(out) iin dec 20 10k 1g 1
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot noise2
print all
let out_noise = onoise_total
tran 25p 60n
meas tran baseline find v(out) at=1.9n
meas tran crest max v(out) from=2n to=30n
let zt_kohm = (crest - baseline) / 1e-6 / 1000
let in_rms_na = noise2.out_noise / ((crest - baseline) / 1000)
print zt_kohm in_rms_na
ac dec 50 1meg 10g
wrdata gain.txt mag(v(out))
trim_f3db
let bw_mhz = trim_f3db / 1e6
let shaper = mag(v(xdut.sh)) / mag(v(xdut.pre))
let tau_h_ns = shaper[0] / (2 * pi * real(frequency[0])) * 1e9
print bw_mhz tau_h_ns
.endc
.end
