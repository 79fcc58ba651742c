# tollgatepump

tollgatepump is a regulated charge-pump hard macro for IHP SG13G2. It holds a 3.0 V gate rail for 3.3 V NMOS load switches from a 1.08 to 1.32 V supply. A three-stage cross-coupled pump with boosted switch gates is clocked by the chip clock, and a StrongARM comparator decides at every clock edge whether that edge pumps (pulse skipping). The comparator's decision is latched, and the controller samples it at the end of each strobe, so no decision is used as a clock. The active range delivers 100 uA at 40 MHz, and the standby range keeps the rail alive on microamps at 4 MHz with one of the pump's two segments.

```
            +--------------+  CKP   +------------+ BELOW  +------+
 CLK ------>| clock_driver |------->| comparator |------->| ctrl |---> READY
            |              |        +------------+ ABOVE  |      |<--- EN, RANGE
            |              |<------- PHASE, SEGB ---------|      |
            +--------------+          ^ TAP    ^ VREF     +------+
              | phases A  | phases B   |
              v           v            |
 VDD ---> pump: 3 stages x (1 + 3) pump_unit ---> VOUT ---> divider (VOUT/5)
                                                   +------> discharge (EN low)
```

## Results

The pump array and the comparator are the drawn core. Each has a configuration of its own (`signoff/pump_array.toml`, `signoff/comparator.toml`) that passes the kit's DRC, LVS against its schematic and extraction (capacitance only), with the array's area of 65,144 um2 (at most 70,000) and 213 uA of capacity at slow_cold, and the comparator's latched decision in 1.76 ns for 1 mV below (at most 2 ns, slow_cold). In the macro's configuration signoff simulates the extracted array and comparator, wrapped in the pump's SPICE level that adds the tub and substrate junctions Magic does not extract, and the schematics of the clock driver, controller, divider and discharge. signoff therefore labels each row "met on the schematic", since those blocks have no layout.

<!-- make datasheet: results begin -->
Every figure in this table comes from the sign-off run in `build/signoff/tollgatepump`, whose report.json is dated 2026-12-24 01:49 UTC with the verdict PASS, and whose inputs equal the files of commit 8a9a702. Rows with one figure are held at one corner by the specification. A cell reads no value where the run gave the row none, as when a run of that row stopped at some corner. A margin is the distance to the nearer limit, in the row's unit.

| Row | Limit | typical | slow_cold | fast_cold | fast_hot | Least margin |
|---|---|---|---|---|---|---|
| vout_mean | 2.85 to 3.15 V | 3.006 V | 3.003 V | 3.006 V | 3.009 V | 0.1415 V |
| ripple | at most 100 mV | 41.8 mV | 33.1 mV | 55.22 mV | 54.02 mV | 44.78 mV |
| startup | at most 4 us | 0.8 us | 1.125 us | 0.675 us | 0.7 us | 2.875 us |
| droop | at most 150 mV | 13.12 mV | 20.28 mV | 16.03 mV | 12.47 mV | 129.7 mV |
| supply_active | at most 1.0 mA | 0.6288 mA |  |  |  | 0.3712 mA |
| supply_standby | at most 25 uA | 22.34 uA |  |  |  | 2.665 uA |
| comparator_offset | sigma at most 5 mV | 2.078 mV |  |  |  | 2.922 mV |
| model_startup | at most 15 % | 0 % | 2.222 % | 3.704 % | 0 % | 11.3 % |
| regulation_typical | 2.85 to 3.15 V | 3.006 V |  |  |  | 0.1441 V |
| regulation_standby | 2.85 to 3.15 V | 3.001 V | 3.001 V | 3 V | 3.002 V | 0.1477 V |
| divider_current | at most 1.0 uA | 0.5279 uA | 0.3655 uA | 0.6072 uA | 0.8869 uA | 0.1131 uA |
| switch_margin | at least 100 mV |  | 302.0 mV |  |  | 202.0 mV |
| logic_bench | at most 0 | 0 |  |  |  | 0 |
| logic_reset | at most 0 | 0 |  |  |  | 0 |
| flow_setup_slack | at least 0 ns | 0.03412 ns |  |  |  | 0.03412 ns |
| flow_hold_slack | at least 0 ns | 0.1372 ns |  |  |  | 0.1372 ns |
| flow_violations | at most 0 | 0 |  |  |  | 0 |
| efficiency (stretch) | at least 40 % | 39.84 % (missed) |  |  |  | -0.161 % |
| comparator_offset_stretch (stretch) | sigma at most 3 mV | 2.078 mV |  |  |  | 0.9215 mV |
| divider_ratio_flat (project) | at most 0.25 % | 0.01434 % | 0.2065 % | 0.1863 % | 0.1967 % | 0.04347 % |
| hv_stress (project) | at most 3.2 V | 3.073 V | 3.122 V | 3.074 V | 3.034 V | 0.0783 V |
| hv_stress_switch (project) | at most 3.2 V | 3.03 V | 3.02 V | 3.041 V | 3.042 V | 0.158 V |
| lv_stress (project) | at most 1.5 V | 1.293 V | 1.212 V | 1.426 V | 1.401 V | 0.0735 V |
| divider_mismatch (project) | sigma at most 15 mV | 11.04 mV |  |  |  | 3.957 mV |
| fitted_capacity (project) | at least 165 uA |  | 197.2 uA |  |  | 32.23 uA |
<!-- make datasheet: results end -->

