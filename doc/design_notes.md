# Design notes

Each entry records a design failure or an open question met while building tollgatepump, with its cause and the fix that was taken.

## Isolated p-well extraction

The pump's input NMOS sit in an isolated p-well (an nBuLay tub) whose body is the stage input, so the plan depends on Magic extracting that p-well as a net of its own. A throwaway layout (an sg13_hv_nmos of 2/0.6 um on a p-well inside dnwell, with an n-well ring, a p-tap in the tub and a p-tap outside) was extracted with `signoff extract` on a scratch configuration. The transistor's body came out on the tub's own net (BODY), separate from the substrate tap (SUB) and the ring (NRING). The tub junctions came out only as wiring capacitances (BODY to NRING 0.30 fF, NRING to SUB 0.53 fF), with no diode, so the isolbox and the substrate PNP under each PMOS drain are not in an extracted netlist and must be added by the SPICE level around the drawn array. The fallback of the plan (PMOS input switches) was not needed. The layout was not kept.

## Stage count and switch width

The specification's efficiency equation was evaluated by `tclsh scripts/eta.tcl tt 25 1.2`, which fits the on-resistance at a gate drive of 0.93 VDD and the switched gate and drain capacitance of sg13_hv switches, with four units a stage at 40 MHz, 100 uA and 3.0 V. Three stages give 50.3% with a 10 um NMOS and a 24 um PMOS, against 68.5% for two stages and 39.7% for four. Two stages leave only 0.24 V of headroom at 1.08 V for every loss and the ripple, and four lower the ideal efficiency from 62.5% to 50%, so the pump has three stages. The 5 um NMOS would gain 2.6 points but doubles the on-resistance, and at slow_cold (Ron times W of 14.3 kOhm um for the NMOS and 43.6 kOhm um for the PMOS) the transfer would no longer finish inside the 12.5 ns half period. The switches are therefore 10 um (NMOS, 0.6 um long) and 24 um (PMOS, 0.5 um long). The equation runs every edge at 40 MHz, so it is a lower bound on the efficiency in regulation, where edges are skipped.

## Operating point of the pump

The boosted gates and the cross-coupled restore pairs have no DC path while the switches are off, so ngspice's operating point failed in gmin and source stepping. Every simulation now carries `rshunt=1e12`, a 1 TOhm shunt on each node that draws 3 pA at 3 V, which is far below any junction leakage that the figures care about. The whole-circuit decks and the switches bench also start from rest with the supply ramped and `uic`, so that the latches settle while EN is low.

## Simulator tolerances

With `reltol=1e-3` or `5e-4` the whole-circuit runs stopped at random points with "timestep too small", most often in the ring-to-substrate diode of a stage-2 tub (a kit diode with a series resistance and no capacitance of its own) and sometimes at the first node of the netlist, which is where ngspice reports a solution that has gone to NaN. A 30-sample comparator run lost 2 samples the same way. `reltol=1e-4` carried the whole macro through its first microsecond but doubles the run time. The options now are `method=gear reltol=5e-4 vntol=1e-5 abstol=1e-11 gmin=1e-11 rshunt=1e12`. The absolute tolerances of 10 uV and 10 pA and the junction shunt of 10 pS (30 pA at 3 V on each junction) are far below the millivolts and microamps that the figures resolve, and the failing comparator sample passed with them, within 0.2 mV of its result at `reltol=1e-4`.

## Forward-biased tub at start-up

The first whole-circuit runs stopped with "timestep too small" on a flying node of stage 1, 30 to 135 ns after the supply or EN rose. The tub's n-ring was tied to the stage output, which starts below the stage input, so each tub junction was forward-biased until its stage had pumped. The kit's isolbox is fitted for reverse bias only, and the run went through once the isolbox instances were removed. The ring and nBuLay of each tub are now tied to the tub's own p-well at the stage input, so the junction is never forward-biased and the isolbox keeps only its ring-to-substrate diode, which is reverse-biased at all times. With KLU the same circuit still stops in that diode, so the runs use ngspice's default solver.

## Time step of the whole-circuit runs

A 400 ns run of the whole macro took 5 minutes. ngspice limits its largest step to the print step of `tran` when that is the smaller, and a print step of 50 ps gave about 520 points in every clock period even with EN low. The decks now give a print step of 1 ns, which lets the step follow the edges, and about 255 points remain in each pumping period.

## Clock driver edge to plate

The first cut took 4.61 ns from a CLK edge to the plate at slow_cold, against the 4 ns budget, because segment B waited for segment A's core through an inverter and the plate drivers were slow. Segment B's cores now take PHASE directly through a NAND of the latched SEGB and EN, the plate drivers are 1.5 times larger and the phase flip-flop is sg13g2_dfrbp_2. The block bench gives 4.10 ns at slow_cold with the comparator's 2 ns counted from the CLK edge, so the budget is still missed by 0.1 ns and stays open.

