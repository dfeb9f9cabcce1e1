# CI budget: ngspice invocations times measured seconds

Each configuration is budgeted as ngspice invocations times the measured seconds of one
invocation, against the 60-minute CI limit on 2 cores (finding DR-9). Each step of the order of work
that adds runs renews this budget.

Section 1 was made by `tests/cases/budget/measure.sh 5` in a clean clone of commit 48caf9c (2 min 7 s
in all). Section 2 is computed from section 1 and the locked limits. Section 3 was made by `.ci/run`
in a clean clone of commit 25854aa with an empty temporary HOME.

## 1. Seconds per ngspice invocation (model load)

You run the measurement as `tests/cases/budget/measure.sh 5` from the project's root. Its decks,
stand-in configurations and script are in tests/cases/budget/. Each deck is one nfet and an `.op`,
so the run is almost all model loading. `ngspice -b` (ngspice-45), one thread (OMP_NUM_THREADS=1, `set num_threads=1`), a fresh
folder per run with the kit's spinit (SKY130) or .spiceinit (SG13G2, PDK=ihp-sg13g2) as .spiceinit,
timed by `/usr/bin/time -v`; 5 repeats, no warm-up run dropped, files already in the page cache. The
`signoff_*` rows run `signoff sim CONFIG op --schematic` on a stand-in configuration pinned to one
core (`taskset -c 0`) and divide its whole time, signoff's own included, by the runs it made.
Machine: 8 cores (a virtual machine).

| case | models loaded | wall per run, median (min..max), s | user CPU per run, median (min..max), s |
|---|---|---|---|
| sky130_combined_lib | `.lib` combined/sky130.lib.spice tt | 2.62 (2.31..2.81) | 2.52 (2.22..2.68) |
| sky130_combined_files | the 13 files of that tt section, `.include` each | 0.13 (0.11..0.16) | 0.12 (0.09..0.13) |
| sky130_ngspice_lib | `.lib` ngspice/sky130.lib.spice tt | 8.14 (7.74..9.97) | 7.91 (7.59..9.74) |
| sky130_ngspice_files | the 4 files of that tt section, `.include` each | 1.22 (1.21..1.43) | 1.19 (1.18..1.40) |
| sg13g2_lib | `.lib` cornerMOSlv mos_tt, cornerHBT hbt_typ, cornerRES res_typ, cornerCAP cap_typ | 0.08 (0.07..0.09) | 0.07 (0.06..0.08) |
| signoff_sky130 | signoff sim, sky130: 5 corners x 3 temperatures = 15 runs | 0.198 (0.163..0.211) | 0.147 (0.131..0.164) |
| signoff_sg13g2 | signoff sim, ihp-sg13g2: 5 corners x 3 temperatures = 15 runs | 0.169 (0.159..0.176) | 0.128 (0.125..0.140) |
| signoff_sky130_mc | signoff sim, sky130: 40 mismatch samples at tt | 0.189 (0.151..0.194) | 0.142 (0.117..0.147) |

Notes:
- `.lib FILE tt` costs about 20 times more than including the same section's files one by one
  (2.62 s against 0.13 s on the combined library): with `.lib`, ngspice opened 204 files of the
  kit, among them the other corners' model files; with the section's files it opened 118 (counted
  once with `strace -f -e trace=openat`). signoff's run decks (`run.sp` in each run folder) include
  the combined tt section's files one by one, so a signed-off SKY130 run loads its models in about
  0.1 s, and takes about 0.2 s per run with signoff's own work. The 4.3 s of finding DR-9 is
  the `.lib` load of the kit's ngspice library; here it measured 7.7 to 10.0 s.
- Earlier runs of the same script on the working tree before commit f279a73 gave medians of 8.98 s
  and 11.72 s for sky130_ngspice_lib and 0.191 s and 0.243 s for signoff_sky130: runs on this
  machine differ by up to 45 %.
- These are model-load seconds. The simulation time of the reference's benches (105 transients per
  configuration, below) is not in them and is not measured yet: there is no circuit.

## 2. Planned invocations per configuration

Source: the locked limits of the reference (identical row structure on both kits: 5 corners, the
rows and `at` conditions below) and `signoff help spec`. How signoff turns rows into runs, as seen
once with stand-in configurations in a scratch folder (not committed): each row runs at every
corner, once for each combination of its `at` values; rows on the same bench with the same
conditions share their runs; `samples = N` adds N runs at the typical corner only.

Per bgr configuration (bgr_sky130 and bgr_sg13g2 alike):

