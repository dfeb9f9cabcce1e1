# The project's own tests

The own tests check the layout generators, the xschem writer and netlister, the two ratio benches of
the SKY130 gallery, the budget measurement and the random draw's sampler and report reader. The
runner tests/run.tcl loads every test file in one Magic process, because the generators draw with
Magic's commands. As it runs it prints `# FILE` before each file and one line per case, `pass NAME`
or `FAIL NAME: message`, and it ends with the line `N passed, N failed`.

## Running the tests

Set `PDK_ROOT` to the folder that holds the kits. xschem needs a writable `~/.xschem`. If your HOME
has none, run with an empty HOME of your own:

    export HOME=$(mktemp -d); mkdir -p $HOME/.xschem

| command | what it runs |
|---|---|
| `make test` | the SKY130 gallery build, the own tests, then `signoff run` on every configuration |
| `make tests` | the own tests only, in Magic, with the output also kept in build/tests.out |
| `KRAB_TESTS=test_xschem.tcl make tests` | only the test files in tests/ that match the glob |
| `tclsh tests/run.tcl test_xschem.tcl` | one file under plain Tcl, where the first argument is the glob |

`make tests` runs the runner as

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/run.tcl </dev/null

Under Magic only `KRAB_TESTS` picks the files. Without it the runner takes every `test_*.tcl`.

| exit status | when |
|---|---|
| 0 | no case failed, or every failing case is a known miss |
| 1 | a failing case is not listed as a known miss |
| 2 | the runner itself failed: no test file matches, the known misses are missing, or it raised an error |

Magic exits 0 on a script that fails, so `make tests` also fails when the summary line is missing.

## Test files

| file | what it checks | needs |
|---|---|---|
| tests/test_prims.tcl | krab::mirror, krab::pair and krab::guardring. Each bad option value (malformed, or one grid step of 0.005 um or one count past a limit) fails naming the option and writes no file. The made-up kit nokit and the kit sg13g2 fail with a message that says so. A cell's ports agree in the returned dict, the .sym pins and the .mag port labels. Interdigitated and common-centroid mirrors of the same units have the same device count and width per branch, in the .mag and in the .sch. The branch centroids of a common-centroid cell, from the drawn unit instances, agree within 0.005 um. The same arguments give the same bytes. Each guard ring is closed and in one piece, and a ring that encloses a device has that device in its schematic with its body on the ring's net. The smallest box for a device builds, one grid step less fails. Short gates with several fingers, whose gate contacts the kit draws below the stripes, are refused by the mirror and the pair. Cell sizes and metal3 ports sit on the route grid. | Magic with the sky130A tech |
| tests/test_xschem.tcl | prims/xschem.tcl, which writes the primitives' symbols and schematics, and prims/netlist.sh, which netlists them and the benches. A stand-in xschem reaches the checks of netlist.sh that the real xschem never trips. | xschem, the kits' symbols under `$PDK_ROOT` |
| tests/test_mirror_bench.tcl | the wiring and the arithmetic of the mirror bench prims/bench/tb_mirror_ratio.sch, netlisted against device-less symbols and run on the ideal stand-ins of tests/cases/mirror_bench_fixture.spice | xschem, ngspice |
| tests/test_pair_bench.tcl | the same for the pair bench prims/bench/tb_pair_ratio.sch, on the stand-ins of tests/cases/pair_bench_fixture.spice | xschem, ngspice |
| tests/test_multiplier.tcl | that no netlist the project generates carries m= on an X instance of one of its own subcircuits (see below), and the check itself on the small netlists of tests/cases/multiplier/ | the gallery built first (`make gallery KIT=sky130`) |
| tests/test_runner.tcl | that a case's global variables do not move the runner's own paths | nothing |
| tests/test_crossings_table.tcl | signoff/crossings/table.py on the tiny configuration and run of tests/cases/crossings/, laid out in a scratch folder: the two tables from good input, and a failure with its message for each input the script refuses (a missing, wrong or garbled values.csv, report.json or configuration, a value that is not a finite number, a missing or extra row, no verdict on a gated row, no corner of its own, an include loop) | python3 |
| tests/test_draw.tcl | prims/draw/draw.py without Magic or signoff. The sampler: the same seed gives the same sets, and a longer draw starts with a shorter one's; over 2000 sets every option is present, within its range and on its grid (0.01 um for -w and -l, 0.005 um for -ring), an interdigitated set has -rows 1, and each end of each count and each choice is drawn; over 30000 draws of -w and -l for each role and of -ring each end of the range is drawn. The ranges are the option tables' and the adapter's, read by the test itself. Bad arguments fail. The report reader on tests/cases/draw/report.json: a clean cell, a DRC failure, an LVS failure, both, a signoff error item, and a check that signoff could not run in a report of one cell give their outcomes; a cell with no drc or no lvs item, a cell whose name is the start of another's, a missing or garbled file, no lvs check, a check that signoff could not run in a report of several cells, an unknown status and a DRC item without a count each fail with a message | python3, tclsh |
| tests/test_budget.tcl | the statistic, the failure paths and one real SG13G2 model-load run of tests/cases/budget/measure.sh. The full measurement is not run. | bash, ngspice, /usr/bin/time, the SG13G2 kit |

