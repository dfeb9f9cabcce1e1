# Tiny gallery sign-off

kind = "analog"
kit = "sky130"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# Ratio bench
[[bench]]
name = "tb_ratio"
deck = "build/sky130/bench/tb_ratio.spice"

[[spec]]
name = "pair_d2_err"
figure = "tb_ratio.pair_d2_err_abs_pct"
max = 1
unit = "%"

[[spec]]
name = "pair_d1_ua"
figure = "tb_ratio.pair_d1_ua"
min = 4.5
max = 5.5
unit = "uA"

[[spec]]
name = "pair_d2_halfvdd_err"
figure = "tb_ratio.pair_d2_halfvdd_err_pct"
stretch = true
unit = "%"
