# The project's own tests

The own tests check the layout generators, the ring contact check, the guard-ring check, the xschem writer and
netlister, the ratio benches of both galleries, the budget measurement, the random draw's
sampler and report reader, and the procedures that the test files share. The runner tests/run.tcl loads the test files in one Magic process,
because the generators draw with Magic's commands. Magic holds one tech per process, so `make tests`
runs the runner once per kit, SKY130 first, then SG13G2, each in a Magic started with that kit's
magicrc. The SKY130 run takes every test file. The SG13G2 run takes tests/test_prims.tcl,
tests/test_bus.tcl, tests/test_resarray.tcl, tests/test_npnarray.tcl, tests/test_guard_ring.tcl and
tests/test_ring_contacts.tcl only, the files of the runner's every_kit list, as the other
files need no kit (see
"Cases on each kit" below). As a run goes it prints `# kit KIT`, then `# FILE` before each
file and one line per case, `pass NAME` or `FAIL NAME: message`, and it ends with the line
`KIT: N passed, N failed`. The SG13G2 run adds
`_sg13g2` to every case name, so that a name is unique across the two runs.

## Running the tests

Set `PDK_ROOT` to the folder that holds the kits. xschem needs a writable `~/.xschem`. If your HOME
has none, run with an empty HOME of your own:

    export HOME=$(mktemp -d); mkdir -p $HOME/.xschem

