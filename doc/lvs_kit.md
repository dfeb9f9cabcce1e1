# The kit's KLayout LVS

The SG13G2 specification asks for the kit's own KLayout LVS. signoff's LVS on SG13G2 is netgen on
Magic's extraction (section "signoff's own LVS on SG13G2"), so the project runs the kit's deck
itself. `make lvs-kit KIT=sg13g2` runs the kit's run_lvs.py in deep mode on every GDS of the SG13G2
gallery against the netlist that xschem writes for the same cell. It reads the deck's verdict from
the deck's log and from its report, prints one line per cell and a summary line, and exits non-zero
unless every cell matches. `make test` runs it after the galleries and the own tests, before
signoff.

## Running it

From the project's root, with PDK_ROOT set and the SG13G2 gallery built:

    make gallery KIT=sg13g2
    make lvs-kit KIT=sg13g2

The target calls checks/lvs_kit.py, which you can also call yourself:

    python3 checks/lvs_kit.py sg13g2 [CELL...] [options]

With no CELL it takes every cell that has a GDS in build/sg13g2/gds/ or a netlist in
build/sg13g2/netlist/, so a cell that lacks one of the two fails. Any other kit stops it with the
message that the target serves sg13g2 only, and it exits 2. The default KIT of the Makefile is
sky130, so you name KIT=sg13g2.

| option | default | what |
|---|---|---|
| CELL... | every cell of the two folders | the cells to check |
| --gds DIR | build/sg13g2/gds | the folder of CELL.gds |
| --netlist DIR | build/sg13g2/netlist | the folder of CELL.spice |
| --out DIR | build/lvs_kit/sg13g2 | the folder of the run folders, one per cell |
| --jobs N | 4 | cells run at the same time, 1 to 4 |
| --timeout S | 600 | seconds a cell's run may take before it is killed |
| --runner FILE | $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py | the kit's runner, which the tests replace with a stand-in |

The script needs python3 with the klayout module and the klayout program on PATH. The kit's runner
asks for KLayout 0.30.2 or later.

## What it runs

For each cell it empties the cell's run folder and runs the kit's runner with the python3 that runs
the script:

    run_lvs.py --layout=CELL.gds --netlist=CELL.spice --run_dir=build/lvs_kit/sg13g2/CELL
        --topcell=CELL --run_mode=deep

It adds no other option, so the deck runs with its defaults. It simplifies both netlists, which
combines parallel devices and series resistors, and it checks the top cell's ports strictly.

Nothing of the gallery is adapted. The deck's reader takes xschem's netlist as written, with its
`.subckt CELL` and the M lines of sg13_lv_nmos and sg13_lv_pmos with w, l, ng and m, and the top
cell is named with --topcell.

The runner exits 0 when the netlists do not match, so the script reads the verdict from two files of
the run folder. The deck's log must hold exactly one of its two verdict lines, `Congratulations!
Netlists match.` or `ERROR : Netlists don't match`. The report CELL.lvsdb is read with KLayout's own
reader, and every circuit of its cross-reference must match. A cell matches only when both say so.

## Outputs

| file | what |
|---|---|
| build/lvs_kit/sg13g2/CELL/run_lvs.out | the command and everything the runner printed |
| build/lvs_kit/sg13g2/CELL/CELL.log | the deck's log, with its verdict line |
| build/lvs_kit/sg13g2/CELL/CELL.lvsdb | the deck's report, which `klayout CELL.gds -mn CELL.lvsdb` shows in the netlist browser |
| build/lvs_kit/sg13g2/CELL/CELL_extracted.cir | the netlist the deck extracts from the GDS |
| build/lvs_kit/sg13g2/CELL/lvs_run_DATE.log | the runner's own log |

Each cell gives one line with one of three verdicts, and a summary line closes the run.

| verdict | when | exit |
|---|---|---|
| match | the log's verdict is a match and every circuit of the report matches | 0 when every cell matches |
| mismatch | the log's verdict is a mismatch | 1 |
| failed | no GDS or netlist, the runner exits non-zero or times out, no log, no verdict or both in the log, no report, a report that cannot be read or compares nothing, or a log that says match over a report that does not | 1 |

No cell at all, another kit, --jobs outside 1 to 4 or a missing runner stop the script before any
cell runs, with exit 2.

A mismatch line names what the report finds wrong. It lists the devices without a partner on the
other side with their class and parameters after the deck's simplification (L and W in um for
MOS), the device pairs whose parameters differ, the counts of unmatched nets and pins, and up to
three of the report's error messages, such as `Port mismatch 'D1' vs. 'DA'`. An example is the
mismatch of the test that widens one unit of D1 in nfet_pair_abba from 4 um to 4.5 um.

    lvs-kit: nfet_pair_abba: mismatch: 1 schematic device(s) without layout partner (MD1_0_1
    sg13_lv_nmos L=1 W=8.5 rfmode=0); 1 layout device(s) without schematic partner ($2
    sg13_lv_nmos L=1 W=8 rfmode=0); 6 net(s) unmatched; ...

