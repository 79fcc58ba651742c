# Design notes

Each entry records a design failure or an open question met while building tollgatepump, with its cause and the fix that was taken.

## Isolated p-well extraction

The pump's input NMOS sit in an isolated p-well (an nBuLay tub) whose body is the stage input, so the plan depends on Magic extracting that p-well as a net of its own. A throwaway layout (an sg13_hv_nmos of 2/0.6 um on a p-well inside dnwell, with an n-well ring, a p-tap in the tub and a p-tap outside) was extracted with `signoff extract` on a scratch configuration. The transistor's body came out on the tub's own net (BODY), separate from the substrate tap (SUB) and the ring (NRING). The tub junctions came out only as wiring capacitances (BODY to NRING 0.30 fF, NRING to SUB 0.53 fF), with no diode, so the isolbox and the substrate PNP under each PMOS drain are not in an extracted netlist and must be added by the SPICE level around the drawn array. The fallback of the plan (PMOS input switches) was not needed. The layout was not kept.

## Stage count and switch width

The specification's efficiency equation was evaluated by `tclsh scripts/eta.tcl tt 25 1.2`, which fits the on-resistance at a gate drive of 0.93 VDD and the switched gate and drain capacitance of sg13_hv switches, with four units a stage at 40 MHz, 100 uA and 3.0 V. Three stages give 50.3% with a 10 um NMOS and a 24 um PMOS, against 68.5% for two stages and 39.7% for four. Two stages leave only 0.24 V of headroom at 1.08 V for every loss and the ripple, and four lower the ideal efficiency from 62.5% to 50%, so the pump has three stages. The 5 um NMOS would gain 2.6 points but doubles the on-resistance, and at slow_cold (Ron times W of 14.3 kOhm um for the NMOS and 43.6 kOhm um for the PMOS) the transfer would no longer finish inside the 12.5 ns half period. The switches are therefore 10 um (NMOS, 0.6 um long) and 24 um (PMOS, 0.5 um long). The equation runs every edge at 40 MHz, so it is a lower bound on the efficiency in regulation, where edges are skipped.

## Operating point of the pump

The boosted gates and the cross-coupled restore pairs have no DC path while the switches are off, so ngspice's operating point failed in gmin and source stepping. Every simulation now carries `rshunt=1e12`, a 1 TOhm shunt on each node that draws 3 pA at 3 V, which is far below any junction leakage that the figures care about. The whole-circuit decks and the switches bench also start from rest with the supply ramped and `uic`, so that the latches settle while EN is low.

## Simulator tolerances

With `reltol=1e-3` or `5e-4` the whole-circuit runs stopped at random points with "timestep too small", most often in the ring-to-substrate diode of a stage-2 tub (a kit diode with a series resistance and no capacitance of its own) and sometimes at the first node of the netlist, which is where ngspice reports a solution that has gone to NaN. A 30-sample comparator run lost 2 samples the same way. `reltol=1e-4` carried the whole macro through its first microsecond but doubles the run time. The options were then set to `method=gear reltol=5e-4 vntol=1e-5 abstol=1e-11 gmin=1e-11 rshunt=1e12`, and reltol was later tightened to 1e-4 (Run cost), and gmin lowered to 1e-12 (Controller flops in the whole circuit). The absolute tolerances of 10 uV and 10 pA and the junction shunt of 1 pS (3 pA at 3 V on each junction) are far below the millivolts and microamps that the figures resolve, and the failing comparator sample passed with them, within 0.2 mV of its result at `reltol=1e-4`.

## Forward-biased tub at start-up

The first whole-circuit runs stopped with "timestep too small" on a flying node of stage 1, 30 to 135 ns after the supply or EN rose. The tub's n-ring was tied to the stage output, which starts below the stage input, so each tub junction was forward-biased until its stage had pumped. The kit's isolbox is fitted for reverse bias only, and the run went through once the isolbox instances were removed. The ring and nBuLay of each tub are now tied to the tub's own p-well at the stage input, so the junction is never forward-biased and the isolbox keeps only its ring-to-substrate diode, which is reverse-biased at all times. With KLU the same circuit still stops in that diode, so the runs use ngspice's default solver.

## Time step of the whole-circuit runs

A 400 ns run of the whole macro took 5 minutes. ngspice limits its largest step to the print step of `tran` when that is the smaller, and a print step of 50 ps gave about 520 points in every clock period even with EN low. The decks now give a print step of 1 ns, which lets the step follow the edges, and about 255 points remain in each pumping period.

## Clock driver edge to plate

The first cut took 4.61 ns from a CLK edge to the plate at slow_cold, against the 4 ns budget, because segment B waited for segment A's core through an inverter and the plate drivers were slow. Segment B's cores now take PHASE directly through a NAND of the latched SEGB and EN, the plate drivers are 1.5 times larger and the phase flip-flop is sg13g2_dfrbp_2. The block bench gives 4.10 ns at slow_cold with the comparator's 2 ns counted from the CLK edge, so the budget is still missed by 0.1 ns and stays open.

## Strobe width

The strobe was 2.16 ns at typical with its delay chain at 1.1 um, and then 2.48 ns at typical and 2.74 ns at slow_cold at 1.2 um. Once the controller sampled the latched decision at the strobe's end (Latched decision), the strobe was sized as the slowest decision that must count: the extracted comparator's 1 mV decision below through its latch, plus the sampling flop's setup (0.20 ns in the kit's slow library), less the insertion of CKP at the flop. The long-channel chain slows more when hot than the comparator does, so the binding corner is slow_cold, and the chain is now 1.05 um. `tb/clock_driver.sp` prints the strobe as `strobe_ns`. These figures come from its runs with `signoff sim` and, at the three crossings marked, from a deck of the strobe path alone, against the extracted comparator's decision.

| Corner or crossing | Strobe | Decision through the latch | Insertion | Needed | Edge to plate |
|---|---|---|---|---|---|
| typical | 2.01 ns | 1.29 ns | 0.15 ns | 1.26 ns | 4.10 ns |
| slow_cold | 2.22 ns | 1.76 ns | 0.24 ns | 1.72 ns | 5.26 ns |
| fast_cold | 1.38 ns | 0.86 ns | 0.10 ns | 0.82 ns | 3.09 ns |
| fast_hot | 2.13 ns | 1.20 ns | 0.11 ns | 1.16 ns | 3.72 ns |
| slow, 125 C, 1.08 V | 3.27 ns | 2.10 ns | 0.24 ns | 2.06 ns | 6.42 ns |
| fast, 125 C, 1.08 V (strobe path alone) | 2.64 ns | | | 1.49 ns | |
| slow MOS, -40 C, 1.08 V, fast passives (strobe path alone) | 2.22 ns | | | 1.76 ns | |
| fast MOS, -40 C, 1.32 V, slow passives (strobe path alone) | 1.38 ns | | | 0.85 ns | |

Every strobe exceeds what it must hold by at least 0.5 ns. The edge to plate at slow_cold (5.26 ns, budget 6 ns) is read by the block bench from the CLK edge, with the decision arriving 2.0 ns after it. At the slow hot crossing the long strobe puts it at 6.42 ns, which costs no capacity, since a phase holds until its next toggle. The insertion here is the tree's two buffers; each falling-edge flop adds its own clock inverter, and the controller's static timing gives 0.30 to 0.32 ns from the CKP pin to the PHASE flop's clock.

## Decision bench

