# Known misses

Test cases of `make test` that fail now. Each stays in the suite; a case listed here is reported as
failed but does not fail CI. Column 1 is the case name as the runner prints it.

| case | what fails | since |
|---|---|---|
