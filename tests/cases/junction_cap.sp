junction bench: drain capacitance of one nfet row with the template's junctions and without, drain held at vdd
vwith with 0 {vdd} ac 1
vbare bare 0 {vdd} ac 1
xwith with 0 0 0 $WITH
xbare bare 0 0 0 $BARE
.control
op
let capbd_with = @m.xwith.msky130_fd_pr__nfet_01v8[capbd]
let capbd_bare = @m.xbare.msky130_fd_pr__nfet_01v8[capbd]
print capbd_with capbd_bare
ac lin 1 1meg 1meg
let drain_with = abs(imag(i(vwith))) / (2 * pi * 1e6)
let drain_bare = abs(imag(i(vbare))) / (2 * pi * 1e6)
print drain_with drain_bare
.endc
.end
