comparator decision time for 1 mV below, and the losing output for 1 mV above, at the latched outputs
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

* two strobes, 2.5 ns wide at half swing, through 500 Ohm. The latch starts at "below" (HELD high),
* so the first strobe must clear it; the second starts from the state that the first left
.ic v(held)={vdd}
vstrobe strobe 0 pulse(0 {vdd} {first} 100p 100p 2.4n 12.5n)
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0

xdut vdd 0 ckp tap vref below above held comparator

* the controller's loads: BELOW and ABOVE each reach the D input of an sg13g2_dfrbp_1, as the
* routed controller samples them, over about 20 fF of wire (the estimate used for CKP), and the
* flops are clocked by CKP through two sg13g2_buf_2 as in the routed clock tree
xwirebelow below 0 cap_cmim w=3.65u l=3.65u m=1
xwireabove above 0 cap_cmim w=3.65u l=3.65u m=1
xclock0 clock0 ckp vdd 0 sg13g2_buf_2
xclock1 clock1 clock0 vdd 0 sg13g2_buf_2
xphase phase phase_n clock1 below vdd vdd 0 sg13g2_dfrbp_1
xabove above_seen above_seen_n clock1 above vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save vdd ckp below above

* TAP below VREF, then above
foreach sign -1 1
  let level = $sign*1m
  alterparam overdrive=$&level
  reset
  tran 10p 20n
  let half = v(vdd)[0]/2
  let edge = -1
  let fall = -1
  let second = -1
  let cleared = -1
  meas tran edge when v(ckp)=$&half rise=1
  meas tran fall when v(ckp)=$&half fall=1
  meas tran second when v(ckp)=$&half rise=2
  meas tran cleared when v(below)=$&half fall=1 td=$&edge
  if edge < 0 or fall < 0 or second < 0 or cleared < 0
    echo "error: no two strobes, or BELOW was not cleared at the first"
    quit 1
  end
  let clear_ns = (cleared - edge)*1e9
  if $sign < 0
    * decision of the first strobe: the clear, then the set, and BELOW held until the next strobe
    let decided = -1
    meas tran decided when v(below)=$&half rise=1 td=$&cleared
    if decided < 0
      echo "error: no decision below"
      quit 1
    end
    let holdfrom = decided + 0.2n
    let holdto = second - 0.1n
    meas tran held min v(below) from=$&holdfrom to=$&holdto
    let decision_ns = (decided - edge)*1e9
    let margin_ns = (fall - decided)*1e9
    echo "input -1 mV: BELOW cleared $&clear_ns ns and set $&decision_ns ns after the strobe edge, $&margin_ns ns before CKP falls, lowest $&held V until the next strobe"
    if held < 0.9*v(vdd)[0]
      echo "error: BELOW did not hold the decision below until the next strobe"
      quit 1
    end
    set decision_ns = "$&decision_ns"
    set clear_ns = "$&clear_ns"
  else
    * first strobe: cleared from below, low at the sampling edge; second strobe: with the output
    * cleared to above, BELOW's peak (the runt) and ABOVE's lowest over the whole period
    meas tran sampled find v(below) at=$&fall
    let finish = second + 12.5n - 0.5n
    meas tran losing max v(below) from=$&second to=$&finish
    meas tran kept min v(above) from=$&second to=$&finish
    let runt_mv = losing*1000
    echo "input +1 mV: BELOW cleared $&clear_ns ns after the strobe edge and $&sampled V at CKP falling; at the next strobe BELOW peaks at $&runt_mv mV and ABOVE falls to $&kept V at least"
    if sampled > 0.1*v(vdd)[0] or runt_mv > 100*v(vdd)[0] or kept < 0.9*v(vdd)[0]
      echo "error: the above decision did not read above, or moved the outputs"
      quit 1
    end
    set runt_mv = "$&runt_mv"
    set above_clear_ns = "$&clear_ns"
  end
end

echo "decision_ns = $decision_ns"
echo "clear_ns = $above_clear_ns"
echo "runt_mv = $runt_mv"
.endc
.end
