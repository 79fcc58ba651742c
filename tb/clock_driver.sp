clock driver and controller, 40 MHz, latched decisions from a source
.param vdd=1.2
.csparam vdd={vdd}

.include build/netlist/clock_driver.spice
.include build/netlist/ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, driver and logic apart, ramped from zero
* the operating point of the latches does not converge at slow_cold, so the run starts at power-up
vdriver vdd_driver 0 pwl(0 0 1n {vdd})
vlogic vdd_logic 0 pwl(0 0 1n {vdd})

* clock, 40 MHz, edges at 5.15 ns + k * 12.5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)
xrclock clock_source clk 0 rppd w=0.5u l=2u m=1 b=0

* enable: up at 20 ns, down at 322 ns while a phase is held, up again at 350 ns
venable enable_source 0 pwl(0 0 20n 0 20.3n {vdd} 322n {vdd} 322.3n 0 350n 0 350.3n {vdd})
xrenable enable_source en 0 rppd w=0.5u l=2u m=1 b=0

* range: standby, then active from 137 ns to 212 ns
vrange range_source 0 pwl(0 0 137n 0 137.3n {vdd} 212n {vdd} 212.3n 0)
xrrange range_source range 0 rppd w=0.5u l=2u m=1 b=0

* latched decisions: BELOW rises 2.0 ns after the clock edge, the comparator's 2 ns budget, and
* holds until the clear at the next strobe's start (0.5 ns after that edge), as the comparator's
* latch does; below at edges 2 3 5 8 9 11 12 14 15 17 18 23 24 28 29 31 32, above at the others
vbelow below_source 0 pwl(0 0
+ 32.05n 0 32.25n {vdd} 43.05n {vdd} 43.25n 0
+ 44.55n 0 44.75n {vdd} 55.55n {vdd} 55.75n 0
+ 69.55n 0 69.75n {vdd} 80.55n {vdd} 80.75n 0
+ 107.05n 0 107.25n {vdd} 118.05n {vdd} 118.25n 0
+ 119.55n 0 119.75n {vdd} 130.55n {vdd} 130.75n 0
+ 144.55n 0 144.75n {vdd} 155.55n {vdd} 155.75n 0
+ 157.05n 0 157.25n {vdd} 168.05n {vdd} 168.25n 0
+ 182.05n 0 182.25n {vdd} 193.05n {vdd} 193.25n 0
+ 194.55n 0 194.75n {vdd} 205.55n {vdd} 205.75n 0
+ 219.55n 0 219.75n {vdd} 230.55n {vdd} 230.75n 0
+ 232.05n 0 232.25n {vdd} 243.05n {vdd} 243.25n 0
+ 294.55n 0 294.75n {vdd} 305.55n {vdd} 305.75n 0
+ 307.05n 0 307.25n {vdd} 318.05n {vdd} 318.25n 0
+ 357.05n 0 357.25n {vdd} 368.05n {vdd} 368.25n 0
+ 369.55n 0 369.75n {vdd} 380.55n {vdd} 380.75n 0
+ 394.55n 0 394.75n {vdd} 405.55n {vdd} 405.75n 0
+ 407.05n 0 407.25n {vdd} 418.05n {vdd} 418.25n 0)
xrbelow below_source below 0 rppd w=0.5u l=2u m=1 b=0

* ABOVE is the latch's complement of BELOW, as the comparator drives it
xabove above below vdd_logic 0 sg13g2_inv_1

* blocks
xctrl vdd_logic 0 en range ckp below above phase segb enb eni ready ctrl
xdriver vdd_driver 0 clk eni phase segb ckp
+ ph1_sega ph2_sega ph1n_sega ph2n_sega pla_sega plb_sega
+ ph1_segb ph2_segb ph1n_segb ph2n_segb pla_segb plb_segb clamp clock_driver

* the extracted comparator's CKP, which takes 39 fF of charge per volt at typical (gates, the
* delay chain of its latch clear and 19 fF of wire)
xcomparator_gate ckp 0 cap_cmim w=5.1u l=5.1u m=1