## Strobe width

The strobe was 2.16 ns at typical with its delay chain at 1.1 um. The chain is now 1.2 um, which gives 2.48 ns at typical and 2.74 ns at slow_cold.

## Netlist of the clock driver

xschem breaks a long `.subckt` line of its top cell into a commented continuation, so the clock driver lost its last four ports once the Makefile restored the `.subckt` line. The Makefile restores the continuation too.

## Comparator hysteresis and kickback

The NAND latch that gives HELD was first driven straight from the StrongARM's internal nodes. Its input capacitance depends on its state, which gave about 2.3 mV of hysteresis, so the latch is now fed behind the output inverters. The kickback was first read against the inputs at t = 0, while TAP takes about 2.9 us to settle to its periodic level, which read 2.7 mV. Each input is now taken about its own mean over the strobe period.

## Runt pulses from the comparator

Within about 1 mV of the trip point the losing StrongARM node dips to 0.53 to 0.6 V before the latch resolves, and the output inverters, whose threshold sat above mid-rail, passed runt pulses of 0.2 to 0.6 V on BELOW or ABOVE. A runt into the PHASE flip-flop's clock can toggle it or leave it metastable. The output inverters now have a 2 um pull-up and a weak 0.3/0.5 um pull-down, which puts their threshold near 0.3 V, so only the node that the latch pulls to ground switches an output. The comparator bench at typical gives 0.10 mV of offset without mismatch, 0.36 ns of decision time and 0.40 mV of kickback after the change (`signoff sim signoff/tollgatepump.toml comparator --corner typical --samples 0`).

## Switches bench sampling

The switches bench was first driven from pulse sources through rsil resistors, which stand in for the clock driver, and gave 289 mV of margin at slow_cold. Once the real clock driver drove the pump, the margin read 7 mV, because every switch was sampled 50 ps before its phase fell, while the complement that drives a PMOS boost capacitor leaves its rail about 0.1 ns before the phase does, and segment B's phase rings through 95% of VDD just after it rises. Each switch is now sampled 50 ps before its own drive (PH1, PH2, PH1N or PH2N of its segment) is 15% of VDD off the rail, and the run starts from rest so that no initial condition on a stage node disagrees with the supply.

## Divider length

The rhigh symbol's resistance formula is about 9.5% low against the kit's model, so the unit length (36.44 um in ten legs for 1.200 MOhm) was set from simulation.

## Open items

These misses stand after the first whole-circuit run on the schematic. The figures come from the `signoff run` of `.ci/run` on the committed sources, except where a command is named.

| Item | Figure | Budget | Cause or state |
|---|---|---|---|
| comparator offset sigma, 30 samples at typical | 3.46 mV | 3 mV in all (specification 5 mV, stretch 3 mV) | the latch NMOS refers to the input with a gain of 0.27 and give about 2.4 mV; 4/0.5 um latch NMOS gave about 1.1 mV but, with the first output stage, runt pulses and a trip point moved by 1.2 mV, so they were not kept |
| charge returned through the output PMOS channels | 2.3 to 2.8% in the active range | 2% | not yet traced to an edge; the active deck prints it at every corner |
| substrate PNP collector charge | 1.9 to 3.3% in the active range, up to 4.4% in standby | 2% | the plan adds n-well and tub selectors past 2%, not built yet |
| driver outputs beyond their rails | up to 149 mV at slow_cold | within VDD | coupling from the flying and boost capacitors into the plate and phase lines |
| divider ratio in mid band | 0.1909 near 316 kHz | 0.2 | rhigh body capacitance of the upper units (the divider's own AC deck, not kept) |
| output still settling in the active window | VOUT overshoots to 3.14 V at 1 us and still falls about 25 mV/us through the 2.25 to 3.25 us window at typical | a settled final mean | the mid-band divider error decays over microseconds; start-up is measured against the window's mean, so the true start-up to the final value is longer than the 0.65 to 1.15 us printed, and the window or the divider compensation needs to change |
| charge of one active pulse at fast_hot | 5.81 pC | 5.7 pC | the pump loses about 2% to parasitics, not the 3% the plan assumed |
| clock driver edge to plate at slow_cold, block bench | 4.10 ns with the comparator's 2 ns counted from the CLK edge | 4 ns | the whole circuit gives 2.97 ns at slow_cold in regulation |
| run time of `.ci/run` | 48 minutes on 8 cores | 30 minutes | each whole-circuit run takes 15 to 25 minutes at the tolerances above |
