ctia test circuit: the supply read from a short transient against the sum of every current drawn from VDD, high gain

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
* every device with its source on VDD, RG's current through MGB, and IBIAS, which the bench feeds from VDD
let drawn = 10u
let drawn = drawn + abs(@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmcs.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmrp.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xms3.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xms4.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmip.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmga.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmat.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmo2.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id])
let drawn = drawn + abs(@m.xdut.xmgb.msky130_fd_pr__pfet_01v8[id])
print drawn

* the supply as the op bench reads it: the average of a short transient from the operating point
tran 100p 5n
meas tran idd_average avg i(vdd) from=1n to=5n
let idd = -idd_average
print idd
.endc
.end