* pump stand-in: flying capacitors of 1.8 pF and 0.1 pF of bottom plate a unit,
* 0.1 pF of boost load a unit on each phase line, 3 units in segment A and 9 in B
vsense_pla_sega pla_sega pla_sega_load 0
vsense_plb_sega plb_sega plb_sega_load 0
vsense_ph1_sega ph1_sega ph1_sega_load 0
vsense_ph2_sega ph2_sega ph2_sega_load 0
vsense_ph1n_sega ph1n_sega ph1n_sega_load 0
vsense_ph2n_sega ph2n_sega ph2n_sega_load 0
vsense_pla_segb pla_segb pla_segb_load 0
vsense_plb_segb plb_segb plb_segb_load 0
vsense_ph1_segb ph1_segb ph1_segb_load 0
vsense_ph2_segb ph2_segb ph2_segb_load 0
vsense_ph1n_segb ph1n_segb ph1n_segb_load 0
vsense_ph2n_segb ph2n_segb ph2n_segb_load 0
xload_pla_sega pla_sega_load 0 cap_cmim w=61.6u l=61.6u m=1
xload_plb_sega plb_sega_load 0 cap_cmim w=61.6u l=61.6u m=1
xload_ph1_sega ph1_sega_load 0 cap_cmim w=14.1u l=14.1u m=1
xload_ph2_sega ph2_sega_load 0 cap_cmim w=14.1u l=14.1u m=1
xload_ph1n_sega ph1n_sega_load 0 cap_cmim w=14.1u l=14.1u m=1
xload_ph2n_sega ph2n_sega_load 0 cap_cmim w=14.1u l=14.1u m=1
xload_pla_segb pla_segb_load 0 cap_cmim w=106.8u l=106.8u m=1
xload_plb_segb plb_segb_load 0 cap_cmim w=106.8u l=106.8u m=1
xload_ph1_segb ph1_segb_load 0 cap_cmim w=24.5u l=24.5u m=1
xload_ph2_segb ph2_segb_load 0 cap_cmim w=24.5u l=24.5u m=1
xload_ph1n_segb ph1n_segb_load 0 cap_cmim w=24.5u l=24.5u m=1
xload_ph2n_segb ph2n_segb_load 0 cap_cmim w=24.5u l=24.5u m=1

.control
save v(clk) v(below) v(ckp) v(phase) v(xctrl.clknet_1_0__leaf_CKP) v(xctrl.clknet_1_1__leaf_CKP)
+ v(ph1_sega) v(ph2_sega) v(ph1n_sega) v(ph2n_sega) v(pla_sega) v(plb_sega)
+ v(ph1_segb) v(ph2_segb) v(ph1n_segb) v(ph2n_segb) v(pla_segb) v(plb_segb)
+ i(vdriver) i(vlogic)
+ i(vsense_pla_sega) i(vsense_plb_sega) i(vsense_ph1_sega) i(vsense_ph2_sega) i(vsense_ph1n_sega) i(vsense_ph2n_sega)
+ i(vsense_pla_segb) i(vsense_plb_segb) i(vsense_ph1_segb) i(vsense_ph2_segb) i(vsense_ph1n_segb) i(vsense_ph2n_segb)
tran 50p 420n uic

let half = vdd/2
let failures = 0
let dead_min = 1
let dead_max = 0
let gap_min = 1
let edge_max = 0
let sample_max = 0
let phase_plate_max = 0
let insertion_max = 0

* below decisions, 50% at the source, and the phase they select (1 for phase 1)
* the controller holds PHASE through the first two strobes after EN rises, so the belows at 32.15n,
* 44.65n, 357.15n and 369.65n move nothing
compose toggles values 69.65n 107.15n 119.65n 144.65n 157.15n 182.15n 194.65n
+ 219.65n 232.15n 294.65n 307.15n 394.65n 407.15n
compose selects values 1 0 1 0 1 0 1 0 1 0 1 1 0
* segment B parks in the phase 2 position after the first above (edge 4) before any toggle, rejoins
* at 144.65n, leaves at 219.65n, and parks again after the restart's first above (edge 30)
compose toggles_segb values 157.15n 182.15n 194.65n
compose selects_segb values 1 0 1

