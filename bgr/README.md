# sub1v_bgr: the duty-cycled sub-1V bandgap reference (not built yet)

The reference is planned in the architecture document (sections 5 to 8) and specified by the locked
signoff/bgr_sky130.limits.toml and signoff/bgr_sg13g2.limits.toml. Nothing of it is built yet; every
row and part stands on signoff/pending.

## Rules from the second review

Rules that the reference and its benches must follow when they are built (project issue 7; the cases
are in doc/design_review.rst):

1. Start-up: the start-up device (M7) conducts whenever EN is high and the generator carries no
   current, whatever charge Cp holds. The start_enable bench runs EN low times from 10 ns to 2 us,
   not only a settled power-down and toff = 2 us.
2. Settling figure: max(0, t_last - t0), where t_last is the last instant at which VREF is outside
   the 1% band (the final entry into the band), not the last exit from it. The measure's tests include
   a late re-entry after an exit before t0, and an overshoot that leaves and re-enters the band.
3. On state: every enabled DC, AC and noise bench (tc, line, dc, psrr, noise) starts from on-state
   nodesets, and its run fails when VREF or the generator current at any sweep point lies outside a
   stated on-state range.
4. Load: the maximum DC load current and load capacitance of VREF are to be stated here and in the
   datasheet, every bench runs with VREF at those loads, and the CSA senses VREF with a
   high-impedance input.
