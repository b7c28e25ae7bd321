mirror ratio bench: 1:4 nfet mirror at 20 uA in, output drain held at the diode voltage

.param dvout=0
vdd vdd 0 {vdd}
iin vdd in 20u
xdut in out 0 mirror
* the output drain follows the input drain, dvout above it
eout force 0 in 0 1
vdv sense force {dvout}
vsense sense out 0

.control
op
let ratio = i(vsense) / 20e-6
let error_pct = 100 * abs(ratio - 4) / 4
print ratio
print error_pct
.endc
.end
