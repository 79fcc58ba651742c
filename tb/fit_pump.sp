pump array and clock driver, every edge pumping with the output held at three levels
.param vdd=1.2
.param period=25n segb=1
.param first=303n fast=25n slow=125n
.param level1=1.5 level2=2.4 level3=3.3

* each level starts at 40 MHz with both segments for the fast time (the first level from rest for
* the first time), and then runs the range's own clock and segments for the slow time; the phase
* stops toggling at the idle time. Every switch falls where both clocks and phases are low.
.param step2={first+slow}
.param step3={step2+fast+slow}
.param idle={step3+fast+slow}

.include build/netlist/pump_unit.spice
.include spice/pump.spice
.include spice/pump_array.spice
.include build/netlist/clock_driver.spice

vsupply vdd 0 pwl(0 0 20n {vdd})

* held output through a small kit resistor; 100 mV more two periods after the idle time, whose
* charge gives the capacitance that VOUT sees between taken edges
vhold hold 0 pwl(0 {level1} {step2} {level1} {step2+5n} {level2} {step3} {level2} {step3+5n} {level3}
+ {idle+2*period} {level3} {idle+2*period+5n} {level3+0.1})
xrhold hold vout 0 rsil w=10u l=2u

* clocks, and PHASE toggling 2 ns after every clock edge so that every edge pumps
vmode mode 0 pwl(0 1 {first} 1 {first+1p} 0 {step2} 0 {step2+1p} 1 {step2+fast} 1 {step2+fast+1p} 0
+ {step3} 0 {step3+1p} 1 {step3+fast} 1 {step3+fast+1p} 0)
vfast fast 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n)
vslow slow 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
vfastphase fast_phase 0 pulse(0 {vdd} 14.5n 0.3n 0.3n 12.2n 25n)
vslowphase slow_phase 0 pulse(0 {vdd} {period/2+2n} 0.3n 0.3n {period/2-0.3n} {period})
bclock clock_source 0 v = v(mode) > 0.5 ? v(fast) : v(slow)
bphase phase_source 0 v = time < {idle} ? (v(mode) > 0.5 ? v(fast_phase) : v(slow_phase)) : 0
bsegment segment_source 0 v = v(mode) > 0.5 ? {vdd} : {vdd*segb}
rclock clock_source clk 200
rphase phase_source phase 1k
rsegment segment_source segb 1k
venable enable_source 0 pwl(0 0 30n 0 31n {vdd})
renable enable_source en 1k
xclock vdd 0 clk en phase segb ckp ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb clamp clock_driver

xpump vdd vout 0 ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb clamp pump

.control
set num_threads=1
save i(vhold) i(vsupply) v(clk) v(phase) v(ckp) v(plaa)
tran 1n 819n 0 1n uic
rusage traniter tranpoints trantime
let iout = i(vhold)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata fit_pump.dat iout idd

* strobe after a clock edge, and plate after a phase edge, at the first level
let half = vecmax(v(clk))/2
meas tran clock_at when v(clk)=$&half rise=1 td=100n
meas tran strobe_at when v(ckp)=$&half rise=1 td=$&clock_at
meas tran strobe_end when v(ckp)=$&half fall=1 td=$&strobe_at
meas tran phase_at when v(phase)=$&half rise=1 td=100n
meas tran plate_at when v(plaa)=$&half cross=1 td=$&phase_at
let strobe_delay_ns = 1e9*(strobe_at - clock_at)
let strobe_width_ns = 1e9*(strobe_end - strobe_at)
let plate_delay_ns = 1e9*(plate_at - phase_at)
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "plate_delay_ns = $&plate_delay_ns"
.endc
.end
