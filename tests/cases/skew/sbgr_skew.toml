kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "sf_cold_high"
process = "sf"
vdd = 1.32
temp = -40

[[corner]]
name = "ff_bcs_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
