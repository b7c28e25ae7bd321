ctia test circuit: R_H of the ctia's trim network with its series NMOS, VB2 at VSS, at every code
itest 0 sh dc 10u
xdut sh 0 trim3 trim2 trim1 trim0 vdd 0 rh_trim
vdd vdd 0 {vdd}
.include $ROOT/benches/ctia/trim_pins.spice
.include $ROOT/benches/ctia/trim_sky130.spice
.include $ROOT/benches/ctia/trim_hold_none.spice

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  trim_apply $code
  op
  let rh_$code = v(sh) / 10u
  print rh_$code
end

* code 0: the same current crosses the fixed section's resistor and the series NMOS with its bleed
trim_apply 0
op
let series_ohms = v(xdut.nf) / 10u
print series_ohms
.endc
.end
