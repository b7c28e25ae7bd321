trim test circuit: the search, then the temperature, supply and code that it leaves
.include $ROOT/tests/cases/trim_band.spice
.include $ROOT/benches/ctia/trim_pins.spice
.include $ROOT/benches/ctia/trim_sky130.spice
.include $ROOT/benches/ctia/trim_hold_none.spice

.control
set sourcepath = ( $sourcepath $ROOT/benches/ctia )
trim_search
op
let temp_after = v(trim_temper)
let vdd_after = v(vdd)
let half = vdd_after / 2
let code_after = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
let level_after = max(v(trim3), max(v(trim2), max(v(trim1), v(trim0))))
print temp_after vdd_after code_after level_after
.endc
.end
