# Crossings of the wiring corners fixture
include = "signoff/prims_sky130.toml"
name = "prims_sky130_crossings"

# slow MOS, low resistors and capacitors
[[corner]]
name = "ss_low_res_cold"
process = "ss"
vdd = 1.8
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ss_low_res_hot"
process = "ss"
vdd = 1.8
temp = 100
res = "low"
cap = "low"

# fast MOS, high resistors and capacitors
[[corner]]
name = "ff_high_res_cold"
process = "ff"
vdd = 1.8
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_high_res_hot"
process = "ff"
vdd = 1.8
temp = 100
res = "high"
cap = "high"