| command | what it runs |
|---|---|
| `make test` | both galleries, the own tests of both kits, then `signoff run` on every configuration |
| `make tests` | the own tests only, the SKY130 run and the SG13G2 run, with each run's output also kept in build/tests_KIT.out |
| `make tests KITS=sg13g2` | one kit's run only, here SG13G2's (`KITS=sky130` for SKY130's) |
| `KRAB_TESTS=test_prims.tcl make tests` | only the test files in tests/ that match the glob, in each kit's run |
| `KRAB_TESTS=test_xschem.tcl make tests KITS=sky130` | a file that runs once, in the SKY130 run only |
| `tclsh tests/run.tcl test_xschem.tcl` | one file under plain Tcl, where the first argument is the glob |

`make tests` runs the runner once per kit, as

    KRAB_TEST_KIT=sky130 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/run.tcl </dev/null
    KRAB_TEST_KIT=sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/run.tcl </dev/null

`KRAB_TEST_KIT` names the kit of the run, and without it the runner takes sky130. Under Magic only
`KRAB_TESTS` picks the files. Without it the runner takes every `test_*.tcl` of the kit's run. The
SG13G2 run goes on when the SKY130 run fails, so that the log shows both summary lines, and each
run prints its time as a `ci-step tests KIT` line.

| exit status | when |
|---|---|
| 0 | no case failed, or every failing case is a known miss |
| 1 | a failing case is not listed as a known miss |
| 2 | the runner itself failed: no test file matches, `KRAB_TEST_KIT` names no kit, no file of the glob runs on the kit, the known misses are missing, or it raised an error |

Magic exits 0 on a script that fails, so `make tests` fails unless each kit's run exits 0 and prints
its summary line.

## Test files

| file | what it checks | needs |
|---|---|---|
| tests/test_prims.tcl | krab::mirror, krab::pair and krab::guardring. Each bad option value (malformed, or one grid step of 0.005 um or one count past a limit, or -w and -l one step of 0.01 um, the device grid, past a limit or between two of its steps) fails naming the option and writes no file. The .mag reader takes its unit from the file's magscale line, in lambda or half lambda, and fails on a scale line it can't read. Units come out with gates of the w and l asked, from .mag files in both units. The random draw's sets with sizes off the device grid are refused naming -w or -l. The made-up kit nokit, a kit name in another case or with a character more, and the kit whose tech Magic has not loaded fail with a message that says so, and on SG13G2 a SKY130 role (pmos_lvt) is refused naming the roles nmos and pmos. A cell of the kit is in the kit's tech and uses the kit's symbol. Each role of the kit at its adapter's smallest w and l builds. A cell's ports agree in the returned dict, the .sym pins and the .mag port labels. Interdigitated and common-centroid mirrors of the same units have the same device count and width per branch, in the .mag and in the .sch. The branch centroids of a common-centroid cell, from the drawn unit instances, agree within 0.005 um. The centroid rows of krab::pattern_rows, without drawing, put every branch exactly on the centre (a check of the letter rows, itself tested on rows with one unit moved by one place). Each of the three centroid rules refuses its counts with its message, in the generators and in krab::pattern_rows, three odd branches in one row are drawn, and a search one step short of its need fails naming the bound. Every refusal names its remedies, and each remedy that four refused generator calls name is taken from the message and drawn on the kit (prims_centroid_remedies_draw), while a message without remedies or with a garbled one fails. A sweep tries every list of 2 to 4 branches of 1 to 7 units (see below). The same arguments give the same bytes. Two Magic runs at once with one TMPDIR measure the same twelve new units alike and leave no file in TMPDIR or their build folders (prims_measure_unit_two_runs_at_once). Each guard ring is closed and in one piece, with no piece of its tap, contact or li layers inside its box (a fixed ring with a tap piece inside fails), and a ring that encloses a device has that device in its schematic with its body on the ring's net. The smallest box for a device builds, one grid step less fails. The largest box that keeps a device within the ring's latch-up reach builds, one grid step more fails, for an nfet in a p ring and a pfet in an n ring. Short gates with several fingers, whose gate contacts the SKY130 kit draws below the stripes, are refused by the mirror and the pair, and on SG13G2, whose kit draws them on top, they build. A mirror and a pair whose row is exactly 1000 um long build, and one -l step of 0.01 um more is refused naming the row length and the bound, as is the random draw's pair of 6.2 mm. The longest of two unequal rows is judged, in both orders. Cell sizes and metal3 ports sit on the route grid. The kit's latch-up distance, less the distance from a tap's centre line to the edge of what Magic grows (half a 0.17 um contact on SKY130, half a ring_min tap on SG13G2), is the grow of Magic's ntap_reach and ptap_reach in the kit's tech, whose reader is itself tested on fixed lines with a repeat block, an unknown step and no grow. Every diffusion rectangle of the tall cells, of the cells one 0.01 um step of -w either side of the need for a stripe and for columns, of the cells one 0.01 um step of -l either side of the widest unit the columns reach, where stripes beside the row take over on SKY130, of the tallest nfet and pfet units the stripes beside a row reach (SKY130) or the ring alone reaches (SG13G2), read from the .mag and its unit instances, lies within that grow of a tap of the other type, and each cell has the stripes and columns expected. The reach check is tested just inside and one grid step past the reach, in the corner of a square, with two contacts in both orders and with none, and the instance reader on moved, mirrored, garbled, untransformed and missing instances. The planner's cover test is tested on a gap of one grid step and two covers in both orders. Units one grid step too wide for the columns, with fingers too tall for the stripes beside a row or for the ring, and units one 0.01 um step of -w too tall for those stripes (SKY130) or for the ring alone (SG13G2) are refused by the mirror and the pair, naming -w and the distance. Two pairs of the random draw with units too wide for the columns, whose stripes beside the row reach them, are refused for their row length and not for the latch-up distance. The unit of the first is drawn with counts that the row bound admits. | Magic with the kit's tech |
| tests/test_npnarray.tcl | krab::npnarray. An even size, a size one count past each limit (2 and 14, and 15), a garbled size, an active count of 0 and of N + 1 (on a 3 × 3 and a 3 × 5 array), a garbled active count, an unknown unit, a ring under ring_min, an unknown option and an option without a value fail naming the option and write no file, and the made-up kit nokit fails naming the two kits. A 13 × 3 array and an array with `-active 1` build. The unit instances in the .mag number rows × cols, and their kinds (active Q1, Q2, dummy) and the schematic's devices (Q1 wired to C1 B1 E1, Q2 to C2 B2 E2, dummies with collector, base and emitter on C1, all with their substrate on VSS) both give N and the active count, on 3 × 3, 5 × 5, 3 × 5 and 5 × 3 arrays. The ports agree in the dict, the .sym pins and the .mag labels, the cell size and the metal3 ports sit on the route grid, and the same arguments give the same bytes. For every even active count from 2 to N of a 3 × 3, a 5 × 5, a 7 × 7, a 5 × 3 and a 3 × 7 array, Q1's active centroid from the drawn instances is within 0.005 um of Q2's centre. The centroid reader passes a Q1 unit moved two grid steps of two active ones and fails one moved three. On SKY130 Q1's deep n-well, flattened from the cell and the kit's cells, is one piece and Q2's lies at least 6.3 um from it, in a 3 × 3, a 5 × 7 and a 3 × 5 array of the 1 × 2 um unit. The deep n-well check itself passes rectangles at 6.3 um and fails them at 6.295 um, with the nearer rectangle first and last, Q1 in two pieces, and no rectangle. On SG13G2 the collector N+ Activ of every unit of an 11 × 11 array, in the GDS that Magic writes, lies within 20 um of a contact cut on p+ Activ outside NWell under Metal1, measured by tests/cases/npnarray/tie_distance.py, which passes at the worst distance it finds and fails one grid step under it. The same array drawn without the lane contacts fails with 25 of its 121 collectors over 20 um. The adapter contacts lanes only where the rings of neighbours coincide: two units at the pitch of 5.80 um get their lanes, and units one grid step off the pitch in x or in y are refused. The measure's own cases, drawn by tests/cases/npnarray/draw_tie_cases.py, pass a collector exactly 20 um from a tie, in line and off the axis, and fail each one grid step farther. They take the farther of two parts and the nearer of two ties, each in both orders, and fail a tie without Cont, one without Metal1 and one in NWell. A layout with no N+ Activ, a missing GDS and a garbled GDS fail with exit 2. | Magic with the kit's tech, the kits' symbols under `$PDK_ROOT`, on SG13G2 a Python with the klayout and numpy modules |
| tests/test_bus.tcl | the mirror's and the pair's `-bus` option: each value past its range is refused naming -bus, one track gives the default's bytes, and each track adds a via2 at each source and drain column, a route pitch apart, and four route pitches to the cell | Magic with the kit's tech |
| tests/test_resarray.tcl | krab::resarray. Each option one step or count past its limit, or malformed (-w off the kit's list or under its least, -l under its least, over 100 um or off the 0.01 um grid, a branch of 0 or 101 units, nine branches, a garbled ratio, a pattern whose letter counts differ from the ratio, with a letter of no branch, with rows, an unknown word, a centroid refusal, a -connect word that is not series or parallel or a list of the wrong length, -dummies 5 and -1, -ring one grid step under ring_min, over 5 um or off the grid, an unknown option), and the made-up kit nokit, fail naming it and write no file. A centroid refusal names `-ratio` doubled and not `-units`, and that remedy builds. A row of the widest unit one unit over 1000 um is refused naming the row length, and one unit fewer builds. The ports of the returned dict equal the .sym pins and the .mag labels, with the same layers and rectangles, and the stubs sit on the route grid. The drawn unit instances and the schematic devices per branch equal the ratio, and the dummies twice -dummies. The branches of a centroid cell share one centre. The same call gives the same bytes twice in one session and in a second Magic. Magic's extraction run in ngspice with the kit's models gives each series branch n times, and each parallel branch 1/n of, one unit's resistance within 1 %, and a copy of the netlist with one unit shorted misses it by 33 %. On SG13G2 six writes of the kit's rhigh PCell at once all exit 0 and give the same bytes (resarray_pcell_writes_at_once). | Magic with the kit's tech, ngspice, on SG13G2 a Python with the klayout module |
| tests/test_ring_contacts.tcl | checks/ring_contacts.py, the check of the contact cuts on each side of a ring (see the document "Layout primitives: user guide", section Ring widths), and the rings of both generators. The check's own cases are drawn at test time by tests/cases/ring_contacts/draw_cases.py in the kit's layers: a good ring, one in a moved and mirrored subcell, each side's cuts removed with the corners kept, a ring without cuts, the first and the last cut of a side at 0.6 um from its end and one grid step past, a gap between cuts of 0.65 um and one grid step more near a side's start and near its end, two unequal gaps in both orders, two nested rings whose outer one lacks a side's cuts drawn in both orders, the largest end distance and gap over two cells in both orders, and no closed ring (a bar of tap, a ring open on one side). The made-up kit nokit, a missing, a garbled and a truncated GDS, a named cell that the GDS lacks and missing layer properties fail with exit 2. The sweep draws a guard ring around the kit's smallest nfet in a 2 um box and the smallest mirror (one unit per branch, no dummies) at every ring width on the 5 nm grid from ring_min to 3 um, writes them to one GDS, and every side of every ring must be good. The narrowest ring of the sweep and the next, cut by draw_cases.py to lose its left side's cuts, fail naming that side. | Magic with the kit's tech, a Python with the klayout module (`$PYTHON_EXE`, or python3) |
| tests/test_guard_ring.tcl | checks/guard_ring.py, the check of the ring around each npn array (see the document "The guard-ring check"), on both kits. The cases are drawn at test time by tests/cases/guard_ring/draw_cases.py around two of the kit's own npn cells, each case in its own GDS. A good ring passes. A gap of one grid step in the tap, and one in metal1, fails. Cuts 0.65 um apart between centres pass and one grid step more fails, for each cut layer alone. No ring fails, and so do only the devices' own rings with contacts, metal1 and a VSS label added, a ring beside the array, a ring with no label, one labelled VDD, one labelled VSS and VDD, a tap in an n-well all round and on one side, and an n+ ring. Two arrays, one ringed, fail naming the other, in both orders. Two devices 10 um apart are one array, and one grid step more two. A ring that krab::guardring draws around the kit's devices passes labelled VSS and fails labelled VDD. The made-up kit nokit (in the SKY130 run only), no GDS, a missing, an empty, a garbled and a truncated GDS, a GDS with no npn array, missing layer properties and layer properties without the region's layer fail with exit 2. The gallery's npn_array_3x3 passes (guard_ring_gallery_array_passes). Under tclsh the two cases guard_ring_magic_ring_vss and guard_ring_magic_ring_vdd fail, as they draw with Magic. | Magic with the kit's tech, a Python with the klayout module, the kit's GDS of its npn cells, the gallery built first for guard_ring_gallery_array_passes |
| tests/test_lvs_kit.tcl | checks/lvs_kit.py, the kit's KLayout LVS of the SG13G2 gallery, on copies of the built gallery (see the document "The kit's KLayout LVS", section Tests) | python3, the kit's LVS, the SG13G2 gallery built first |
| tests/test_xschem.tcl | prims/xschem.tcl, which writes the primitives' symbols and schematics, and prims/netlist.sh, which netlists them and the benches. A stand-in xschem reaches the checks of netlist.sh that the real xschem never trips. | xschem, the kits' symbols under `$PDK_ROOT` |
| tests/test_mirror_bench.tcl | the wiring and the arithmetic of the mirror bench prims/bench/tb_mirror_ratio.sch, netlisted against device-less symbols and run on the ideal stand-ins of tests/cases/mirror_bench_fixture.spice. A dead mirror (every reference at 1 pA) prints no ratio or error, and neither does a reference of 0.99 nA, while one of 1.01 nA prints its error, at equal VDS and at vdd/2. | xschem, ngspice |
| tests/test_pair_bench.tcl | the same for the pair bench prims/bench/tb_pair_ratio.sch, on the stand-ins of tests/cases/pair_bench_fixture.spice. A dead pair (every D1 at 1 pA or at 0) prints no ratio or error, and neither does a D1 just below 1 nA, while one just above prints its error. | xschem, ngspice |
| tests/test_mirror_bench_sg13g2.tcl | the same for the SG13G2 mirror bench prims/bench/tb_mirror_ratio_sg13g2.sch at 1.2 V, on the stand-ins of tests/cases/mirror_bench_sg13g2_fixture.spice, with the dead mirrors and the references either side of 1 nA of the SKY130 mirror bench's tests. The tight solver option stands after the operating point and before the first sweep, with no operating point after it. | xschem, ngspice |
| tests/test_pair_bench_sg13g2.tcl | the same for the SG13G2 pair bench prims/bench/tb_pair_ratio_sg13g2.sch, on the stand-ins of tests/cases/pair_bench_sg13g2_fixture.spice, with the dead pairs and D1 either side of 1 nA of the SKY130 pair bench's tests, and the tight solver option placed as in the mirror bench. On the diode stand-in of tests/cases/pair_bench_sg13g2_diode_fixture.spice the 1:8 pair's gm/Id is within 0.1 % of its exact value, which the bench at ngspice's default tolerances misses by 0.24 %. | xschem, ngspice |
| tests/test_multiplier.tcl | that no netlist the project generates carries m= or mult= on an X instance of one of its own subcircuits (see below), and the check itself on the small netlists of tests/cases/multiplier/ | both galleries built first (`make galleries`), `PDK_ROOT` |
| tests/test_runner.tcl | that a case's global variables do not move the runner's own paths | nothing |
| tests/test_lib.tcl | the shared procedures of tests/lib.tcl that have a branch of their own (see "Writing a case"): each kind of port mismatch that krab::test::ports_agree reports, the .mag port reader in lambda and half lambda and on a port without its label, a zero scale and a missing file, a generator call made once and a failed one kept, a failing call that writes a file and a call that does not fail, each kind of unreadable GDS and a kind that is none, Python from PYTHON_EXE or python3 and a script that exits 2, an environment variable put back after a failed body, and a Magic run whose script raises | Magic for lib_mag_ports, python3, magic and the SKY130 tech for lib_magic_run |
| tests/test_crossings_table.tcl | signoff/crossings/table.py on the tiny configuration and run of tests/cases/crossings/, laid out in a scratch folder: the two tables from good input, and a failure with its message for each input the script refuses (a missing, wrong or garbled values.csv, report.json or configuration, a value that is not a finite number, a value with no row or no corner, a value at a corner that the configuration does not name, a missing or extra row, no verdict on a gated row, no corner of its own, a corner or row with no name, a corner with no temp, a corner or row twice, an include loop, a file included twice) | python3 |
| tests/test_wiring_corners.tcl | signoff/crossings/wiring_corners.py on the small fixture run of tests/cases/wiring/, laid out in a scratch folder: one cell, a stand-in for nfet_pair_1_8 of two nfets on wires, whose GDS Magic writes from flat.mag, signoff's extraction script of tests/fixtures/wiring/, and stand-in decks at the six corners that the script reruns. The tables from good input, with a row past its limit shown as fail, the nominal figures just either side of the tolerance below and above 1 %, the nominal elements just either side of 1e-4 of a value, the largest difference in both orders, and a failure with its message for each input the script refuses (a missing configuration, include, values.csv, start-up file, extraction script, netlist, deck or value, a missing corner or source cell, a garbled configuration, values.csv, extraction script, nominal netlist or deck, a corner with no name or the wrong res, a value that is not a finite number or from the schematic or given twice, a port with no label, an untied substrate on one side only, a deck without the cell, a figure printed twice or not as a number, and wire resistance out of order) | python3, Magic, ngspice, the SKY130 kit's tech |
| tests/test_draw.tcl | prims/draw/draw.py without Magic or signoff. The sampler: the same seed gives the same sets, and a longer draw starts with a shorter one's; over 2000 sets every option is present, within its range and on its grid (0.01 um for -w and -l, 0.005 um for -ring), an interdigitated set has -rows 1, and each end of each count and each choice is drawn; over 30000 draws of -w and -l for each role and of -ring each end of the range is drawn. This holds for both profiles, table and small, and the table profile is the default. The ranges are the option tables', the small profile's and the adapter's, read by the test itself. Bad arguments, an unknown profile among them, fail. The report reader on tests/cases/draw/report.json: a clean cell, a DRC failure, an LVS failure, both, a signoff error item, and a check that signoff could not run in a report of one cell give their outcomes; a cell with no drc or no lvs item, a cell whose name is the start of another's, a missing or garbled file, no lvs check, a check that signoff could not run in a report of several cells, an unknown status and a DRC item without a count each fail with a message. The outcome line of a Magic run is counted as drawn, as refused when it names an option or the row length, or as an error, and a garbled line fails. | python3, tclsh |
| tests/test_budget.tcl | the statistic, the failure paths and one real SG13G2 model-load run of tests/cases/budget/measure.sh. The full measurement is not run. | bash, ngspice, /usr/bin/time, the SG13G2 kit |

Every file except the six of every_kit (tests/test_prims.tcl, tests/test_bus.tcl,
tests/test_resarray.tcl, tests/test_npnarray.tcl, tests/test_guard_ring.tcl and
tests/test_ring_contacts.tcl) is plain Tcl and also runs under tclsh. Those six draw with Magic
or read the kit's layers. Under tclsh, tests/test_prims.tcl fails its case prims_inside_magic and
every case that draws, tests/test_bus.tcl the two cases that draw, tests/test_resarray.tcl the
eight cases that draw or extract, tests/test_npnarray.tcl every case that draws,
tests/test_guard_ring.tcl the two cases that draw with Magic, and tests/test_ring_contacts.tcl
fails ring_contacts_sweep_built and the cases that read its GDS. Of the plain Tcl files,
tests/test_lib.tcl fails lib_mag_ports under tclsh, because a .mag's unit is Magic's lambda. A
missing tool fails the cases that need it, and no case is skipped. Fixed inputs (.mag files, stand-in decks, the
budget's decks) are in tests/cases/, and files taken from elsewhere (signoff's extraction script) in
tests/fixtures/.

## Cases on each kit

Each run draws its own cells, with calls and sizes that are legal on its kit (on SG13G2 the roles
nmos and pmos, -w from 0.15 um and -l from 0.13 um on the 0.01 um grid, rings from 0.30 um). A case
that checks a relation reads the kit's adapter, and a case that checks a value has each kit's
value. A case that holds on one kit only is not in the other kit's run at all, and a case that
needs no kit runs once, in the SKY130 run. The SG13G2 names carry the suffix `_sg13g2`.

| cases | SKY130 run | SG13G2 run | why |
|---|---|---|---|
| the files other than the six files of every_kit | yes | no | They need no kit. test_xschem.tcl and test_multiplier.tcl read both kits' symbols and netlists in the one run, and test_lvs_kit.tcl reads the built SG13G2 gallery. |
| every case of tests/test_bus.tcl | yes | yes | The wide buses of the mirror and the pair, drawn on each kit |
| every case of tests/test_resarray.tcl | yes | yes | Each kit's resistor, its widths and lengths, its extraction and its models |
| every case of tests/test_npnarray.tcl but npnarray_dnwell_shared_and_spaced and npnarray_dnwell_check_cases | yes | yes | Each kit's NPN unit and array |
| npnarray_dnwell_shared_and_spaced, npnarray_dnwell_check_cases | yes | no | Only SKY130's units stand in deep n-wells, and the check of fixed rectangles needs no kit |
| every case of tests/test_guard_ring.tcl but guard_ring_nokit_fails | yes | yes | The cases are drawn in each kit's layers around the kit's own npn cells, and the gallery case reads each kit's gallery |
| guard_ring_nokit_fails | yes | no | A kit name that is no kit needs no kit |
| every case of tests/test_ring_contacts.tcl but ring_contacts_nokit_fails | yes | yes | The check reads each kit's layers, and the sweep draws each kit's rings |
| ring_contacts_nokit_fails | yes | no | A kit name that is no kit needs no kit |
| prims_inside_magic, prims_kit_nokit_fails, prims_kit_name_exact, prims_kit_other_tech_refused, prims_kit_cell_builds, prims_min_size_builds | yes | yes | Magic's tech, the kit argument and the adapter's smallest sizes |
| every `*_bad_*` case | yes | yes | Each option one step or count past its limit, the smallest sizes and the roles with each kit's values |
| guardring_reach_edge, guardring_box_bound_builds, guardring_box_min, prims_guardring_closed_one_net, prims_guardring_n_and_min_closed, guardring_schematic_one_device | yes | yes | The largest box is twice the adapter's latch-up distance less the ring width, the smallest box has each kit's value |
| `*_ports_*`, prims_ports_on_route_grid, `*_totals_*` | yes | yes | Ports against the .sym and the .mag, the route grid, and device counts and widths in the layout and the schematic, read with each kit's symbol attributes |
| prims_centroid_known_mag, prims_centroid_garbled_mag_fails, the `*_centroid_*` cases of drawn cells and of refused calls | yes | yes | Each kit has its copy of the fixed .mag, in its tech |
| prims_unit_drawn_as_asked, the `prims_row_length_*` cases but the draw's, the `prims_same_bytes_*` cases, prims_second_build_folder | yes | yes | Each kit's sizes, pitches and second Magic |
| prims_latchup_rule_is_magics, prims_latchup_tall_cells_in_reach, prims_latchup_edge_of_need, prims_latchup_refused | yes | yes | Each kit's templayers, tap layers and cells |
| prims_centroid_remedies_draw, prims_measure_unit_two_runs_at_once | yes | yes | Each kit's generators draw the remedies, and each kit's Magic measures the units |
| the `pattern_*` cases, prims_centroid_remedies_garbled_fail, prims_on_pitch_cases, prims_magic_grow_cases, prims_latchup_reach_check_cases, prims_latchup_flat_rects_cases, prims_latchup_covered_cases, prims_mag_scale_both_units, prims_mag_scale_garbled_fails, guardring_sch_devices_cases, prims_closed_ring_check_cases | yes | no | They call no generator and read fixed inputs only, so they run once |
| prims_short_gate_fingers_refused, prims_short_gate_edge_builds | yes | no | Only the SKY130 kit draws the gate contacts of short gates below the stripes |
| the `draw_*` cases, prims_row_length_draw_refused | yes | no | The random draw and its regression sets are SKY130's |
| prims_latchup_beside_refused | yes | no | The stripes beside a row contact li only, which SG13G2 has no layer for |
| prims_kit_sky130_role_refused, prims_short_gate_fingers_build, prims_latchup_ring_only_refused | no | yes | SG13G2 lacks SKY130's other roles, draws short gates' contacts on top, and has no stripes beside a row, so the ring alone reaches units too wide for the columns |

## The centroid sweep

The case pattern_centroid_sweep calls krab::pattern_rows with `-pattern centroid` on every list of
2 to 4 branches of 1 to 7 units, in one row and in two. The test decides by the rules of the
document "Layout primitives: user guide", section Patterns, which lists are refused. A refused list
must fail with its rule's message. An admitted list must give rows that centre every branch
exactly, or fail as not found within the search bound, which the case counts and then fails on.
Each remedy that a refusal names must give a pattern for its counts.

| count lists | calls, in one row and in two | drawn centred | of them searched rows | refused by a rule | remedies named, each giving a pattern | not found within the bound |
|---|---|---|---|---|---|---|
| 2793 | 5586 | 1500 | 702 | 4086 | 9438 | 0 |

Made by `KRAB_TESTS=test_prims.tcl make tests` at commit 00c835b.

## The multiplier check

ngspice can silently drop an m= on a subcircuit instance, and it ignores a mult= there in some
netlists and stops on it in others, so parallel units of your own cells are repeated instances.
The check reads, for each kit that has an adapter in prims/kit/, build/<kit>/netlist/*.spice and
build/<kit>/bench/*.spice, and every file that they include with `.include` or `.inc`. It reads
them as ngspice does. It joins `+` lines, skips comment lines and end-of-line comments (`$`, `;`,
`//` after a space, and on an `.include` or `.lib` line a `$` only before a space), ignores
`.control` blocks, and matches names and parameters in any case, with or without spaces around
`=`. An included file's name may hold `$NAME` or `${NAME}` from the environment, and a relative
name is looked for beside the file that includes it, then in the repository. A file in the kit's
folder under `$PDK_ROOT` is the kit's and is not read, and neither is a kit library named by
`.lib FILE SECTION`. A subcircuit is your own if one of the files read defines it with `.subckt`,
or if it is a cell name in build/<kit>/netlist. Anything else is a kit device, where m= and mult=
are fine.

| the check fails when | example |
|---|---|
| an X instance of your own subcircuit carries any m= or mult=, m=1 too | `xn_eq d0 d1 0 0 nfet_mirror_interdigitated m=2` |
| the same in an included file, or on a subcircuit that an included file defines | `.include cells.spice` |
| an included file does not exist, or its name holds a variable that is not set | `.include absent.spice` |
| a file includes itself, directly or through others | `.include deck.spice` in deck.spice |
| a `.lib` names a file outside the kit's folder, which the check does not read | `.lib cells.spice tt` |
| a kit with an adapter has no netlist, or its files hold no device line | build/sky130/netlist/ empty |
| a file can't be read or is garbled | a quote or brace left open, a `+` line with nothing before it, unpaired `.subckt` and `.ends`, an X line with no subcircuit name, a parameter with no value, an `.include` with no file |

SG13G2's cells hold M lines of the kit's MOS models and no X line, and an M line's m= is a kit
device's. Each failure names the file, the line, the instance and the subcircuit.

## Magic's crash on long rows

Magic's extraction crashes when one edge has some 53000 separate pieces beside it. The
generators refuse rows over 1000 um (see "Layout primitives: user guide", section "Row length"),
so no cell of theirs reaches it. tests/cases/wide_extraction/ holds the smallest case, outside the
own tests because it crashes Magic on purpose. run.sh draws a metal1 line 1 um wide over one row
of metal1 pieces 0.17 um square, 0.83 um below the line, with no device and no label. It writes
the cell to GDS and extracts it in a fresh Magic with the commands that signoff's LVS runs
(extract.tcl). You run it from the project's root with `PDK_ROOT` set:

    tests/cases/wide_extraction/run.sh [COUNT ...]

Each COUNT is a number of pieces (52000 and 53000 by default) at a pitch of 0.34 um, or of
`PITCH` um when you set it. The last count runs once more with a stack of 64 MB. The script prints
one line per run and exits 1 when a tool is missing or a cell is not drawn. Its folders are under
build/wide_extraction/.

At commit 1715479, with Magic 8.3.629 and the usual stack limit of 8192 kB, `run.sh`,
`PITCH=0.6 run.sh 52000 53000` and `PITCH=2000 run.sh 10` gave:

| pieces | pitch, um | line, um | stack, kB | Magic |
|---|---|---|---|---|
| 52000 | 0.34 | 17681 | 8192 | finished |
| 53000 | 0.34 | 18021 | 8192 | killed by signal 11 |
| 53000 | 0.34 | 18021 | 65536 | finished |
| 52000 | 0.6 | 31201 | 8192 | finished |
| 53000 | 0.6 | 31801 | 8192 | killed by signal 11 |
| 53000 | 0.6 | 31801 | 65536 | finished |
| 10 | 2000 | 20001 | 8192 | finished |

The count of pieces sets the crash, and not the length of the line or a net or a device. The
pieces crash Magic on metal1 and on locali alike, and when a strip joins them into one net.
With `extract no coupling` added, 55000 pieces extract. These last three were runs of the same
commands on changed copies of the case in a scratch folder, at commit e62db54. Magic's sidewall
coupling search (extWalkBottom in its ExtCouple.c) calls itself once more for each further piece
along the edge, so a long edge runs out of stack. Under gdb, at commit e62db54, the crash of the
random draw's pair below stopped 52374 calls of extWalkBottom deep, beside the edge of the ring's
top locali.

The random draw's pair was `krab::pair sky130 c -device nmos_lvt -w 0.44 -l 14.87 -nf 11 -units 1
-ratio 34 -pattern interdigitated -dummies 1 -share source -ring 2.49`, with -w 0.44 for its
0.435. Its unit has a pitch of 167.32 um, and its gate contacts, each a separate square once the
cell is written to GDS, are most of the pieces. The same pair with other -ratio values, each
drawn by krab::pair and netlisted by prims/netlist.sh at commit e62db54, before the bound, and
run alone in a configuration by `signoff run CONFIG --only lvs` (-ratio 34 by `--only drc,lvs`):

| -ratio | units in the row | row, um | Magic's extraction |
|---|---|---|---|
| 20 | 23 | 3848 | finished |
| 25 | 28 | 4685 | finished |
| 26 | 29 | 4852 | finished |
| 27 | 30 | 5020 | killed by signal 11 |
| 28 | 31 | 5187 | killed by signal 11 |
| 30 | 33 | 5522 | killed by signal 11 |
| 34 | 37 | 6191 | killed by signal 11 |

A mirror of short units (`-device nmos -w 0.42 -l 0.26 -nf 16 -units 16`, pitch 9.36 um) was run
the same way. With -ratio 1:12 its row of 210 units is 1966 um long, and with -ratio 1:26 its row
of 434 units is 4062 um long, and Magic extracted both.

## Known misses

A case that fails stays in the suite. If you can't make it pass, add a row to the table of the
document "Known misses", with the case name in backquotes in the first cell, as the runner prints
it:

    | `case_name` | what fails | commit |

The runner still prints `FAIL case_name` and lists it under `failed cases`, but it exits 0 when
every failing case is listed. A test file that raises an error counts as one failing case named
after the file, for example `test_xschem.tcl (file error)`.

## Writing a case

A test file is sourced by the runner after tests/lib.tcl, at global level. Put its procedures in
a namespace of its own under `krab::test`, and remove its scratch folder at its end. The run's kit
is `$krab::test::kit`. A file that draws or reads cells runs on every kit once you add it to the
runner's list `every_kit` in tests/run.tcl.

Magic keeps the file of every cell it saved open as the cell's lock, and all the test files share
one Magic. A file that draws many cells draws them after `locking disable` and restores the
setting after, as tests/test_ring_contacts.tcl does. Its sweep of about a thousand cells, drawn
with locking enabled, made every xschem that tests/test_xschem.tcl started later abort (`make
tests` at commit 580aa69).

| procedure | what it does |
|---|---|
| `krab::test::case NAME BODY` | runs BODY at global level and passes when it returns without an error, under the name `krab::test::name NAME` |
| `krab::test::case_on KITS NAME BODY` | the same, in the runs of KITS only |
| `krab::test::once NAME BODY` | the same, in the first kit's run only, for a case that needs no kit |
| `krab::test::name NAME` | NAME in this run: as it is in the SKY130 run, with `_KIT` added in another kit's |
| `krab::test::check COND MESSAGE` | fails the case with MESSAGE unless the expression COND is true |
| `krab::test::expect_error SCRIPT PATTERN` | fails unless SCRIPT raises an error matching the glob PATTERN, and returns the message |
| `krab::test::has_lines OUTPUT LINES` | fails unless OUTPUT holds each of LINES as a whole line |
| `krab::test::exit_output COMMAND` | runs COMMAND and returns its exit status and its output with stderr, and raises an error when the program does not run |
| `krab::test::edit_inputs DIR PLACES EDITS` | edits the files of a working folder, each by a string map, an appended text, a new text or a deletion |
| `krab::test::read_file PATH` | returns the file's bytes |
| `krab::test::write_file PATH BYTES` | writes BYTES to the file |
| `krab::test::lines PATH` | returns the file's lines, and fails naming a file that is not there |
| `krab::test::listing DIR` | returns every file below DIR, sorted |
| `krab::test::scratch NAME` | returns a new, empty folder under TMPDIR (or /tmp), one per test file and process |
| `krab::test::need CALLS RESULTS CELL` | makes a case cell once from the file's dict CALLS of generator calls, keeps the outcome in the dict RESULTS and returns the generator's dict. A failed call is not made again, and every case that needs the cell fails with its message. |
| `krab::test::fails_clean DIR SCRIPT PATTERN` | fails unless SCRIPT raises an error matching PATTERN and leaves the files below DIR as they were, and returns the message |
| `krab::test::mag_unit PATH LINES` | returns the um per unit of a .mag from its magscale line, and fails on a scale line it can't read |
| `krab::test::mag_ports PATH` | returns the port labels of a .mag in port order, each as name, layer and rectangle in um |
| `krab::test::ports_agree CELL RESULT WANT SYM MAG` | fails unless the ports of the generator's dict RESULT are WANT in order, the .sym's pins SYM and the .mag's port labels MAG (from `krab::test::mag_ports`) have the same names, and each port's layer and rectangle agree within 1e-6 um |
| `krab::test::magic_run KIT PATH SCRIPT WHAT` | writes SCRIPT to PATH and runs it in a Magic of its own with the kit's tech, fails naming WHAT unless the whole script ran, and returns the output |
| `krab::test::python ARGUMENTS` | runs Python (`$PYTHON_EXE`, or python3 when it is not set) as `krab::test::exit_output` runs a command |
| `krab::test::python_ok NAME ARGUMENTS` | runs Python, prints its output and fails naming NAME unless it exits 0 |
| `krab::test::bad_gds KIND DIR GOOD` | writes DIR/KIND.gds, a GDS file a check can't read: empty, garbled (text) or truncated (the first 300 bytes of the file GOOD), and returns its path |
| `krab::test::with_env NAME VALUE BODY` | runs BODY with the environment variable NAME set to VALUE and puts it back after, also after an error |
| `krab::test::bench::netlist TB CELLS TMP` | netlists prims/bench/TB.sch with `prims/netlist.sh --bench` against device-less symbols of CELLS (a dict of cell and ports) in TMP, and returns the deck without its title line and the cells' .subckt copies |
| `krab::test::bench::run DIR TITLE PARAMS FIXTURE BODY` | writes DIR/deck.spice (TITLE, `.param vdd=1.8` and PARAMS, `.include FIXTURE` unless FIXTURE is "", BODY), runs ngspice on it and returns a dict of every printed `name = number` |

The bench procedures are in tests/bench_lib.tcl, which a bench test file sources itself.
