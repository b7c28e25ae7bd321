name = "sky130A"
[layers
diff = [65, 20]