| row | bench, analysis | corners | runs per corner | runs |
|---|---|---|---|---|
| vref_tc | tc, .dc temp | 5 | 3 (vmin, vnom, vmax) | 15 |
| line_sens | line, .dc supply | 5 | 3 (-20, 27, 100 C) | 15 |
| idd | dc, .op | 5 | 2 (vmin, vmax at 27 C) | 10 |
| mc_3sigma (stretch) | dc, .op, 40 mismatch samples | tt only | 40 (27 C, the corner's vdd) | 40 |
| startup_supply | start_supply, .tran (10 us ramp) | 5 | 6 (2 supplies x 3 temperatures) | 30 |
| startup_supply_slow | start_supply, .tran (1 ms ramp) | 5 | 3 (vmin x 3 temperatures) | 15 |
| startup_enable | start_enable, .tran | 5 | 6 (2 supplies x 3 temperatures) | 30 |
| ipd | pd, .op | 5 | 2 (vmin, vmax at 27 C) | 10 |
| psrr_1k (stretch) | psrr, .ac | 5 | 2 (vmin, vmax at 27 C) | 10 |
| noise (stretch) | noise, .noise | 5 | 1 (the corner's vdd and 27 C) | 5 |
| area | none (from the layout) | | | 0 |
| **rows** | | | | **180 (75 .tran)** |
| fault q1_one_emitter | must fail spec:vref_tc; re-runs that row | 5 | 3 | 15 |
| fault cp_m7_open | must fail spec:startup_supply; re-runs that row | 5 | 6 | 30 (.tran) |
| fault r2_segment_short | must fail lvs | | | 0 |
| fault mirror_finger_spacing | must fail drc | | | 0 |
| fault guard_ring_removed | must fail the project's guard-ring check (a command) | | | 0 |
| **configuration** | | | | **225 (105 .tran)** |

Galleries (prims_sky130, prims_sg13g2). prims_sky130 has the DC ratio benches of the mirrors and
of the pairs (tb_mirror_ratio and tb_pair_ratio, described in "Mirror and pair bench of the SKY130
gallery"), one deck each at each of the gallery's 3 corners, 6 runs in all. It also runs DRC,
extraction and LVS of each cell, and the mirror_finger_spacing fault (drc). The mismatch mirror bench,
not built yet, is assumed to add 40 mismatch samples at tt, which makes 46 runs per
gallery (prims_sg13g2 assumed the same). The CSA has its own line and no count, because its limits
are locked when its step starts.

Minutes of model loading, runs x the signoff row of section 1 (wall per run on one core; 2 cores
assumed to halve it, as signoff runs ngspice side by side):

| configuration | ngspice runs | s per run | minutes, 1 core | minutes, 2 cores |
|---|---|---|---|---|
| bgr_sky130 | 225 | 0.198 | 0.74 | 0.37 |
| bgr_sg13g2 | 225 | 0.169 | 0.63 | 0.32 |
| prims_sky130 (now; with the mismatch bench) | 6; 46 | 0.198 | 0.02; 0.15 | 0.01; 0.08 |
| prims_sg13g2 (with the mismatch bench) | 46 | 0.169 | 0.13 | 0.06 |
| csa_sky130, csa_sg13g2 | not planned yet | | | |
| **all, with the mismatch benches** | **542** | | **1.65** | **0.83** |

Against the 60-minute CI limit, model loading under signoff is under 1 minute on 2 cores. Were the
benches to load the SKY130 models through `.lib` (outside signoff, for example an own test or a
study), the 271 SKY130 runs would cost 11.8 minutes (5.9 on 2 cores) with the combined library and
36.8 minutes (18.4 on 2 cores) with the kit's ngspice library.

Assumptions, stated plainly:
- After the layout lands each row is simulated on the extracted netlist only (`signoff help spec`:
  the ROW/schematic item holds the schematic until the layout exists). Were both run, the 180 row
  runs would double.
- startup_enable's two events (from a settled power-down, and after toff = 2 us) are one deck, one
  run; as two runs it adds 30 transients per configuration.
- A spec fault re-runs its one row at all 5 corners and every condition (the help says it
  "simulates that row alone"; whether it stops at the first failing run was not checked).
- Each fault also rebuilds the patched copy: 5 rebuilds per bgr configuration, 2 more extractions
  (q1_one_emitter, cp_m7_open), one extraction and LVS (r2_segment_short), one DRC
  (mirror_finger_spacing), one guard-ring check. None of these is timed here, nor are DRC (KLayout,
  and Magic's full rules on SKY130), extraction, LVS, the kit's KLayout LVS on SG13G2 (`make lvs-kit`),
  or the simulation time of the benches; they are measured when those parts exist.
- The per-run seconds of an SG13G2 mismatch run are taken equal to its nominal run (only SKY130's
  mismatch runs were measured). `make mc` and `make corners` do not gate CI and are not counted.

## 3. CI steps (minutes)

From the `ci-step` lines that `.ci/run` and the Makefile print (whole seconds), one run of `.ci/run`
in a clean clone of commit 91f85df, with an empty temporary HOME, on this machine (8 cores; signoff
runs its checks side by side). The galleries hold 42 cells on SKY130 and 35 on SG13G2, among them
four resistor arrays and five npn arrays on each kit. Nothing was missing, so no package was
installed. Other jobs on the machine were not stopped for it.

| step | seconds | minutes |
|---|---|---|
| apt and pip installs (checks only) | 0 | 0 |
| make gallery KIT=sky130 (42 layouts, GDS, schematics, netlists, 2 bench decks) | 7 | 0.12 |
| make gallery KIT=sg13g2 (35 layouts, GDS, schematics, netlists, 2 bench decks) | 6 | 0.10 |
| own tests on SKY130 (tests/run.tcl in Magic, 535 cases, among them the kit's LVS tests, a sweep of 1038 rings, the resistor arrays' extraction in ngspice and the guard-ring check's cases) | 123 | 2.05 |
| own tests on SG13G2 (tests/run.tcl in Magic, 279 cases, among them a sweep of 1082 rings) | 58 | 0.97 |
| make lvs-kit KIT=sg13g2 (the kit's KLayout LVS on 35 cells, 4 jobs) | 33 | 0.55 |
| make check-guards (the guard-ring check on each kit's gallery GDS) | 0 | 0 |
| signoff run signoff/prims_sky130.toml (DRC, LVS, extraction of 42 cells, 6 bench runs, 2 faults) | 196 | 3.27 |
| signoff run signoff/prims_sg13g2.toml (DRC, LVS, extraction of 35 cells, 6 bench runs, 2 faults) | 34 | 0.57 |
| **.ci/run in all** | **457** | **7.62** |

In the SKY130 sign-off the drc check took 99 s and the faults check, which repeats the DRC on a
rebuilt copy for mirror_finger_spacing and runs the guard-ring check on another for
guard_ring_removed, 97 s; in the SG13G2 one 13 s and 21 s. A run at commit dfdaef3, before the
largest arrays and the widest resistor joined the galleries (39 and 32 cells), took 384 s, with
142 s for the SKY130 sign-off.

The run before, at commit cf4127b (33 and 26 cells, 430 and 183 cases, one fault a gallery), took
266 s, with the drc check at 48 s and the faults check at 49 s on SKY130 and 8 s and 11 s on
SG13G2. There the ring sweep file tests/test_ring_contacts.tcl took 19 to 26 s a kit (drawing, GDS
and the check) in `KRAB_TESTS=test_ring_contacts.tcl make tests` runs at commits b41ab3c to
580aa69. Earlier runs took 300 s at commit 24844f6 (334 and 146 cases), 187 s at commit 25854aa
(SKY130 only, 32 cells, 272 cases), 27 s at commit bbe085f (17 cells, 204 cases), 21 s at commit
db1e62f (16 cells, 137 cases) and 11 s at commit 48caf9c (5 cells, 3 bench runs, 122 cases).
Outside CI, `make crossings NAME=prims_sky130` took 49 s at commit 74e0ddd and `make crossings
NAME=prims_sg13g2` 19 s at commit 36c152b (9 corners of each gallery's two ratio benches, both
galleries built first).

Not measured: the same on a 2-core machine (the faults and DRC run side by side under signoff, so
expect up to about twice as long), and any step of the reference, which is not built.

## 4. Area of the NPN array

The reference's whole layout may take 30000 um2 (the document "Architecture: KRAB analog
primitives and the sub-1V reference", section 6). Its largest part is Q1 and Q2. The gallery's
11 × 11 array with `-active 100` (N = 120) takes, as its bounding box with the ring and the port
stubs:

| kit | cell | width, um | height, um | area, um2 | share of 30000 um2 |
|---|---|---|---|---|---|
| sky130 | npn_array_11x11 | 108.08 | 108.64 | 11742 | 39 % |
| sg13g2 | npn_array_11x11 | 67.2 | 72.24 | 4855 | 16 % |

Made by `make gallery KIT=sky130` and `make gallery KIT=sg13g2` at commit 4e172db, from the lines
`gallery: npn_array_11x11 bbox 0 0 108.08 108.64` and `gallery: npn_array_11x11 bbox 0 0 67.2
72.24`. signoff's figure npn_array_11x11.area_um2 of the same runs of `signoff run
signoff/prims_sky130.toml` and `signoff run signoff/prims_sg13g2.toml` is 11783 and 4860.9,
which is the extent of the cell's GDS. It also counts the p+ implant that Magic writes beyond
the ring's outer edge on three sides, 0.125 um on SKY130 and 0.03 um on SG13G2 (read from the GDS
with KLayout).
