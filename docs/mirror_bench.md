# Mirror bench of the SKY130 gallery

The DC ratio bench of the gallery's two mirrors ("Architecture: KRAB analog primitives and the
sub-1V reference", section 4 "The primitive library", the gallery; section 7 "Specification and
benches"). Commit: filled by the lead.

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

`signoff sim signoff/prims_sky130.toml tb_mirror_ratio --corner C` (extracted), and with
`--schematic`. The "c" rows were made with parasitics "c" on every cell (a working copy of the
configuration before wire resistance was turned on); the "rc" rows with `parasitics = "rc"` on the
two mirrors, as signoff/prims_sky130.toml now sets it, so the gated rows see the mirrors' wiring.
err in %, signed.

| figure | tt 1.8 V 27 C | ss_hot 1.62 V 100 C | ff_cold 1.98 V -20 C |
|---|---|---|---|
| nmirror_vgs0_v (V) | 0.67206 | 0.65664 | 0.67874 |
| pmirror_vsg0_v (V) | 0.64522 | 0.62276 | 0.63190 |
| nmirror_d1_err_pct, c | -4.1e-12 | -4.1e-12 | -7.3e-11 |
| pmirror_d1_err_pct, c | 3.1e-11 | -3.9e-11 | 6.5e-11 |
| pmirror_d2_err_pct, c | 3.1e-11 | -1.6e-11 | 7.7e-11 |
| nmirror_d1_err_pct, rc | 0.01991 | 0.01740 | 0.02214 |
| pmirror_d1_err_pct, rc | -0.00265 | -0.00241 | -0.00284 |
| pmirror_d2_err_pct, rc | 0.00410 | 0.00361 | 0.00441 |
| pmirror_d2_ratio, c / rc | 3 / 3.0001 | 3 / 3.0001 | 3 / 3.0001 |
| nmirror_d1_halfvdd_err_pct, c | 2.4193 | 1.5416 | 3.5089 |
| pmirror_d1_halfvdd_err_pct, c | 3.0536 | 2.2350 | 4.4519 |
| pmirror_d2_halfvdd_err_pct, c | 3.0536 | 2.2350 | 4.4519 |
| nmirror_d1_halfvdd_err_pct, schematic | 2.4193 | 1.5548 | 3.4937 |
| pmirror_d1_halfvdd_err_pct, schematic | 3.0536 | 2.2592 | 4.4299 |

With "c" no wire resistance is extracted, so the equal-VDS error is numerical noise (schematic:
1e-11 % too) and the rows see only a unit that is missing or miswired; LVS sees those as well. With
"rc" the figure is the wiring's (0.02 % at most). `signoff run signoff/prims_sky130.toml --only
spec -v` passes on both. A full `signoff run signoff/prims_sky130.toml` ends SIGNOFF OPEN: only
lvs on guard_ring, which has its own 'tool:' pending row, is open.

## Check

Run at tt, 1.8 V, 27 C, by `(cd build/sky130/bench && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit
.spiceinit && ngspice -b ../../../prims/bench/mirror_clm_check.spice)`, which is not the bench: one
output unit at VDS = VDS(D0), its gds/Id from the model's operating point, and the first-order
channel-length modulation err ~ 100 (gds/Id) (VDS - VDS(D0)).

| quantity | hand / second simulation | bench (extracted, c) | ratio |
|---|---|---|---|
| nfet: gds/Id (1/V), VDS - VDS(D0) (V) | 0.1146, 0.2279 | | |
| nmirror_d1_halfvdd_err_pct | +2.61 | +2.42 | 1.08 |
| pfet lvt: gds/Id (1/V), VSD - VSD(D0) (V) | 0.1373, 0.2548 | | |
| pmirror_d1_halfvdd_err_pct | +3.50 | +3.05 | 1.15 |
| pmirror_d2_ratio (drawn 3: 12 D2 fingers, 4 D0 fingers in the extracted netlist) | 3 | 3 (c), 3.0001 (rc) | 1.00 |
| equal-VDS err, schematic vs extracted (c) | 1e-11 % | 1e-11 % | |

The first-order estimate is 8 % (nfet) and 15 % (pfet) above the bench (as expected if gds/Id
falls as VDS grows; not simulated apart);
a factor of 2 or a swapped sign in the bench would stand out, and so would D1 and D2 swapped
(ratio 1/3) or the 1:3 branch not divided by 3. The tests (tests/test_mirror_bench.tcl) hold the
bench's arithmetic on ideal stand-ins: 1.1 % high and low (just past the limit, the absolute figure
positive both ways), 0.9 % (inside), unequal D1 and D2 errors in both orders, +3.0 % at vdd/2 for a
known output conductance, and no figure without the cells or without a reference current.

Not run: mismatch (`--samples`), other corners than the three of the configuration.
