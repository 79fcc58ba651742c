# tollgatepump

tollgatepump is a regulated charge-pump hard macro for IHP SG13G2. It holds a 3.0 V gate rail for 3.3 V NMOS load switches from a 1.08 to 1.32 V supply. A three-stage cross-coupled pump with boosted switch gates is clocked by the chip clock, and a StrongARM comparator decides at every clock edge whether that edge pumps (pulse skipping). The active range delivers 100 uA at 40 MHz, and the standby range keeps the rail alive on microamps at 4 MHz with one of the pump's two segments.

```
            +--------------+  CKP   +------------+ BELOW  +------+
 CLK ------>| clock_driver |------->| comparator |------->| ctrl |
            |              |        +------------+ ABOVE  |      |<--- EN, RANGE
            |              |<------- PHASE, SEGB ---------|      |
            +--------------+          ^ TAP    ^ VREF     +------+
              | phases A  | phases B   |
              v           v            |
 VDD ---> pump: 3 stages x (1 + 3) pump_unit ---> VOUT ---> divider (VOUT/5)
                                                   +------> discharge (EN low)
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) in the `signoff run signoff/tollgatepump.toml` that `.ci/run` made on the committed sources, as written to `build/signoff/tollgatepump/spec/values.csv`. It ended SIGNOFF OPEN with 11 of 17 specification items met and the six model, logic and flow rows open. The output rows of the specification are to be met on the extracted layout, so each of them stays open in `signoff/pending` (`extracted_rows`) until the core is drawn. Rows with one figure are set at one corner by the specification.

| Row | Limit | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| vout_mean | 2.85 to 3.15 V | 3.077 V | 3.099 V | 3.071 V | 3.06 V |
| ripple | at most 100 mV | 60.45 mV | 53.12 mV | 69.89 mV | 67.26 mV |
| startup | at most 4 us | 0.825 us | 1.15 us | 0.65 us | 1.15 us |
| droop | at most 150 mV | 23.53 mV | 23.32 mV | 14.59 mV | 11.44 mV |
| supply_active | at most 1.0 mA | 0.5297 mA |  |  |  |
| supply_standby | at most 25 uA | 13.31 uA |  |  |  |
| comparator_offset | sigma at most 5 mV | 3.457 mV |  |  |  |
| regulation_typical | 2.85 to 3.15 V | 3.077 V |  |  |  |
| regulation_standby | 2.85 to 3.15 V | 3.014 V | 3.024 V | 3.015 V | 3.012 V |
| divider_current | at most 1.0 uA | 0.525 uA | 0.363 uA | 0.6041 uA | 0.8835 uA |
| switch_margin | at least 100 mV |  | 302.4 mV |  |  |
| efficiency | at least 40% (stretch) | 48.41 % |  |  |  |
| comparator_offset_stretch | sigma at most 3 mV (stretch) | 3.457 mV |  |  |  |

The whole-circuit decks also print the figures that the design review asks for. The table gives them as the active deck (`tb/active.sp`) printed them at each corner in the same run.

| Figure | Budget | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| open-loop capacity at 3.0 V, from the start-up slope (`capacity_ua`) | at least 165 uA at slow_cold | 278 uA | 189 uA | 384 uA | 384 uA |
| charge returned through the output PMOS channels (`returned_pct`) | at most 2% | 2.79% | 2.63% | 2.33% | 2.33% |
| substrate PNP collector charge over the charge delivered (`junction_pct`) | at most 2% | 2.35% | 3.25% | 1.94% | 2.51% |
| peak junction forward bias through start-up (`junction_forward_mv`) | | 1383 mV | 1218 mV | 1472 mV | 1484 mV |
| largest hv VGD and VDS (`hv_vgd_v`, `hv_vds_v`) | 3.3 V | 3.14 V | 3.15 V | 3.14 V | 3.14 V |
| largest hv VGS (`hv_vgs_v`) | 3.3 V | 1.48 V | 1.49 V | 1.65 V | 1.50 V |
| driver outputs beyond their rails (`lv_overshoot_mv`) | | 88 mV | 138 mV | 89 mV | 68 mV |
| dead time (`dead_time_ns`) | 0.15 to 1 ns | 0.33 ns | 0.52 ns | 0.22 ns | 0.24 ns |
| CLK edge to plate in regulation (`edge_to_plate_ns`) | at most 4 ns | 1.79 ns | 2.97 ns | 1.27 ns | 1.30 ns |

In the same run the switches bench gives 216 uA of capacity at 3.0 V and 40 MHz with VOUT held, and 4.96 uA in the standby range at 4 MHz, both at slow_cold. The returned charge and the junction charge exceed their 2% budgets and are open items of the design notes. In the active deck VOUT overshoots to about 3.14 V after start-up and still falls by about 25 mV/us through the measurement window at typical, because the divider's mid-band ratio lags its DC ratio, so the start-up times above are measured against a mean that has not settled yet (see the design notes).

Only `signoff` gives the sign-off verdict, and only SIGNOFF PASS is signed off.

## Use

On a fresh machine with the tools below, from the project's root:

```
make sim RANGE=act CORNER=ss TEMP=-40
make test
```

The first runs the whole macro on its schematic in ngspice in the active range at the slow corner and prints the output mean, ripple, start-up time and supply current, with a line a minute on how far the run has come. The second runs the unit tests of the measurement code, draws the core, and runs `signoff run` on every configuration in `signoff/`. Only `signoff` gives the sign-off verdict, and only SIGNOFF PASS is signed off.

| Target | Action |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/netlist/` |
| `make sim RANGE=act\|stby CORNER=tt\|ss\|ff TEMP=<C> [VDD=<V>]` | runs the whole macro on its schematic and prints vout_v, ripple_mv, startup_us and the supply current |
| `make pex RANGE=... CORNER=... TEMP=... [VDD=...]` | runs the same bench on the schematic and, beside it, with the extracted pump array and comparator, and prints each figure of both |
| `make layout` | draws the pump array and the comparator with Magic into `build/layout/` |
| `make mc [JOBS=<n>]` | runs the 30 fixed-seed mismatch samples of the comparator and the divider at typical and prints the offset sigma, the divider's sigma at VOUT and the regulated VOUT at 3 sigma |
| `make crossings [JOBS=<n>]` | runs each block's shortest bench at the crossings of the specification's ranges outside the sign-off corners |
| `make unit` | runs the Tcl unit tests of the measurement code |
| `make test` | `make unit`, `make layout`, then `signoff run` on each configuration |
| `make model`, `make datasheet` | not built yet; each says so and exits non-zero |

