# Design notes

Each entry records a design failure or an open question met while building tollgatepump, with its cause and the fix that was taken.

## Isolated p-well extraction

The pump's input NMOS sit in an isolated p-well (an nBuLay tub) whose body is the stage input, so the plan depends on Magic extracting that p-well as a net of its own. A throwaway layout (an sg13_hv_nmos of 2/0.6 um on a p-well inside dnwell, with an n-well ring, a p-tap in the tub and a p-tap outside) was extracted with `signoff extract` on a scratch configuration. The transistor's body came out on the tub's own net (BODY), separate from the substrate tap (SUB) and the ring (NRING). The tub junctions came out only as wiring capacitances (BODY to NRING 0.30 fF, NRING to SUB 0.53 fF), with no diode, so the isolbox and the substrate PNP under each PMOS drain are not in an extracted netlist and must be added by the SPICE level around the drawn array. The fallback of the plan (PMOS input switches) was not needed. The layout was not kept.