* phase edges of both segments
foreach pass 1 2
  if $pass eq 1
    set segment = sega
    let events = toggles
    let phases = selects
  else
    set segment = segb
    let events = toggles_segb
    let phases = selects_segb
  end
  let i = 0
  while i < length(events)
    let t0 = events[i]
    let select = phases[i]
    if select eq 1
      set rising = ph1_$segment
      set falling = ph2_$segment
      set rising_complement = ph1n_$segment
      set falling_complement = ph2n_$segment
    else
      set rising = ph2_$segment
      set falling = ph1_$segment
      set rising_complement = ph2n_$segment
      set falling_complement = ph1n_$segment
    end
    let fall = -1
    let rise = -1
    let complement_fall = -1
    let complement_rise = -1
    let pa = -1
    let pb = -1
    let edge = -1
    let decision = -1
    meas tran fall when v($falling)=$&half fall=1 td=$&t0
    meas tran rise when v($rising)=$&half rise=1 td=$&t0
    meas tran complement_fall when v($rising_complement)=$&half fall=1 td=$&t0
    meas tran complement_rise when v($falling_complement)=$&half rise=1 td=$&t0
    meas tran pa when v(pla_$segment)=$&half cross=1 td=$&t0
    meas tran pb when v(plb_$segment)=$&half cross=1 td=$&t0
    let tclock = t0 - 2.6n
    meas tran edge when v(clk)=$&half cross=1 td=$&tclock
    let tdecision = t0 - 0.5n
    meas tran decision when v(ckp)=$&half fall=1 td=$&tdecision
    if fall lt 0 or rise lt 0 or complement_fall lt 0 or complement_rise lt 0
      let failures = failures + 1
    end
    let moved = -1
    meas tran moved when v(phase)=$&half cross=1 td=$&t0
    if pa lt 0 or pb lt 0 or edge lt 0 or decision lt 0 or moved lt 0
      let failures = failures + 1
    end
    let plate = pa
    if pb gt pa
      let plate = pb
    end
    let dead = rise - fall
    let gap = complement_fall - fall
    if rise - complement_rise lt gap
      let gap = rise - complement_rise
    end
    if dead lt dead_min
      let dead_min = dead
    end
    if dead gt dead_max
      let dead_max = dead
    end
    if gap lt gap_min
      let gap_min = gap
    end
    if plate - edge gt edge_max
      let edge_max = plate - edge
    end
    if plate - decision gt sample_max
      let sample_max = plate - decision
    end
    if plate - moved gt phase_plate_max
      let phase_plate_max = plate - moved
    end
    let i = i + 1
  end
end

* segment B parked in the phase 2 position, so it rejoins at 144.65n by raising its phase 2 line
* with its plates still, and its plates first move at the toggle of 157.15n
let rejoin = -1
let edge = -1
meas tran rejoin when v(ph2_segb)=$&half rise=1 td=144.65n
meas tran edge when v(clk)=$&half cross=1 td=142.05n
if rejoin lt 0 or edge lt 0
  let failures = failures + 1
end
let rejoin_ns = (rejoin - edge)*1e9

* strobe at every clock edge while EN is high
let strobe_min = 1
let strobe_max = 0
let strobe_delay = 0
let k = 2
while k le 32
  if k le 24 or k ge 28
    let tk = 5.15n + k*12.5n - 1n
    let edge = -1
    let up = -1
    let down = -1
    meas tran edge when v(clk)=$&half cross=1 td=$&tk
    meas tran up when v(ckp)=$&half rise=1 td=$&tk
    meas tran down when v(ckp)=$&half fall=1 td=$&up
    * insertion to the clock tree's leaves; each falling-edge flop adds its own clock inverter
    let leaf0 = -1
    let leaf1 = -1
    meas tran leaf0 when v(xctrl.clknet_1_0__leaf_CKP)=$&half fall=1 td=$&down
    meas tran leaf1 when v(xctrl.clknet_1_1__leaf_CKP)=$&half fall=1 td=$&down
    if edge lt 0 or up lt 0 or down lt 0 or leaf0 lt 0 or leaf1 lt 0
      let failures = failures + 1
    end
    if leaf0 - down gt insertion_max
      let insertion_max = leaf0 - down
    end
    if leaf1 - down gt insertion_max
      let insertion_max = leaf1 - down
    end
    if down - up lt strobe_min
      let strobe_min = down - up
    end
    if down - up gt strobe_max
      let strobe_max = down - up
    end
    if up - edge gt strobe_delay
      let strobe_delay = up - edge
    end
  end
  let k = k + 1
