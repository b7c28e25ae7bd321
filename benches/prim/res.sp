res_serp value bench: 0.1 V across the 1 MOhm serpentine, substrate at ground, value from the current

* a small drop keeps the model's voltage coefficient out of the value
vp p 0 0.1
xdut p n 0 res_serp
vsense n 0 0

.control
op
let ohms = 0.1 / i(vsense)
let error_pct = 100 * abs(ohms - 1e6) / 1e6
print ohms
print error_pct
.endc
.end
