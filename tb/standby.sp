tollgatepump standby range, 4 MHz, 100 pF and 2 uA from enable, then range, clock and load to active at one edge

.param vdd=1.2
.param t_enable=250n
.param t_switch=14u
.param t_stop=14.5u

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
* 4 MHz for 56 periods, whose last falling edge is at t_switch, then 40 MHz; the sources add in series
vclock_slow clock_slow 0 pulse(0 {vdd} 125n 0.5n 0.5n 124.5n 250n 56)
vclock_fast clock_source clock_slow pulse(0 {vdd} {t_switch+12.5n} 0.5n 0.5n 12n 25n)
rclock clock_source clk 200
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 0 {t_switch} 0 {t_switch+1n} {vdd})
rrange range_source range 1k
vreference reference_source 0 0.6
rreference reference_source vref 10k

* load: 100 pF of mim and a sink that steps from 2 to 100 uA at the same edge
xcload vout 0 cap_cmim w=258.2u l=258.2u
vsense vout load 0
vload_level level 0 pwl(0 2u {t_switch} 2u {t_switch+1n} 100u)
bload load 0 i=v(level)*(1-exp(-max(v(load),0)/0.05))

.include tb/probes.inc
.save v(xdut.segb)

.control
tran 1n 14.5u 0 1n uic
let idd = -i(vdd)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(vout) idd iout v(vdd) v(en) v(ready) v(xdut.segb)

* stress figures over the standby window
let window_from = 10u
let window_to = 14u
.include tb/stress.inc
.endc

.end
