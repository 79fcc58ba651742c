divider ratio and delay, reference time constant, load capacitance and discharge resistance
.include build/netlist/divider.spice
.include build/netlist/comparator.spice
.include build/netlist/discharge.spice

.param vdd=1.2

vdd vdd 0 {vdd}

* output held at 3.0 V, then stepped by 100 mV at 100 ns, the divider loaded by the comparator in
* reset; 1 pC into TAP at 300 ns gives its capacitance
vout vout 0 pwl(0 3.0 100n 3.0 101n 3.1)
itap 0 tap pulse(0 1m 300n 0.1n 0.1n 0.9n 1)
vstrobe ckp 0 0
xdivider vout tap vref 0 divider
xcomparator vdd 0 ckp tap vref below above held comparator

* reference at 0.6 V through the bench's 10 kOhm, and a second divider whose reference rises at
* 10 ns, for the reference's time constant
vreference reference_source 0 0.6
rreference reference_source vref 10k
vrising rising_source 0 pwl(0 0 10n 0 10.1n 0.6)
rrising rising_source rising 10k
vsteady steady 0 3.0
xsecond steady second_tap rising 0 divider

* the 100 pF load capacitor, ramped by 3 V in 100 ns
vramp ramp 0 pwl(0 0 100n 0 200n 3.0)
xcload ramp 0 cap_cmim w=258.2u l=258.2u

* discharge NMOS with its gate at VDD and the output at 3 V
vheld held_output 0 3.0
xdischarge held_output vdd 0 discharge

.control
set num_threads=1
save v(vout) v(tap) v(rising) i(vout) i(vramp) i(vheld)
tran 50p 400n 0 0.5n

* ratio and current at 3.0 V from the operating point, and the ratio of a fast step
let ratio = v(tap)[0]/3.0
let divider_ua = -1e6*i(vout)[0]
meas tran tapstep find v(tap) at=110n
let fast_ratio = (tapstep - v(tap)[0])/0.1
echo "ratio = $&ratio"
echo "fast_ratio = $&fast_ratio"
echo "divider_ua = $&divider_ua"

* time constant of TAP, its Thevenin resistance times its capacitance
meas tran tapbefore find v(tap) at=299n
meas tran tapafter find v(tap) at=305n
let tap_pf = 1e12*1p/(tapafter - tapbefore)
let divider_us = 1e6*ratio*(1 - ratio)*3.0/(divider_ua*1e-6)*tap_pf*1e-12
echo "tap_pf = $&tap_pf"
echo "divider_us = $&divider_us"

* reference time constant
meas tran reference_at when v(rising)=0.37927 rise=1
let reference_ns = 1e9*(reference_at - 10.05n)
echo "reference_ns = $&reference_ns"

* load capacitance from the ramp current
meas tran ramp_current avg i(vramp) from=120n to=180n
let load_pf = -1e12*ramp_current*100n/3.0
echo "load_pf = $&load_pf"

* discharge at 3 V
meas tran discharge_current avg i(vheld) from=350n to=400n
let discharge_kohm = -3.0/discharge_current/1000
echo "discharge_kohm = $&discharge_kohm"
.endc
.end
