tollgatepump active range, 40 MHz, 100 pF and 100 uA, enable, regulation, disable to a discharged output and restart

.param vdd=1.2
.param period=25n
.param iload=100u
.param t_enable=100n
.param t_disable=2.5u
.param t_restart=2.85u
.param t_stop=3.05u
.param idrain=2m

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
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd} {t_disable} {vdd} {t_disable+1n} 0 {t_restart} 0 {t_restart+1n} {vdd})
renable enable_source en 1k
vrange range_source 0 {vdd}
rrange range_source range 1k
vreference reference_source 0 0.6
rreference reference_source vref 10k

* load: 100 pF of mim and a sink that stops at 0 V
* while EN is low the sink rises to 2 mA, so that VOUT and the stage-3 input are discharged below
* 0.7 V within 0.35 us; the discharge NMOS and 100 uA alone would take about 2.5 us
xcload vout 0 cap_cmim w=258.2u l=258.2u
vsense vout load 0
vload_level level 0 pwl(0 {iload} {t_disable} {iload} {t_disable+1n} {idrain} {t_restart} {idrain} {t_restart+1n} {iload})
bload load 0 i=v(level)*(1-exp(-max(v(load),0)/0.05))

.include tb/probes.inc

.control
tran 1n 3.05u 0 1n uic
let half = vecmax(v(vdd))/2
let idd = -i(vdd)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata active.dat v(vout) idd iout v(vdd) v(en) v(ready)

* the restart must start from a discharged output
meas tran restart_vout_v find v(vout) at=2.85u
meas tran restart_stage_in_v find v(xdut.xpump.n2) at=2.85u
if restart_vout_v >= 0.7
  echo "error: VOUT is still above 0.7 V when EN rises again"
  quit 1
end

* stress figures over the regulation window
let window_from = 1.75u
let window_to = 2.5u
.include tb/stress.inc

* open-loop capacity at 3.0 V, extrapolated from the start-up slope at 2.4 and 2.85 V
let ipump = i(vsense) + @c.xcload.c1[i]
meas tran t_low when v(vout)=2.4 rise=1
meas tran t_high when v(vout)=2.85 rise=1
let from_low = t_low - 50n
let to_low = t_low + 50n
let from_high = t_high - 50n
let to_high = t_high + 50n
meas tran i_low avg ipump from=$&from_low to=$&to_low
meas tran i_high avg ipump from=$&from_high to=$&to_high
let capacity_ua = 1e6*(i_high + (i_high - i_low)*(3.0 - 2.85)/(2.85 - 2.4))
print capacity_ua

* dead time and edge to plate in regulation
meas tran t_plate when v(xdut.pla_sega)=$&half cross=1 td=1.75u
meas tran t_phase_fall when v(xdut.ph1_sega)=$&half fall=1 td=1.75u
meas tran t_phase_rise when v(xdut.ph2_sega)=$&half rise=1 td=$&t_phase_fall
let dead_time_ns = 1e9*(t_phase_rise - t_phase_fall)
let edge = floor((t_plate - 12.75n)/12.5n)*12.5n + 12.75n
let edge_to_plate_ns = 1e9*(t_plate - edge)
print dead_time_ns edge_to_plate_ns
.endc

.end
