# Known misses

These are the test cases of `make test` that fail now. Each stays in the suite. A case listed here
is reported as failed but does not fail CI.

When a case fails and you cannot mend it, you keep the case and add a row here. Column 1 is the case
name as the runner prints it, in backquotes, because the runner reads only rows whose first cell is
a name in backquotes. You remove the row when the case passes.

| case | what fails | since |
|---|---|---|
| `prims_min_size_builds_sg13g2` | The adapter's smallest width, -w 0.15 um (with -l 0.13 and -nf 1), fails for nmos and pmos with "mos_unit: sg13_lv_nmos_... has 0 source/drain stripes", an error that names no option. In the kit's unit drawn at -w 0.2 (read from its .mag) the metal1 stripes end below the middle of the unit's outline, where krab::mos_unit looks for them, so it finds none. Each 0.01 um step from -w 0.30 to 0.32 and -w 0.15, 0.2 and 0.25 fail the same way, and -w 0.33 to 0.36, 0.4 and 0.5 are measured. The generators or the adapter's wmin need mending. | 00c90d0 |
