divider current and ratio from a 3.15 V output, loaded by the strobing comparator
.include build/netlist/comparator.spice
.include build/netlist/divider.spice

.param vdd=1.2
.param period=12.5n
.param first=5n

vdd vdd 0 {vdd}

* output held at 3.15 V through 1 kOhm into the 100 pF rail capacitor
vsource source 0 3.15
xrsource source vout 0 rppd w=2u l=7.445u m=1 b=0
xcload vout 0 cap_cmim w=258u l=258u m=1

* reference, 0.6 V through 10 kOhm
vreference refsource 0 0.6
xrreference refsource vref 0 rppd w=1u l=38.42u m=1 b=0

* strobe, 2.5 ns wide at half swing, through 500 Ohm
vstrobe strobe 0 pulse(0 {vdd} {first} 100p 100p 2.4n {period})
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0

xdivider vout tap vref 0 divider
xdut vdd 0 ckp tap vref below above held comparator

* kit cell inputs as loads
xloadbelow belowload below vdd 0 sg13g2_inv_1
xloadabove aboveload above vdd 0 sg13g2_inv_1
xloadheld heldload held vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vsource#branch vout tap

* regulation point that the dc ratio gives with VREF at 0.6 V, against the nominal 3.0 V.
* it is read at the operating point, because the kickback moves the mean of TAP in the transient.
op
let ratio_mv = 1000*(0.6*v(vout)/v(tap) - 3.0)
set ratio_mv = "$&ratio_mv"

* 20 strobe periods, mean over the last 10 whole periods
tran 100p 255n
meas tran drawn avg vsource#branch from=130n to=255n
meas tran level avg v(vout) from=130n to=255n
let current_ua = -drawn*1e6
echo "current_ua = $&current_ua"
echo "ratio_mv = $ratio_mv"
.endc
.end
