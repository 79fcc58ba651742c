decision bench: comparator and its latch into the sampling flop, TAP swept through the window that resolves at the sampling edge
.include build/netlist/comparator.spice

.param vdd=1.2
* TAP less VREF, and the strobe width at the corner (strobe_ns of tb/clock_driver.sp), which the
* driver scripts/decision.tcl sets
.param overdrive=-1m
.param width=2.2n
.param first=2n

vdd vdd 0 {vdd}

* inputs as in tb/comparator_decision.sp: 0.6 V and 0.6 V plus the overdrive, each through 10 kOhm
* with 3 pF to ground
vreference refsource 0 0.6
xrreference refsource vref 0 rppd w=1u l=38.42u m=1 b=0
xcreference vref 0 cap_cmim w=44.66u l=44.66u m=1
vtap tapsource 0 {0.6+overdrive}
xrtap tapsource tap 0 rppd w=1u l=38.42u m=1 b=0
xctap tap 0 cap_cmim w=44.66u l=44.66u m=1

* one strobe of the corner's width at half swing, through 500 Ohm; the latch starts at "below", so
* the strobe clears it first
vstrobe strobe 0 pulse(0 {vdd} {first} 100p 100p {width-100p} 50n)
xrstrobe strobe ckp 0 rppd w=2u l=3.59u m=1 b=0
.ic v(held)={vdd}

xdut vdd 0 ckp tap vref below above held comparator
xwirebelow below 0 cap_cmim w=3.65u l=3.65u m=1
xwireabove above 0 cap_cmim w=3.65u l=3.65u m=1

* the sampling flop: the controller's PHASE flop, an sg13g2_dfrbp_1 with D from BELOW, clocked by
* CKP through the routed clock tree (two sg13g2_buf_2, build/netlist/ctrl.spice) and an
* sg13g2_inv_1 for the falling edge; its Q reaches the PHASE pin through the controller's output
* sg13g2_buf_1, which drives the clock driver's PHASE input (about 5 fF of gate) and 20 fF of wire.
* The ABOVE flop hangs on the same clock. The flops' reset is released at 1 ns.
vreset reset 0 pwl(0 0 1n 0 1.1n {vdd})
xclock0 clock0 ckp vdd 0 sg13g2_buf_2
xclock1 clock1 clock0 vdd 0 sg13g2_buf_2
xclockn sample clock1 vdd 0 sg13g2_inv_1
xphase q q_n sample below reset vdd 0 sg13g2_dfrbp_1
xabove above_seen above_seen_n sample above reset vdd 0 sg13g2_dfrbp_1
xoutput phase q vdd 0 sg13g2_buf_1
xwirephase phase 0 cap_cmim w=4.1u l=4.1u m=1

.control
set num_threads=1
set numdgt=15
save vdd ckp below sample q phase

* bisection for the trip of the whole chain, comparator, latch and flop: an input is taken as below
* when PHASE is high at the end of the run
set lo = -1e-3
set hi = 1e-3
repeat 42
  let mid = ($lo + $hi)/2
  alterparam overdrive=$&mid
  reset
  tran 10p 16n
  let half = v(vdd)[0]/2
  meas tran ending find v(phase) at=15.9n
  if ending > half
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
end
echo "trip_v = $lo"

* sweep below the trip, a third of a decade a step: times after the strobe edge, in ns, of BELOW
* rising (after its clear), the sampling clock rising, Q and PHASE rising; -1 where none comes
foreach dd 1.000e-03 4.642e-04 2.154e-04 1.000e-04 4.642e-05 2.154e-05 1.000e-05 4.642e-06 2.154e-06 1.000e-06 4.642e-07 2.154e-07 1.000e-07 4.642e-08 2.154e-08 1.000e-08 4.642e-09 2.154e-09 1.000e-09 4.642e-10 2.154e-10 1.000e-10 4.642e-11 2.154e-11 1.000e-11 4.642e-12 2.154e-12 1.000e-12 4.642e-13 2.154e-13 1.000e-13 4.642e-14 2.154e-14 1.000e-14
  let od = $lo - $dd
  alterparam overdrive=$&od
  reset
  tran 10p 16n
  let half = v(vdd)[0]/2
  let te = -1
  let tb = -1
  let ts = -1
  let tq = -1
  let tp = -1
  meas tran te when v(ckp)=$&half rise=1
  meas tran tb when v(below)=$&half rise=1 td=$&te
  meas tran ts when v(sample)=$&half rise=1 td=$&te
  meas tran tq when v(q)=$&half rise=1 td=$&te
  meas tran tp when v(phase)=$&half rise=1 td=$&te
  set times = ""
  foreach edge tb ts tq tp
    let r = -1
    if $edge gt te
      let r = ($edge - te)*1e9
    end
    set times = "$times $&r"
  end
  echo "point $dd$times"
end
.endc
.end