The table above is written by `make datasheet` from the last whole sign-off run, the `.ci/run` of commit 85fa595 on a clean clone, which ended SIGNOFF PASS after 65 minutes on 8 cores, and `doc/datasheet.md` gives every row with its curves, the model's accuracy and the open items. The standby supply, which the specification holds at typical only, was 22.3 uA at typical, 23.0 uA at slow_cold, 23.7 uA at fast_cold and 40.9 uA at fast_hot in the same run. The whole-circuit decks also print the figures that the design review asks for. The table below gives them as the active deck printed them at each corner in the `.ci/run` of commit cfbbbbc, before the latched decision and the gate clamps.

| Figure | Budget | typical | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| open-loop capacity at 3.0 V, from the start-up slope (`capacity_ua`) | at least 165 uA at slow_cold | 275 uA | 184 uA | 376 uA | 375 uA |
| charge returned through the array's output pin (`returned_pct`) | at most 2% | 5.73% | 6.93% | 4.60% | 4.67% |
| substrate PNP collector charge over the charge delivered (`junction_pct`) | at most 2% | 2.08% | 2.71% | 1.66% | 2.08% |
| largest hv VGS through start-up, disable and restart (`hv_vgs_v`) | 3.3 V | 2.20 V | 2.81 V | 2.53 V | 2.28 V |
| largest hv VGD (`hv_vgd_v`) | 3.3 V | 3.05 V | 3.15 V | 3.21 V | 3.24 V |
| VOUT and stage-3 input when EN rises again | below 0.7 V | 0.2 mV, 0.73 V | 0.1 mV, 0.82 V | 0.2 mV, 0.83 V | 0.6 mV, 0.57 V |
| driver outputs beyond their rails (`lv_overshoot_mv`) |  | 98 mV | 181 mV | 104 mV | 82 mV |
| dead time (`dead_time_ns`) | 0.15 to 1 ns | 0.36 ns | 0.57 ns | 0.24 ns | 0.27 ns |
| CLK edge to plate in regulation (`edge_to_plate_ns`) | at most 4 ns | 2.77 ns | 4.05 ns | 1.80 ns | 2.46 ns |
| READY from EN (`ready_us`), VOUT then within 2% of its mean (`ready_in_band`) |  | 0.85 us, yes | 1.16 us, yes | 0.69 us, yes | 0.70 us, yes |

The returned charge is now read through a 0 V source at the array's output pin, so it carries the output junctions' displacement charge as well; it and the junction charge exceed their 2% budgets and stay open in `signoff/pending` and the design notes. `make mc` gave 2.24 mV of comparator offset sigma and 11.0 mV of divider sigma at VOUT on the schematic, so the regulated VOUT lies within 2.952 to 3.047 V at 3 sigma. `make pex RANGE=act CORNER=tt TEMP=25` gave 3.007 and 3.008 V, 44.4 and 41.6 mV, 0.8 us in both and 0.550 and 0.590 mA on the schematic and the extraction.

## Use

On a fresh machine with the tools below, from the project's root:

```
make sim RANGE=act CORNER=ss TEMP=-40
make test
```

