# Known misses

These are the test cases of `make test` that fail now. Each stays in the suite. A case listed here
is reported as failed but does not fail CI.

When a case fails and you cannot mend it, you keep the case and add a row here. Column 1 is the case
name as the runner prints it, in backquotes, because the runner reads only rows whose first cell is
a name in backquotes. You remove the row when the case passes.

| case | what fails | since |
|---|---|---|
| `draw_latchup_row_stripes` | The pair of set 8 of the random draw of seed 20261226 (fingers of 22.45 um on units 34.61 um wide) is refused for its row of 457 units, 15940.16 um long, over the row bound of 1000 um. Since d6ef44f the stripes beside its row reach its units, and the latch-up distance no longer refuses it, but the case expects a drawn cell, which the row bound refuses for these counts. | 6077493 |
