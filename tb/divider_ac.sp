divider ratio against its dc ratio from 1 Hz to 40 MHz, loaded by the comparator's inputs
.include build/netlist/comparator.spice
.include build/netlist/divider.spice

.param vdd=1.2

vdd vdd 0 {vdd}

* output at 3.0 V carrying the ac stimulus, 1 kOhm into the 100 pF rail capacitor
vsource source 0 dc 3.0 ac 1
xrsource source vout 0 rppd w=2u l=7.445u m=1 b=0
xcload vout 0 cap_cmim w=258u l=258u m=1

* reference, 0.6 V through 10 kOhm
vreference refsource 0 0.6
xrreference refsource vref 0 rppd w=1u l=38.42u m=1 b=0

* strobe held low through 500 Ohm. the comparator then sits in reset, the state it spends
* most of each period in, so its input capacitance on TAP and VREF is that of the reset state.
vstrobe strobe 0 0
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0

xdivider vout tap vref 0 divider
xdut vdd 0 ckp tap vref below above held comparator

* kit cell inputs as loads
xloadbelow belowload below vdd 0 sg13g2_inv_1
xloadabove aboveload above vdd 0 sg13g2_inv_1
xloadheld heldload held vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vout tap

op
let dcratio = v(tap)/v(vout)
set dcratio = "$&dcratio"

ac dec 100 1 40meg
if length(frequency) < 700
  echo "error: the ac sweep stopped early"
  quit 1
end

* error of the ratio's magnitude against the dc ratio, in percent
let ratio = v(tap)/v(vout)
let error = 100*(mag(ratio)/$dcratio - 1)
let size = abs(error)
let worst = vecmax(size)
let hit = size ge worst
let worstfreq = vecmax(hit*real(frequency))
let lowest = vecmin(error)
let highest = vecmax(error)
let phase = abs(180/pi*cph(ratio))
let phase_deg = vecmax(phase)

let ratio_error_pct = worst
let ratio_error_khz = worstfreq/1e3
echo "dc_ratio = $dcratio"
echo "ratio_low_pct = $&lowest"
echo "ratio_high_pct = $&highest"
echo "ratio_phase_deg = $&phase_deg"
echo "ratio_error_khz = $&ratio_error_khz"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