The first runs the whole macro on its schematic in ngspice in the active range at the slow corner and prints the output mean, ripple, start-up time and supply current, with a line a minute on how far the run has come. The second runs the unit tests of the measurement code, draws the core, and runs `signoff run` on every configuration in `signoff/`. Only `signoff` gives the sign-off verdict, and only SIGNOFF PASS is signed off.

| Target | Action |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/netlist/` and the routed controller into `build/netlist/ctrl.spice` |
| `make flow` | runs the controller through the OpenROAD flow into `build/flow/` and prints setup_slack_ns, hold_slack_ns and violations |
| `make logic` | runs the controller's self-checking benches under Verilator and its reset test under Icarus, and prints failures and unknown_outputs |
| `make sim RANGE=act\|stby CORNER=tt\|ss\|ff TEMP=<C> [VDD=<V>]` | runs the whole macro on its schematic and prints vout_v, ripple_mv, startup_us and the supply current; the standby deck starts from EN in the standby range, switches to the active range at 14 us and also prints droop_mv |
| `make pex RANGE=... CORNER=... TEMP=... [VDD=...]` | runs the same bench on the schematic and, beside it, with the extracted pump array and comparator, and prints each figure of both |
| `make layout` | draws the pump array and the comparator with Magic into `build/layout/` |
| `make mc [JOBS=<n>]` | runs the 30 fixed-seed mismatch samples of the comparator and the divider at typical and prints the offset sigma, the divider's sigma at VOUT and the regulated VOUT at 3 sigma |
| `make crossings [JOBS=<n>]` | runs each block's shortest bench at the crossings of the specification's ranges outside the sign-off corners |
| `make model [JOBS=<n>]` | fits the model at each corner from the extracted core into `model/fits/`, runs the model and the transistors through a start-up at each corner and prints the model's errors |
| `make decision` | runs the decision bench on the extracted comparator, its latch and the sampling flop at slow_cold and at the slow 125 C 1.08 V crossing and prints the resolution time constant, the latest plate edge and the mean time between late plate edges |
| `make records` | runs the model's long records (standby and wake at 125 C, sleep and wake, load steps) into `doc/records/` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off run and the records, and the results table of this file |
| `make unit` | runs the Tcl unit tests of the measurement and plotting code |
| `make test` | `make unit`, `make layout`, then `signoff run` on each configuration |

`tclsh scripts/eta.tcl [tt|ss|ff] [temp] [vdd]` fits the switch on-resistance and parasitic capacitance of sg13_hv switches and prints the efficiency equation of the specification for the stage and width candidates.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | every block |
| VSS | ground | 0 V | substrate and return |
| VOUT | output | 3.0 V | regulated gate rail; 100 pF and the load sit outside the macro |
| EN | input | VDD logic | high runs the pump, low parks it and discharges VOUT, and is held low until VDD is within its range |
| RANGE | input | VDD logic | high selects the active range, low the standby range |
| CLK | input | VDD logic | 40 MHz in the active range, 4 MHz in standby |
| VREF | input | 0.6 V | reference |
| READY | output | VDD logic | high once the loop has regulated after EN rose, low with EN and after eight decisions below in a row; valid while VREF is settled and CLK runs |

## Tools

The project needs `signoff`, the sign-off command that judges every row of the specification, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (OSDI models), xschem, Magic with the kit's technology files, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Yosys, KLayout, Verilator 5, Icarus Verilog, GNU make and Tcl 8.6 with tcltest. `.ci/run` installs the tools that are missing from the machine's packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pump_unit, clock_driver, comparator, divider, discharge |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | the controller's OpenROAD flow configuration and constraints |
| `spice/` | the SPICE levels above them: pump_array (drawn), pump (the array with its tub and substrate junctions), tollgatepump |
| `model/` | the real-number model, one module a block, its benches and its fitted parameters at each corner (`model/fits/`, generated by `scripts/model.tcl`) |
| `layout/` | Magic Tcl scripts of the drawn cells, pump_unit, pump_array and comparator |
| `tb/` | ngspice benches, and the controller's logic benches in `tb/logic/` |
| `scripts/` | Tcl: measurement code, the runners of the make targets, the flow and its netlist, the model's fits, the records and the datasheet |
| `tests/` | unit tests of the measurement and plotting code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and each drawn cell of kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table, pictures of the layouts, and the records in `doc/records/` |
