kit  = "ihp-sg13g2"
cell = "cp_dbb"

[targets
vin = 0.3
