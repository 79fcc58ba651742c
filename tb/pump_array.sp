pump array capacity at 3.0 V with every edge pumping and the output held
.param vdd=1.2
.param per=25n vhold=3.0
.param start=20n

.include spice/pump_array.spice
.include spice/pump.spice
.include build/netlist/pump_unit.spice

vsupply vdd 0 pwl(0 0 {start} {vdd})

* held output through a small kit resistor
vhold hold 0 {vhold}
xrhold hold vout 0 rsil w=10u l=2u

* drives of each segment in place of the clock driver, 0.3 ns edges, 0.7 ns of dead time
* between the phases, each plate moving as a phase rises; the plates through 4 um and the
* phases through 1 um of rsil
vph1 ph1_source 0 pulse(0 {vdd} {start+0.5n} 0.3n 0.3n 11.2n {per})
vph2 ph2_source 0 pulse(0 {vdd} {start+13n} 0.3n 0.3n 11.2n {per})
vph1n ph1n_source 0 pulse({vdd} 0 {start+0.5n} 0.3n 0.3n 11.2n {per})
vph2n ph2n_source 0 pulse({vdd} 0 {start+13n} 0.3n 0.3n 11.2n {per})
vpla pla_source 0 pulse({vdd} 0 {start+0.5n} 0.3n 0.3n 12.2n {per})
vplb plb_source 0 pulse(0 {vdd} {start+0.5n} 0.3n 0.3n 12.2n {per})
xrph1a ph1_source ph1a 0 rsil w=1u l=2u
xrph2a ph2_source ph2a 0 rsil w=1u l=2u
xrph1na ph1n_source ph1na 0 rsil w=1u l=2u
xrph2na ph2n_source ph2na 0 rsil w=1u l=2u
xrplaa pla_source plaa 0 rsil w=4u l=2u
xrplba plb_source plba 0 rsil w=4u l=2u
xrph1b ph1_source ph1b 0 rsil w=1u l=2u
xrph2b ph2_source ph2b 0 rsil w=1u l=2u
xrph1nb ph1n_source ph1nb 0 rsil w=1u l=2u
xrph2nb ph2n_source ph2nb 0 rsil w=1u l=2u
xrplab pla_source plab 0 rsil w=4u l=2u
xrplbb plb_source plbb 0 rsil w=4u l=2u

xpump vdd vout 0 ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb 0 pump

.control
set num_threads=1
save i(vhold)
tran 1n 500n 0 0.25n uic
let capacity = -1
meas tran capacity avg i(vhold) from=400n to=500n
let capacity_ua = capacity*1e6
echo "capacity_ua = $&capacity_ua"
.endc
.end
