Review table
============

This table holds every finding of the reviews of the plan, DR-1 to DR-20 and R2-1 to R2-4, with the
case that fails, its severity, the fix, the test or run that covers it and its state. A row changes
when its test or run lands, and until then the finding's part keeps its key on the pending list.

Severity:

- high: a block could be signed off while it fails its specification, or a part cannot work or be built.
- medium: a check or figure can be wrong in a case the benches reach.
- low: a document or budget slip, or a plan that costs time but not correctness.

State is covered (the named test or run exists for the whole fix), partly covered (only the part
named exists), or open (not built). An open row names the step of the order of work that will cover
it and the pending-list key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 24 33 10

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - DR-1
     - At 100 C Q2 sits below the knee of its beta on both kits. The plan's VREF of 0.236 to 0.269 V
       on SKY130 lies under the VCE at which beta keeps 90 % of its plateau at Q2's real current.
     - high
     - The knee is taken at Q2's sized current against the plateau at VCE = 0.5 V, at -20, 27 and
       100 C and every corner, and VREF stays above it everywhere. The npn array allows N up to 168.
     - The beta-versus-VCE bench prints the knee and the margin per corner and temperature (step 4
       of the order of work). VREF is held against it on the reference schematic (step 5). Pending
       keys ``krab:bench:beta_knee:sky130`` and ``krab:bench:beta_knee:sg13g2``.
     - open (not built)
   * - DR-2
     - The q1_one_emitter fault could not be built. The npn array took only N = (2k+1)^2 - 1, so a
       patch setting Q1 to one unit stopped the build, which signoff counts as no catch.
     - high
     - The npn array takes the number of active Q1 units and draws the others as dummies with their
       terminals tied. The fault sets it to 1 in schematic and layout.
     - The case npnarray_active1_builds of tests/test_npnarray.tcl builds an array with one active
       Q1 unit on both kits, and the galleries' cell npn_array_3x3_active1 passes signoff's LVS on
       both kits and the kit's KLayout LVS on SG13G2. The fault in both reference configurations
       (steps 9 and 10). Pending keys ``krab:fault:sky130:q1_one_emitter`` and
       ``krab:fault:sg13g2:q1_one_emitter``.
     - partly covered
   * - DR-3
     - The settling measure passed a VREF with a 100 us tail that was still 1.47 % off at 100 us. On
       the 1 ms ramp it gave a negative time when VREF settled before VDD reached vmin.
     - high
     - The final value is VREF at the deck's on-state operating point, and the run errors if VREF at
       the end of the window lies more than 0.2 % from it. The figure is never below 0. R2-2
       corrects it to time the final entry into the band.
     - The start-up benches' settling measure and its tests, with the start-up on SKY130 (step 6)
       and on SG13G2 (step 7). Pending keys ``bgr_sky130:spec:startup_supply``,
       ``bgr_sky130:spec:startup_supply_slow``, ``bgr_sky130:spec:startup_enable`` and the same rows
       of bgr_sg13g2.
     - open (not built)
   * - DR-4
     - A met row dropped from the pending list could come back under a locked wildcard ``NAME:*``
       after a later change broke it. The run was then OPEN and CI stayed green.
     - medium
     - The locked pending list names each specification row of both references explicitly
       (``NAME:spec:ROW`` and ``NAME:spec:ROW/schematic``). Wildcards stay only for the drawn checks
       and faults of a block whose layout has not landed, and the lock is narrowed at each review.
     - signoff's lock check in every ``signoff run``, which CI runs through ``make test``. It lets
       the project's copy of the pending list only drop or narrow rows, or add 'tool:' rows.
     - covered
   * - DR-5
     - The guard-ring check could be met by the kit NPN's own collector and base rings, so it still
       passed after the guard_ring_removed fault.
     - high
     - The region is the NPN marker or deep n-well extent. The ring must be a closed p+ substrate
       tap on VSS outside every n-well and deep n-well (p+ Activ outside NWell on SG13G2), with
       contacts and metal1 all round.
     - checks/guard_ring.py, run by ``make check-guard KIT=...``, with tests/test_guard_ring.tcl on
       both kits: the case guard_ring_own_rings (the kit npn's own rings with contacts, metal1 and
       a VSS label added, no outer ring) fails, and so do a gap, no ring, a ring beside the array
       and a ring in an n-well, while guard_ring_gallery_array_passes passes on the gallery's
       npn_array_3x3. The fault guard_ring_removed in both gallery configurations, whose patch
       leaves the ring out of the npn array generator. The fault in both reference configurations
       (steps 9 and 10). Pending keys ``krab:fault:sky130:guard_ring_removed`` and
       ``krab:fault:sg13g2:guard_ring_removed``.
     - partly covered
   * - DR-6
     - A diode-connected pfet_01v8 needs 1.13 V of VSG at -20 C, above the 1.0 V vmin. The plan's
       headroom sum also added two diodes that sit in different branches.
     - high
     - One stack check per branch at ss, -20 C and vmin. The SKY130 PMOS devices of the reference
       are pfet_01v8_lvt.
     - The kit adapter's pmos_lvt role is drawn in the gallery cells pfet_lvt_mirror_1_1_3,
       pfet_lvt_mirror_1_3_min and pfet_lvt_pair_1_50_rows2, whose ratio rows hold at every corner
       ("Mirror and pair bench of the SKY130 gallery", section "Figures"). The stack check comes
       with the sizing script (step 4), pending key ``krab:sizing``.
     - partly covered
   * - DR-7
     - The specification names the kit's KLayout LVS on SG13G2, while signoff's LVS is Magic
       extraction matched by netgen. Nothing was planned to run the kit's deck.
     - high
     - The first SG13G2 sign-off reads which LVS ran. If it is not the kit's, a 'tool:' pending row
       says so and ``make lvs-kit KIT=sg13g2`` runs the kit's LVS in deep mode on the same GDS and
       netlist in CI, also against the r2_segment_short fault.
     - The first SG13G2 sign-off ran netgen on Magic's extraction: each cell's
       ``netgen.log.cmd`` in build/signoff/prims_sg13g2/cells/ reads ``netgen -batch lvs ...``, and
       no KLayout LVS deck ran. The pending row ``krab:tool:lvs:sg13g2`` says so. ``make lvs-kit
       KIT=sg13g2`` (checks/lvs_kit.py) runs the kit's run_lvs.py in deep mode on every SG13G2
       gallery cell, reads its verdict from its log and its report, and fails on any mismatch;
       ``make test`` runs it, so CI does. tests/test_lvs_kit.tcl applies
       tests/cases/lvs_kit/device_size.patch to a copy of nfet_pair_abba's netlist (one device
       4u wide made 4.5u) and expects a mismatch naming the cell, and expects the unpatched copy to
       match. The r2_segment_short fault against the kit's deck waits for the resistor array
       (pending ``krab:fault:sg13g2:r2_segment_short``).
     - partly covered
   * - DR-8
     - The sizing recomputation of R1/R2 = 13/80 and N = 8 took VBE2 and its slope from those same
       values, so it reproduced its inputs whatever the equations said.
     - medium
     - VBE(T) comes from the kit's NPN simulated at the current of equation (7) and from a stated
       textbook VBE(T). The script solves for N and R1/R2 and accounts for the deviation from 13/80.
       The round trip stays only as a unit test of the solver.
     - The sizing script and its tests (step 4). Pending key ``krab:sizing``.
     - open (not built)
   * - DR-9
     - The CI budget gave minutes but no run count, while one reference sign-off is about 225
       ngspice runs and each load of the kit's ngspice library takes seconds.
     - low
     - Each configuration is budgeted as ngspice runs times measured seconds per run, with a line
       for the CSA. Each step that adds runs renews the budget.
     - "CI budget: ngspice invocations times measured seconds", sections 1 to 3, made by
       ``tests/cases/budget/measure.sh 5`` at commit 48caf9c and by ``.ci/run`` at commit db1e62f.
       The measurement script's tests are the ``budget_`` cases of ``make tests``, for example
       ``budget_stats_no_values_fails`` and ``budget_missing_deck_fails``. The benches' simulation
       time, DRC, LVS and the fault rebuilds are measured when those parts exist.
     - partly covered
   * - DR-10
     - The SKY130 layout step needed at least four whole reference runs before any drawing, and the
       schematic step held eight benches over every corner, temperature and supply. Each was several
       steps of work.
     - low
     - The order of work splits them into DC rows, start-up rows, a layout clean in DRC and LVS, and
       the faults. Inside a step, work iterates with ``signoff sim --schematic --corner`` and
       ``signoff run --only``.
     - The architecture document, section "Order of work", steps 5, 6, 8 and 9. No test, because the
       fix is to the plan.
     - covered
   * - DR-11
     - The knee's hand check named BF and BR, which the SG13G2 npn13G2 model (VBIC, level 9) lacks.
     - medium
     - The hand check uses IBEI, IBCI, NF and NR on SG13G2, and IS, BF, BR, NF and NR with TNR1 and
       TBF1 on SKY130.
     - The hand check of the beta-versus-VCE bench (step 4). Pending keys
       ``krab:bench:beta_knee:sky130`` and ``krab:bench:beta_knee:sg13g2``.
     - open (not built)
   * - DR-12
     - With a deep n-well per unit and 6.3 um between deep n-wells of different nets, an 11 x 11
       SKY130 npn array takes about 24,000 um^2, and the block breaks its 30,000 um^2 area limit.
     - high
     - All Q1 units share one deep n-well on one collector net, and Q2 keeps its own at the centre.
       That gives about 11,500 um^2 for 11 x 11.
     - The npn array generator, whose case npnarray_dnwell_shared_and_spaced finds Q1's deep n-well
       in one piece and Q2's 6.3 um from it, and whose 11 x 11 array takes 11742 um^2 on SKY130 (the
       document "CI budget: ngspice invocations times measured seconds", section 4). The area row
       of the SKY130 layout (step 8). Pending key ``bgr_sky130:spec:area``.
     - partly covered
   * - DR-13
     - signoff's LVS fails a cell whose schematic holds no device, so the gallery's three ring cells
       could not be signed off and stood behind a 'tool:' pending row.
     - medium
     - Each gallery ring cell (guard_ring, guard_ring_min, guard_ring_n_vdd) encloses one device
       whose body it ties. LVS then judges the ring and proves that it is the body contact, and the
       'tool:' row leaves.
     - The lvs of the three ring cells in the sign-off of prims_sky130 (lvs 17 of 17). The own ring
       tests ``prims_guardring_closed_one_net`` and ``prims_guardring_n_and_min_closed`` stay, with
       ``guardring_schematic_one_device`` and ``guardring_box_min`` for the enclosed device.
     - covered
   * - DR-14
     - A branch written as one X instance of an own subcircuit with m=8 simulates as one unit
       wherever ngspice drops the m=, and no figure names the cause.
     - medium
     - Parallel units are repeated instances. m= stays only on a kit device.
     - ``multiplier_generated_netlists`` reads every netlist the project builds, the cells' netlists
       and the bench decks, with the files they include. ``multiplier_own_subcircuit_fails``,
       ``multiplier_kit_device_passes`` and ``multiplier_missing_netlist_fails`` hold the check
       itself, ``multiplier_mult_fails`` and ``multiplier_include_fails`` hold mult= and an own
       subcircuit with m= in an included file, and ``multiplier_include_missing_fails`` an include
       that names no file.
     - covered
   * - DR-15
     - The locked corners pair slow MOS with high resistors and fast MOS with low ones, so slow MOS
       with low resistors and fast MOS with high resistors were never simulated in any block.
     - high
     - ``make crossings`` runs each block's shortest bench once at the crossings, outside CI, with
       slow-cold and fast-hot at vmin. A crossing that fails is mended and kept as a corner of the
       project's configuration, or listed.
     - ``make crossings NAME=prims_sky130`` and its table in the crossings document, where every
       row holds at every crossing (worst 0.73 % of 1 %, ``make crossings NAME=prims_sky130`` at
       commit 90cded6). The run cannot reach the wiring's resistance, which signoff extracts at the
       nominal style at every corner. At the kit's high-resistance style the 1:8 pair's row
       measured 1.13 % (``python3 signoff/crossings/wiring_corners.py`` at commit cd85297). With
       ``-bus 2`` it measures 0.557 % there, and 0.351 % at most at the crossings (both commands
       at commit 74e0ddd), so that pending row is gone. ``make crossings NAME=prims_sg13g2`` holds
       every row of the SG13G2 gallery at its crossings (worst 0.63 % of 1 %, at commit 36c152b).
       The crossings of the references are pending, keys ``krab:crossings:bgr_sky130`` and
       ``krab:crossings:bgr_sg13g2``.
     - partly covered
   * - DR-16
     - The specification asks that LU.b and the wide-line spacing rules of SG13G2 be measured by the
       project's own script as well as by the kit's deck. The plan had no such script.
     - medium
     - A KLayout rule script measures both rules on every SG13G2 layout in ``make test``, with cases
       just inside and just past each distance.
     - The SG13G2 rule script and its tests, step 4b of the order of work. Pending key
       ``krab:check:sg13g2_rules``.
     - open (not built)
   * - DR-17
     - A bleed sized at ss, -20 C and 1.0 V sinks more than M6's current at -20 C and 1.8 V, so M7
       stays on. idd at ff, 27 C and 1.8 V is then 7.4 uA against 2.3 uA, and only the idd row sees
       it.
     - high
     - The bleed is sized at its worst ratio to M6's current (fast, cold, vmax, high resistors), and
       one that does not grow with VDD is preferred. Every enabled bench bounds M7's current
       below 1 % of the generator's.
     - The reference schematic with its start-up at the intended sizes and the on-state check of its
       DC benches, step 5 of the order of work. Pending keys ``bgr_sky130:spec:idd/schematic`` and
       ``bgr_sky130:spec:vref_tc/schematic``, and the same rows of bgr_sg13g2 (step 7).
     - open (not built)
   * - DR-18
     - An lvt M7 at ff and 100 C passes 99 to 131 nA with VSG near 0, 17 to 21 % of the generator
       current. The ff temperature drift grows by 1.3 to 1.5 mV.
     - medium
     - M7 is a pfet_01v8 or pfet_01v8_hvt, or a long lvt, checked to start at ss, -20 C and vmin.
       Its current is part of the on-state check.
     - The reference schematic and its on-state check (step 5), and the start-up rows (step 6).
       Pending keys ``bgr_sky130:spec:vref_tc/schematic`` and
       ``bgr_sky130:spec:startup_supply/schematic``, and the same rows of bgr_sg13g2 (step 7).
     - open (not built)
   * - DR-19
     - Step 5 met the DC rows without M6, M7, Cp and the bleed. Adding them in step 6 moves idd by
       up to 5 uA and VREF by 14 mV, and a met row cannot return to the pending list.
     - medium
     - The step 5 schematic carries the start-up at its intended sizes, and step 6 adds only
       transient rows and enable timing.
     - The reference schematic on SKY130, step 5 of the order of work. Pending keys
       ``bgr_sky130:spec:vref_tc/schematic``, ``bgr_sky130:spec:line_sens/schematic`` and
       ``bgr_sky130:spec:idd/schematic``.
     - open (not built)
   * - DR-20
     - The rule script's tests did not pin the width and run thresholds, so a script that reads
       "wider than 0.3 um" as "at least 0.3 um", or ignores the run, passes every spacing case. On
       the axis, LU.b cases cannot tell a per-part distance from the deck's per-region test.
     - medium
     - Cases just inside and just past every width and run threshold, an LU.b case off the axis and
       a missing or unreadable GDS. The user guide states where the script is stricter than the
       deck.
     - The SG13G2 rule script's tests, step 4b of the order of work. Pending key
       ``krab:check:sg13g2_rules``.
     - open (not built)
   * - R2-1
     - At 1.0 V with Cp charged, EN low for 50 ns turns the generator off but discharges Cp by only
       10 %. M7 stays off when EN rises, and only leakage restarts the generator.
     - high
     - M7 conducts whenever EN is high and the generator carries no current, whatever charge Cp
       holds. The rule is in the reference's description, section "Rules from the second review".
     - The start_enable bench with EN low times from 10 ns to 2 us, with the start-up on SKY130
       (step 6) and on SG13G2 (step 7). Pending keys ``bgr_sky130:spec:startup_enable`` and
       ``bgr_sg13g2:spec:startup_enable``.
     - open (not built)
   * - R2-2
     - VREF leaves the band 1 us after EN falls and re-enters 150 us after EN rises. The last exit
       precedes t0, so the figure was 0.
     - high
     - The figure is the last instant outside the band minus t0, which is the final entry, and never
       below 0. The rule is in the reference's description, section "Rules from the second review".
     - The settling measure's tests, which hold a late re-entry after an exit before t0 and an
       overshoot, with the start-up benches (step 6). Pending keys
       ``bgr_sky130:spec:startup_supply``, ``bgr_sky130:spec:startup_supply_slow``,
       ``bgr_sky130:spec:startup_enable`` and the same rows of bgr_sg13g2.
     - open (not built)
   * - R2-3
     - A tc sweep that converges to the zero-current state gives VREF near 0 at every temperature,
       so vref_pp_mv, line_mv_per_v and idd_ua all pass.
     - high
     - Every enabled DC, AC and noise bench starts from on-state nodesets and fails when VREF or the
       generator current leaves a stated on-state range at any point. The rule is in the reference's
       description, section "Rules from the second review".
     - The tc, line and dc benches of the reference schematic (step 5), and the psrr, noise and
       Monte Carlo benches (step 11). Pending keys ``bgr_sky130:spec:vref_tc``,
       ``bgr_sky130:spec:line_sens`` and ``bgr_sky130:spec:idd`` with their /schematic items,
       ``krab:bench:psrr:sky130``, ``krab:bench:noise:sky130``, ``krab:bench:mc:sky130``, and the
       same of SG13G2.
     - open (not built)
   * - R2-4
     - VREF's output resistance is about 100 kOhm, so a 26 nA load moves it by 1 % and 100 pF needs
       about 93 us to charge. Every row passed with VREF open.
     - high
     - The block drives at most 2 pF and 1 nA either way, and the benches run at that load. The
       datasheet states it with the output resistance, and the CSA senses VREF with a high-impedance
       input. The rule is in the reference's description, section "Rules from the second review".
     - The benches of the reference schematic at the stated load (steps 5 and 6), the datasheets
       (step 12) and the CSA (step 13). Pending keys ``krab:datasheet:sky130``,
       ``krab:datasheet:sg13g2``, ``krab:csa:sky130`` and ``krab:csa:sg13g2``, with the rows of
       steps 5 and 6.
     - open (not built)

The first review also corrected a study figure that the plan had quoted at the wrong current (9 mV
peak-to-peak at 1 uA, where the study ran at 0.6 uA and gave 8.0 mV). It has no id and needs no test.
