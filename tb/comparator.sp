comparator behind the divider, trip point, decision time and kickback
.include build/netlist/comparator.spice
.include build/netlist/divider.spice

.param vdd=1.2
.param period=12.5n
.param first=5n
.param vstart=2.95
.param vstop=3.05
.param thold=125n
.param tramp=2.5u

vdd vdd 0 {vdd}

* output source, 1 kOhm into the 100 pF rail capacitor
vsource source 0 pwl(0 {vstart} {thold} {vstart} {thold+tramp} {vstop})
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

* the controller's loads, as in tb/comparator_decision.sp: the D input of an sg13g2_dfrbp_1 and
* 20 fF of wire on each latched output, the flops clocked by CKP through two sg13g2_buf_2
xwirebelow below 0 cap_cmim w=3.65u l=3.65u m=1
xwireabove above 0 cap_cmim w=3.65u l=3.65u m=1
xclock0 clock0 ckp vdd 0 sg13g2_buf_2
xclock1 clock1 clock0 vdd 0 sg13g2_buf_2
xphase phase phase_n clock1 below vdd vdd 0 sg13g2_dfrbp_1
xabove above_seen above_seen_n clock1 above vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save vdd vout tap vref ckp below above held

* the divider's mismatch moves TAP by several millivolts, so the ramp is centred on VREF at TAP
op
let ratio = v(tap)/v(vout)
let low = (v(vref) - 10m)/ratio
let high = (v(vref) + 10m)/ratio
set low = "$&low"
set high = "$&high"
alterparam vstart=$low
alterparam vstop=$high
reset

* ramp: TAP from 10 mV below VREF to 10 mV above, 0.1 mV a strobe, 212 strobes
tran 100p 2.65u 0 1n
let half = v(vdd)[0]/2
let ratio = v(tap)[0]/v(vout)[0]

* the outputs are latched and cleared to above at each strobe's start, so the decision of a strobe
* is BELOW at the falling edge of CKP, where the controller samples it; the trip is at the first
* strobe read as above after one read as below
let strobes = 0
let seenbelow = 0
let k = 1
while k le 212 and strobes eq 0
  let sampleat = -1
  meas tran sampleat when v(ckp)=$&half fall=$&k
  if sampleat < 0
    echo "error: strobe $&k has no falling edge"
    quit 1
  end
  meas tran sampled find v(below) at=$&sampleat
  if sampled > half
    let seenbelow = 1
  else
    if seenbelow > 0
      let strobes = k
    end
  end
  let k = k + 1
end
if strobes eq 0
  echo "error: no decision above after a decision below on the ramp"
  quit 1
end

* trip point, TAP less VREF at the strobe edge of the first decision above
meas tran edge when v(ckp)=$&half rise=$&strobes
meas tran tripup find v(tap) at=$&edge
meas tran tripdown find v(vref) at=$&edge
let trip = tripup - tripdown
let offset_mv = trip*1000
echo "offset_mv = $&offset_mv"
set trip = "$&trip"
set ratio = "$&ratio"

* decision and kickback on the 8th strobe with TAP held 1 mV below, then above, the trip point.
* the held level is corrected once from the input seen at that strobe edge. The decision is the
* strobe edge to BELOW at half swing for the side below; an above decision leaves the outputs as
* the clear set them, so its kickback is read over the same time from the strobe edge.
* TAP settles over microseconds, so each input is taken about its own mean over the strobe period,
* which is its undisturbed level once the strobes have run long enough.
foreach side -1 1
  let target = $trip + $side*1m
  let level = (0.6 + target)/$ratio
  set target = "$&target"
  set level = "$&level"
  foreach pass 1 2
    alterparam vstart=$level
    alterparam vstop=$level
    reset
    tran 100p 120n 0 1n
    let half = v(vdd)[0]/2
    meas tran start when v(ckp)=$&half rise=8
    meas tran seentap find v(tap) at=$&start
    meas tran seenref find v(vref) at=$&start
    let level = $level + ($target - seentap + seenref)/$ratio
    set level = "$&level"
  end
  if $side < 0
    let decided = -1
    meas tran decided when v(below)=$&half rise=1 td=$&start
    if decided < 0
      echo "error: no decision below at the 8th strobe"
      quit 1
    end
    let decision = decided - start
  else
    let sampleat = -1
    meas tran sampleat when v(ckp)=$&half fall=8
    meas tran sampled find v(below) at=$&sampleat
    if sampleat < 0 or sampled > half
      echo "error: the 8th strobe 1 mV above the trip point read below"
      quit 1
    end
    let decision = $decision_below
    let decided = start + decision
  end
  let finish = start + 12.5n
  meas tran meantap avg v(tap) from=$&start to=$&finish
  meas tran meanref avg v(vref) from=$&start to=$&finish
  let disturbance = (v(tap) - meantap) - (v(vref) - meanref)
  meas tran kickhigh max disturbance from=$&start to=$&decided
  meas tran kicklow min disturbance from=$&start to=$&decided
  let kick = abs(kickhigh)
  if abs(kicklow) > kick
    let kick = abs(kicklow)
  end
  let overdrive = (seentap - seenref - $trip)*1000
  echo "overdrive $&overdrive mV, decision $&decision s, kickback $&kick V"
  if $side < 0
    set decision_below = "$&decision"
    set kick_below = "$&kick"
  else
    set kick_above = "$&kick"
  end
end

let decision_ns = $decision_below*1e9
let kickback_mv = $kick_below*1000
if $kick_above > $kick_below
  let kickback_mv = $kick_above*1000
end
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
.endc
.end
