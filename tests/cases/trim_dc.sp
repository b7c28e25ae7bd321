trim network test: R_H of every code, and each switch's share of its branch with that bit alone on
itest 0 sh dc 10u
xdut sh vb2 trim3 trim2 trim1 trim0 0 rh_trim
vb2 vb2 0 0.6
vdd vdd 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
.include $ROOT/benches/ctia/trim_sky130.spice
.include $ROOT/benches/ctia/trim_hold_none.spice

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  trim_apply $code
  op
  let rh_$code = (v(sh) - v(vb2)) / 10u
  print rh_$code
end

* the same current crosses the branch resistor and its switch
foreach bit 0 1 2 3
  let weight = 2 ^ $bit
  trim_apply $&weight
  op
  let share_$bit = (v(xdut.n$bit) - v(vb2)) / (v(sh) - v(xdut.n$bit))
  print share_$bit
end
.endc
.end
