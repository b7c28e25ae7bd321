sizing test circuit: the current of every supply branch, each read at the device that carries it from VDD, high gain

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vhg hg 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
iin 0 in dc 0 ac 1
cp in 0 2.5p
cl out 0 0.5p
xdut in out hg trim3 trim2 trim1 trim0 ibias vdd 0 ctia

.control
optran 0 0 1 10n 100u 0
op
let reference = abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id])
let reference_mirror = abs(@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id])
let cascode_bias = abs(@m.xdut.xmcs.msky130_fd_pr__pfet_01v8[id])
let servo = abs(@m.xdut.xmst.msky130_fd_pr__nfet_01v8[id])
let replica = abs(@m.xdut.xmrp.msky130_fd_pr__pfet_01v8[id])
let input_pair = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id])
let second_stage = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id])
let output_stage = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id])
let a2_pair = abs(@m.xdut.xmat.msky130_fd_pr__pfet_01v8[id])
let pole_pair = abs(@m.xdut.xmo2.msky130_fd_pr__pfet_01v8[id])
let a2_bias = abs(@m.xdut.xmga.msky130_fd_pr__pfet_01v8[id])
let a2_bias_resistor = abs(@m.xdut.xmgb.msky130_fd_pr__pfet_01v8[id])
print reference reference_mirror cascode_bias servo replica input_pair second_stage output_stage a2_pair pole_pair
print a2_bias a2_bias_resistor

* the supply from a short transient, because the branch currents of an operating point taken from ngspice's
* transient fallback still hold the capacitors' currents of its last step
tran 100p 5n
meas tran idd_average avg i(vdd) from=1n to=5n
let idd = -idd_average
print idd
.endc
.end
