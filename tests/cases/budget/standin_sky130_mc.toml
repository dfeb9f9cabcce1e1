# Stand-in for the CI budget (design review, finding DR-9): one bench, one nfet, 40 mismatch samples
# at tt and 27 C, as the mc_3sigma row of the reference asks: 40 ngspice runs under signoff.
# Run from the project's root by tests/cases/budget/measure.sh; it signs off nothing.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27
[[corner]]
name = "ss_hi"
process = "ss"
res = "high"
cap = "high"
vdd = 1.0
temp = 27
[[corner]]
name = "ff_lo"
process = "ff"
res = "low"
cap = "low"
vdd = 1.0
temp = 27

[library]
cells = ["nfet_standin"]
layout = ""
schematic = "tests/cases/budget/nfet_standin_sky130.spice"

[[bench]]
name = "op"
deck = "tests/cases/budget/standin_op.spice"

[[spec]]
name = "id_mc"
figure = "op.id_ua"
samples = 40
statistic = "sigma/mean"
max = 0.5
corners = ["tt"]
reason = "a stand-in: only the count of mismatch runs matters"
at = {temp = 27}
