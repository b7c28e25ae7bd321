name = "sky130A"
family = "sky130"
vdd = 1.8
grid = 0.005
models = "libs.tech/combined/sky130.lib.spice"

[layers]
diff = [65, "twenty"]

[labels]
[pins]
[devices]
[rules]
diff_width = { value = 0.15 }