end

* parked: segment B after it left, both segments while EN is low
meas tran b1 max v(ph1_segb) from=111n to=143n
meas tran b2 max v(ph2_segb) from=111n to=143n
meas tran b3 max v(ph1_segb) from=224n to=349n
meas tran b4 max v(ph2_segb) from=224n to=349n
meas tran b5 max v(ph1_segb) from=399n to=420n
meas tran b6 max v(ph2_segb) from=399n to=420n
meas tran a1 max v(ph1_sega) from=326n to=349n
meas tran a2 max v(ph2_sega) from=326n to=349n
let phase_max = b1
foreach name b2 b3 b4 b5 b6 a1 a2
  if $name gt phase_max
    let phase_max = $name
  end
end
meas tran n1 min v(ph1n_segb) from=111n to=143n
meas tran n2 min v(ph2n_segb) from=111n to=143n
meas tran n3 min v(ph1n_segb) from=224n to=349n
meas tran n4 min v(ph2n_segb) from=224n to=349n
meas tran n5 min v(ph1n_segb) from=399n to=420n
meas tran n6 min v(ph2n_segb) from=399n to=420n
meas tran n7 min v(ph1n_sega) from=326n to=349n
meas tran n8 min v(ph2n_sega) from=326n to=349n
let complement_min = n1
foreach name n2 n3 n4 n5 n6 n7 n8
  if $name lt complement_min
    let complement_min = $name
  end
end
meas tran s1 pp v(pla_segb) from=111n to=143n
meas tran s2 pp v(pla_segb) from=224n to=349n
meas tran s3 pp v(pla_segb) from=399n to=420n
meas tran s4 pp v(pla_sega) from=326n to=349n
let plate_swing = s1
foreach name s2 s3 s4
  if $name gt plate_swing
    let plate_swing = $name
  end
end

* supply over eight clock periods with ten toggles, and over two quiet periods
meas tran supply avg i(vdriver) from=30.15n to=230.15n
meas tran supply_quiet avg i(vdriver) from=242.65n to=292.65n
meas tran logic avg i(vlogic) from=30.15n to=230.15n
let load_charge = 0
foreach line pla_sega plb_sega ph1_sega ph2_sega ph1n_sega ph2n_sega pla_segb plb_segb ph1_segb ph2_segb ph1n_segb ph2n_segb
  let charging = i(vsense_$line) * (i(vsense_$line) gt 0)
  meas tran charge integ charging from=30.15n to=230.15n
  let load_charge = load_charge + charge
end

if failures gt 0
  echo "error: $&failures measures did not run"
else
  let value = dead_min*1e9
  echo "dead_time_ns = $&value"
  let value = dead_max*1e9
  echo "dead_time_max_ns = $&value"
  let value = gap_min*1e9
  echo "complement_gap_ns = $&value"
  let value = edge_max*1e9
  echo "edge_to_plate_ns = $&value"
  let value = sample_max*1e9
  echo "sample_to_plate_ns = $&value"
  let value = phase_plate_max*1e9
  echo "phase_to_plate_ns = $&value"
  echo "rejoin_ns = $&rejoin_ns"
  let value = strobe_min*1e9
  echo "strobe_ns = $&value"
  let value = strobe_max*1e9
  echo "strobe_max_ns = $&value"
  let value = strobe_delay*1e9
  echo "strobe_delay_ns = $&value"
  let value = insertion_max*1e9
  echo "clock_insertion_ns = $&value"
  echo "parked_phase_max_v = $&phase_max"
  echo "parked_complement_min_v = $&complement_min"
  echo "parked_plate_swing_v = $&plate_swing"
  let value = -supply*1e6
  echo "idd_ua = $&value"
  let value = -supply_quiet*1e6
  echo "idd_quiet_ua = $&value"
  let value = (-supply*200n - load_charge)/200n*1e6
  echo "idd_own_ua = $&value"
  let value = -logic*1e6
  echo "idd_logic_ua = $&value"
end
.endc
.end
