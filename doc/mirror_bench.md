# Mirror and pair bench of the SKY130 gallery

This note describes the DC ratio benches of 13 of the gallery's MOS cells, 8 mirrors and 5 pairs.
The architecture document places them in its sections "The primitive library" (the gallery) and
"Specification and benches". The 3 guard ring cells and nfet_mirror_short_gate_nf2, the mirror at
the shortest gate that the generator accepts with two fingers, have no ratio bench. The figures of
the first two mirrors (nfet_mirror_interdigitated, pfet_lvt_mirror_1_1_3) were made at commit
48caf9c, those of the other 11 cells and of the pair bench at commit db1e62f, each by the command
given with it below.

| file | what |
|---|---|
| prims/bench/tb_mirror_ratio.sch | the mirrors' xschem testbench; `make gallery KIT=sky130` netlists it to build/sky130/bench/tb_mirror_ratio.spice |
| prims/bench/tb_pair_ratio.sch | the pairs' xschem testbench; `make gallery KIT=sky130` netlists it to build/sky130/bench/tb_pair_ratio.spice |
| prims/bench/mirror_clm_check.spice | the second simulation of section "Check" (the vdd/2 figures) |
| prims/bench/ratio_bias_check.spice | the second simulation of section "Bias" (gm/Id of each cell's unit at the bench's current) |
| tests/test_mirror_bench.tcl, tests/cases/mirror_bench_fixture.spice | the mirror bench's own tests (ideal stand-in mirrors) |
| tests/test_pair_bench.tcl, tests/cases/pair_bench_fixture.spice | the pair bench's own tests (ideal stand-in pairs) |