`make decision` runs `tb/decision.sp` (driven by `scripts/decision.tcl`) outside CI on the extracted comparator, its latch and the routed sampling flop (the PHASE flop, an sg13g2_dfrbp_1 clocked through the tree's two buffers and an inverter, whose Q reaches the PHASE pin through the output buffer), with the strobe of the corner's width. It bisects the trip of the whole chain and then sweeps TAP below the trip in steps of a third of a decade. Near the trip the StrongARM is still undecided as CKP falls, and it resolves in the reset, so BELOW arrives at a fixed time about 0.2 ns before the flop samples, inside the flop's setup window. The flop then resolves slowly, and at slow_cold half the supply is close to its threshold. The resolution time constant tau is fitted from the clock to Q against the log of the distance to the trip. The mean time between late plate edges uses MTBF = exp(t/tau)/(f_strobe f_data T0) at a strobe rate of 40 MHz and a rate of threshold crossings of 20 MHz, every other strobe, since the bang-bang loop turns at most that often.

| Figure | slow_cold | slow, 125 C, 1.08 V |
|---|---|---|
| tau | 0.251 ns (13 points) | 0.111 ns (3 points) |
| T0 | 0.0122 ns | 0.0202 ns |
| latest PHASE after the CLK edge | 6.36 ns | 5.42 ns |
| latest plate edge after the CLK edge | 8.10 ns | 7.20 ns |
| mean time between plate edges late by more than 1 ns | 5.5 ms | 0.51 s |

The sweep resolves TAP to 1e-10 V below the trip at slow_cold and 1e-9 V at the crossing. Closer than that ngspice returns one repeated result, so the latest edges are the simulator's limit and not a worst case. A second estimate, with TAP spread evenly over one pulse's 4 mV step at the strobe, gives 1.7 ms and 7 s. A plate edge that is late only shortens the transfer of that half period, since a phase holds until its next toggle. At tau = 0.251 ns an edge late by 10 ns, which would reach the next strobe, comes once in about exp(9/0.251) times 5.5 ms, about 2e13 s. Delaying the flop's clock by a further 0.4 to 0.5 ns would move BELOW out of the setup window and leave the metastability to the comparator's own latch. That was not built or run.

## Netlist of the clock driver

xschem breaks a long `.subckt` line of its top cell into a commented continuation, so the clock driver lost its last four ports once the Makefile restored the `.subckt` line. The Makefile restores the continuation too.

## Comparator hysteresis and kickback

The NAND latch that gives HELD was first driven straight from the StrongARM's internal nodes. Its input capacitance depends on its state, which gave about 2.3 mV of hysteresis, so the latch is now fed behind the output inverters. The kickback was first read against the inputs at t = 0, while TAP takes about 2.9 us to settle to its periodic level, which read 2.7 mV. Each input is now taken about its own mean over the strobe period.

## Comparator output threshold

Within about 1 mV of the trip point the losing StrongARM node dips before the latch resolves, to 0.48 V at slow_cold and 0.53 to 0.61 V at the other corners on the extracted comparator. The first output inverters had a 2 um pull-up and a 0.3/0.5 um pull-down, which a DC sweep at typical puts at a threshold of 0.67 V, not the 0.3 V first intended, so they followed the dip. With 4/0.5 um latch NMOS the decision deck gave a 0.91 V pulse on the losing output at typical. The first stage is now a 0.5/0.3 um pull-up against a 2 um pull-down, with a threshold of 0.42 to 0.51 V over the four corners, followed by a minimum inverter and an output driver with a 2 um pull-up. The decision deck, rerun with 0.05 mV of input either side of the trip point on the extraction, gives at most 6 mV on the losing output at every corner.

## Comparator offset

The 30-sample mismatch set gave 3.46 mV. A bisection over single strobes at typical, with a 10 mV shift on the gate of one device of each pair, gave gains to the input of 0.29 for the 2/0.2 um latch NMOS, 0.075 for the 2/0.2 um latch PMOS and under 0.01 for the reset PMOS, so the latch NMOS gave 2.5 mV of a threshold-only estimate of 3.1 mV. The input pair is now 16/0.8 um (1.5 mV), the latch NMOS 4/0.5 um (1.1 mV) and the latch PMOS 4/0.3 um (gain 0.16, 0.4 mV). The mismatch set gives 2.24 mV on the schematic and 1.98 mV on the extraction at typical (`signoff sim` of the comparator bench with 30 samples).

## Comparator kickback

Once the outputs waited for the latch to resolve, the kickback read 1.7 to 2.1 mV over the mismatch set. As the latch regenerates, p rises by about 40 mV while the input pair is in triode, and the channel couples it to TAP. The earlier 0.4 to 0.7 mV had been read before x and y split. Devices of half the input pair's width, with drain and source on p and gate on VREF (and on q and TAP), make a swing of p kick both inputs alike. The comparator bench now gives 0.09 to 0.11 mV at the four corners on the schematic and the extraction. The devices double the input capacitance at TAP (41 fF in reset and 226 fF with the strobe high at typical, against 20 and 113 fF).

## Comparator layout symmetry

In the first layout, x and y ran on adjacent tracks, coupled by 22.5 fF, and the extraction gave no decision within the strobe for 1 mV. With the input pair in common centroid (ABBA), p lay on the outer fingers and its wiring came to as much as 3.2 fF above q's. The extracted trip point then sat 3.2 to 6.8 mV off as the routing changed, at about 3 mV per fF on p and q and about 3 mV per fF on x and y. The pairs are now interdigitated with the right half mirrored, so the mirror about the centre maps p onto q and x onto y. Each pair's columns, track lengths and shields are mirrored, and the taps and supply columns sit on both sides. The extraction carries 22.6 and 22.5 fF on x and y and 26.2 and 26.1 fF on p and q, and the comparator bench gives 0.24 to 0.39 mV of offset without mismatch. The estimated wire loads of 3 fF on x and y and 2 fF on p and q were far short of this. The extracted comparator decides in 1.82 ns for 1 mV at slow_cold, against 1.08 ns on the schematic, and draws 37.6 uA at 40 MHz at typical, against 24.6 uA (13.1 uA before the resizing).

## Latched decision

BELOW and ABOVE were buffered from the StrongARM's regenerating nodes and fell back as each strobe ended, and the controller clocked its PHASE flop on BELOW and above_seen on ABOVE. Near the threshold they shrank to runt clocks of 0.55 V and 51 ps, and decisions still came up to 0.7 ns after the strobe ended. The outputs now come from a latch of two cross-coupled 0.5/0.13 um inverters behind the first output stage, with HELD high for below. A 1 um NMOS on belowfirst sets it to below, its mirror on abovefirst keeps the two first-stage nodes equally loaded, and a stack of two 1 um NMOS clears it to above while CKP and CKP delayed through three inverters are both high, a pulse after each rising edge of CKP. CKP falling makes no pulse, so the latch holds through the reset phase until the next strobe starts. ABOVE is HELD inverted and BELOW is its complement inverted, each driving a flop's D input. No device loads x or y. The clear pulse is 0.15 to 0.27 ns on the schematic and 0.58 to 1.42 ns on the extraction, whose delay nodes carry 13 to 16 fF of wire, and the latch flips inside it at every corner.

`tb/comparator_decision.sp` loads each output with an sg13g2_dfrbp_1 D input and 20 fF, clocks the flops through two sg13g2_buf_2 as the routed tree does, and reads the decision from the strobe edge to BELOW at half swing for 1 mV below. For 1 mV above it fails if BELOW rises or ABOVE falls by more than a tenth of the supply. `signoff run signoff/comparator.toml` passed DRC, LVS and its row, and caught the planted layout fault. The figures below come from `signoff sim` of the comparator's benches on the new latch.

| Figure | Schematic | Extraction |
|---|---|---|
| decision for 1 mV, slow_cold | 1.149 ns | 1.759 ns |
| decision for 1 mV, typical, fast_cold, fast_hot | | 1.289, 0.857, 1.196 ns |
| decision for 1 mV, slow, 125 C, 1.08 V | | 2.099 ns |
| BELOW's peak for 1 mV above, slow_cold | 0.72 mV | 5.9 mV |
| offset without mismatch, typical | 0.056 mV | 0.257 mV |
| kickback, typical | 0.108 mV | 0.106 mV |

The extraction carries 21.94 and 21.89 fF on x and y and 26.01 and 25.99 fF on p and q. `tb/comparator.sp` and `tb/fit_comparator.sp` now read each decision as the latched BELOW sampled at the falling edge of CKP, and a trip as the first strobe that reads above after one that read below. The mismatch set was not run again on the new latch, whose changed devices sit behind the first stage.

## Analog configurations of the drawn cells

An analog configuration can't include the locked limits, which are of kind models (signoff stops with "kind is already set, to another value, by an included file"), so signoff/pump_array.toml and signoff/comparator.toml repeat the four corners. signoff also refuses an analog configuration whose only row is the area, because no binding row is then measured by a bench. The array's configuration therefore adds a capacity row on a 500 ns bench that drives the plates and phases from pulse sources through rsil resistors, since a bench that drove it from the clock driver's schematic was refused for a drawn block ("clock_driver has no layout yet"). It gives 213.0 uA at slow_cold on the extraction, against the plan's 165 uA.

## Switches bench sampling

The switches bench was first driven from pulse sources through rsil resistors, which stand in for the clock driver, and gave 289 mV of margin at slow_cold. Once the real clock driver drove the pump, the margin read 7 mV, because every switch was sampled 50 ps before its phase fell, while the complement that drives a PMOS boost capacitor leaves its rail about 0.1 ns before the phase does, and segment B's phase rings through 95% of VDD just after it rises. Each switch is now sampled 50 ps before its own drive (PH1, PH2, PH1N or PH2N of its segment) is 15% of VDD off the rail, and the run starts from rest so that no initial condition on a stage node disagrees with the supply.

## Divider length

The rhigh symbol's resistance formula is about 9.5% low against the kit's model, so the unit length (36.44 um in ten legs for 1.200 MOhm) was set from simulation.

## Drawn pump array

The unit is 128.15 um by 39.04 um, mirrored about its centre line. Its six MIM capacitors stand side by side at the flying capacitor's height of 34.64 um, so the boost capacitors are 8.65 um and 15.385 um wide, which keeps 0.45 pF and 0.8 pF with the perimeter term. The transistors sit under the boost capacitors. Each top plate reaches Metal4 through a Metal5 island in a hole of its own plate. The columns of the array are segments, so a column's bottom plates run as Metal5 strips through the three stages, and segment B's strips meet Metal4 buses below the array. The array covers 65,144 um2. The extraction gives the boosted gates 17 to 19 fF against the 2 to 3 fF estimated, and the flying nodes 24 to 26 fF against 10 fF. At slow_cold the switches bench on the wrapped extraction gave 302.9 mV of margin and 214.3 uA of capacity, against 306.5 mV and 218.0 uA on the schematic without wire loads. The isolbox of each tub is now 11.52 um by 17.6 um, its outer ring edge.

The gate clamps MCA, MCB and MCM sit in the plain substrate between the IN rail and the islands, under the PMOS boost capacitors, with the CLAMP and VSS rails on Metal3 across the unit above them. The array had no VSS wire before, only a substrate tap in each unit. LVS refuses a source that reaches its net only through the substrate, which MCM's source did through its own tap, so each unit's taps now join a VSS rail and the array joins the rows' VSS rails over the edge taps of its first column, where the stage-1 CLAMP rail is tied to VSS as well. `signoff run signoff/pump_array.toml` on this layout passed DRC and LVS, kept the area at 65,144 um2 and gave 212.87 uA of capacity at slow_cold.

## MIM generator limit

Magic's cap_cmim generator clamps w and l to 30 um, so the layout script paints the MIM capacitors directly.

## Vias over generated transistors

Vias drawn over a generated transistor's contacts broke Magic's rule that contact layers may not partially overlap between cells. The transistors are flattened into the unit as they are placed, with the generator's vias and labels turned off. Magic's contact area is the cut area, so each via carries its own metal pads.

## Divider compensation

The first divider had 0.60 pF from VOUT to TAP and 2.35 pF from TAP to VSS. Its AC bench (`tb/divider_ac.sp`, comparator input in reset) gave a ratio 4.56% below the DC ratio at 340 kHz at typical. Each inner node of the ladder carries 35.3 fF of rhigh body capacitance to VSS (two unit ends in the kit model), which the pair at TAP does not see. Each inner node at ratio k (0.8, 0.6 and 0.4 for n1, n2 and n3) now has a MIM capacitor to VOUT of k/(1-k) times its body capacitance (143, 53.7 and 23.9 fF), which holds the node at its resistive ratio at every frequency. Cap bcs and wcs move these capacitors by 10% while the rhigh body does not move, so 10% of the mid-band error is left. The MIM divider at TAP (2.20 pF over four units) is large enough to dilute that rest and the 80 fF on TAP that is not MIM (rhigh body, comparator input and wire). The three node capacitors are 1.5% above k/(1-k) times the body capacitance, which balances the error between cap bcs and cap wcs. With the first comparator the bottom units were 2.186 pF and the worst error from 1 Hz to 40 MHz was 0.17% at each corner. The resized comparator doubled its input capacitance in reset (41 fF against 20 fF), which took the error to 0.28% at typical and 0.47% at slow_cold, so the bottom units are now 2.178 pF (38.055 um), which gives -0.21% at slow_cold, 0.19% and 0.20% at the fast corners and 0.015% at typical (`signoff sim` of the divider_ac bench), against 0.25%. VREF carries five units equal to CTOP (11.00 pF) against the 10.98 pF that TAP shows the comparator, and the comparator bench gives 0.074 mV of kickback at typical.

The kit lumps the rhigh body capacitance at the two ends of each unit. With each unit split into ten rhigh pieces of the same total length, which spreads that capacitance along the unit, the same divider gives at most 0.20% (slow_cold, -0.199%), so the design does not depend on the lumping. That check ran on a scratch netlist and is not a bench.

## Divider mismatch

The kit's rhigh cards in the mismatch library carry sheet-resistance, width and length mismatch. The divider bench reads the DC ratio at the operating point with VOUT at 3.15 V and prints the regulation point that the ratio gives against 3.0 V (`ratio_mv`). The transient mean of TAP is not used, because the comparator's kick moves it by about 0.8 mV. Thirty samples at typical gave a sigma of 11.0 mV at VOUT with the first comparator's input (`signoff sim` of the divider bench with 30 samples). The project row `divider_mismatch` holds it to 15 mV, which equals the comparator's 3 mV stretch budget seen at VOUT, so that the two together stay within 64 mV at 3 sigma.

## Settling check

A mean, ripple or current read in a window holds only where the output has settled there, and the first circuit's active window still fell about 25 mV/us. `measure::settled` fits a straight line to the cycle means of the whole periods in a window and fails the run when the line moves by more than a tenth of the 2% band across the window (6 mV at 3.0 V). The start-up is measured only against a window that passes, and the active, standby and droop runs print the fitted change as `drift_mv`. A line fitted to a limit cycle keeps part of its pattern: a sawtooth of 60 mV with a pulse every 2.5 periods leaves 3.5 mV over 40 periods (unit test `drift-3`), so windows are kept at 40 active periods or more. In the sign-off run the windows drifted by at most 2.1 mV in the active range, but by 5.13 mV (standby) and 5.25 mV (the droop's standby window) at fast_hot, where the standby mean rises by about 0.4 mV/us, close to the 6 mV that fails a run. The unit test `settled-1` feeds the first circuit's drift and must fail.

