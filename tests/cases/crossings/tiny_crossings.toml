# Crossings of the tiny gallery
include = "signoff/tiny.toml"
name = "tiny_crossings"

# slow MOS, low resistors and capacitors
[[corner]]
name = "ss_low_res_cold"
process = "ss"
vdd = 1.8
temp = -20
res = "low"
cap = "low"

# fast hot at the lowest supply
[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.62
temp = 100