W=8.5 is the sum of the two parallel units of D1, 4.5 um and 4 um, as the deck combines them.

## What the deck compares

The deck compares topology and, for each device class, its primary parameters with a relative
tolerance of 1e-6. For sg13_lv_nmos and sg13_lv_pmos these are L, W and rfmode. For the poly
resistors rsil, rppd and rhigh they are w, l, ps, b and m. A resistor's value R is not compared.

The table below shows three changes that the deck lets pass and one that it catches. They were
seen in runs of `python3 checks/lvs_kit.py sg13g2` at commit e4113e3 on copies of
nfet_pair_abba.spice, each against the gallery's GDS.

| change in the schematic copy | deck's verdict | why |
|---|---|---|
| one unit of D1 at w=4.5u and the other at w=3.5u | match | parallel units are combined, and their total W is 8 um on both sides |
| one unit of D1 at ng=4 instead of ng=2 | match | ng is not a parameter of the deck's MOS class |
| an extra port X on the .subckt line, on no device | match | a port with no device is not compared |
| one unit of D1 at m=2 | mismatch | m multiplies W |

## How long it takes

`make lvs-kit KIT=sg13g2` at commit e4113e3, on the 5 cells of the gallery with 4 jobs on a machine
shared with other runs, took 11 s (ci-step 12 s), which is 0.2 minutes. Each cell took 5 s to 6 s.

The larger gallery of main at commit 8eeff98 has 25 SG13G2 cells. A copy of that commit was built
with `make galleries`, and `python3 checks/lvs_kit.py sg13g2 --gds DIR --netlist DIR` at commit
e3a06ea ran on its build/sg13g2 folders. It took 41 s, which is 0.7 minutes, and all 25 cells
matched. Each cell took 5 s to 7 s.

## signoff's own LVS on SG13G2

`signoff run signoff/prims_sg13g2.toml` at commit 7a9d520 ran, for each cell, Magic with the
ihp-sg13g2 magicrc on a flattened GDS (extract.log.cmd) and then `netgen -batch lvs` on Magic's
extraction against the cell's netlist (netgen.log.cmd), both in
build/signoff/prims_sg13g2/cells/CELL/. Its netgen setup holds `property parallel none`, so netgen
does not combine parallel units as the kit's deck does. It is not the kit's KLayout LVS, which is
why this target exists.

## Tests

tests/test_lvs_kit.tcl runs the script on copies of the built SG13G2 gallery in a scratch folder,
so the gallery must be built first, as `make test` does. At commit e4113e3 its 19 cases took 42 s
in a run of the own test runner on this file alone.

| case | input | expected |
|---|---|---|
| lvs_kit_gallery_copy_matches | a copy of nfet_pair_abba | match, exit 0 |
| lvs_kit_device_size_patch_fails | nfet_pair_abba with tests/cases/lvs_kit/device_size.patch applied by `patch`, and guard_ring | mismatch of nfet_pair_abba with W=8.5, match of guard_ring, exit 1 |
| lvs_kit_renamed_port_fails | nfet_pair_abba with net D1 renamed DA | mismatch naming the port |
| lvs_kit_missing_gds_fails | a netlist without its GDS | failed |
| lvs_kit_missing_netlist_fails | a GDS without its netlist | failed |
| lvs_kit_garbled_netlist_fails | an unbalanced parenthesis in a device line | failed, the runner exits 1 |
| lvs_kit_no_cell_fails | empty folders | stops, no cell |
| lvs_kit_failed_cell_first_fails, lvs_kit_failed_cell_last_fails | a failed cell sorted before and after a matching one | exit 1, 1 match and 1 failed |
| lvs_kit_other_kit_fails | KIT sky130 | stops, sg13g2 only |
| lvs_kit_five_jobs_fail, lvs_kit_zero_jobs_fail | --jobs 5 and --jobs 0 | stops |
| lvs_kit_missing_runner_fails | a runner file that does not exist | stops |
| lvs_kit_runner_without_output_fails | a stand-in runner that exits 0 and writes nothing | failed, no log |
| lvs_kit_runner_crash_fails | a stand-in runner that exits 3 | failed |
| lvs_kit_log_without_report_fails | a stand-in that writes a matching log and no report | failed, no report |
| lvs_kit_garbled_report_fails | a stand-in that writes a matching log and a garbled report | failed |
| lvs_kit_log_without_verdict_fails | a stand-in whose log has no verdict line | failed |
| lvs_kit_runner_time_out_fails | a stand-in that sleeps, with --timeout 2 | failed, timed out |

The stand-in runner is tests/cases/lvs_kit/runner_stub.py, and the variable LVS_KIT_STUB_MODE picks
what it does.
