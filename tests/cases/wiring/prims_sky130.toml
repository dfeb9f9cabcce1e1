# Tiny gallery sign-off of the wiring corners fixture

kind = "analog"
kit = "sky130"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

# Pair ratio bench
[[bench]]
name = "tb_pair_ratio"
deck = "build/sky130/bench/tb_pair_ratio.spice"

[[spec]]
name = "nfet_pair_1_8_d2_err"
figure = "tb_pair_ratio.nfet_pair_1_8_d2_err_abs_pct"
max = 1
unit = "%"
cell = "nfet_pair_1_8"

[[spec]]
name = "nfet_pair_1_8_d1_ua"
figure = "tb_pair_ratio.nfet_pair_1_8_d1_ua"
min = 4.9
max = 5.1
unit = "uA"
cell = "nfet_pair_1_8"

[[spec]]
name = "nfet_pair_1_8_d2_signed_err"
figure = "tb_pair_ratio.nfet_pair_1_8_d2_err_pct"
stretch = true
unit = "%"
cell = "nfet_pair_1_8"