You build both decks with `make gallery KIT=sky130`. `signoff run signoff/prims_sky130.toml` runs
them on the extracted cells at the gallery's three corners, and `signoff sim
signoff/prims_sky130.toml BENCH --corner C` runs one bench at one corner (add `--schematic` to run
it on the schematic).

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

The generators' other six mirrors are in the same bench, equal-VDS copy only, each with its own
reference current into (nfet) or out of (pfet) D0 and a VCVS holding every output at v(D0). The
1:2:3:4 mirror without a diode (ports G D0 D1 D2 D3 S B) has G tied to D0 in the bench, so D0 is
its diode. k is the drawn ratio of Dk to D0: nfet_mirror_1_1_min 1; nfet_mirror_1_2_dummies2 2;
nfet_lvt_mirror_1_2_3_4_gate 2, 3, 4; pfet_hvt_mirror_2_1_centroid 1/2 (D0 is the two-step
branch); pfet_mirror_rows2_ring_min 1; pfet_lvt_mirror_1_3_min 3. Figures
`CELL_dK_err_pct`, `CELL_dK_err_abs_pct` (the row), `CELL_dK_ratio` = I(Dk)/I(D0),
`CELL_iref_ua`, and the diode's `CELL_vgs0_v` (nfet) or `CELL_vsg0_v` (pfet).

The pair bench (prims/bench/tb_pair_ratio.sch) takes the gallery's five pairs:
- shared source (nfet_pair_abba, nfet_pair_abba_baab, nfet_pair_wide_dummies2; ports D1 D2 G1 G2 S
  B): G1, G2, D1 and D2 all at vcm = 1.0 V (D1 and D2 through 0 V ammeters), B at ground, and an
  ideal tail sinking twice the branch current from S. Each device then sees VDS = VGS, as a diode;
  with equal gate, drain and source voltages at the ports, the current imbalance is the figure:
  err = 100 (I(D2) / I(D1) - 1). The shared source sits 0.26 to 0.32 V above ground (printed as
  `CELL_vs_v`).
- one gate line, separate sources (nfet_pair_1_8, pfet_lvt_pair_1_50_rows2; ports G D1 D2 S1 S2 B):
  S1, S2 and B at the rail (ground, or vdd for the pfet), G tied to D1, a reference current into
  (out of) D1, D2 held at v(D1) by a VCVS through a 0 V ammeter, as in the mirror bench:
  err = 100 (I(D2) / (K I(D1)) - 1), K = 8 and 50 (D2 has K times D1's units).

Figures `CELL_d2_err_pct`, `CELL_d2_err_abs_pct` (the row), `CELL_d2_ratio` = I(D2)/I(D1),
`CELL_d1_ua`, and `CELL_vs_v` or the diode's `CELL_vgs1_v` / `CELL_vsg1_v`. The rows limit the
absolute figures to 1 % at the three corners. Every MOS cell that a bench measures has
`parasitics = "rc"` in the configuration, so the rows see the wiring's resistance.

Each pair prints its ratio and error only when D1 carries more than 1 nA, so that the row of a
dead pair has no value and fails. A dead pair's branch currents are the solver's residue, and their
ratio can come out as the drawn one. Before the floor, nfet_pair_abba with no tail current carried
7 pA in D1 and met its row at 0.00119 % (`signoff sim signoff/prims_sky130.toml tb_pair_ratio
--corner tt --at i_abba=0` at commit 47217ec). At commit b452f73 the same command prints no error
for it and its row is not measured, and with `--at i_r8=0` only the 1:8 pair's row is not measured,
where before ngspice stopped on the division by zero and no row of the bench had a value. On the
real cells every D1 carries 0.5 uA or more, and the floor changes no figure: `signoff sim
signoff/prims_sky130.toml tb_pair_ratio --corner tt` printed the same 26 figures at both commits.

Each mirror prints its ratios and errors, at equal VDS and at vdd/2, only when its reference branch
D0 carries more than 1 nA, for the same reason. Before this floor, with every reference of the
bench at 1 pA, every mirror met its rows, at 2.9e-5 % (nfet_lvt_mirror_1_2_3_4_gate, D2) to
0.147 % (pfet_mirror_rows2_ring_min), and at 5 pA at 1.5e-5 % to 0.031 %. With one reference at 0
ngspice stopped on the division by zero and no row of the bench had a value. These are the commands
below at commit c03c4b4, and the second with `iref=0` changed to `i_nmin=0` or `i_pmin=0`.

    signoff sim signoff/prims_sky130.toml tb_mirror_ratio --corner tt --at iref=1p --at i_nmin=1p \
        --at i_n12=1p --at i_nlvt=1p --at i_phvt=1p --at i_prows=1p --at i_pmin=1p
    signoff sim signoff/prims_sky130.toml tb_mirror_ratio --corner tt --at iref=0

At commit 3af7f00 the first command leaves all 14 rows of the bench not measured. The second leaves
the six rows of the first two mirrors not measured, and the other mirrors' rows keep their figures,
as `--at i_pmin=0` does for pfet_lvt_mirror_1_3_min's row. The smallest reference on the real cells
is 0.5 uA, and the floor changes no figure. `signoff sim signoff/prims_sky130.toml tb_mirror_ratio
--corner C`, with and without `--schematic`, printed the same 56 figures at each of the three
corners at commits c03c4b4 and 3af7f00, and `signoff run signoff/prims_sky130.toml` gave the same
246 extracted values of both benches at the two commits.

## Bias

iref = 10 uA per ratio step (D0 is one step, 2 units of W = 4 um (2 fingers of 2 um), L = 1 um).
At tt, 27 C this puts the nfet diode at gm/Id = 15.6 /V and the pfet lvt diode at 8.3 /V (moderate
inversion, as a low-voltage reference's mirrors run), with VGS = 0.672 V and VSG = 0.645 V, so that
the diode leaves at least 0.96 V at 1.62 V (ss_hot), and 10 uA should stay far above the drains'
junction leakage at 100 C (expected from the sizes; not simulated apart). gm/Id is printed by
prims/bench/mirror_clm_check.spice (section "Check"), VGS by the bench.

The other 11 cells: each current puts the units of the reference branch (both branches of a
shared-source pair) at about 0.55 of their weak-inversion gm/Id at tt, 27 C, i.e. an inversion
coefficient IC of 1.0 to 1.6 in the EKV form gm/Id = (gm/Id)wi 2 / (1 + sqrt(1 + 4 IC)); moderate
inversion is IC 0.1 to 10, a fraction of 0.92 down to 0.27. gm/Id of one unit, diode-connected with
source and bulk at its rail, at the bench's current per unit and at 1 nA (weak inversion), from
`(cd build/sky130/bench && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit && ngspice -b
../../../prims/bench/ratio_bias_check.spice)`, tt, 1.8 V, 27 C (commit db1e62f). The
first two rows are the mirrors above, for comparison (the pfet lvt unit at 10 uA per step sits
deeper, IC about 5). W per unit is its fingers times the finger width; density per um of W and
per square (W/L).

| cell | reference branch | branch current (uA) | per unit (uA) | uA/um | uA/square | gm/Id (1/V) | gm/Id at 1 nA (1/V) | fraction | IC | VGS or VSG (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_mirror_interdigitated | D0, 2 units of W/L = 4/1 um | 10 | 5 | 1.25 | 1.25 | 15.6 | 27.9 | 0.56 | 1.4 | 0.672 |
| pfet_lvt_mirror_1_1_3 | D0, 2 units of W/L = 4/1 um | 10 | 5 | 1.25 | 1.25 | 8.3 | 22.9 | 0.36 | 4.9 | 0.645 |
| nfet_mirror_1_1_min | D0, 1 unit of W/L = 0.42/0.15 um | 2 | 2 | 4.76 | 0.714 | 15.5 | 27.3 | 0.57 | 1.3 | 0.747 |
| nfet_mirror_1_2_dummies2 | D0, 1 unit of W/L = 3/0.5 um | 10 | 10 | 3.33 | 1.67 | 13.9 | 25.5 | 0.54 | 1.5 | 0.738 |
| nfet_lvt_mirror_1_2_3_4_gate | D0, 1 unit of W/L = 12/2 um | 5 | 5 | 0.417 | 0.833 | 17.7 | 31.3 | 0.56 | 1.4 | 0.515 |
| pfet_hvt_mirror_2_1_centroid | D0, 4 units of W/L = 2/0.5 um | 4 | 1 | 0.5 | 0.25 | 14.9 | 26.0 | 0.57 | 1.3 | 1.039 |
| pfet_mirror_rows2_ring_min | D0, 2 units of W/L = 4/1 um | 4 | 2 | 0.5 | 0.5 | 13.1 | 24.3 | 0.54 | 1.6 | 1.075 |
| pfet_lvt_mirror_1_3_min | D0, 2 units of W/L = 0.42/0.35 um | 0.5 | 0.25 | 0.595 | 0.208 | 12.1 | 22.2 | 0.54 | 1.5 | 0.316 |
| nfet_pair_abba | D1 and D2, 2 units each of W/L = 4/1 um | 10 each | 5 | 1.25 | 1.25 | 15.6 | 27.9 | 0.56 | 1.4 | 0.672 |
| nfet_pair_abba_baab | D1 and D2, 4 units each of W/L = 4/1 um | 20 each | 5 | 1.25 | 1.25 | 15.6 | 27.9 | 0.56 | 1.4 | 0.672 |
| nfet_pair_wide_dummies2 | D1 and D2, 2 units each of W/L = 80/4 um | 50 each | 25 | 0.312 | 1.25 | 16.6 | 27.0 | 0.62 | 1.0 | 0.629 |
| nfet_pair_1_8 | D1, 1 unit of W/L = 4/1 um (D2 40 uA) | 5 | 5 | 1.25 | 1.25 | 15.6 | 27.9 | 0.56 | 1.4 | 0.672 |
| pfet_lvt_pair_1_50_rows2 | D1, 2 units of W/L = 1/1 um (D2 25 uA) | 0.5 | 0.25 | 0.25 | 0.25 | 12.8 | 23.1 | 0.56 | 1.4 | 0.470 |

The output branches carry k times the reference current at the same density. The shared-source
pairs in the bench have S 0.26 to 0.32 V above the bulk, which the table's units (S at the bulk) do
not have. The pfet units' gm/Id still rises by 2 to 8 % from 2 nA to 1 nA (an exploration run in the
working copy, not kept; the nfet units' by 1 to 2 %), so for them the fraction is an upper bound
and IC a lower bound. The smallest currents (0.5 uA) are far above the junction leakage of these
drains at 100 C as expected from their size (not simulated apart; the ss_hot runs include the
model's junction currents).

## Limit

1 % on |err| at equal VDS. At this bias 1 % is 0.6 mV (nfet) to 1.2 mV (pfet) of VGS, i.e. 40 to
120 ohm of extra source wiring in one branch at 10 to 30 uA: a layout fault. A unit left out gives
17 % (pfet D2) to 50 % (a 2-unit branch). Random mismatch is not in this row, and no bench of the
gallery measures it.

The same limit on the other 11 cells. 1 % of current takes a VGS difference of 0.01 / (gm/Id),
i.e. 10 mV divided by gm/Id in 1/V; divided by the largest branch current it is the extra source
resistance in that branch that reaches the limit. The smallest error of one unit left out is
100 / n % for an n-unit output branch (its current falls by 1/n) and 100 / (n0 - 1) % for an
n0-unit reference branch.

| cell | 1 % in VGS (mV) | largest branch (uA) | extra source wiring for 1 % (ohm) | one unit left out (%) |
|---|---|---|---|---|
| nfet_mirror_1_1_min | 0.65 | 2 | 320 | 100 (D1, 1 unit) |
| nfet_mirror_1_2_dummies2 | 0.72 | 20 | 36 | 50 (D1, 2 units) |
| nfet_lvt_mirror_1_2_3_4_gate | 0.57 | 20 | 28 | 25 (D3, 4 units) |
| pfet_hvt_mirror_2_1_centroid | 0.67 | 4 | 170 | 33 (D0, 4 units) |
| pfet_mirror_rows2_ring_min | 0.76 | 4 | 190 | 50 (D1, 2 units) |
| pfet_lvt_mirror_1_3_min | 0.83 | 1.5 | 550 | 17 (D1, 6 units) |
| nfet_pair_abba | 0.64 | 10 | 64 | 50 (2 units a side) |
| nfet_pair_abba_baab | 0.64 | 20 | 32 | 25 (4 units a side) |
| nfet_pair_wide_dummies2 | 0.60 | 50 | 12 | 50 (2 units a side) |
| nfet_pair_1_8 | 0.64 | 40 | 16 | 12.5 (D2, 8 units) |
| pfet_lvt_pair_1_50_rows2 | 0.78 | 25 | 31 | 1.0 (D2, 100 units) |

One of the 100 D2 units of the 1:50 pair left out gives 1.0 %, at the limit itself: with the wiring's
-0.36 % (section "Figures") the sum is about -1.36 % and fails, but the row is no reliable catch of a
single missing D2 unit there. Every other cell's unit left out is 12 times the limit or more.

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

The other 11 cells, made at commit db1e62f (a clean clone after `make gallery
KIT=sky130`) by `signoff sim signoff/prims_sky130.toml tb_mirror_ratio --corner C` and
`signoff sim signoff/prims_sky130.toml tb_pair_ratio --corner C`, on the extracted netlists with
`parasitics = "rc"` on every measured cell, and the same with `--schematic`. The same runs repeated
the first two mirrors' figures above to the printed digits, except the schematic's equal-VDS
noise (now -1.1e-10 to 5.4e-11 %). err in %, signed; the rows limit its absolute
value to 1.

| figure | tt 1.8 V 27 C | ss_hot 1.62 V 100 C | ff_cold 1.98 V -20 C | schematic, largest abs of the 3 corners |
|---|---|---|---|---|
| nfet_mirror_1_1_min_d1_err_pct | 0.0013319 | 0.0011625 | 0.0015039 | 5.2e-11 |
| nfet_mirror_1_2_dummies2_d1_err_pct | 0.0071342 | 0.0060683 | 0.0080668 | 6.5e-11 |
| nfet_lvt_mirror_1_2_3_4_gate_d1_err_pct | 0.18577 | 0.16315 | 0.20577 | 1.8e-10 |
| nfet_lvt_mirror_1_2_3_4_gate_d2_err_pct | 0.24708 | 0.21701 | 0.27367 | 2.9e-10 |
| nfet_lvt_mirror_1_2_3_4_gate_d3_err_pct | 0.26913 | 0.23633 | 0.29813 | 3.2e-10 |
| pfet_hvt_mirror_2_1_centroid_d1_err_pct | -0.00053947 | -0.00041214 | -0.00065742 | 5.7e-11 |
| pfet_mirror_rows2_ring_min_d1_err_pct | -5.1338e-07 | -3.5795e-07 | -6.6881e-07 | 3e-11 |
| pfet_lvt_mirror_1_3_min_d1_err_pct | -0.00094939 | -0.00079759 | -0.0011857 | 1.4e-10 |
| nfet_pair_abba_d2_err_pct | -0.0098277 | -0.0085941 | -0.010955 | 0 |
| nfet_pair_abba_baab_d2_err_pct | -7.041e-06 | -6.9422e-06 | -7.1398e-06 | 6.9e-11 |
| nfet_pair_wide_dummies2_d2_err_pct | -0.59092 | -0.50725 | -0.66007 | 4.4e-10 |
| nfet_pair_1_8_d2_err_pct | -0.65332 | -0.57166 | -0.72556 | 1.5e-10 |
| pfet_lvt_pair_1_50_rows2_d2_err_pct | -0.36457 | -0.3312 | -0.3952 | 4.4e-09 |

| figure (extracted, rc) | tt | ss_hot | ff_cold |
|---|---|---|---|
| nfet_mirror_1_1_min_vgs0_v (V) | 0.74781 | 0.77587 | 0.71698 |
| nfet_mirror_1_2_dummies2_vgs0_v (V) | 0.73872 | 0.73599 | 0.73572 |
| nfet_lvt_mirror_1_2_3_4_gate_vgs0_v (V) | 0.51634 | 0.49926 | 0.52286 |
| pfet_hvt_mirror_2_1_centroid_vsg0_v (V) | 1.0384 | 0.94342 | 1.0884 |
| pfet_mirror_rows2_ring_min_vsg0_v (V) | 1.0758 | 0.97793 | 1.1327 |
| pfet_lvt_mirror_1_3_min_vsg0_v (V) | 0.31645 | 0.32064 | 0.27639 |
| nfet_pair_abba_vs_v (V) | 0.2701 | 0.2824 | 0.26492 |
| nfet_pair_abba_baab_vs_v (V) | 0.27007 | 0.28238 | 0.2649 |
| nfet_pair_wide_dummies2_vs_v (V) | 0.29845 | 0.31584 | 0.28987 |
| nfet_pair_1_8_vgs1_v (V) | 0.67244 | 0.65701 | 0.67911 |
| pfet_lvt_pair_1_50_rows2_vsg1_v (V) | 0.46985 | 0.43082 | 0.4658 |
| nfet_lvt_mirror_1_2_3_4_gate_d3_ratio | 4.0108 | 4.0095 | 4.0119 |
| pfet_hvt_mirror_2_1_centroid_d1_ratio | 0.499997 | 0.499998 | 0.499997 |
| nfet_pair_1_8_d2_ratio | 7.9477 | 7.9543 | 7.942 |
| pfet_lvt_pair_1_50_rows2_d2_ratio | 49.818 | 49.834 | 49.802 |

Every row holds at every corner. Three cells use much of the limit: nfet_pair_1_8 (-0.73 % at
ff_cold), nfet_pair_wide_dummies2 (-0.66 %) and pfet_lvt_pair_1_50_rows2 (-0.40 %), then
nfet_lvt_mirror_1_2_3_4_gate (0.30 % on D3). Their schematic errors are noise, and with
parasitics "c" on these four cells (a scratch configuration in the working copy, removed after the
run; tt only) their extracted errors fell to 0 to 4e-9 %: the figure is the wire resistance of the
drawn cells, carrying 20 to 50 uA. For the 1:8 pair, -0.65 % at gm/Id = 15.6 /V is 0.42 mV of
VGS, about 10 ohm of source wiring shared by D2's 40 uA (an estimate from the figure, not an
extraction of that resistance). The figure grows with the branch current: at twice these currents
the 1:8 pair would be near the limit (a first-order estimate, not simulated).

The 1:8 pair now takes `-bus 2` (Layout primitives: user guide, Wide buses), which gives each of
its source and drain buses two route tracks with a via1 and a via2 on each. `signoff run
signoff/prims_sky130.toml` at commit 8eeff98 ends SIGNOFF PASS with nfet_pair_1_8_d2_err at
0.315752 % (tt), 0.2761 % (ss_hot) and 0.35088 % (ff_cold), absolute values. The figures of the
other cells above are unchanged by it, as `-bus` is 1 for them.

## Check

Run at tt, 1.8 V, 27 C, at commit 48caf9c after `make gallery`, by `(cd build/sky130/bench && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit
.spiceinit && ngspice -b ../../../prims/bench/mirror_clm_check.spice)`, which is not the bench. The
deck biases each mirror's diode of two units at iref = 10 uA and holds one output unit at VDS =
VDS(D0) through a VCVS. It prints that unit's gds/Id and the diode units' gm/Id from the model's
operating point, and the first-order channel-length modulation err ~ 100 (gds/Id) (VDS - VDS(D0))
at VDS = vdd/2 (VSD for the pfet lvt).

| quantity | hand / second simulation | bench (extracted, rc) | ratio |
|---|---|---|---|
| nfet: gds/Id (1/V), VDS - VDS(D0) (V) | 0.1146, 0.2279 | | |
| nmirror_d1_halfvdd_err_pct | +2.61 | +2.42 | 1.08 |
| pfet lvt: gds/Id (1/V), VSD - VSD(D0) (V) | 0.1373, 0.2548 | | |
| pmirror_d1_halfvdd_err_pct | +3.50 | +3.03 | 1.16 |
| pmirror_d2_ratio (drawn 3: 12 D2 fingers, 4 D0 fingers in the extracted netlist) | 3 | 3.0001 | 1.00 |
| equal-VDS err, schematic vs extracted | 1e-11 % (schematic) | 0.02 % (rc wiring) | |

The ratio pairs' ratio (a new figure kind of the pair bench) against the drawn ratio counted in
the extracted netlists that `signoff run signoff/prims_sky130.toml` leaves in
build/signoff/prims_sky130/netlists/, commit db1e62f: the summed W of the devices whose
drain or source is on net D1, D2 (or Dk), by

    awk '/^X/ { w = ""; for (i = 1; i <= NF; i++) if ($i ~ /^w=/) w = substr($i, 3);
                for (i = 2; i <= 4; i += 2) { n = $i; sub(/__.*/, "", n);
                  if (n ~ /^D[0-9]$/) { W[n] += w; N[n]++ } } }
         END { for (n in W) printf "%s: %d devices, W = %g um\n", n, N[n], W[n] }' \
        build/signoff/prims_sky130/netlists/CELL.spice

(all devices of a cell have the same L).

| quantity | from the extracted devices | bench (extracted, rc, tt) | bench / count |
|---|---|---|---|
| nfet_pair_1_8_d2_ratio | 8: D2 16 devices, 32 um; D1 2 devices, 4 um | 7.9477 | 0.9935 |
| pfet_lvt_pair_1_50_rows2_d2_ratio | 50: D2 100 devices, 100 um; D1 2 devices, 2 um | 49.818 | 0.9964 |
| nfet_lvt_mirror_1_2_3_4_gate_d1, d2, d3_ratio | 2, 3, 4: 24, 36, 48 um against D0 12 um | 2.0037, 3.0074, 4.0108 | 1.002 to 1.003 |
| pfet_hvt_mirror_2_1_centroid_d1_ratio | 0.5: D1 4 um against D0 8 um | 0.499997 | 1.000 |
| the same ratios on the schematic (`--schematic`) | 8, 50, 2, 3, 4, 0.5 | 8, 50, 2, 3, 4, 0.5 | 1 |

The bench agrees with the count within 0.7 %, and its err has the sign of ratio - K (7.9477 < 8,
err -0.65 %). A factor of 2 (4 or 16, 25 or 100), D1 and D2 swapped (1/8, 1/50) or a ratio not
divided by K would stand out. The shared-source pairs' sign is held by the tests on stand-ins (D2
above D1 gives a positive err, D1 above D2 a negative one), not by a second simulation.

The first-order estimate is 8 % (nfet) and 16 % (pfet) above the bench (as expected if gds/Id
falls as VDS grows; not simulated apart);
a factor of 2 or a swapped sign in the bench would stand out, and so would D1 and D2 swapped
(ratio 1/3) or the 1:3 branch not divided by 3. The tests (tests/test_mirror_bench.tcl) hold the
bench's arithmetic on ideal stand-ins: 1.1 % high and low (just past the limit, the absolute figure
positive both ways), 0.9 % (inside), unequal D1 and D2 errors in both orders, +3.0 % at vdd/2 for a
known output conductance, and no figure without the cells or without a reference current. The same
cases cover the other six mirrors (each at its drawn ratio, 1.1 % high and low, 0.9 % both ways, a
different error on every output in one order and the reverse, one cell missing, no reference
current). Every mirror prints no ratio or error when every reference is 1 pA (a dead mirror) or
0.99 nA, and prints its error when every reference is 1.01 nA. tests/test_pair_bench.tcl does the
same for the pair bench (D2 above and below D1 or K I(D1), each pair its own figure in both orders,
the tail's split and the shared source's voltage, no cells, one cell missing, no tail or reference
current, a dead pair, and D1 just either side of 1 nA).

Not run here: mismatch (`--samples`), other corners than the three of the configuration (the
crossing corners are in the crossings document), the vdd/2
copies for the other 11 cells (equal VDS only), and a second simulation of a shared-source pair's
imbalance (for example a known gate offset against -(gm/Id) dV).

## SG13G2

The SG13G2 gallery's two mirrors and two pairs have their own benches, with the method of
section "Bench" unchanged. The cells have the sizes and patterns of the SKY130 gallery's first
four, drawn with the kit's sg13_lv_nmos and sg13_lv_pmos, so every unit is W/L = 4/1 um in 2
fingers of 2 um. guard_ring has no bench. Each figure below names the commit that made it.

| file | what |
|---|---|
| prims/bench/tb_mirror_ratio_sg13g2.sch | the mirrors' xschem testbench, which `make gallery KIT=sg13g2` netlists to build/sg13g2/bench/tb_mirror_ratio_sg13g2.spice |
| prims/bench/tb_pair_ratio_sg13g2.sch | the pairs' xschem testbench, which `make gallery KIT=sg13g2` netlists to build/sg13g2/bench/tb_pair_ratio_sg13g2.spice |
| tests/test_mirror_bench_sg13g2.tcl, tests/cases/mirror_bench_sg13g2_fixture.spice | the mirror bench's own tests (ideal stand-in mirrors) |
| tests/test_pair_bench_sg13g2.tcl, tests/cases/pair_bench_sg13g2_fixture.spice | the pair bench's own tests (ideal stand-in pairs) |
| tests/cases/pair_bench_sg13g2_diode_fixture.spice | a stand-in 1:8 pair whose D1 is an exponential diode, for the test of the gm/Id sweep's tolerance |
| prims/bench/sg13g2_clm_check.spice | the second simulation of the vdd/2 figures (section "Checks on SG13G2") |
| prims/bench/sg13g2_weak_gm_id_check.spice | the second simulation of the weak-inversion gm/Id (section "Checks on SG13G2") |

You build both decks with `make gallery KIT=sg13g2`. `signoff run signoff/prims_sg13g2.toml` runs
them on the extracted cells at the configuration's three corners, and `signoff sim
signoff/prims_sg13g2.toml BENCH --corner C` runs one bench at one corner (add `--schematic` to run
it on the schematic).

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.2 | 27 |
| ss_hot | ss, res, cap and hbt wcs | 1.08 | 100 |
| ff_cold | ff, res, cap and hbt bcs | 1.32 | -20 |

### Bench on SG13G2

| cell | branches (units of W/L = 4/1 um) | copies in the bench | rows (limit) |
|---|---|---|---|
| nfet_mirror_interdigitated | D0 2, D1 2 | D1 at v(D0), and D1 at vdd/2 | nfet_mirror_interdigitated_d1_err (1 %), nfet_mirror_interdigitated_d1_halfvdd_err (stretch) |
| pfet_mirror_1_1_3 | D0 2, D1 2, D2 6, in two rows | D1 and D2 at v(D0), and at vdd/2 | pfet_mirror_1_1_3_d1_err, pfet_mirror_1_1_3_d2_err (1 %), and their halfvdd rows (stretch) |
| nfet_pair_abba | D1 2, D2 2, shared source | G1, G2, D1 and D2 at vcm = 0.65 V, ideal tail of 20 uA | nfet_pair_abba_d2_err (1 %) |
| nfet_pair_1_8 | D1 1, D2 8, one gate line | D1 the diode, D2 at v(D1) | nfet_pair_1_8_d2_err (1 %) |

The copies and the error err = 100 (I(Dk) / (k I(D0)) - 1) are those of section "Bench". Every
MOS cell that a bench measures has `parasitics = "rc"` in the configuration. The figures are named
by cell, as the SKY130 bench names its other mirrors.

| figure | what |
|---|---|
| `CELL_dK_err_abs_pct` | \|err\| of output k at equal VDS, the row (pairs: k = 2 against D1) |
| `CELL_dK_err_pct`, `CELL_dK_ratio` | err signed, and I(Dk)/I(D0) (pairs: I(D2)/I(D1)) |
| `CELL_dK_halfvdd_err_pct`, `CELL_dK_halfvdd_err_abs_pct` | err of the mirrors' vdd/2 copy, the stretch row |
| `CELL_iref_ua`, `CELL_d1_ua` | the reference current of a mirror, the D1 current of a pair (uA) |
| `CELL_vgs0_v`, `CELL_vsg0_v`, `CELL_vgs1_v` | the diode's voltage (V) |
| `nfet_pair_abba_vs_v`, `vcm_v`, `halfvdd_v` | the shared source, the pair's gate and drain voltage, the vdd/2 source (V) |
| `CELL_gm_id_per_v`, `CELL_gm_id_weak_per_v`, `CELL_weak_d1_na` | the bias, below (1/V, nA) |

The SG13G2 benches differ from the SKY130 ones in two ways.

- They print the bias that they set. After the operating point a DC sweep steps each diode's
  reference current 1 % either way, and gm/Id = (dI / I) / dVGS is printed as
  `CELL_gm_id_per_v` (both mirrors' D0 and the 1:8 pair's D1). As the diode's VDS moves with its
  VGS, this figure is (gm + gds) / Id of the diode. A second sweep takes the vdd/2
  copy of each mirror to 2 nA (1 nA per D0 unit) and prints D1's gm/Id against v(D0) as
  `CELL_gm_id_weak_per_v`, with D1's current as `CELL_weak_d1_na`. The reference is D1 and not
  the diode, because the nfet diode at 1 nA has only about 30 mV across it, below saturation,
  where its gm/Id reads high. D1 sits at vdd/2 and is saturated. Both benches run their sweeps
  with reltol = 1e-6, abstol = 1e-15 A and vntol = 1e-9 V after the operating point, as ngspice's
  defaults left the pfet's weak-inversion figure 1.4 % off and the 1:8 pair's gm/Id 0.17 % low
  (section "Checks on SG13G2").
- vcm is 0.65 V, which leaves the shared source 0.29 to 0.32 V above ground (printed as
  `nfet_pair_abba_vs_v`), as 1.0 V does on SKY130 at 1.8 V.

Every pair and every mirror prints its ratios and errors only above the 1 nA floor of section
"Bench", in D1 for a pair and in D0 for a mirror, and each copy at vdd/2 only above 1 nA in its
own D0. The gm/Id sweeps at the bench current run only above it too. Until commit b5256b0 only the
shared-source pair had the floor. At commit c03c4b4, before the floors, dead cells printed figures,
and the nfet ones met their rows.

| command at commit c03c4b4 (`signoff sim signoff/prims_sg13g2.toml BENCH --corner tt ...`) | printed |
|---|---|
| tb_pair_ratio_sg13g2 `--at i_r8=1p` | the 1:8 pair's row met at 0.00139 % |
| tb_pair_ratio_sg13g2 `--at i_r8=0` | ngspice stopped on the division by zero, and neither pair's row had a value |
| tb_mirror_ratio_sg13g2 `--at i_nmirror=1p --at i_pmirror=1p` | the nfet mirror's row met at 0.000253 %, the pfet mirror's rows missed at 1.23 and 1.22 % |
| tb_mirror_ratio_sg13g2 `--at i_nmirror=5p --at i_pmirror=5p` | the nfet mirror's row met at 0.000253 %, the pfet mirror's rows missed at 1.33 and 1.34 % |
| tb_mirror_ratio_sg13g2 `--at i_nmirror=0` or `--at i_pmirror=0` | ngspice stopped on the division by zero, and no row of the bench had a value |

At commit 3af7f00 each of these commands leaves the rows of each dead cell not measured, with a
mirror's vdd/2 rows, and the rows of a cell with its reference keep their figures. On the real
cells every reference is 5 uA or more, and the floors change no figure. `signoff sim
signoff/prims_sg13g2.toml BENCH --corner C`, with and without `--schematic`, printed the same
figures at each of the three corners at commits c03c4b4 and 3af7f00 (26 of the mirror bench, 12 of
the pair bench), except nfet_pair_1_8_gm_id_per_v, which the tight sweep moves (section "Checks on
SG13G2"). `signoff run signoff/prims_sg13g2.toml` gave the same extracted values at the two
commits, with the same exception.

### Bias on SG13G2

Each cell's current puts its units at the inversion level where the SKY130 bench put its
counterpart's (section "Bias"), measured as gm/Id at the bench current over gm/Id in weak
inversion, with IC from the same EKV form. The SKY130 nfet units sit at 0.56 (IC 1.4) and the
SKY130 pfet lvt units of pfet_lvt_mirror_1_1_3 at 0.36 (IC 4.9). The nfet units take 5 uA, as on
SKY130, and the pfet units 4 uA, because 5 uA puts the SG13G2 pfet unit at 0.33 (IC 5.9, gm/Id =
10.551 /V against 31.513 /V in weak inversion, from `signoff sim signoff/prims_sg13g2.toml
tb_mirror_ratio_sg13g2 --corner tt --at i_pmirror=10u` at commit 8884a10). The table's figures are
from `signoff run signoff/prims_sg13g2.toml` at commit 8884a10, extracted with "rc", tt, 1.2 V,
27 C, except the 1:8 pair's gm/Id, which is from the same run at commit 3af7f00, after its sweep
took tight solver tolerances.

| cell | reference branch | branch current (uA) | per unit (uA) | uA/um | gm/Id (1/V) | weak-inversion gm/Id (1/V) | fraction | IC | VGS or VSG (V) | SKY130 counterpart, fraction and IC |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_mirror_interdigitated | D0, 2 units | 10 | 5 | 1.25 | 17.26 | 31.40 | 0.55 | 1.5 | 0.317 | 0.56, 1.4 |
| pfet_mirror_1_1_3 | D0, 2 units | 8 | 4 | 1.0 | 11.56 | 31.51 | 0.37 | 4.7 | 0.491 | 0.36, 4.9 |
| nfet_pair_abba | D1 and D2, 2 units each | 10 each | 5 | 1.25 | same unit and current as the nfet mirror's D0 | | | | | 0.56, 1.4 |
| nfet_pair_1_8 | D1, 1 unit (D2 40 uA) | 5 | 5 | 1.25 | 17.35 | 31.40 (the nfet mirror's) | 0.55 | 1.5 | 0.317 | 0.56, 1.4 |

The shared-source pair's units have S 0.3 V above the bulk, which the mirror's diode does not. On
the schematic the same figures are 17.37 and 11.62 /V at the bench current and 31.40 and 31.51 /V
in weak inversion (fractions 0.55 and 0.37). At the other corners the fraction is 0.55 (nfet,
ss_hot), 0.54 (nfet, ff_cold), 0.41 (pfet, ss_hot) and 0.34 (pfet, ff_cold). The diodes leave at
least 0.57 V of the 1.08 V supply at ss_hot.

The fractions divide two of the bench's figures. The first is (gm + gds) / Id of the diode, as its
sweep moves VDS with VGS, and the second is D1's gm/Id with Id its terminal current. The SKY130
table took both from the model's gm/Id. Read from the model at tt (prims/bench/sg13g2_clm_check.spice
and prims/bench/sg13g2_weak_gm_id_check.spice, section "Checks on SG13G2"), the nfet diode has
gm/Id = 16.68 /V and gds/Id = 0.68 /V, a fraction of 0.53 (IC 1.7) of the model's 31.40 /V in weak
inversion, and the pfet diode has 11.53 /V, a fraction of 0.37 (IC 4.7) of 31.53 /V. At ss_hot the
pfet D1's terminal current holds 71 pA of drain junction leakage besides 2.08 nA of channel
current, so the pfet's weak-inversion figure there (24.09 /V) is 3.3 % below the model's 24.91 /V,
and its fraction 0.41 is 0.40 against the model.

### Limit on SG13G2

The limit is 1 % on |err| at equal VDS, as on SKY130, because at equal VDS only the drawn layout
separates the branches. 1 % of current takes 10 mV / (gm/Id) of VGS, and divided by the largest branch current it
is the extra source wiring in that branch that reaches the limit.

| cell | 1 % in VGS (mV) | largest branch (uA) | extra source wiring for 1 % (ohm) | one unit left out (%) |
|---|---|---|---|---|
| nfet_mirror_interdigitated | 0.58 | 10 | 58 | 50 (D1, 2 units) |
| pfet_mirror_1_1_3 | 0.87 | 24 | 36 | 17 (D2, 6 units) |
| nfet_pair_abba | 0.58 | 10 | 58 | 50 (2 units a side) |
| nfet_pair_1_8 | 0.58 | 40 | 14 | 12.5 (D2, 8 units) |

### Figures on SG13G2

Made after `make gallery KIT=sg13g2` by `signoff run signoff/prims_sg13g2.toml` (extracted, with
"rc" on the four cells) and by `signoff sim signoff/prims_sg13g2.toml BENCH --corner C
--schematic`, at the commit that each line names. err in %, signed. The rows limit its absolute
value to 1. At commit 543825d the mirror bench's sweeps ran at ngspice's default tolerances, and at
commit 8884a10 at tight ones, which moved only the gm/Id figures of the sweeps (section "Checks on
SG13G2"). At commit 3af7f00 the pair bench's sweep took the tight tolerances too, and the 1:8
pair's lines of that commit replace those of commit 543825d, which came before `-bus 2`. At commit
3af7f00 every other figure of the table is that of its line to the printed digits, except
nfet_pair_1_8_d2_err_pct, which has its own line for each commit.

| figure | tt, extracted | ss_hot, extracted | ff_cold, extracted | tt, schematic | ss_hot, schematic | ff_cold, schematic | commit |
|---|---|---|---|---|---|---|---|
| nfet_mirror_interdigitated_d1_err_pct | 0.0194271 | 0.0158985 | 0.0224116 | -4.5955e-05 | -1.9873e-05 | -9.6844e-05 | 543825d |
| pfet_mirror_1_1_3_d1_err_pct | -0.00314568 | -0.00254697 | -0.00377516 | -0.00053632 | -0.00025769 | -0.00094184 | 543825d |
| pfet_mirror_1_1_3_d2_err_pct | 0.00365947 | 0.00341698 | 0.00364108 | -0.00053632 | -0.00025769 | -0.00094184 | 543825d |
| nfet_pair_abba_d2_err_pct | -0.00972076 | -0.00796342 | -0.0112252 | 0 | 0 | 0 | 543825d |
| nfet_pair_1_8_d2_err_pct, before `-bus 2` | **-1.089** | -0.893067 | **-1.2555** | -0.00020681 | -8.9432e-05 | -0.0004358 | 543825d |
| nfet_pair_1_8_d2_err_pct, `-bus 2` | -0.543287 | -0.444903 | -0.627197 | -0.000206805 | -8.94317e-05 | -0.000435798 | 3af7f00 |
| nfet_mirror_interdigitated_d1_halfvdd_err_pct | 17.6688 | 12.512 | 23.951 | 17.677 | 12.519 | 23.962 | 543825d |
| pfet_mirror_1_1_3_d1_halfvdd_err_pct | 0.88647 | 0.22493 | 1.87056 | 0.89256 | 0.23039 | 1.8774 | 543825d |
| pfet_mirror_1_1_3_d2_halfvdd_err_pct | 0.893603 | 0.23098 | 1.87868 | 0.89256 | 0.23039 | 1.8774 | 543825d |
| pfet_mirror_1_1_3_d2_ratio | 3.00011 | 3.0001 | 3.00011 | 3 | 3 | 3 | 543825d |
| nfet_pair_1_8_d2_ratio | 7.95654 | 7.96441 | 7.94982 | 7.99998 | 7.99999 | 7.99997 | 3af7f00 |
| nfet_mirror_interdigitated_vgs0_v (V) | 0.316891 | 0.323181 | 0.296611 | 0.31653 | 0.32282 | 0.29625 | 543825d |
| pfet_mirror_1_1_3_vsg0_v (V) | 0.490989 | 0.508925 | 0.454225 | 0.49055 | 0.50849 | 0.45379 | 543825d |
| nfet_pair_abba_vs_v (V) | 0.297684 | 0.290087 | 0.31738 | 0.29801 | 0.29042 | 0.31771 | 543825d |
| nfet_pair_1_8_vgs1_v (V) | 0.316605 | 0.322892 | 0.296327 | 0.31653 | 0.322816 | 0.296253 | 3af7f00 |
| nfet_mirror_interdigitated_gm_id_per_v (1/V) | 17.2597 | 13.9634 | 20.077 | 17.368 | 14.035 | 20.223 | 8884a10 |
| pfet_mirror_1_1_3_gm_id_per_v (1/V) | 11.5587 | 9.95067 | 12.9001 | 11.617 | 9.9945 | 12.973 | 8884a10 |
| nfet_pair_1_8_gm_id_per_v (1/V) | 17.3452 | 14.0197 | 20.1921 | 17.3677 | 14.0346 | 20.2225 | 3af7f00 |
| nfet_mirror_interdigitated_gm_id_weak_per_v (1/V) | 31.398 | 25.4117 | 36.9774 | 31.397 | 25.412 | 36.971 | 8884a10 |
| pfet_mirror_1_1_3_gm_id_weak_per_v (1/V) | 31.5126 | 24.0856 | 37.5167 | 31.505 | 24.084 | 37.491 | 8884a10 |
| nfet_mirror_interdigitated_weak_d1_na (nA) | 5.03994 | 13.0396 | 4.14492 | 5.0404 | 13.04 | 4.1466 | 8884a10 |
| pfet_mirror_1_1_3_weak_d1_na (nA) | 2.0272 | 2.15485 | 2.03112 | 2.0285 | 2.1555 | 2.0351 | 8884a10 |

The mirrors and the ABBA pair hold their rows at every corner, with 0.022 % at most. The 1:8 pair
misses its row at tt (-1.089 %) and at ff_cold (-1.2555 %) and holds it at ss_hot (-0.893 %), so
`signoff run signoff/prims_sg13g2.toml` at commit 543825d ends SIGNOFF OPEN, its spec group
failing on this row alone under the pending row prims_sg13g2:spec. The limit and the cell are
left as they are. The miss is the wire resistance of the drawn cell. With parasitics "c" on
nfet_pair_1_8 (a scratch configuration in the working copy, removed after the run) the extracted
error fell to -2.04e-4 % at tt and -4.30e-4 % at ff_cold, the schematic's level. A solve of the
extracted resistor networks of S1 and S2 (a scratch Python script, not kept, with each source
finger carrying its share of the branch current) puts D2's sources 0.66 mV above the S2 port
(16.6 ohm for D2's 40 uA) and D1's 0.12 mV above the S1 port. The 0.55 mV difference times gm/Id
= 17.3 /V gives -0.95 %, and the body effect of the raised sources adds the rest. It is the
SKY130 1:8 pair's mechanism (-0.65 % there at tt), with a larger figure on SG13G2. Of D2's 16.6
ohm, 9 ohm is the one via2 where the S2 bus meets its column: Magic's SG13G2 tech extracts 9 ohm
for each via1 and via2.

The pair and mirror generators then gained `-bus` (Layout primitives: user guide, Wide buses), and
both galleries' 1:8 pair takes `-bus 2`: each source and drain bus has two route tracks, filled
between, with a via1 on each track under every stripe and a via2 on each track at the column.
`signoff run signoff/prims_sg13g2.toml` at commit 8eeff98 ends SIGNOFF PASS, with
nfet_pair_1_8_d2_err at 0.543287 % (tt), 0.444903 % (ss_hot) and 0.627197 % (ff_cold), absolute
values. The other rows' figures at that run are those of the table above, to the printed digits.
The same run at commit 3af7f00 ends SIGNOFF PASS with the same figures.

On the schematic the equal-VDS error is not numerical noise as on SKY130 but the gate current of
the kit's models. The diode's ammeter carries the gates of all units, 1.1 pA per nfet unit and 4.3
pA per pfet unit at the bench's VGS (a scratch deck, not kept), which gives 4.6e-5 % for the nfet
mirror's 4 units at 10 uA and 5.4e-4 % for the pfet mirror's 10 units at 8 uA, as printed.

### Checks on SG13G2

Two second simulations explain two figures of the table above, the nfet mirror's vdd/2 error and
the pfet's weak-inversion gm/Id, and a last subsection gives the 1:8 pair's gm/Id at both solver
tolerances. Both decks instantiate the kit's devices directly, without the bench
or the gallery's cells. You run them from the project's root with

    mkdir -p build/sg13g2/check && cd build/sg13g2/check &&
      cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
      echo 'set num_threads=1' >> .spiceinit &&
      PDK=ihp-sg13g2 ngspice -b ../../../prims/bench/sg13g2_clm_check.spice

and the same for prims/bench/sg13g2_weak_gm_id_check.spice. The decks are at tt, 1.2 V, 27 C. For
ss_hot and ff_cold you run a copy with the corner's model section, temperature and supply, in the
same folder:

    sed 's/ mos_tt$/ mos_ss/; s/^\.temp 27$/.temp 100/; s/vdd=1.2 /vdd=1.08 /' \
        ../../../prims/bench/sg13g2_clm_check.spice > clm_ss_hot.spice &&
      PDK=ihp-sg13g2 ngspice -b clm_ss_hot.spice

and mos_ff, -20 and 1.32 for ff_cold. The corners' res, cap and hbt sections do not bear on these
decks, which hold MOS devices only. The figures of the first two subsections below were made at
commit 8884a10, the bench's by `signoff run signoff/prims_sg13g2.toml` (extracted) and `signoff sim
signoff/prims_sg13g2.toml tb_mirror_ratio_sg13g2 --corner C --schematic` at that commit.

#### The nfet mirror's vdd/2 error

The nfet mirror's vdd/2 error of 12.5 to 24 % is the output conductance of the kit's nfet at this
bias. The bench and the layout do not add to it. prims/bench/sg13g2_clm_check.spice biases a diode
of 2 units (W/L = 4/1 um in 2 fingers) at 10 uA, as the bench does, and mirrors it into three
single units with their drains at v(D0), midway between v(D0) and vdd/2, and at vdd/2. It prints
each unit's gds/Id from the model's operating point, and the error of the unit at vdd/2 against the
unit at v(D0). gds/Id is the slope of ln Id against VDS, so the hand calculation integrates it over
the step dV = vdd/2 - v(D0) by Simpson's rule,

    err = 100 (exp(dV/6 (gds/Id at v(D0) + 4 gds/Id midway + gds/Id at vdd/2)) - 1)

and to first order err = 100 (gds/Id at v(D0)) dV.

| quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| v(D0), the diode's VDS (V) | 0.3165 | 0.3228 | 0.2963 |
| dV = vdd/2 - v(D0) (V) | 0.2835 | 0.2172 | 0.3637 |
| gds/Id at v(D0) (1/V) | 0.684 | 0.622 | 0.738 |
| gds/Id midway (1/V) | 0.570 | 0.540 | 0.583 |
| gds/Id at vdd/2 (1/V) | 0.483 | 0.475 | 0.474 |
| Early voltage at v(D0), from the model (V) | 1.46 | 1.61 | 1.36 |
| err, first order (%) | 19.38 | 13.52 | 26.83 |
| err, Simpson (%) | 17.68 | 12.52 | 23.96 |
| err of the single unit, simulated (%) | 17.677 | 12.519 | 23.962 |
| nfet_mirror_interdigitated_d1_halfvdd_err_pct, bench, extracted (%) | 17.6688 | 12.512 | 23.951 |
| nfet_mirror_interdigitated_d1_halfvdd_err_pct, bench, schematic (%) | 17.677 | 12.519 | 23.962 |
| err of the mirror at L = 2 um, simulated (%) | 16.40 | 12.14 | 21.62 |
| err of the mirror at L = 4 um, simulated (%) | 14.70 | 11.29 | 18.90 |

At tt the unit's own output conductance, gds/Id = 0.684 /V at VDS = v(D0) = 0.317 V, 0.570 /V
midway and 0.483 /V at vdd/2, gives 17.68 % over the 0.283 V step. The bench prints 17.67 %
(extracted) and 17.68 % (schematic). At every corner the hand calculation is within 0.06 % of the
extracted bench's figure and has its sign, and the extracted and schematic figures are within
0.06 % of each other. The first-order estimate is 8 to 12 % high, because gds/Id falls as VDS
grows. The spread over the corners is mostly the step, as vdd/2 follows the supply while v(D0)
stays within 0.03 V.

The pfet mirror's unit has gds/Id = 0.092 /V at its diode's VSD of 0.491 V (tt), 7.5 times less than
the nfet's, and its diode sits 0.109 V below vdd/2 against the nfet's 0.283 V. The same integral
gives 0.893 % (tt), 0.231 % (ss_hot) and 1.879 % (ff_cold), against the bench's 0.886, 0.225 and
1.871 % (extracted) and 0.893, 0.230 and 1.877 % (schematic) on D1.

A longer gate helps the nfet mirror little. With W/L kept at 4 and the same 10 uA, gds/Id at vdd/2
falls from 0.48 /V at L = 1 um to 0.40 /V at 2 um and 0.32 /V at 4 um (tt), while the diode's VDS
falls and the step grows, so the error falls from 17.7 % to 16.4 % and 14.7 %. An nfet mirror on
this kit that must hold its ratio over its output's swing needs its output held near v(D0), as a
cascode does. The bench's weak-inversion copy shows a larger drain dependence (D1 carries 5.04 nA
against 2 nA in D0 at tt, with D0 at about 30 mV, below saturation), which was not checked apart.

#### The pfet's weak-inversion gm/Id

At commit 543825d the pfet's weak-inversion gm/Id differed between the extracted cell and the
schematic by 1.6 % at tt and 2.0 % at ff_cold (31.9576 against 31.454 /V, 38.187 against 37.438
/V), while the nfet's agreed to 0.02 %. The difference was the bench's solver tolerance, not the
extraction. The bench's sweep steps the reference from 1.98 to 2.02 nA, which moves the pfet's
v(D0) by 0.633 mV and D1's current by 40.4 pA. ngspice ends its Newton iterations once every update
is below reltol times the value plus vntol (voltages) or abstol (currents). With the default
reltol of 1e-3 and vntol of 1 uV that is 1.05 mV at the pfet's D0 of 1.046 V, more than the step
itself, so the defaults do not bound the difference of two sweep points below the step. A scratch
copy of the tt run's
deck (not kept) printed the sweep points at the default and at tight tolerances. The extracted
bench's first point stood 10.4 uV low and its last 1.6 uV low, while D1's current step was the
same to 0.003 %. The step then read 0.6229 mV for 0.6317 mV, 1.4 % short, and 31.51 /V times
0.6317 / 0.6229 is 31.95 /V, the printed 31.9576. The schematic's points stood closer (31.454 /V,
0.2 % low).

The mirror bench now sets `option reltol=1e-6 abstol=1e-15 vntol=1e-9` after its operating point and
before its sweeps (commit dd6c6f2). That holds a point to about 1 uV at 1.05 V, 0.17 % of the pfet's
step for each point. The operating-point figures are unchanged to the printed digits, and the test
case mirror_bench_sg13g2_sweeps_tight holds the line's place in the bench, after the operating point
and before the first sweep, with no operating point after it. The stand-ins of the mirror bench's
tests are linear, so none of its tests sees the tolerance's effect itself.

prims/bench/sg13g2_weak_gm_id_check.spice builds the bench's vdd/2 copies from the kit's devices
(D0 and D1 of 2 units each, 2 nA, D1 at vdd/2), sweeps them as the bench does at the default and
at the tight tolerances, and prints D1's gm/Id from the model's operating point.

| gm/Id in weak inversion (1/V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfet, bench, extracted, default tolerances, commit 543825d | 31.9576 | 24.0291 | 38.187 |
| pfet, bench, schematic, default tolerances, commit 543825d | 31.454 | 24.027 | 37.438 |
| pfet, bench, extracted, tight tolerances | 31.5126 | 24.0856 | 37.5167 |
| pfet, bench, schematic, tight tolerances | 31.505 | 24.084 | 37.491 |
| pfet, check deck, default tolerances | 31.4439 | 24.0277 | 37.401 |
| pfet, check deck, tight tolerances | 31.5053 | 24.0832 | 37.491 |
| pfet, check deck, D1 from the model | 31.5267 | 24.9147 | 37.5599 |
| nfet, bench, extracted and schematic, default tolerances, commit 543825d | 31.3479, 31.347 | 25.3977, 25.398 | 36.9012, 36.895 |
| nfet, bench, extracted and schematic, tight tolerances | 31.398, 31.397 | 25.4117, 25.412 | 36.9774, 36.971 |
| nfet, check deck, default and tight tolerances | 31.3467, 31.3968 | 25.3978, 25.4118 | 36.8951, 36.9711 |
| nfet, check deck, D1 from the model | 31.401 | 25.4132 | 36.9899 |

With tight tolerances the pfet's extracted and schematic figures agree to 0.02 % (tt), 0.01 %
(ss_hot) and 0.07 % (ff_cold), and the nfet's to 0.02 % or better, so the extraction moves the
figure by less than 0.1 %. The tight sweep differs from the model's gm/Id of D1 only by the currents
at D1's drain besides its channel current, as the bench divides by D1's terminal current. The check
deck prints D1's terminal, channel and drain junction currents. On the pfet the terminal current
exceeds the channel current by 0.06 % at tt, 0.18 % at ff_cold and 3.4 % at ss_hot, where nearly all
of it is the drain's junction leakage of 71 pA (section "Bias on SG13G2"). The tight sweeps also
raised the gm/Id figures at the bench current by 0.15 to 0.17 % (17.2308 to 17.2597 /V for the
extracted nfet at tt).

#### The 1:8 pair's gm/Id

The pair bench's sweep steps the 1:8 pair's reference from 4.95 to 5.05 uA in two steps of
0.05 uA, each of which moves v(D1) by 0.50 mV (ff_cold) to 0.71 mV (ss_hot). ngspice's default
update tolerance at D1's 0.30 to 0.32 V is 0.30 to 0.32 mV, about half a step. Since commit
b5256b0 the pair bench sets the same `option reltol=1e-6 abstol=1e-15 vntol=1e-9` after its
operating point and before its sweep, which holds a point to about 0.3 uV. The tight sweep raised
nfet_pair_1_8_gm_id_per_v by 0.17 % at every corner, extracted and on the schematic, and changed no
other figure of the bench. The table gives `signoff sim signoff/prims_sg13g2.toml
tb_pair_ratio_sg13g2 --corner C` (extracted) and the same with `--schematic`, at commit c03c4b4
(default tolerances) and at commit 3af7f00 (tight).

| nfet_pair_1_8_gm_id_per_v (1/V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| extracted, default tolerances, c03c4b4 | 17.316 | 13.9965 | 20.1584 |
| extracted, tight tolerances, 3af7f00 | 17.3452 | 14.0197 | 20.1921 |
| schematic, default tolerances, c03c4b4 | 17.3385 | 14.0113 | 20.1884 |
| schematic, tight tolerances, 3af7f00 | 17.3677 | 14.0346 | 20.2225 |

The extracted figure stays 0.11 to 0.15 % below the schematic's, with either tolerance. On the
schematic the pair's D1 (one unit at 5 uA) now reads the same 17.3677 /V at tt as the nfet
mirror's diode (two units at 10 uA), the same unit at the same current. The test case
pair_bench_sg13g2_sweep_tight holds the option's place in the pair bench as the mirror bench's case
does. The case pair_bench_sg13g2_gm_id_exponential_diode runs the bench on the stand-in of
tests/cases/pair_bench_sg13g2_diode_fixture.spice, whose D1 is a diode of emission coefficient
2.236 and IS = 20 nA, 0.32 V and 17.36 /V at 5 uA like the kit's D1. Its sweep points give 0.02 /
(n Vt ln((1.01 I + IS) / (0.99 I + IS))) = 17.3595 /V at 27 C, and the case requires the printed
figure within 0.1 % of that. The bench at commit 3af7f00 prints 17.3595 /V, and the bench of
commit c03c4b4, at the default tolerances, prints 17.3171 /V, 0.24 % low, which fails the case.

### Adding a cell to the SG13G2 benches

A new SG13G2 mirror is measured once it is in the gallery and in the configuration's cells list.

1. In prims/bench/tb_mirror_ratio_sg13g2.sch you place an equal-VDS copy, as the SKY130 bench
   places its other mirrors. A reference current source `I<tag>_ref` of value `{i_<tag>}` feeds
   D0 through the ammeter `V<tag>_d0` (into D0 from vdd for an nfet, out of D0 to ground for a
   pfet), the VCVS `E<tag>_d0` copies v(D0) to `<tag>_copy`, and one ammeter `V<tag>_dK` runs
   from `<tag>_copy` to each output. A cell without a diode has G tied to D0.
2. You add `i_<tag>` to the `.param` line, chosen as in section "Bias on SG13G2", and in the
   control block `CELL_iref_ua`, then inside `if <tag>_i0 gt d0_floor` the ratio I(Dk)/I(D0), err
   against the drawn ratio k and its absolute value, echoed as `CELL_dK_ratio`, `CELL_dK_err_pct`
   and `CELL_dK_err_abs_pct`, so that a dead mirror prints no error.
3. In signoff/prims_sg13g2.toml you add one [[spec]] row per output, with figure
   `tb_mirror_ratio_sg13g2.CELL_dK_err_abs_pct`, max 1, unit "%" and cell CELL, and a [[cell]]
   entry with parasitics "rc".
4. In tests/test_mirror_bench_sg13g2.tcl you add the cell's ports to the netlisted cells, a
   stand-in with its own factor to tests/cases/mirror_bench_sg13g2_fixture.spice, and for it the
   cases that the two mirrors have, which are 1.1 % high and low, 0.9 %, the drawn ratio, unequal
   errors in both orders against the other cells, no reference current, a dead mirror (1 pA) and
   the reference just either side of 1 nA (0.99 and 1.01 nA).

A pair is added to prims/bench/tb_pair_ratio_sg13g2.sch the same way, after the ABBA copy (shared
source) or the 1:8 copy (one gate line), with its ratio and error inside `if <tag>_i1 gt d1_floor`.

Mismatch, corners other than the three of the configuration, the SKY130 check's second
simulation of the drawn ratio counted in the extracted netlist, and the gallery cells added after
commit 543825d were not run on SG13G2.
