trim test circuit: upper -3 dB frequency of every code at the deck's corner
.include $ROOT/tests/cases/trim_band.spice
.include $ROOT/benches/ctia/trim_pins.spice
.include $ROOT/benches/ctia/trim_sky130.spice
.include $ROOT/benches/ctia/trim_hold_none.spice

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  trim_apply $code
  ac dec 50 1meg 10g
  trim_f3db
  let f3db_$code = trim_f3db
  print f3db_$code
end
.endc
.end
