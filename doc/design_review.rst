Design review: cases of the second review of the plan
=====================================================

Cases from the second review of the plan (project issue 7) that hold for the plan as written. They
were checked by reading the architecture and the locked specification against each case; no
simulation was run, because the reference (its schematic, start-up circuit and benches) is not built
yet. The rule each case adds is written into the reference's description (bgr/README.md, section
"Rules from the second review") and the case stands on the pending list in the reason of the row it
concerns.

1. Short EN low pulse leaves the reference off
   A low pulse on EN much shorter than the 2 us of the start_enable row can leave the start-up
   capacitor Cp mostly charged, so M7 gets too little drive when EN rises and only leakage restarts
   the generator. The plan states no minimum EN low time and no row tests one under 2 us. Rule: the
   start-up device conducts whenever EN is high and the generator carries no current, whatever charge
   Cp holds; the start_enable bench sweeps EN low times from 10 ns to 2 us. State: not built yet.

2. Settling figure times the last exit, not the final entry
   With the figure defined as max(0, last exit from the 1% band - t0), a VREF that left the band
   before t0 and re-enters 150 us after it scores 0, and an overshoot that leaves and re-enters the
   band scores the time of the exit. The specification asks for the time after which VREF stays in
   the band. Rule: the figure is max(0, t_last - t0), where t_last is the last instant VREF is outside
   the band (its final entry); the measure's tests include a late re-entry after an exit before t0
   and an overshoot. This corrects the definition of finding DR-3 of the first design review. State:
   not built yet.

3. DC benches can pass in the zero-current state
   Only the settling benches must start from on-state nodesets and fail off the on state. A tc, line
   or dc sweep that converges to the zero-current state gives a VREF near 0 V at every point, so
   vref_pp_mv, line_mv_per_v and idd_ua all pass. Rule: every enabled DC, AC and noise bench uses
   on-state nodesets, and its run fails when VREF or the generator current at any sweep point lies
   outside a stated on-state range. State: not built yet.

4. VREF has no defined load
   VREF is the unbuffered node between Q1 and Q2; its output resistance is about
   (1 + R1/R2) (kT/q) / IQ2, near 100 kOhm at the plan's currents, so a 10 MOhm load or a 100 pF
   decoupling capacitor moves VREF or its settling by amounts the rows care about, and every row can
   pass with VREF open. Rule: the datasheet and the reference's description state the maximum DC load
   current and load capacitance of VREF; the benches run at those limits; the CSA senses VREF with a
   high-impedance input. State: not built yet.
