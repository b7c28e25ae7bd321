passives capacitor bench: C_H from its current at 1 MHz
vin top 0 dc 0 ac 1
xdut top 0 ch
.control
ac lin 1 1meg 1meg
let c_h = mag(i(vin)) / (2 * pi * 1e6)
print c_h
.endc
.end