Every file except tests/test_prims.tcl is plain Tcl and also runs under tclsh. Under tclsh,
tests/test_prims.tcl fails its case prims_inside_magic and every case that draws. A missing tool
fails the cases that need it, and no case is skipped. Fixed inputs (.mag files, stand-in decks, the
budget's decks) are in tests/cases/.

## The multiplier check

ngspice can silently drop an m= on a subcircuit instance, so parallel units of your own cells are
repeated instances. The check reads, for each kit that has an adapter in prims/kit/,
build/<kit>/netlist/*.spice and build/<kit>/bench/*.spice. It reads them as ngspice does. It joins
`+` lines, skips comment lines and end-of-line comments (`$`, `;`, `//` after a space), ignores
`.control` blocks, and matches names and parameters in any case, with or without spaces around
`=`. A subcircuit is your own if one of those files defines it with `.subckt`, or if it is a cell
name in build/<kit>/netlist. Anything else is a kit device, where m= is fine.

| the check fails when | example |
|---|---|
| an X instance of your own subcircuit carries any m=, m=1 too | `xn_eq d0 d1 0 0 nfet_mirror_interdigitated m=2` |
| a kit with an adapter has no netlist, or its files hold no X line | build/sky130/netlist/ empty |
| a file can't be read or is garbled | a quote or brace left open, a `+` line with nothing before it, unpaired `.subckt` and `.ends`, an X line with no subcircuit name, a parameter with no value |

`mult=` is not m=, and `.include` files are not followed. Each failure names the file, the line,
the instance and the subcircuit.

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
a namespace of its own under `krab::test`, and remove its scratch folder at its end.

| procedure | what it does |
|---|---|
| `krab::test::case NAME BODY` | runs BODY at global level and passes when it returns without an error |
| `krab::test::check COND MESSAGE` | fails the case with MESSAGE unless the expression COND is true |
| `krab::test::expect_error SCRIPT PATTERN` | fails unless SCRIPT raises an error matching the glob PATTERN, and returns the message |
| `krab::test::read_file PATH` | returns the file's bytes |
| `krab::test::scratch NAME` | returns a new, empty folder under TMPDIR (or /tmp), one per test file and process |
| `krab::test::bench::netlist TB CELLS TMP` | netlists prims/bench/TB.sch with `prims/netlist.sh --bench` against device-less symbols of CELLS (a dict of cell and ports) in TMP, and returns the deck without its title line and the cells' .subckt copies |
| `krab::test::bench::run DIR TITLE PARAMS FIXTURE BODY` | writes DIR/deck.spice (TITLE, `.param vdd=1.8` and PARAMS, `.include FIXTURE` unless FIXTURE is "", BODY), runs ngspice on it and returns a dict of every printed `name = number` |

The bench procedures are in tests/bench_lib.tcl, which a bench test file sources itself.
