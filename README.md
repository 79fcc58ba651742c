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

RESULTS_TABLE

Only `signoff` gives the sign-off verdict, and only SIGNOFF PASS is signed off. Until the core is drawn every figure comes from the schematic, and the configuration ends SIGNOFF OPEN with the items of `signoff/pending` open.

## Use

On a fresh machine with the tools below, from the project's root:

```
make sim RANGE=act CORNER=tt TEMP=25
make test
```

The first runs the whole macro in ngspice in the active range at the typical corner and prints the output mean, ripple, start-up time and supply current. The second runs the unit tests of the measurement code and then `signoff run` on every configuration in `signoff/`.

| Target | Action |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/netlist/` |
| `make sim RANGE=act\|stby CORNER=tt\|ss\|ff TEMP=<C> [VDD=<V>]` | runs the whole macro outside sign-off and prints vout_v, ripple_mv, startup_us and the supply current |
| `make unit` | runs the Tcl unit tests of the measurement code |
| `make test` | `make unit`, then `signoff run` on each configuration |
| `make mc`, `make layout`, `make pex`, `make model`, `make datasheet` | not built yet; each says so and exits non-zero |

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

The project needs `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI models), xschem, Magic, GNU make and Tcl 8.6 with tcltest. `.ci/run` installs the tools that are missing from the machine's packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pump_unit, clock_driver, comparator, divider, discharge |
| `spice/` | the SPICE levels above them: pump, ctrl (kit standard cells), tollgatepump |
| `tb/` | ngspice benches |
| `scripts/` | Tcl: measurement code, the `make sim` runner, the efficiency fit |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