`tclsh scripts/eta.tcl [tt|ss|ff] [temp] [vdd]` fits the switch on-resistance and parasitic capacitance of sg13_hv switches and prints the efficiency equation of the specification for the stage and width candidates.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | every block |
| VSS | ground | 0 V | substrate and return |
| VOUT | output | 3.0 V | regulated gate rail; 100 pF and the load sit outside the macro |
| EN | input | VDD logic | high runs the pump, low parks it and discharges VOUT |
| RANGE | input | VDD logic | high selects the active range, low the standby range |
| CLK | input | VDD logic | 40 MHz in the active range, 4 MHz in standby |
| VREF | input | 0.6 V | reference |

READY is not built yet.

## Tools

The project needs `signoff`, the sign-off command that judges every row of the specification, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI models), xschem, Magic with the kit's technology files, GNU make and Tcl 8.6 with tcltest. `.ci/run` installs the tools that are missing from the machine's packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pump_unit, clock_driver, comparator, divider, discharge |
| `spice/` | the SPICE levels above them: pump_array (drawn), pump (the array with its tub and substrate junctions), ctrl (kit standard cells), tollgatepump |
| `layout/` | Magic Tcl scripts of the drawn cells, pump_unit, pump_array and comparator |
| `tb/` | ngspice benches |
| `scripts/` | Tcl: measurement code, the `make sim`, `make pex`, `make mc` and `make crossings` runners, the efficiency fit |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and each drawn cell of kind analog), the locked limits and the pending list |
| `doc/` | design notes, the design review table and pictures of the layouts |
