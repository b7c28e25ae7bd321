trim measurement test: ideal elements shaped like the ctia, R_F C_F at 637 kHz, tau_H of 1 ns and a pole at 170 MHz
iin 0 in dc 0 ac 1
rf in 0 1meg
cf in 0 250f
epre pre 0 in 0 1
ch pre sh 2p
rh sh 0 500
eshaped shaped 0 sh 0 1
rl shaped out 1k
cl out 0 936.2f

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
ac dec 50 1meg 10g
trim_f3db
let f3db_hz = trim_f3db
let at_1mhz = mag(v(out)[0])
let top = vecmax(mag(v(out)))
print f3db_hz at_1mhz top
.endc
.end