## Restart from a discharged output

The active deck held EN low for 350 ns, so it restarted from about 2.55 V and never reached the state of F11. While EN is low the bench now sinks 2 mA, which brings VOUT from 3.0 V to below 0.7 V within the same 350 ns, and the deck fails when VOUT is still above 0.7 V at the restart. The discharge NMOS and 100 uA alone would take about 2.5 us of simulated time. In `make sim RANGE=act CORNER=tt TEMP=25` the restart began with VOUT at 0.2 mV and the stage-3 input at 0.72 V, and the largest hv gate-to-source voltage through the run rose from 1.48 V to 2.60 V, within the 3.3 V rating.

## Device voltage at the restart

`tb/stress.inc` prints, for each peak of hv VGS, VGD and VDS, the unit, the device, the terminal pair and the time, as text lines beside the figures, and `hv_peak_v`, the largest of the three, and `lv_peak_v`, the largest voltage of the lv driver lines against either rail. It covers every terminal pair of the eight devices of each unit (the restore devices' drain-to-source pairs were missing) and of the discharge NMOS. The project rows `hv_stress` and `hv_stress_switch` hold `hv_peak_v` of the active and standby decks at 3.2 V at every corner, and `lv_stress` holds `lv_peak_v` of the active deck at 1.5 V.

A run of the whole active deck at fast_hot on the circuit before the latched decision (plain ngspice on the deck that `signoff sim` prepared, 61 minutes) gave these peaks.

| Kind | Peak | Time | Device and pair |
|---|---|---|---|
| VGD | 3.238 V | 3602.73 ns | s3b2 (s3b1 and s3b3 alike), mna, gate gna to drain a |
| VGS | 2.277 V | 3603.53 ns | s3b2, mna and mrnb, gate gna to source in |
| VDS | 3.037 V | 2919.8 ns | discharge NMOS in regulation |
| lv | 1.402 V | 3614.7 ns | pla_segb against VDD |

The peak comes 2.73 ns after the restart, in stage 3 of segment B. When EN fell, segment B was in phase 2 and both NMOS gates sat at their stage input, about 2.43 V. While EN is low the stage input falls to 0.57 V, and the cross-coupled restore pair acts as a latch. GNB follows the input down and turns MRNA off, so GNA is left 1.13 V above its input. Segment A's unit of that stage strands GNB by 0.82 V instead, and stage 2 strands both gates by 0.4 to 0.5 V, so which gate strands is not predictable. At the restart PHASE starts in phase 2, and the first strobe, which coincided with EN rising, decided below about 1.3 ns later and toggled PHASE, so MRNA pulled GNA down only from 1.70 to 1.60 V. Phase 1 then boosted GNA to 2.79 V while plate A pulled node A to -0.45 V. A shorter deck with EN falling at 1.25 us and rising at 1.6 us gave the same event at 3.166 V.

The first fix tried held both NMOS phase lines of each segment high while EN is low, so that both restore NMOS would conduct. It gave 3.678 V at fast_hot (s3b3, mnb gate gnb to drain b), since the pair then strands a gate at its full boosted level, the state that the plan forbids for a parked segment. It was reverted. The fix taken is the hold-off of the next section, which gives the restore device two half periods of phase 2 before the first boost.

## Restart hold-off

PHASE does not toggle at the first two strobes after EN rises. A two-bit count of strobe ends, cleared by EN low and clocked with PHASE, allows the first toggle at the third strobe, so phase 2 lasts at least 25 ns at 40 MHz, about twice the 14 ns time constant with which the restore device pulls a stranded gate to its stage input at 125 C. Decisions in the hold-off still count for READY and above_seen. A strobe clipped by EN rising may not clock the count, which lengthens the hold-off by one strobe. The start-up is two strobes, 25 ns, later at 40 MHz.

## Gate clamps

The hold-off did not cure the peak. In the `.ci/run` of commit 519d168 the active run at fast_hot still gave 3.257 V, with the gate of s3a's mna 2.47 V above its stage input at the first phase 1 after the hold-off. A trial deck of one stage-3 unit with ideal phase lines (not committed) showed why. While EN is low the stage input falls from 2.43 V to 0.57 V with both NMOS phase lines low, the restore pair latches, and one gate is left 1.41 V above the input. In phase 2 the restore device of that gate is driven by one boost of about 1.2 V, while the stranded gate drives the other restore device harder, so the pair keeps its wrong state. The unit peaked at 3.23 V when EN fell in phase 2 and at 3.33 V when it fell in phase 1, where the hold-off's phase 2 boosted the stranded gate itself. No order of the phase lines at the restart can cure a gate stranded by more than one boost.

Each NMOS gate of stages 2 and 3 therefore has a clamp to VSS in its unit. MCA and MCB (0.6u/1u) take the gate down to a node CM, with their own gates on the stage input, and MCM (0.6u/0.6u) takes CM to VSS when CLAMP is high. The clock driver raises CLAMP only while EN is low and all four NMOS phase lines are low, so a clamp never opens on a boosted gate. In regulation CM sits a threshold below the stage input and no clamp conducts, and the gate of MCA keeps its drain-to-source voltage near 1.9 V. The clamp holds each gate at or below its stage input while that input falls, and the forward drain junction of the restore device then discharges the stage input into the clamp. Stage 1 has its CLAMP pins tied to VSS, since its input is VDD and a clamp there would draw current from VDD for as long as EN is low. The clamps sit in the substrate outside the tub, so the array keeps its area.

With the clamps the same unit deck peaked at 2.48 V in both cases, the level of a normal first transfer, and each gate started the restart 0.40 V below its input. Copies of the active deck on the schematic with EN falling at 1.25 us and rising at 1.6 us (run with the project's kit header and ngspice, with the macro's options at the time, reltol=1e-4 without trtol) gave these largest hv voltages. The peak of every case is now the discharge NMOS at VOUT's full level, and no pump device comes near it.

| Corner | EN falls at | Largest hv voltage | Largest VGS of a pump device |
|---|---|---|---|
| fast_hot | 1.25 us | 3.045 V, discharge NMOS gate to drain | 1.605 V |
| fast_hot | 1.2625 us | 3.031 V, discharge NMOS drain to source | 1.609 V |
| slow_cold | 1.25 us | 3.104 V, discharge NMOS gate to drain as EN falls | 1.689 V |

`tb/stress.inc` reads the clamp devices' pairs too, through the CM nets that the array names S2A_CM and so on. The hold-off stays, since it costs only 25 ns of start-up.

## Droop from regulated standby

At slow_cold the standby start decides above for the first time after about 9 us, and the range switched at 11 us. The switch now comes at 14 us. The droop run (`measure_run.tcl droop`) fails unless segment B is parked and a decision above has been seen at the switch, the standby window from 10 to 14 us passes the settling check, and VOUT is back within 2% of the standby mean over the last ten active periods. `signoff sim` of the droop bench at slow_cold gave 17.1 mV of droop against a standby mean of 3.005 V, with a window drift of -1.6 mV, in 13.5 minutes.

The droop run also failed when its lowest VOUT fell in the last ten active periods, to catch a droop that was still deepening when the run ended. In the `.ci/run` of commit ec69dff the droop at fast_cold was 12 mV, no deeper than the troughs of the active ripple, and the run failed because its deepest trough (2.9881 V, within 0.1 mV of those at 14.6 and 14.7 us) happened to come last. The lowest may now fall in the last ten periods only where their cycle means pass the settling check, and the unit test `droop-6` holds such a regulated ripple while `droop-4` still fails a falling output.

## One standby deck

The standby deck and the droop deck each started the macro and regulated it in the standby range, so the two were merged into `tb/standby.sp`, which takes four whole-circuit runs out of the sign-off run. The deck starts from EN in the standby range at 4 MHz and 2 uA, regulates, parks segment B at the first decision above, and at 14 us switches RANGE, CLK and the load to the active range at one CLK edge. `measure_run.tcl standby` reads `vout_v`, `ripple_mv`, `idd_ua` and `efficiency_pct` over the standby window from 10 to 14 us, which must pass the settling check, and then the droop with the checks that the droop deck had (segment B parked and READY high at the switch, VOUT back within 2% of the standby mean in the last ten active periods). The standby figures used to come from a window of 5 to 13 us after a start in the active range, so they now describe a standby range entered from EN. `signoff sim` of the standby bench at typical on the old controller, with five other simulations on the machine, gave 3.0009 V, 13.0 mV of ripple, 21.6 uA, 15.0 mV of droop and 1.7 mV of drift in 49 minutes, and its 1 us means from 10 to 14 us lay within 2.9995 to 3.0016 V.

## Probes on nets

The flat extraction renumbers devices, so `@n...[vth]` and `@n...[ids]` fail on the drawn array, and signoff does not rename a probe of a net inside a leaf cell of the array (`v(xpump.xarray.xs1a.gna)` gave "no such vector" on the extraction, where the net is `xs1a_gna`). The boosted gates are therefore pins of pump_unit, named by the array (S1A_GNA and so on), which gives them the same name on the schematic and on the extraction. The switches bench reads each threshold from a reference switch of the same size whose terminals are copies of the switch's own nodes, so the copies draw nothing from the pump. At slow_cold the margin read 302.4 mV both ways on the schematic. The returned charge is read through a 0 V source in series with the array's output pin. That current also carries the displacement charge of the output junctions and the charge that one PMOS returns while another delivers, so the figure differs from the first circuit's per-channel figure, which read 2.3 to 2.8%. `make sim RANGE=act CORNER=tt TEMP=25` gave 6.5% and `CORNER=ss TEMP=-40` 7.5%.

## Largest time step of the standby and droop decks

With the largest step raised from 2 ns to 10 ns in the standby and droop decks, which had cut the 4 MHz part of a 3 us standby trial by 23%, the sign-off run stopped four of the eight standby and droop runs with "timestep too small" in the substrate diode of a stage-2 isolbox, 0.65 to 1.0 us after the start, while the pump charged the output. Both decks now take a largest step of 1 ns, as the active deck does.

## Crossings

`make crossings JOBS=2` ran each block's shortest bench at four crossings of the specification's ranges outside the sign-off corners, on the schematics of every block. The comparator is drawn, and its extraction adds about 20 fF to TAP, which lowers the divider's fast ratio by about 0.07% against the schematic that these runs used.

| Figure | slow, 125 C, 1.08 V, res wcs, cap bcs | fast, 125 C, 1.08 V, res bcs, cap wcs | fast, -40 C, 1.32 V, res wcs, cap bcs | slow, -40 C, 1.08 V, res bcs, cap wcs | Limit |
|---|---|---|---|---|---|
| comparator decision for 1 mV | 1.31 ns | 0.99 ns | 0.54 ns | 1.08 ns | 2 ns |
| comparator offset without mismatch | 0.05 mV | 0.12 mV | 0.11 mV | 0.08 mV | |
| comparator kickback | 0.12 mV | 0.12 mV | 0.13 mV | 0.08 mV | 1 mV |
| divider current at 3.15 V | 0.53 uA | 0.89 uA | 0.37 uA | 0.61 uA | 1 uA |
| divider ratio error, DC to 40 MHz | 0.11% | 0.26% | 0.12% | 0.27% | 0.25% |
| clock driver dead time | 0.58 ns | 0.39 ns | 0.25 ns | 0.62 ns | 0.15 to 1 ns |
| clock driver edge to plate, with the comparator's 2 ns | 4.12 ns | 3.44 ns | 2.92 ns | 4.21 ns | 4 ns |
| pump array capacity at 3.0 V | 214 uA | 264 uA | 376 uA | 264 uA | 165 uA |

The divider misses its 0.25% at the two crossings where cap wcs meets slow rhigh or the low supply, by 0.01 and 0.02% on the schematic comparator. The edge to plate of the clock driver's block bench, which adds the comparator's full 2 ns budget to the driver's own delay, misses its 4 ns at both slow crossings, as it did at slow_cold (4.10 ns). Both stay on the pending list.

## Controller in SystemVerilog

The controller is `rtl/ctrl.sv`, ten flip-flops in all, every one clocked by the strobe CKP. The comparator's latched decision is sampled at the falling edge of CKP. A sample below toggles PHASE, except at the first two strobes after EN rises (Restart hold-off). A sample above sets a flop whose value sets above_seen at the next rising edge of CKP, and range_held samples RANGE at that rising edge too. SEGB is low (segment B parked) only once above_seen is set and range_held is low, so it moves only as a strobe starts, a strobe width ahead of any phase edge, while the clock driver's copy of SEGB is closed. READY and below_run take the sample at the falling edge. below_run counts decisions below in a row up to eight, READY falls at the eighth and rises at a decision above while below_run is not zero. An undecided strobe leaves the latch at above and counts as above. EN low clears every flop, and eight decisions below in a row also clear a READY that a random power-up left high. ABOVE stays a port but is not read, since the latch keeps it the complement of BELOW.

`make logic` runs `tb/logic/ctrl_bench.sv` (directed cases of each rule, a decision that resolves 0.1 or 0.7 ns after the strobe ends and must read as above, decisions that change while CKP is high, where only the value at the falling edge counts, the hold-off after EN rises and after a restart, checks that SEGB moves only at a strobe's start and PHASE and READY only at its end, and a fixed-seed random sequence checked against a reference in the bench, eight seeds of random initial state), `tb/logic/loop_bench.sv` (the controller in the model, with power-up with EN high, VREF late, VREF absent and CLK stopping, four seeds) and `tb/logic/reset_test.sv` under Icarus. They print `failures = 0` and `unknown_outputs = 0`. The planted fault `tests/faults/ctrl_ready_count.patch` lets READY fall after seven decisions below, and the controller bench gives 272 failures on it (34 a seed).

## Controller flow

`make flow` runs the OpenROAD flow scripts on `flow/ctrl/config.mk` at the slow and fast corners with the 5% derate of the constraints, then the kit's KLayout DRC deck on the routed GDS. The constraints take BELOW and ABOVE as data settled 2.3 ns after the strobe's start, the strobe at 2.8 ns (less than its 3.27 ns at the slow, 125 C, 1.08 V crossing, which the slow library describes), and PHASE within 1.2 ns of the strobe's end. The routed controller has 49 cells (10 sg13g2_dfrbp_1 and the clock inverters that the falling-edge flops need, since the kit has no falling-edge flop) and gives 0.034 ns of setup slack (BELOW to the READY flop, slow corner), 0.137 ns of hold slack and no routing, antenna, placement or DRC violation. The flow's own `make lvs` fails as installed and is not used. The DRC deck runs without its density rules, which the chip's fill decides for a block this small.

Two failures of the flow were met. The flow's reference-clock step at global routing defines a lone clock again without its waveform, which moved the strobe's end to half the period, so the first run timed the decision against the wrong edge and gave 0.245 ns of slack where the true strobe misses it. `flow/ctrl/clock.tcl` reads the constraints again after that step. The clock tree also inserted a dummy load buffer with an open output, which `scripts/flow_spice.tcl` refused, so `CTS_ARGS` carries `-dont_use_dummy_load`.

The flow puts a buffer on every port. Leaving the ports unbuffered (`DONT_BUFFER_PORTS`) turned ENI into a plain assignment of EN in the routed Verilog, which the SPICE writer could not express as a cell, so the buffers stay. `scripts/flow_spice.tcl` writes the routed Verilog as kit-cell instances into `build/netlist/ctrl.spice`, which `spice/tollgatepump.spice` includes.

## Controller flops in the whole circuit

In the `.ci/run` of commit ec69dff every whole-circuit run at fast_cold stopped with "timestep too small" in the PHASE flop (node net12 of its sg13g2_dfrbpq_1), at 475 ns into the active start-up and at 350 ns into the standby start, and the droop run at fast_hot stopped the same way at 12.75 us. Each stop came at the start of a strobe. Copies of the active deck at fast_cold, run to 560 ns, moved the stop to 513 ns with an sg13g2_dfrbp_2 in its place and to 650 ns (in the whole deck) with a buffer on BELOW. A tighter reltol of 5e-5, a node shunt of 1e10 Ohm or a gmin of 1e-12 each ran through those 560 ns, and a larger iteration limit (itl4 of 40) did not. In the stopped run the flop's floating stack node between its clock and data PMOS sat at 1.46 V, above VDD. The flow now leaves out the sg13g2_dfrbpq cells, so each flop is an sg13g2_dfrbp_1 and the PHASE flop takes its D from its own Q_N, as the hand-placed netlist's sg13g2_dfrbp_2 did through every earlier sign-off run. The `.ci/run` of commit a121fc3, with these flops, still stopped at fast_cold. The active run stopped at 750 ns in the PHASE flop (now an sg13g2_dfrbp_1) and the droop run at 2.50 us in the substrate diode of a stage-2 isolbox, each again at the start of a strobe. Three changes of the circuit (a larger flop, a buffered clock, another flop cell) each moved the stop without removing it, so the macro's simulator options then took a reltol of 5e-5 in place of 1e-4. On the copy of the active deck at fast_cold it ran through the 560 ns in 434 s, against 339 to 383 s for the runs at 1e-4 that got through, so it costs about a fifth more time. The whole runs cost far more. In the `.ci/run` of commit 7136d00 every droop run and the active runs at typical, fast_cold and fast_hot ran through (fast_cold included), but they took 36 to 41 minutes (droop) and 53 to 59 minutes (active), against 21 to 23 and 34 to 36 minutes at 1e-4 in the run of commit ec69dff, and the active run at slow_cold reached its 60-minute limit and was stopped. That CI run therefore failed.

A copy of the standby deck at fast_cold with a node shunt of 1e10 Ohm, run to 605 ns with every node saved, stopped at 600.15 ns, 0.15 ns into a falling CLK edge, after steps of 50 and 100 ps from the edge. At that point the PHASE flop was at rest (net12 at 0 V with both of its transistors on), and only the clock input and the first clock inverter were moving. Newton then failed from that accepted point at every step down to 1.25e-21 s, so the node that ngspice names is the one with the largest residual, not a cause. The stop moves with any change of options or netlist and does not follow a device. Trials with `signoff sim` on scratch configurations, eight to eleven runs sharing the machine, gave these results at reltol=1e-4.

| Options changed | Runs that ran through | Runs that stopped |
|---|---|---|
| none (commit a121fc3) | | active fast_cold (750 ns), droop fast_cold (2.50 us) |
| rshunt=1e10 | active fast_cold, droop fast_cold, droop fast_hot, model fast_cold | standby fast_cold (600 ns) |
| gmin=1e-12 | active fast_cold and fast_hot, standby fast_cold, droop fast_cold and fast_hot, model fast_cold | |

On the copy of the standby deck to 605 ns, the options of commit a121fc3, gmin=1e-12, reltol=7e-5 and trtol=3.5 each ran through. gmin=1e-12 took 21,886 time points and 464 s, the same as the options of commit a121fc3, while reltol=7e-5 took 15% more points and 30% more time and trtol=3.5 34% more points. gmin=1e-12 leaves the time step alone and halves no tolerance, and its active run at fast_cold gave the figures of the run at 5e-5 within 0.1 mV (3.0087 V, 54.8 against 54.8 mV of ripple). The macro's options therefore keep reltol=1e-4 and take gmin=1e-12, a tenth of the conductance that ngspice adds across each junction, which moves the circuit closer to its devices rather than away. This is a trial result and not a proof. The stop is a Newton failure whose place changes with any perturbation, and only whole runs show whether a set of options carries them. The schematic record run after the CI run of commit cfbbbbc confirms it, since its active run at fast_cold stopped at 3.81 us with gmin=1e-12 (Records outside CI).

## Controller supply

The routed controller draws 45.2 uA at typical in its block bench (`tb/ctrl.sp`, a strobe every 12.5 ns and a decision below at each, before the hold-off was added), against the plan's 10 uA for logic and 29.0 uA for the controller that the comparator's pulses clocked. Two more flops and six clock inverters now see every strobe, and during runs of decisions below the latched BELOW dips at each strobe's start into the controller's input buffer. The miss stays in the pending list.

## READY in the whole-circuit decks

READY drives one kit inverter in each deck. `measure_run.tcl` prints `ready_us`, the time from EN to the rise of READY, and `ready_in_band`, which is 1 when VOUT is within 2% of its final mean at that time. The droop run fails unless READY is high at the range switch, and prints `ready_low_ns`, how long READY was low after it.

## Model

The model (`model/`) is a real-number SystemVerilog model under Verilator, one module a block, with the controller as its RTL. Each pump segment moves q = (Voc - VOUT) / (2 f Rout) at each taken edge, scaled by its share of the units, and draws a supply charge of a fitted slope on q plus a fixed charge for the Cp loss. The comparator decides at each strobe with its fitted offset and delay, and the divider gives TAP through its ratio and time constant. The clock driver turns PHASE edges into pump edges after its fitted delay.

`scripts/model.tcl fit` fits these parameters at a corner from block runs of the extracted pump array and comparator. `tb/fit_pump.sp` holds VOUT at 1.5, 2.4 and 3.3 V with every edge pumping, and the cycle means of the output and supply current at the three levels give Voc, Rout and the supply charge per edge in each range. `tb/fit_comparator.sp` and `tb/fit_divider.sp` give the offset, decision delay, ratio and time constant. The fitted capacity at 3.0 V in the active range, (Voc - 3.0 V) / Rout, is the project row `fitted_capacity`. The planted fault `tests/faults/flying_capacitor.patch` narrows every flying capacitor from 34.64 to 24.64 um in the pump unit's schematic and layout script alike, and a sign-off run of that fault alone gave 137.1 uA at slow_cold, against at least 165 uA.

The model bench (`scripts/model.tcl model`) fits at its corner, runs the model and `tb/startup.sp` (2.5 us of active start-up with 100 uA) side by side, and prints the model's start-up error and its errors on the regulated mean, the ripple and the supply. `signoff sim` of the model bench at typical took 18 minutes, 1082 s of it in the transistor run, and printed these figures.

| Figure | Model | Transistors | Error |
|---|---|---|---|
| start-up | 0.8 us | 0.8 us | 0% |
| regulated mean | 3.0130 V | 3.0087 V | 0.14% |
| ripple | 46.5 mV | 41.7 mV | 11.6% |
| supply current | 0.6037 mA | 0.6058 mA | 0.34% |

The model reads the start-up on the same 25 ns grid of periods as the decks, so a start-up error below one period reads as 0%.

The first `make model` stopped at slow_cold, because the model's cycle means drifted by 8.8 mV across its window of 1.5 to 2.5 us, against the 6 mV that the settling check allows. A run of the model to 8 us showed a sawtooth of about 9 mV with a period of 2 us rather than a settling. At slow_cold a taken edge lifts VOUT by about 20 mV and the load takes about 10 mV between strobes, so the pattern of taken edges is close to one in two, and its phase against the threshold slides slowly and wraps. The same sawtooth remained with the divider's fast ratio set to its dc ratio and with the pump's internal charge removed. The model has no noise to break the pattern up, so it now runs to 12.5 us and reads its figures over the last 10 us, several beats, while the transistors keep their last microsecond. With that window the model's start-up, run by `model::model_startup` on the fits of that `make model`, drifted by 0.2 to 1.8 mV at the four corners.

`make model JOBS=4` on a clean clone of commit 2b4e81d, which set gmin=1e-12, ran in 42.6 minutes while four other whole-circuit runs shared the machine, and wrote the fits in `model/fits`. It printed start-up errors of 0, 2.33, 3.85 and 0% at typical, slow_cold, fast_cold and fast_hot, and `make records` then ran the model's long records from those fits.

## Records outside CI

`doc/records` holds runs too long for CI, each with the command that wrote it in its first line. The efficiency record (`tclsh scripts/records.tcl efficiency 25 50 100 150 -jobs 3`) and the schematic record at every corner (`tclsh scripts/records.tcl schematic typical slow_cold fast_cold fast_hot -jobs 5`) were run side by side after the `.ci/run` of commit cfbbbbc, with its netlists and options, eight simulations on eight cores. The efficiency runs took 29 to 33 minutes and the schematic runs 20 to 42 minutes. Two schematic runs gave no rows. The active run at fast_cold stopped with "timestep too small" at 3.81 us, during the restart, again naming net12 of the PHASE flop (see Controller flops in the whole circuit). The standby run at fast_hot failed its settling check, with cycle means that rose by 7.7 mV across the window from 5 to 13 us against the 6 mV allowed, where the extracted run of commit cfbbbbc rose by 5.5 mV. The standby mean at fast_hot still climbs at the end of the deck, and neither run was repeated. The mismatch samples come from `make mc`.

## Run cost

A profile of the active deck at typical (runs on copies, one thread, with the machine shared) gave 2.1 to 2.5 ms a Newton iteration, 87% of it in device evaluation, over 2,097 equations and 408 PSP transistors (clock driver 168, controller 116, pump 97, comparator 27). At `reltol=1e-4` a 25 ns period takes 637 time points while the pump charges the output and 420 in regulation, with about 5 iterations a point and 30% of points rejected. The points crowd into the 5 ns after each CLK edge. Looser tolerances were tried again on the whole active deck of 4.1 us.

| Options (gear) | Corners run | Result | Wall time |
|---|---|---|---|
| reltol=1e-3 | typical, slow_cold | stopped at 1.69 to 3.15 us | 198 to 405 s |
| reltol=1e-3, isolbox ring diode by capacitance only | typical, slow_cold | stopped at 3.10 us (pnpMPA) and 2.67 us | 361 to 405 s |
| reltol=5e-4, the same ring | typical, slow_cold | typical stopped at 3.85 us | 535 to 566 s |
| reltol=3e-4 | all four | typical stopped at 4.03 us | 587 to 641 s |
| reltol=2e-4 | typical, slow_cold | ran | 867 to 922 s |

Every stop was a Newton failure 2.6 to 3.1 ns after a CLK edge, as a plate edge starts a transfer, and the element that ngspice names moves from run to run (an isolbox diode, a stage-3 pnpMPA, or the first inner node of the netlist, where ngspice reports a diverged solution). No netlist change removed it. On the first 1.6 us at typical the mean, ripple and supply differ by 0.4 mV, 0.09 mV and 3 uA between 1e-3 and 1e-4, so the tolerance is held at 1e-4 for robustness, not for accuracy. The whole-circuit runs therefore stay over the 15-minute target.

The sign-off run of `.ci/run` on a clean clone (commit 636d818, 8 cores) took 39.7 minutes in all, of which 39 minutes were the macro's configuration. During its first 25 minutes a `make pex` run shared the machine on two more cores. Its whole-circuit runs took these times, each on one core, in two rounds of eight, with the 60 mismatch samples of the comparator and divider beside them.

| Bench | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|
| active (4.1 us) | 23.1 min | 24.6 min | 22.9 min | 21.8 min |
| standby (13.1 us) | 13.9 min | 15.3 min | 14.2 min | 13.3 min |
| droop (15 us) | 16.4 min | 17.3 min | 16.2 min | 15.6 min |
| switches | | 14.0 min | | |

`make sim RANGE=act CORNER=ss TEMP=-40` took 20.5 minutes on the schematic with the machine shared. `make pex RANGE=act CORNER=tt TEMP=25` ran its two views side by side in 23 minutes during the sign-off run, and then hung, because it waited for a background process that it had not reaped. It now waits by closing that process's pipe. Its figures were read from its two run folders with `measure_run.tcl`: 3.0069 and 3.0083 V, 44.4 and 41.6 mV of ripple, 0.8 us of start-up in both, and 0.550 and 0.590 mA on the schematic and the extraction. The corrected script, run again on a clean clone of commit fbd5c04, printed the same figures side by side after 21 minutes. `make mc JOBS=4` on the same clone printed 2.25 mV of comparator sigma, 11.0 mV of divider sigma at VOUT and a regulated VOUT of 2.952 to 3.047 V at 3 sigma.

## Run cost of the routed controller

The routed controller raised the transistor count of the macro from 408 to 692, since its 34 kit cells hold 400 transistors against the 116 of the hand-placed netlist (eight flops of 34 transistors in place of three). The `.ci/run` of commit ec69dff, at reltol=1e-4 with the sg13g2_dfrbpq_1 netlist, took 60 minutes with the fast_cold runs stopped early. Its other whole-circuit runs took these times, each on one core with eight runs side by side.

| Bench | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|
| active (4.1 us) | 35.8 min | 36.0 min | stopped at 4.6 min | 34.2 min |
| standby (13.1 us) | 22.0 min | 25.4 min | stopped at 2.9 min | 20.6 min |
| droop (15 us) | 21.2 min | 23.3 min | 21.1 min | stopped at 12.6 min |
| model, with its 2.5 us start-up | 23.7 min | 24.4 min | stopped at 8.7 min | 22.0 min |

At reltol=5e-5 (commit 7136d00) the droop runs took 36.1 to 40.8 minutes and the active runs 52.8 to 59.4 minutes, and the active run at slow_cold was stopped at its 60-minute limit. Sixteen whole-circuit runs in two rounds of eight at that cost take more than the 90 minutes that CI may take.

With reltol=1e-4 and gmin=1e-12, the `.ci/run` of commit cfbbbbc on a clean clone ran every whole-circuit run through and ended SIGNOFF PASS after 83 minutes. Its runs took these times. The four model benches each ran their block fits two at a time beside the other runs, so the machine held up to thirteen simulations on eight cores while they fitted, and every run here is slower than in the run of commit ec69dff.

| Bench | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|
| active (4.1 us) | 41.8 min | 45.4 min | 41.0 min | 38.3 min |
| standby (13.1 us) | 32.4 min | 36.0 min | 34.2 min | 31.6 min |
| droop (15 us) | 27.5 min | 28.4 min | 26.6 min | 26.1 min |
| model, with its 2.5 us start-up | 32.4 min | 33.6 min | 31.6 min | 30.0 min |

The active and droop runs made the first round. The standby runs followed the droop runs and the model benches, and took the run to 83 minutes, against the 30 minutes that it aims at. The whole-circuit runs alone hold about 540 core-minutes, so eight cores need more than an hour for them however they are ordered. A shorter active deck is the next step. In the sign-off runs of commits ec69dff, 7136d00 and cfbbbbc, the cycle means of a 40-period window from 1.5 us drifted by at most 3.1 mV at every corner and their mean stayed within 0.9 mV of the window from 2.25 us, so the active window may start at 1.5 us and the deck may end 0.75 us earlier. That change has not been run.

## Sign-off run of the latched decision

The `.ci/run` of commit 519d168 on a clean clone took 150 minutes on 8 cores, against the 90 it should take and the 120 after which CI is stopped, and ended SIGNOFF FAIL on one row. `hv_stress` gave 3.257 V at fast_hot (s3a, mna gate gna to drain a, 28.7 ns after the restart), so the two-strobe hold-off moved the peak to the first phase 1 after it in segment A's unit but did not bring it under 3.2 V there. The other corners gave 3.053 V (fast_cold and typical, the discharge NMOS in regulation) and 3.181 V (slow_cold). A shorter active deck at fast_hot (EN falling at 1.25 us and rising at 1.6 us, `signoff sim` on a scratch configuration) had given 3.060 V with the hold-off. Every other binding and project row passed, and the stretch efficiency read 39.99% at typical. `hv_stress_switch` gave at most 3.043 V, `lv_stress` at most 1.431 V, the droop 12.4 to 20.3 mV and the model's start-up error at most 3.7%. The active runs took about 82 to 94 minutes each and the standby runs about 56 to 65 minutes, with the first eight whole-circuit runs side by side and the short deck on a ninth core, far over the rates of the earlier sign-off runs. The next steps are a longer phase 2 at the restart (or a restore pair that cannot strand a gate) and the run cost, which must come down before CI can finish within its time.

## Run cost of the merged decks

The `.ci/run` of commit 519d168 took 150 minutes on 8 cores, and CI stops at 120. Its whole-circuit runs took 79 to 91 minutes (active), 56 to 64 minutes (standby) and 45 to 55 minutes (model, with its block fits), and the comparator's 30 mismatch samples 4 to 6 minutes each, about 1,000 core-minutes in all. These levers were each tried on the active deck of commit 41b37df with `signoff sim` on a scratch configuration, eight or nine runs sharing the machine.

| Lever | Corner | Result | Wall time |
|---|---|---|---|
| none (gear, reltol=1e-4) | fast_cold | ran | 72.1 min |
| trapezoidal, trtol=20 | fast_cold | stopped at 1.038 us, "timestep too small" in net12 of the PHASE flop | |
| trapezoidal, trtol=20 | fast_hot | stopped at 0.565 us in the substrate diode of a stage-2 isolbox | |
| gear, trtol=20 | fast_cold | ran | 52.1 min |
| gear, trtol=20 | fast_hot | ran | 50.9 min |
| KLU in place of the default sparse solver | typical, first 0.4 us | ran, 59,197 iterations against 52,848 | 481 s against 470 s |

So the trapezoidal stops remain with the decision latched, and KLU gains nothing. With trtol=20 the run at fast_cold gave 3.0072 V, 55.0 mV of ripple, 0.675 us of start-up, 0.604 mA, 370 uA of capacity and 3.037 V of hv peak, against 3.0061 V, 55.2 mV, 0.675 us, 0.619 mA, 374 uA and 3.053 V at the default trtol beside it. Each moved by less than a tenth of its margin to the specification (VOUT by 1.1 mV of a 143 mV margin, the supply by 15 uA of a 381 uA margin). The efficiency, a stretch row held at typical only, moved from 36.8% to 37.7%. At fast_hot the figures matched those of the run of commit 519d168 within 0.2 mV, 0.02 mV of ripple and 4 uA. The macro's options took trtol=20, but the `.ci/run` of commit 7056c67, with the gate clamps and the shorter decks, stopped three runs with "timestep too small": the active run at fast_cold at 1.263 us (net2 of the PHASE flop), the active run at fast_hot at 0.315 us (net12 of the same flop) and the standby run at fast_hot at 5.13 us (the substrate diode of a stage-2 isolbox). The stops of trtol=20 therefore return with any change of the netlist, as those of the looser tolerances did, and the options are back at the default trtol. That run was stopped after 45 minutes.

The decks were also cut to what their figures need. In the run of commit 519d168 the 0.25 us means of VOUT from 1.5 us on stayed within 2.5 mV of those after 2.25 us at every corner, so the active window is now 30 periods from 1.75 us, EN falls at 2.5 us and rises at 2.85 us, and the deck ends 200 ns after the restart, which holds every restart peak of that run (the latest came 67 ns after EN rose). The active deck is 3.05 us long in place of 4.1 us. The standby deck ends 0.5 us after the range switch in place of 1 us, since the lowest VOUT after the switch came 15 to 166 ns after it at every corner, and the model bench's transistor start-up ends at 2 us in place of 2.5 us, with its window the last 30 periods.

## Runs of the gate clamps

`make sim RANGE=act CORNER=ss TEMP=-40` on a clean clone of commit bc7d4ca printed 3.003 V, 34.3 mV of ripple, 1.075 us of start-up and 0.595 mA after 75 minutes, run at the lowest priority beside the `.ci/run` of the same commit. Its largest hv voltage was 3.089 V (the discharge NMOS, gate to drain, as EN fell), and no pump device passed 1.69 V between gate and source. `make sim RANGE=act CORNER=ff TEMP=-40` on the same clone stopped after 51 minutes with "timestep too small" at 2.488 us in net12 of the PHASE flop, so the schematic active run at fast_cold still does not run through with the decision latched. The node is the one where the run before the latched decision stopped at 3.81 us.

In the `.ci/run` of commit bc7d4ca on a clean clone, with those two runs beside it, the standby runs took 65 to 68 minutes and the active runs 84 to 98 minutes, against 56 to 64 and 79 to 91 minutes for the longer decks of commit 519d168. The shorter decks therefore did not make the runs shorter, so each time step of the circuit with the clamps costs more. That has not been profiled yet. The active runs gave 3.034 to 3.095 V of hv peak (3.257 V at fast_hot before the clamps) and the standby runs 3.020 to 3.042 V, so `hv_stress` and `hv_stress_switch` are met at every corner in that run. The active runs gave 3.003 to 3.009 V, 33.1 to 55.2 mV of ripple, 0.675 to 1.125 us of start-up, 0.620 to 0.671 mA and 0.78 to 4.8 mV of drift, and the efficiency at typical read 39.84%, under the 40% stretch row. The standby runs gave a droop of 12.5 to 20.3 mV. The model benches had not ended when this was written.

## Run cost of the gate clamps

A copy of the extracted active deck at typical (the run folder that `signoff sim` writes, with the macro's options of commit c950902), run alone to 0.6 us with `rusage all`, took 500 s, 82,311 Newton iterations and 23,047 time points, of which 6,732 were rejected. An iteration costs 6.1 ms, 85% of it in device evaluation. The circuit now holds 998 MOS (controller 524, pump 228, clock driver 184, comparator 54), 120 kit diodes in the twelve tubs and 24 pnpMPA, against the 408 MOS of the first profile at 2.1 to 2.5 ms an iteration. The cost of an iteration has grown with the device count, and the routed controller with its ten flops on CKP is half of it. A period still takes about 680 points while the pump charges the output. An iteration limit of 30 in place of 10 gave the same iterations, so no Newton iteration reaches its limit on that span. Without the tubs, without the pnpMPA, or without both, the iterations changed by under 1%, and vntol=1e-4 with abstol=1e-10 cut them by 3%.

The same 0.6 us at typical, in batches of six or seven runs side by side, gave these counts. The macro's options took 546 s in such a batch.

| Options | Newton iterations | Points accepted, rejected | Wall time | VOUT mean, 0.4 to 0.6 us |
|---|---|---|---|---|
| gear, reltol=1e-4 (the macro's) | 82,311 | 16,315, 6,732 | 546 s | 1.86726 V |
| gear, reltol=1e-4, trtol=20 | 60,299 | 10,822, 4,377 | 415 s | 1.86708 V |
| gear, reltol=3e-4 | 58,653 | 10,605, 4,431 | 392 s | 1.86707 V |
| gear, reltol=5e-4 | 49,631 | 8,522, 3,501 | 351 s | 1.86684 V |
| gear, reltol=1e-3 | 41,321 | 6,216, 2,399 | 286 s | 1.86648 V |
| gear, reltol=3e-4, trtol=20 | 42,906 | 6,690, 2,563 | 307 s | 1.86660 V |
| trapezoidal, reltol=1e-4, trtol=20 | 44,173 | 7,358, 2,799 | 310 s | 1.86713 V |
| trapezoidal, reltol=5e-4 | stopped at 0.377 us, net12 of the PHASE flop | | | |

So the looser settings would cut the cost of a run by up to half. Each was then run on copies of the whole extracted decks, five to nine runs side by side, and each stopped some run with "timestep too small". A stop is repeatable: a copy of the same deck with the same options stops at the same time point, whatever is saved, so the run of that corner in CI would stop there too.

| Options (gear unless named) | Active, fast_cold | Active, fast_hot | Other runs |
|---|---|---|---|
| reltol=3e-4, trtol=20 | stopped at 0.163 us | stopped at 0.277 us | typical and slow_cold ran 41 minutes without a stop and were then ended by hand |
| the same, gmin=1e-10 | ran through, 22.3 min | stopped at 0.402 us | |
| the same, rshunt=1e11 | ran through, 22.4 min | stopped at 0.627 us | |
| the same, gmin=1e-10 and rshunt=1e11 | | stopped at 0.240 us | |
| the same, rshunt=1e10 | stopped at 0.338 us | | |
| the same, cshunt=1e-16 | stopped at 0.863 us | | |
| the same, vntol=1e-4 | passed 1.44 us | passed 1.46 us | active typical stopped at 0.225 us, slow_cold at 0.044 us |
| the same, vntol=1e-3 | stopped at 0.752 us | | |
| the same, KLU | passed 0.477 us | passed 0.878 us | slower than the default solver |
| the same, tubs without their shorted p-well diodes | ran through | stopped at 2.265 us | standby fast_hot stopped at 4.752 us |
| the same, without the tubs | stopped at 0.338 us | stopped at 0.602 us | |
| reltol=3e-4, trtol=10, gmin=1e-10, rshunt=1e11 | stopped at 0.538 us | stopped at 1.052 us | |
| reltol=1e-4, trtol=20, gmin=1e-10, rshunt=1e11 | | stopped at 1.315 us | |
| reltol=5e-4, gmin=1e-10, rshunt=1e11 | stopped at 1.975 us | stopped at 2.390 us | standby fast_hot stopped at 4.002 us |
| trapezoidal, reltol=1e-4, trtol=20, gmin=1e-10, rshunt=1e11 | | stopped at 1.003 us | |
| reltol=3e-4, trtol=20, largest step 0.5 ns | stopped at 0.040 us | passed 0.604 us | |
| reltol=3e-4, trtol=20, largest step 0.25 ns | stopped at 0.175 us | stopped at 0.565 us | |
| reltol=3e-4, trtol=20, cshunt=1e-15 | stopped at 2.389 us | stopped at 1.390 us | |

With reltol=3e-4 and trtol=20, raising itl4 to 40 or 100, the pivot tolerances (pivrel=1e-2, pivtol=1e-10), gmin=1e-9, chgtol=1e-13 or abstol=1e-9 each stopped the fast_cold copy at or before 0.19 us. ngspice names net12 of the PHASE flop, a substrate diode of the stage-2 tub of segment A, or a stage-1 pnpMPA. At the stop at 0.163 us every node was saved, and the flop was at rest with net12 held at 0 V by its on transistor. That stop came 0.2 ns into a CLK edge, and the stop at 0.240 us at fast_hot came 2.4 ns after one, as a plate edge started, with the tub's node N1 at 0.97 V and moving slowly. So the named element is where the residual is largest, not a cause, as the notes above found for reltol=1e-3. Only the macro's options have carried every extracted run through, in the CI runs of commits 519d168 and bc7d4ca, and they stay. The whole-circuit runs therefore still cost what the run of commit bc7d4ca measured.

Two changes that move no figure were taken. Each tub is now the kit's ddnwpsub alone, where it was an isolbox whose p-well and ring are tied together. That tie shorts the isolbox's six p-well diodes, which carried no current or charge but each added a series-resistance node, 72 in all. The comparator bench's ramp and decision runs take a largest step of 1 ns in place of 100 ps. On its first mismatch sample that took 152,127 iterations in place of 189,065, with offsets of 0.7124 and 0.7158 mV and decisions of 1.2786 and 1.2790 ns. A ramp of 0.2 mV a strobe, half as long, was tried as well and was not taken.

The comparator bench's fourth mismatch sample read below at every strobe of its ramp, with the old step and the new alike, so the offset rows could not be measured (`signoff sim` of the comparator bench on the extraction of this checkout). Its divider's mismatch put TAP 4.7 mV below its nominal level, so the ramp that was meant to span VREF less 10 mV to VREF plus 10 mV at TAP reached only 5.3 mV above VREF, and that sample's comparator trips at 4.8 mV. The bench now takes the divider's ratio from an operating point first and centres the ramp on VREF at TAP. All 30 samples then gave an offset, with a sigma of 2.08 mV, and the first sample moved from 0.712 to 0.785 mV, within one step of the ramp's 0.1 mV.

## Schematic record of the clamped circuit

The schematic record (`tclsh scripts/records.tcl schematic typical slow_cold fast_cold fast_hot -jobs 8`) was run on commit 85fa595, eight runs side by side with one to three trial runs beside them. Every active run ran through, the one at fast_cold included, in 25.7 to 32.9 minutes. They gave 3.0030 to 3.0073 V, 34.3 to 56.1 mV of ripple, 0.65 to 1.075 us of start-up, 0.580 to 0.604 mA, and hv peaks of 3.068 to 3.089 V. At slow_cold, the corner of `make sim RANGE=act CORNER=ss TEMP=-40`, the run printed 3.003 V, 34.3 mV, 1.075 us and 0.595 mA after 32.9 minutes. The standby runs at typical and slow_cold ran through in 22.2 and 25.9 minutes, with droops of 18.7 and 19.0 mV. The standby run at fast_cold stopped with "timestep too small" at 6.000 us, naming net12 of the PHASE flop, so the schematic record still does not run through at every corner. The standby run at fast_hot ran through in 20.2 minutes, with 2.9997 V, a droop of 17.1 mV, 0.70 mV of drift and an hv peak of 3.041 V. Its supply of 36.3 uA misses the standby supply row, which the specification holds at typical only, so `signoff sim` ended with a miss and the record script wrote that run as failed without its figures.

A copy of the schematic active deck at typical, run to 0.6 us beside those runs, took 85,946 iterations (82,311 on the extraction) and 374 s, 4.3 ms an iteration against 6.1 ms on the extraction. The extraction's 1,154 capacitors thus cost about two fifths more a step, and the steps are as many.

## Sign-off run of the substrate-junction tubs

The `.ci/run` of commit 85fa595 on a clean clone, with an empty HOME and nothing else on the machine, ended SIGNOFF PASS for all three configurations after 65 minutes on 8 cores. The macro's configuration started 2 minutes in and its rows took 59 minutes, with its three planted faults 4 minutes more. Each run took these times on one core, with eight runs side by side.

| Bench | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|
| active (3.05 us) | 30.0 min | 33.2 min | 29.6 min | 29.1 min |
| standby (14.5 us) | 23.4 min | 25.4 min | 23.1 min | 23.1 min |
| model, transistor start-up (2 us) | 24.2 min | 25.8 min | 23.5 min | 23.5 min |

The 30 comparator samples took 1.7 to 2.4 minutes each, the switches bench 16.4 minutes and the fit at slow_cold 5.5 minutes. Every `minutes` limit is more than twice these times. Every extracted whole-circuit run ran through. The active figures equal those of the run of commit bc7d4ca to the digits printed (3.0059 V, 41.8 mV, 0.8 us and 0.629 mA at typical), as the tubs' substrate diodes are the same, and the hv peaks were 3.034 to 3.122 V (the discharge NMOS, gate to drain, as EN fell) in the active runs and 3.020 to 3.042 V in the standby runs. The standby runs gave droops of 12.5 to 20.3 mV and drifts of 0.77 to 2.4 mV, and the comparator's offset sigma was 2.08 mV. The largest hv voltage, 3.122 V at slow_cold, was the discharge NMOS's gate to drain 0.98 ns after EN fell, where the run of commit bc7d4ca had read at most 3.095 V, so the figures near that edge do move between the two runs. The largest lv voltage was 1.427 V, PLB of segment A against VDD at fast_cold, 28 ns after the restart. The 0.25 us means of VOUT over the active window were 3.0057 to 3.0060 V at typical, 3.0027 to 3.0042 V at slow_cold and 3.0073 to 3.0095 V at fast_hot, and at fast_cold they rose 3.0044, 3.0062, 3.0073 V, so the fast_cold mean is read from an output still rising by about 3 mV, within the 6 mV that the settling check allows. The 1 us means of the standby window stayed within 2.9991 to 3.0029 V at every corner, and at fast_hot they rose by 1.9 mV. The stretch efficiency read 39.84% at typical. The same decks had taken 84 to 98 minutes (active) and 65 to 68 minutes (standby) in the run of commit bc7d4ca, on another machine with two more simulations beside it. The tub change removed no element that the profile showed to cost time, so that difference is the machine's and its load's, not the circuit's. The whole-circuit runs still take twice the 15 minutes that each may take, and CI twice the 30 minutes it aims at.

## Open items

These misses stand after the sign-off run of `.ci/run` on commit 636d818, with the pump array and the comparator extracted, except where a commit or a command is named.

| Item | Figure | Budget | Cause or state |
|---|---|---|---|
| charge returned through the array's output pin | 4.6 to 6.9% in the active range | 2% | the pin current also carries the displacement charge of the output junctions; not traced to an edge |
| substrate PNP collector charge | 1.7 to 2.7% in the active range, 2.1 to 3.7% in standby | 2% | the plan adds n-well and tub selectors past 2%, not built yet |
| largest hv gate-to-drain voltage | 3.24 V at fast_hot in the active run of commit cfbbbbc, 3.31 V at reltol=5e-5 (commit 7136d00) | 3.3 V rating | the tighter run resolves the peak better; not traced yet |
| driver outputs beyond their rails | up to 183 mV at slow_cold | within VDD | coupling from the flying and boost capacitors into the plate and phase lines |
| standby supply at fast_hot | 35.8 uA with the routed controller (commit cfbbbbc) | 20 uA | in a run of a copy of the standby deck at fast_hot with a sense source on each block's supply, the clock driver drew 23.7 of 31.0 uA; its plate drivers and strobe path leak at 125 C |
| comparator supply | 37.6 uA at 40 MHz at typical, extracted | 40 uA with the clock driver | wiring of the mirrored layout and the neutralizing devices |
| charge of one active pulse at fast_hot | 5.81 pC in the first circuit | 5.7 pC | not measured again |
| clock driver edge to plate at slow_cold, block bench | 4.10 ns with the comparator's 2 ns counted from the CLK edge | 4 ns | the whole circuit gave 4.05 ns at slow_cold in regulation with the extracted comparator and the routed controller (commit cfbbbbc) |
| whole-circuit run time | 26.1 to 45.4 minutes a run on one core with the machine full (commit cfbbbbc) | 15 minutes (plan 5) | see Run cost of the routed controller |
| run time of `.ci/run` | 83 minutes on 8 cores (commit cfbbbbc) | 30 minutes, and at most 90 | about 540 core-minutes of whole-circuit runs; see Run cost of the routed controller |
| whole-circuit runs at fast_cold | every extracted run ran through with gmin=1e-12 (commit cfbbbbc), but the active run on the schematic stopped at 3.81 us | run through | a Newton failure whose place moves with any change; see Controller flops in the whole circuit |
| standby settling at fast_hot | 7.7 mV of drift across the standby window on the schematic, 5.5 mV extracted (commit cfbbbbc), whose 1 us means rose from 2.9988 to 3.0029 V | 6 mV | the standby mean still climbs at 125 C; not traced yet |
