tollgatepump start-up, active range, 40 MHz, 100 pF and 100 uA, enable with the output discharged

.param vdd=1.2
.param period=25n
.param iload=100u
.param t_enable=100n

.include spice/tollgatepump.spice
.include spice/pump_array.spice
.include build/netlist/pump_unit.spice
.include build/netlist/clock_driver.spice
.include build/netlist/comparator.spice
.include build/netlist/divider.spice
.include build/netlist/discharge.spice

xdut vdd 0 vout en range clk vref ready tollgatepump

* ready drives one gate of the chip
xready_load ready_b ready vdd 0 sg13g2_inv_1

* supply and inputs through source impedances
vdd vdd 0 pwl(0 0 50n {vdd})
vclock clock_source 0 pulse(0 {vdd} 12.5n 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clk 200
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
renable enable_source en 1k
vrange range_source 0 {vdd}
rrange range_source range 1k
vreference reference_source 0 0.6
rreference reference_source vref 10k

* load: 100 pF of mim and a sink that stops at 0 V
xcload vout 0 cap_cmim w=258.2u l=258.2u
vsense vout load 0
bload load 0 i={iload}*(1-exp(-max(v(load),0)/0.05))

.save v(vdd) v(vout) v(en) i(vdd) i(vsense)

.control
tran 1n 2u 0 1n uic
rusage traniter tranpoints trantime
let idd = -i(vdd)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) idd iout v(vdd) v(en)
.endc

.end
