* the trim's nominal supply, its target (the ctia's IN-to-OUT -3 dB frequency at tt and the nominal code) and the
* code that TRIM3 to TRIM0 take where no search runs
.csparam trim_vdd = 1.8
.csparam trim_target = 120.3e6
.param trim_code = 7
