comparator offset, decision time for 1 mV and supply charge per strobe
.include build/netlist/comparator.spice

.param vdd=1.2
.param overdrive=0 span=2m reference=0.6
.param period=12.5n first=2n

vdd vdd 0 {vdd}

* inputs through 10 kOhm with 3 pF to ground; TAP ramps from VREF less the span to VREF plus the
* span in 80 strobes, then holds, and the overdrive shifts the whole ramp. VREF ramps from the
* reference parameter to 0.6 V over the same strobes.
vreference refsource 0 pwl(0 {reference} 50n {reference} 1050n 0.6)
xrreference refsource vref 0 rppd w=1u l=38.42u m=1 b=0
xcreference vref 0 cap_cmim w=44.66u l=44.66u m=1
vtap tapsource 0 pwl(0 {0.6-span+overdrive} 50n {0.6-span+overdrive} 1050n {0.6+span+overdrive})
xrtap tapsource tap 0 rppd w=1u l=38.42u m=1 b=0
xctap tap 0 cap_cmim w=44.66u l=44.66u m=1

* strobe, 2.5 ns wide at half swing, through 500 Ohm
vstrobe strobe 0 pulse(0 {vdd} {first} 100p 100p 2.4n {period})
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0

xdut vdd 0 ckp tap vref below above held comparator

* the controller's loads: BELOW and ABOVE each reach the D input of an sg13g2_dfrbp_1 clocked by
* CKP through the routed clock tree's two buffers, over about 20 fF of wire
xwirebelow below 0 cap_cmim w=3.65u l=3.65u m=1
xwireabove above 0 cap_cmim w=3.65u l=3.65u m=1
xclock0 clock0 ckp vdd 0 sg13g2_buf_2
xclock1 clock1 clock0 vdd 0 sg13g2_buf_2
xphase phase phase_n clock1 below vdd vdd 0 sg13g2_dfrbp_1
xabove above_seen above_seen_n clock1 above vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save vdd ckp tap vref below above i(vdd)

* trip: the first strobe whose latched decision, sampled as the strobe ends, reads above after one
* that read below; the offset is VREF less TAP at that strobe's start, less half a step, so that
* TAP plus the offset equals VREF at the trip
alterparam overdrive=0
reset
tran 100p 1100n
rusage traniter tranpoints trantime
let half = v(vdd)[0]/2
let seen = 0
let strobes = 0
let k = 1
while k <= 84
  let fall = -1
  meas tran fall when v(ckp)=$&half fall=$&k
  if fall < 0
    break
  end
  meas tran sampled find v(below) at=$&fall
  if sampled > half
    let seen = 1
  end
  if sampled < half and seen > 0
    let strobes = k
    break
  end
  let k = k + 1
end
if strobes < 1
  echo "error: no decision above after a decision below on the ramp"
  quit 1
end
meas tran edge when v(ckp)=$&half rise=$&strobes
meas tran tapseen find v(tap) at=$&edge
meas tran refseen find v(vref) at=$&edge
let step = 4m/80
let offset_mv = 1000*(refseen - tapseen + step/2)
echo "offset_mv = $&offset_mv"
set offset_mv = "$&offset_mv"

* supply charge per strobe over the 40 strobes before the trip
let to = edge - 100p
let from = to - 40*12.5n
meas tran supply avg i(vdd) from=$&from to=$&to
let strobe_fc = -1e15*supply*12.5n
echo "strobe_fc = $&strobe_fc"

* decision for 1 mV below the trip, from the strobe's half swing to the latched BELOW at half swing;
* the latch is cleared to above at the strobe's start, so a decision above moves no output
let level = -1m - $offset_mv/1000
alterparam span=0
alterparam overdrive=$&level
reset
tran 10p 5n
let half = v(vdd)[0]/2
let start = -1
let decided = -1
meas tran start when v(ckp)=$&half rise=1
meas tran decided when v(below)=$&half rise=1 td=$&start
if start < 0 or decided < 0
  echo "error: no decision below for 1 mV"
  quit 1
end
let decision_ns = (decided - start)*1e9
echo "decision_ns = $&decision_ns"

* lowest input that decides: TAP at 0 V and VREF rising from 0 V, read at the first decision below
alterparam span=0
alterparam overdrive=-0.6
alterparam reference=0
reset
tran 100p 1100n
let half = v(vdd)[0]/2
let firstbelow = -1
meas tran firstbelow when v(below)=$&half rise=1 td=3n
if firstbelow < 0
  echo "error: no decision below as VREF rises"
  quit 1
end
let strobes = floor((firstbelow - 2n)/12.5n) + 1
meas tran edge when v(ckp)=$&half rise=$&strobes
meas tran floor find v(vref) at=$&edge
let floor_mv = 1000*floor
echo "floor_mv = $&floor_mv"
.endc
.end
