# KRAB

One layout-primitive library in Magic Tcl for SKY130 and IHP SG13G2 (current mirrors, matched pairs,
unit-resistor arrays, 1:N bipolar arrays, guard rings; each generator also writes its xschem symbol
and schematic), and from it a duty-cycled sub-1V bandgap reference on both kits, then a
charge-sensitive amplifier. The plan is in the project's architecture document. What is not built or
not met yet is listed in signoff/pending.

## The two commands

    make         builds every gallery (layouts, GDS, schematics, netlists), runs the SG13G2 kit's LVS, the guard-ring
                 check and the sign-off
    make test    runs the project's own tests, then the sign-off of every configuration

While you work, these targets run one part:

| command | what it runs |
|---|---|
| `make gallery KIT=sky130` | one kit's gallery, into build/sky130/ (`KIT=sg13g2` into build/sg13g2/) |
| `make tests` | the project's own tests only |
| `make signoff` | `signoff run` on every configuration |
| `make lvs-kit KIT=sg13g2` | the kit's KLayout LVS on every SG13G2 gallery cell (also run by `make test`) |
| `make check-guard KIT=sky130` | the guard-ring check on every npn array of one kit's gallery (`make check-guards` on both, also run by `make test`) |
| `make crossings NAME=prims_sky130` | the gallery's benches at the crossings of its corners, outside CI |
| `make draw SEED=N [COUNT=30] [PROFILE=small]` | a random draw of mirror and pair options, drawn and judged in DRC and LVS, outside CI |
| `make clean` | removes build/ |

On a fresh machine you run `.ci/run`. It installs what is missing and runs `make test` (with a
temporary HOME holding the .xschem folder that xschem needs), then prints signoff/pending.

## Tools the project needs

Magic, xschem, ngspice, netgen, KLayout with its Python module, numpy and the process kits under `$PDK_ROOT` (sky130A, ihp-sg13g2),
and `signoff`, the sign-off command of this machine. `signoff run signoff/NAME.toml` runs DRC, LVS,
extraction, the benches and the faults of one configuration. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL` and `ERROR` are not.

## Layout

    prims/            the generators (one per file, kit first), the library files they source, kit adapters
                      in prims/kit/, xschem writer
    prims/gallery/    one script per kit placing each primitive; `make gallery KIT=sky130|sg13g2`
    prims/draw/       the random draw of generator options; `make draw SEED=N`
    checks/           the project's own layout checks: checks/lvs_kit.py (`make lvs-kit KIT=sg13g2`), checks/guard_ring.py
                      (`make check-guard KIT=...`), checks/ring_contacts.py
    signoff/          one NAME.toml per configuration, locked NAME.limits.toml copies, pending
    tests/            the own tests (tests/run.tcl), inputs in tests/cases/, deliberate-bug patches in tests/faults/
    doc/              the user guide: generators, tests, review table, budget, bench notes, crossings, known misses
    build/            everything generated (not committed)
