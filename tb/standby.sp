tollgatepump standby range, 4 MHz, 100 pF and 2 uA, entered from the active range after start-up

.param vdd=1.2
.param period=250n
.param iload=2u
.param t_enable=100n
.param t_sleep=1.5u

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
* 40 MHz for 60 periods, whose last falling edge is at t_sleep, then 4 MHz; the sources add in series
vclock_fast clock_fast 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n 60)
vclock_slow clock_source clock_fast pulse(0 {vdd} {t_sleep+125n} 0.5n 0.5n 124.5n {period})
rclock clock_source clk 200
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+1n} 0)
rrange range_source range 1k
vreference reference_source 0 0.6
rreference reference_source vref 10k

* load: 100 pF of mim and a sink that stops at 0 V
xcload vout 0 cap_cmim w=258.2u l=258.2u
vsense vout load 0
bload load 0 i={iload}*(1-exp(-max(v(load),0)/0.05))

.include tb/probes.inc

.control
tran 1n 13.1u 0 1n uic
let idd = -i(vdd)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(vout) idd iout v(vdd) v(en) v(ready)

* stress figures over the regulation window
let window_from = 5u
let window_to = 13u
.include tb/stress.inc
.endc

.end
