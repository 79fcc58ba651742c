comparator decision time for 1 mV of input, both signs
.include build/netlist/comparator.spice

.param vdd=1.2
.param overdrive=1m
.param first=2n

vdd vdd 0 {vdd}

* inputs, 0.6 V and 0.6 V plus the overdrive, each through 10 kOhm with 3 pF to ground
vreference refsource 0 0.6
xrreference refsource vref 0 rppd w=1u l=38.42u m=1 b=0
xcreference vref 0 cap_cmim w=44.66u l=44.66u m=1
vtap tapsource 0 {0.6+overdrive}
xrtap tapsource tap 0 rppd w=1u l=38.42u m=1 b=0
xctap tap 0 cap_cmim w=44.66u l=44.66u m=1

* strobe, 2.5 ns wide at half swing, through 500 Ohm
vstrobe strobe 0 pulse(0 {vdd} {first} 100p 100p 2.4n 12.5n)
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0

xdut vdd 0 ckp tap vref below above held comparator

* the controller's flip-flops as loads
xphase phase phase_n below phase_n vdd vdd 0 sg13g2_dfrbp_2
xabove above_seen above_seen_n above vdd vdd vdd 0 sg13g2_dfrbp_1
xloadheld heldload held vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vdd ckp tap vref below above

* TAP above VREF, then below
foreach sign 1 -1
  let level = $sign*1m
  alterparam overdrive=$&level
  reset
  tran 10p 5n
  let half = v(vdd)[0]/2
  meas tran edge when v(ckp)=$&half rise=1
  let window = edge + 2.3n
  if $sign > 0
    meas tran decided when v(above)=$&half rise=1
    meas tran losing max v(below) from=$&edge to=$&window
  else
    meas tran decided when v(below)=$&half rise=1
    meas tran losing max v(above) from=$&edge to=$&window
  end
  let decision = (decided - edge)*1e9
  let runt = losing*1000
  echo "input $sign mV, decision $&decision ns, losing output peak $&runt mV"
  if $sign > 0
    set above_ns = "$&decision"
    set above_runt = "$&runt"
  else
    set below_ns = "$&decision"
    set below_runt = "$&runt"
  end
end

let decision_ns = $above_ns
if $below_ns > $above_ns
  let decision_ns = $below_ns
end
let runt_mv = $above_runt
if $below_runt > $above_runt
  let runt_mv = $below_runt
end
echo "decision_ns = $&decision_ns"
echo "runt_mv = $&runt_mv"
.endc
.end
