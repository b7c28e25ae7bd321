cap group ratio bench: both top plates driven together at half the supply, each bottom plate held at 0 V through its own ammeter

vtop top 0 dc {vdd/2} ac 1
vbot1 bot1 0 0
vbot2 bot2 0 0
xdut top bot1 top bot2 0 cap_array

.control
ac lin 1 1meg 1meg
let c1_ff = 1e15 * abs(i(vbot1)) / (2 * pi * 1e6)
let c30_ff = 1e15 * abs(i(vbot2)) / (2 * pi * 1e6)
let ratio = c30_ff / c1_ff
let ratio_error_pct = 100 * abs(ratio - 30) / 30
print c1_ff
print c30_ff
print ratio
print ratio_error_pct
.endc
.end
