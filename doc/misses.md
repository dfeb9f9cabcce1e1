# Known misses

These are the test cases of `make test` that fail now. Each stays in the suite. A case listed here
is reported as failed but does not fail CI.

When a case fails and you cannot mend it, you keep the case and add a row here. Column 1 is the case
name as the runner prints it, in backquotes, because the runner reads only rows whose first cell is
a name in backquotes. You remove the row when the case passes.

| case | what fails | since |
|---|---|---|
