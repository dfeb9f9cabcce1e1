# Mirror bench of the SKY130 gallery

The DC ratio bench of the gallery's two mirrors ("Architecture: KRAB analog primitives and the
sub-1V reference", section 4 "The primitive library", the gallery; section 7 "Specification and
benches"). Figures: commit 48caf9c, commands below.

| file | what |
|---|---|
| prims/bench/tb_mirror_ratio.sch | the xschem testbench; `make gallery KIT=sky130` netlists it to build/sky130/bench/tb_mirror_ratio.spice |
| prims/bench/mirror_clm_check.spice | the second simulation of section "Check" |
| tests/test_mirror_bench.tcl, tests/cases/mirror_bench_fixture.spice | the bench's own tests (ideal stand-in mirrors) |

## Bench

Each mirror is placed twice. A reference current iref goes into D0 (nfet) or out of D0 (pfet lvt).
In the first copy every output drain is held at v(D0) by a VCVS of gain 1 through a 0 V ammeter,
so the outputs see the diode's VDS and only the drawn layout can make the ratio differ from the
drawn one; in the second copy the outputs sit at vdd/2, which adds channel-length modulation. Per
output k (nfet D1: 1; pfet D1: 1, D2: 3):

    err_pct = 100 (I(Dk) / (k I(D0)) - 1)

The rows limit |err| (figures `*_err_abs_pct`) at equal VDS to 1 % at the three corners. The vdd/2
figures (`*_halfvdd_err_pct`) are stretch rows with no limit: they come from the simple mirror and
from where its outputs sit, not from the layout. Only the mirrors are the block; the sources, VCVS
and ammeters are bench elements.

## Bias

iref = 10 uA per ratio step (D0 is one step, 2 units of W = 4 um (2 fingers of 2 um), L = 1 um).
At tt, 27 C this puts the nfet diode at gm/Id = 15.6 /V and the pfet lvt diode at 8.3 /V (moderate
inversion, as a low-voltage reference's mirrors run), with VGS = 0.672 V and VSG = 0.645 V, so that
the diode leaves at least 0.96 V at 1.62 V (ss_hot), and 10 uA should stay far above the drains'
junction leakage at 100 C (expected from the sizes; not simulated apart). gm/Id is printed by
prims/bench/mirror_clm_check.spice (section "Check"), VGS by the bench.

## Limit

1 % on |err| at equal VDS. At this bias 1 % is 0.6 mV (nfet) to 1.2 mV (pfet) of VGS, i.e. 40 to
120 ohm of extra source wiring in one branch at 10 to 30 uA: a layout fault. A unit left out gives
17 % (pfet D2) to 50 % (a 2-unit branch). Random mismatch is not in this row; it is left to the
Monte Carlo bench of section 7.

## Figures

Made at commit 48caf9c (a clean clone, after `make gallery`) by
`signoff sim signoff/prims_sky130.toml tb_mirror_ratio --corner C` on the extracted netlists, with
`parasitics = "rc"` on the two mirrors as the configuration sets it ("rc"), and the same with
`--schematic`. err in %, signed.

| figure | tt 1.8 V 27 C | ss_hot 1.62 V 100 C | ff_cold 1.98 V -20 C |
|---|---|---|---|
| nmirror_vgs0_v (V), rc | 0.67256 | 0.65714 | 0.67924 |
| pmirror_vsg0_v (V), rc | 0.64618 | 0.62372 | 0.63285 |
| nmirror_d1_err_pct, rc | 0.01991 | 0.017398 | 0.022139 |
| pmirror_d1_err_pct, rc | -0.0026467 | -0.0024101 | -0.0028364 |
| pmirror_d2_err_pct, rc | 0.0040988 | 0.0036126 | 0.0044058 |
| pmirror_d2_ratio, rc | 3.0001 | 3.0001 | 3.0001 |
| nmirror_d1_err_pct, schematic | -3.9e-11 | -3.9e-11 | -3.9e-11 |
| pmirror_d2_err_pct, schematic | 1.9e-11 | 7.7e-11 | 1.7e-10 |
| nmirror_d1_halfvdd_err_pct, rc | 2.4235 | 1.5484 | 3.5082 |
| pmirror_d1_halfvdd_err_pct, rc | 3.025 | 2.2127 | 4.4134 |
| pmirror_d2_halfvdd_err_pct, rc | 3.0323 | 2.2192 | 4.4214 |
| nmirror_d1_halfvdd_err_pct, schematic | 2.4193 | 1.5548 | 3.4937 |
| pmirror_d1_halfvdd_err_pct, schematic | 3.0536 | 2.2592 | 4.4299 |

On the schematic the equal-VDS error is numerical noise; on the extracted mirrors it is their
wiring's resistance (0.022 % at most). An earlier working copy with parasitics "c" on every cell
(no wire resistance; not a commit) gave the same noise-level error on the extracted netlists, which
is why the configuration turns "rc" on for the mirrors. `signoff run signoff/prims_sky130.toml` at
48caf9c ends SIGNOFF OPEN: spec passes; only lvs on guard_ring, which has its own 'tool:' pending
row, is open.

## Check

Run at tt, 1.8 V, 27 C, at commit 48caf9c after `make gallery`, by `(cd build/sky130/bench && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit
.spiceinit && ngspice -b ../../../prims/bench/mirror_clm_check.spice)`, which is not the bench: one
output unit at VDS = VDS(D0), its gds/Id from the model's operating point, and the first-order
channel-length modulation err ~ 100 (gds/Id) (VDS - VDS(D0)).

| quantity | hand / second simulation | bench (extracted, rc) | ratio |
|---|---|---|---|
| nfet: gds/Id (1/V), VDS - VDS(D0) (V) | 0.1146, 0.2279 | | |
| nmirror_d1_halfvdd_err_pct | +2.61 | +2.42 | 1.08 |
| pfet lvt: gds/Id (1/V), VSD - VSD(D0) (V) | 0.1373, 0.2548 | | |
| pmirror_d1_halfvdd_err_pct | +3.50 | +3.03 | 1.16 |
| pmirror_d2_ratio (drawn 3: 12 D2 fingers, 4 D0 fingers in the extracted netlist) | 3 | 3.0001 | 1.00 |
| equal-VDS err, schematic vs extracted | 1e-11 % (schematic) | 0.02 % (rc wiring) | |

The first-order estimate is 8 % (nfet) and 16 % (pfet) above the bench (as expected if gds/Id
falls as VDS grows; not simulated apart);
a factor of 2 or a swapped sign in the bench would stand out, and so would D1 and D2 swapped
(ratio 1/3) or the 1:3 branch not divided by 3. The tests (tests/test_mirror_bench.tcl) hold the
bench's arithmetic on ideal stand-ins: 1.1 % high and low (just past the limit, the absolute figure
positive both ways), 0.9 % (inside), unequal D1 and D2 errors in both orders, +3.0 % at vdd/2 for a
known output conductance, and no figure without the cells or without a reference current.

Not run: mismatch (`--samples`), other corners than the three of the configuration.
