# Review table

One row per finding of the design review of the architecture (DR-1 to DR-12): the test or run that
covers it, or the step of the order of work (architecture section 13) that will, and its state as of
issue 2 (the SKY130 primitives). "Open" means nothing covers it yet.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | Q2 below the npn knee at 100 C | the beta-versus-VCE bench at Q2's sized current, every corner, -20/27/100 C (step 4); VREF checked against the knee at each corner (step 5) | open: not built (pending krab:bench:beta_knee:sky130, krab:bench:beta_knee:sg13g2) |
| DR-2 | q1_one_emitter fault could not be built | npnarray option for active Q1 units; a test that builds an array with one active unit and passes LVS (step 3) | open: not built (pending krab:prim:npnarray, krab:fault:*:q1_one_emitter) |
| DR-3 | settling measure passed a slow tail, failed an early settle | the start-up benches' settling measure and its measure tests (step 6); issue 7 case 2 adds that the figure must time the final entry into the band | open: not built (pending bgr_*:spec:startup_*) |
| DR-4 | a met row could come back under NAME:* | the locked pending list names each spec row; `signoff run` checks the project's copy against it (lock check, run in CI by `make test`) | covered: lock check passes in `signoff run signoff/prims_sky130.toml` |
| DR-5 | guard-ring check met by the npn's own rings | checks/guard_ring.py and its tests, including a layout with only the device's own rings (step 3) | open: not built (pending krab:check:guard_ring) |
| DR-6 | headroom rule wrong; pfet_01v8 fails at 1.0 V | sizing script's per-branch stack check at ss, -20 C, vmin (step 4); pfet_01v8_lvt is the kit adapter's pmos_lvt role, used by the gallery's pfet_lvt_mirror_1_1_3 | partly: the lvt role is drawn and signed off in the gallery; the stack check is not built (pending krab:sizing) |
| DR-7 | no plan to run the kit's KLayout LVS on SG13G2 | which LVS ran, read at the first SG13G2 sign-off; `make lvs-kit KIT=sg13g2` stands in if needed (step 2, issue 3) | open: SG13G2 not built (pending krab:kit:sg13g2, prims_sg13g2:*) |
| DR-8 | sizing recomputation circular | sizing script with VBE(T) from the kit's npn and a textbook source; round trip only as a unit test (step 4) | open: not built (pending krab:sizing) |
| DR-9 | CI budget had minutes but no run count | docs/budget.md: measured model-load seconds per kit, planned invocations per configuration, CI step minutes from .ci/run | covered in issue 2 (docs/budget.md), renewed by each issue that adds runs |
| DR-10 | two steps were several issues each | the order of work of architecture section 13, one issue per step; inside an issue `signoff run --only` and `signoff sim --schematic --corner` | followed: issue 2 iterated with `signoff run --only drc`, `--only lvs` |
| DR-11 | knee hand check named parameters SG13G2 lacks | the beta bench's hand check from IBEI, IBCI, NF, NR on SG13G2 and IS, BF, BR, NF, NR, TNR1, TBF1 on SKY130 (step 4) | open: not built (pending krab:bench:beta_knee:*) |
| DR-12 | SKY130 npn array too large with a deep n-well per unit | npnarray: one shared deep n-well for Q1, Q2's own at the centre (step 3); area row bgr_sky130:spec:area (step 8) | open: not built (pending krab:prim:npnarray, bgr_sky130:spec:area) |
