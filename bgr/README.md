# sub1v_bgr: the duty-cycled sub-1V bandgap reference (not built yet)

The reference is a subthreshold-current bandgap with two stacked NPNs, after "A Sub-1V Bandgap
Reference Circuit Using Subthreshold Current" (section II, Fig. 3), with an added enable and
power-down. It is planned in the architecture document, sections "The reference `sub1v_bgr`",
"Layout of the reference", "Specification and benches" and "Verification". Its rows are the locked
limits of the configurations bgr_sky130 and bgr_sg13g2. Nothing of it is built yet, and every row
and part stands on the pending list.

| port | direction | what |
|---|---|---|
| VDD | supply | vmin to vmax of the kit's locked limits |
| VSS | supply | ground |
| EN | input | high turns the reference on, low powers it down |
| VREF | output | the reference voltage, unbuffered |

## Rules from the second review

When you build the reference and its benches, they follow these rules. Each is named by its finding
in the review table.

| finding | rule |
|---|---|
| R2-1 | The start-up device M7 conducts whenever EN is high and the generator carries no current, whatever charge Cp holds. The start_enable bench runs EN low times from 10 ns to 2 us, not only a settled power-down and toff = 2 us. |
| R2-2 | The settling figure is max(0, t_last - t0), where t_last is the last instant at which VREF lies outside the 1 % band. That is the final entry into the band, not the last exit from it. The measure's tests hold a late re-entry after an exit before t0, and an overshoot that leaves and re-enters the band. This corrects the figure of DR-3. |
| R2-3 | Every enabled DC, AC and noise bench (tc, line, dc, psrr, noise, mc) starts from on-state nodesets. Its run fails when VREF or the generator current at any sweep point lies outside an on-state range that the bench states. By DR-17 and DR-18 that range also holds M7's current below 1 % of the generator current. |
| R2-4 | VREF drives at most 2 pF and a DC load current of at most 1 nA either way. Every bench loads VREF with 2 pF, and the DC benches run at no load and at 1 nA sunk. This description and the datasheet state both limits with the output resistance, and the CSA senses VREF with a high-impedance input. |
