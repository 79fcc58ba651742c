Design review
=============

The plan of tollgatepump was reviewed before any circuit was designed, by readers who had only the specification and the plan. Each finding below was shown with a failing case, and the plan carries its fix. A second reading of the plan added case S1, the review of the first whole circuit added cases R1 to R9, the review of the finished macro added cases C1 to C4 and M1 to M8, the review of the revised plan added cases P1 to P5, and a start-up with EN high added case E1. The last column names the bench or run that covers the finding, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With each switch gate tied to the opposite flying node, a switch ends its transfer at slow_cold with a gate drive equal to the stage gain of 0.64 V, below threshold, so capacity falls to about the load current.
     - serious
     - Every switch gate is its own boosted node, driven through a boost capacitor and pinned by a cross-coupled restore pair.
     - switches bench (``margin_mv`` at 2.85 and 3.15 V, slow_cold); ``capacity_ua`` printed by the active deck; startup row at every corner.
   * - F2
     - With both plates low in the dead time, the idle PMOS returns charge from the stage output, adding 135 to 180 uA of supply at typical.
     - serious
     - All four switches are off through the dead time, and plates move only at a phase's rising edge.
     - active deck prints ``returned_pct`` beside ``idd_ma`` and ``efficiency_pct``.
   * - F3
     - Drain junctions are forward-biased at every pulse, and the bipolar action under the PMOS drains is not modelled.
     - serious
     - Each switch turns on with the edge that moves its node. The pump's SPICE level places a pnpMPA on every PMOS drain.
     - active deck prints ``junction_forward_mv`` and ``junction_pct`` at every corner.
   * - F4
     - READY can rise with the rail low (VREF late or absent, power-up with EN high, CLK stopped).
     - serious
     - An undecided strobe counts as above, READY needs an above after a below and falls with EN and after eight belows in a row, which clears a random power-up state. READY is valid while VREF is settled and CLK runs.
     - logic bench (``logic.failures``): directed and fixed-seed random cases of the controller, power-up with EN high from random states, and the closed-loop cases VREF late, VREF absent and CLK stopping around the model; Icarus reset test (``logic.unknown_outputs``); planted fault ``tests/faults/ctrl_ready_count.patch``; the active, standby and droop decks print ``ready_us`` and ``ready_in_band``, and the droop run fails unless READY is high at the switch.
   * - F5
     - Kickback and the comparator's gate load move TAP against VREF.
     - minor
     - The comparator's gate and the rhigh body capacitance are counted in the bottom compensation capacitor, VREF carries a matching capacitance, and devices of half the input pair's width couple p to VREF and q to TAP, so a swing of either node kicks both inputs alike.
     - comparator bench (trip read at TAP against VREF behind its source resistance, ``kickback_mv``).
   * - F6
     - The device-voltage budget allowed 3.6 V on hv devices and VDD on switch gates, both wrong.
     - minor
     - Budget restated as the kit's 3.3 V rating with L of at least 0.6 um (NMOS) and 0.5 um (PMOS).
     - active and standby decks print the largest VGS, VGD and VDS of the hv devices through start-up, disable and restart, and how far the low-voltage driver outputs pass their rails.
   * - F7
     - Pulse charge was quoted at nominal MIM capacitance.
     - minor
     - Budgets restated at cap wcs and fast_hot.
     - ripple row at every corner.
   * - F8
     - A switch that turns off while its own node moves conducts backwards, about 6% of each pulse at fast_hot.
     - serious
     - NMOS gates follow the non-overlapping phases, PMOS gates the complement of the other phase.
     - active deck prints ``returned_pct`` at fast_hot and fast_cold.
   * - F9
     - In the dead time the node about to be pumped drains into the stage input, costing about 20% of each pulse at slow_cold.
     - moderate
     - All four switches are off through the dead time.
     - ``capacity_ua`` at slow_cold and the startup row.
   * - F10
     - During start-up a restore PMOS gated by its own node cannot follow the rising stage output, and VOUT stalls.
     - serious
     - Each restore pair is cross-coupled, gated by the other branch's boosted gate.
     - startup row at slow_cold, from EN with every node at 0 V.
   * - F11
     - A pump parked with a boosted gate on is overstressed at restart (VGS up to 4.2 V).
     - serious
     - EN low parks both segments in the dead-time state, and the discharge NMOS is slowed to about 100 kOhm.
     - active deck ends with EN low and a restart, and prints the largest device voltages through it.
   * - F12
     - After a start in the standby range, segment B was never charged and conducts backwards at the switch to active.
     - serious
     - Segment B runs with segment A from every rise of EN until the first decision above.
     - standby deck starts from EN in the standby range.
   * - S1
     - Magic extracts neither the tub junctions (isolbox) nor the substrate PNP under the PMOS drains, so a drawn pump either fails LVS against a SPICE level that holds them or loses their charge once the extraction is simulated. The output rows could then pass without any extracted pump.
     - serious
     - The twelve-unit array is drawn as one cell without isolbox or pnpMPA, with its flying nodes as pins, and a SPICE wrapper adds those devices around its extraction. The active and droop decks then run on the wrapped extraction and the extracted comparator. The probe in the design notes confirmed that Magic gives the tub its own net and no junction.
     - ``signoff/pump_array.toml`` (DRC, LVS, extraction, area and capacity on the extraction). ``spice/pump.spice`` wraps the array, or its extraction in sign-off, with the isolbox and pnpMPA devices, and the active, standby, droop and switches benches run on it with the extracted comparator.
   * - R1
     - The divider's mid-band ratio was 4.5% below its DC ratio, so VOUT overshot to 3.14 V and still fell about 25 mV/us through the active window, and the start-up to 2% of the final mean was 4.10 us at slow_cold.
     - serious
     - The divider's MIM network divides by five on its own and swamps the rhigh body capacitance. ``measure::settled`` fails a window whose cycle means drift by more than a tenth of the 2% band, and the start-up is read against that settled window.
     - divider_ac bench (``ratio_error_pct``, project row at every corner); ``drift_mv`` of the active and standby runs, which fail when unsettled; unit tests ``drift-1`` to ``drift-4``, ``settled-1`` (the first circuit's drift, which must fail), ``settled-2`` and ``settling-6``.
   * - R2
     - Each whole-circuit run took 15 to 40 minutes and CI 48 to 54 minutes before any extracted run.
     - serious
     - CI is counted in rounds of eight whole-circuit runs, each deck holds only what its figures need, and ``make sim`` shows its progress.
     - run-time table of the design notes, from the CI run.
   * - R3
     - The droop deck did not check that it started from regulated standby, and read its lowest point on the active loop's drift.
     - moderate
     - The switch comes at 14 us. The droop run fails unless segment B is parked and READY is high at the switch, the standby window is settled, and VOUT is back within 2% of the standby mean before the run ends.
     - standby bench through ``measure_run.tcl standby``, which now also holds the droop; unit tests ``standby-1`` to ``standby-7``.
   * - R4
     - ``junction_forward_mv`` took the stage input over the stage output, which is no junction since the tub ring moved to the p-well.
     - minor
     - The figure keeps only the true junctions (a flying node over the n-well at the stage output, the stage input over a flying node).
     - ``junction_forward_mv`` of the active and standby decks.
   * - R5
     - The restart began from 2.55 V, so F11's state (VOUT and the stage-3 input near 0.7 V, gates parked) was never reached.
     - serious
     - While EN is low the active bench sinks 2 mA, so VOUT is below 0.7 V at the restart, and the deck fails if it is not.
     - active deck at every corner (``restart_vout_v``, ``restart_stage_in_v`` and the device voltages through the restart).
   * - R6
     - Device probes (``@n...[vth]`` and ``[ids]``) do not survive the flat extraction.
     - serious
     - Thresholds come from reference switches biased through copies of the pump's nodes, and the returned charge from a 0 V source in series with the array's output pin.
     - switches bench; ``returned_pct`` of the whole-circuit decks.
   * - R7
     - A circuit fault patched into a drawn block's schematic alone is caught only by LVS, and one that the model refits does not move its start-up error.
     - serious
     - Circuit faults patch an undrawn block's schematic, or a drawn block's schematic and layout script together.
     - the divider fault patches the undrawn divider's schematic and fails ``divider_ratio_flat``; the layout fault patches the comparator's layout script and fails LVS. The flying capacitor fault (``tests/faults/flying_capacitor.patch``) narrows every flying capacitor in the pump unit's schematic and layout script together, so LVS still matches, and fails ``fitted_capacity``, the model fit's capacity at 3.0 V in the active range at slow_cold (137.1 uA against at least 165 uA in a run of that fault alone).
   * - R8
     - The efficiency equation was called a lower bound on the efficiency in regulation, which it is not.
     - minor
     - The datasheet shows the equation beside the simulated efficiency with each loss that it leaves out.
     - ``make datasheet`` (section Efficiency of ``doc/datasheet.md``): the equation's curve with the fitted Ron and Cp beside the efficiency of whole-circuit runs at 25, 50, 100 and 150 uA at typical (``tclsh scripts/records.tcl efficiency``), and a table of each loss and its share of the supply at 100 uA.
   * - R9
     - The standby supply is 27.3 uA at fast_hot against 13.3 uA at typical.
     - minor
     - The standby bench prints the supply at every corner, and the README gives it in its table.
     - standby bench (``idd_ua`` at every corner).
   * - C1
     - BELOW and ABOVE were unlatched pulses that clocked the controller's flops; near the threshold they shrank to runt clocks of 0.55 V and 51 ps, and decisions came up to 0.7 ns after the strobe ended.
     - serious
     - The decision is latched behind the StrongARM and cleared to above as each strobe starts. Every controller flop is clocked by CKP, and PHASE toggles at the falling edge of CKP on a sample below. The strobe is sized from the slowest 1 mV decision through the latch plus setup less the clock insertion.
     - ``comparator_decision`` row (latched BELOW for 1 mV below, and BELOW held low for 1 mV above, extracted); logic bench cases for a late decision and one that changes while CKP is high; ``strobe_ns`` of the clock driver bench at every corner; ``make decision`` (tau and the mean time between late plate edges, design notes).
   * - C2
     - The largest hv gate-to-drain voltage of the active run was 3.24 V at fast_hot (3.31 V at half the tolerance), and the figure named no device or time.
     - serious
     - ``tb/stress.inc`` prints the unit, device, pair and time of each peak. The peak was traced to a restore pair that strands an NMOS gate above its stage input while EN is low and that input falls, so that the first boost after the restart overstresses it. A two-strobe hold-off of PHASE after EN rises did not cure it, since the restore device cannot pull down a gate stranded by more than one boost. Each NMOS gate of stages 2 and 3 now has a clamp to VSS that a clock driver output turns on only while EN is low and both NMOS phase lines are low.
     - project rows ``hv_stress`` (active deck) and ``hv_stress_switch`` (standby deck), at most 3.2 V at every corner, which also read the clamp devices' pairs; logic bench cases of the hold-off after EN rises and after a restart.
   * - C3
     - The leaf schematics carry no wire loads, so the crossings of the drawn comparator were judged on a faster circuit than its layout.
     - serious
     - Not built yet.
     - listed in ``signoff/pending`` (``wire_loads``).
   * - C4
     - A parked segment leaks about a thousand times faster than the plan said, so the range switch after a long standby meets a state that no deck reaches.
     - moderate
     - Not built yet.
     - listed in ``signoff/pending`` (``hot_wake``).
   * - M1 to M8
     - The regulation path of ``measure_run.tcl``, a slow tail after start-up, the long records' recovery, the typed parked leakage, an overshooting settling case, cut-short records, ``model::compare`` and the fits' provenance have no test or fit.
     - serious to moderate
     - Not built yet. The merged standby tests now check the standby window's mean, supply and efficiency on a written record (``standby-1``).
     - not built yet.
   * - P1
     - The 3.2 V budget for hv devices is under the 3.24 V of the finished macro.
     - serious
     - As C2. The trim's code 15 comes with the trim.
     - as C2.
   * - P2
     - Sampling at the end of a 2.74 ns strobe put the edge to plate near 5 ns before any resolution time, and a 2.5 ns strobe left no margin for the 2.2 ns decision at the slow hot crossing.
     - moderate
     - The strobe is set from the slowest decision that must count (2.22 ns at slow_cold, 3.27 ns at the slow, 125 C, 1.08 V crossing, at least 0.5 ns over what it must hold at every corner and crossing), and the edge to plate budget is 6 ns at slow_cold.
     - ``strobe_ns`` and ``edge_to_plate_ns`` of the clock driver bench (5.26 ns at slow_cold); ``edge_to_plate_ns`` of the active deck at every corner; ``make decision`` at slow_cold and at the slow hot crossing.
   * - P3 to P5
     - The hot wake could pass without reaching its state, the whole-circuit runs need about 440 core-minutes, and the divider's flatness is read with the comparator in reset.
     - moderate to minor
     - Not built yet, except that the standby and droop decks are merged into one deck.
     - not built yet.
   * - E1
     - With EN high at power-up, a standby start-up can run on segment A alone, and READY can read high early.
     - minor
     - The README and the datasheet require EN low until VDD is within its range.
     - documents only.
