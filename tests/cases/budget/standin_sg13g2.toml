# Stand-in for the CI budget (design review, finding DR-9): one bench, one nfet, at the five corners
# of the locked limits of the reference and three temperatures: 15 ngspice runs under signoff.
# Run from the project's root by tests/cases/budget/measure.sh; it signs off nothing.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27
[[corner]]
name = "ss_wcs"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.08
temp = 27
[[corner]]
name = "ff_bcs"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.08
temp = 27
[[corner]]
name = "sf"
process = "sf"
vdd = 1.08
temp = 27
[[corner]]
name = "fs"
process = "fs"
vdd = 1.08
temp = 27

[library]
cells = ["nfet_standin"]
layout = ""
schematic = "tests/cases/budget/nfet_standin_sg13g2.spice"

[[bench]]
name = "op"
deck = "tests/cases/budget/standin_op.spice"

[[spec]]
name = "id"
figure = "op.id_ua"
max = 1000
unit = "uA"
at = {temp = [-20, 27, 100]}
