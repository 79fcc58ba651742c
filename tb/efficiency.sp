tollgatepump efficiency and supply by block, active range, 40 MHz, 100 pF and a set load, enable and regulation

.param vdd=1.2
.param period=25n
.param iload=100u
.param t_enable=100n

* the macro with a 0 V source on each block's supply and on each plate and phase line into the pump
.include tb/tollgatepump_sensed.spice
.include spice/pump_array.spice
.include build/netlist/pump_unit.spice
.include build/netlist/clock_driver.spice
.include build/netlist/comparator.spice
.include build/netlist/divider.spice
.include build/netlist/discharge.spice

xdut vdd 0 vout en range clk vref ready tollgatepump_sensed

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

.include tb/probes.inc
.save i(v.xdut.vsense_xctrl_vdd) i(v.xdut.vsense_xclock_vdd) i(v.xdut.vsense_xpump_vdd) i(v.xdut.vsense_xcomparator_vdd)
.save i(v.xdut.vsense_xdivider_vout) i(v.xdut.vsense_xdischarge_vout)
.save i(v.xdut.vsense_xpump_ph1_sega) i(v.xdut.vsense_xpump_ph2_sega) i(v.xdut.vsense_xpump_ph1n_sega) i(v.xdut.vsense_xpump_ph2n_sega)
.save i(v.xdut.vsense_xpump_pla_sega) i(v.xdut.vsense_xpump_plb_sega)
.save i(v.xdut.vsense_xpump_ph1_segb) i(v.xdut.vsense_xpump_ph2_segb) i(v.xdut.vsense_xpump_ph1n_segb) i(v.xdut.vsense_xpump_ph2n_segb)
.save i(v.xdut.vsense_xpump_pla_segb) i(v.xdut.vsense_xpump_plb_segb)

.control
tran 1n 3.3u 0 1n uic
rusage traniter tranpoints trantime
let idd = -i(vdd)
let iout = i(vsense)
let ctrl = i(v.xdut.vsense_xctrl_vdd)
let clock = i(v.xdut.vsense_xclock_vdd)
let pump = i(v.xdut.vsense_xpump_vdd)
let comparator = i(v.xdut.vsense_xcomparator_vdd)
let divider = i(v.xdut.vsense_xdivider_vout)
let discharge = i(v.xdut.vsense_xdischarge_vout)
let phase = (i(v.xdut.vsense_xpump_ph1_sega) gt 0)*i(v.xdut.vsense_xpump_ph1_sega)
foreach line ph2_sega ph1n_sega ph2n_sega ph1_segb ph2_segb ph1n_segb ph2n_segb
  let current = i(v.xdut.vsense_xpump_{$line})
  let phase = phase + (current gt 0)*current
end
let plate = (i(v.xdut.vsense_xpump_pla_sega) gt 0)*i(v.xdut.vsense_xpump_pla_sega)
foreach line plb_sega pla_segb plb_segb
  let current = i(v.xdut.vsense_xpump_{$line})
  let plate = plate + (current gt 0)*current
end
set wr_singlescale
set wr_vecnames
wrdata efficiency.dat v(vout) idd iout v(vdd) v(en) ctrl clock pump comparator divider discharge phase plate

* junction and returned charge over the regulation window
let window_from = 2.25u
let window_to = 3.25u
.include tb/stress.inc
.endc

.end
