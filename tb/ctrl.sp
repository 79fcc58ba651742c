controller from the flow's routed netlist, decisions from sources
.param vdd=1.2
.csparam vdd={vdd}

.include build/netlist/ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramped from zero
vlogic vdd_logic 0 pwl(0 0 1n {vdd})

* strobe of 2.5 ns at every clock edge, 40 MHz, strobe k rises at 25 ns + k * 12.5 ns
vstrobe strobe_source 0 pulse(0 {vdd} 25n 0.2n 0.2n 2.3n 12.5n)
xrstrobe strobe_source ckp 0 rppd w=0.5u l=2u m=1 b=0

* enable up at 20 ns, down at 233 ns after strobe 16
venable enable_source 0 pwl(0 0 20n 0 20.2n {vdd} 233n {vdd} 233.2n 0)
xrenable enable_source en 0 rppd w=0.5u l=2u m=1 b=0

* range up between strobes 5 and 6, down between strobes 14 and 15
vrange range_source 0 pwl(0 0 92.5n 0 92.7n {vdd} 208n {vdd} 208.2n 0)
xrrange range_source range 0 rppd w=0.5u l=2u m=1 b=0

* decisions 1 ns after the strobe, until 0.3 ns after it falls
* below at strobes 0 1 2 6 to 13 15 16, above at 4 5 14, strobe 3 undecided
vbelow below_source 0 pwl(0 0
+ 26n 0 26.2n {vdd} 27.8n {vdd} 28n 0
+ 38.5n 0 38.7n {vdd} 40.3n {vdd} 40.5n 0
+ 51n 0 51.2n {vdd} 52.8n {vdd} 53n 0
+ 101n 0 101.2n {vdd} 102.8n {vdd} 103n 0
+ 113.5n 0 113.7n {vdd} 115.3n {vdd} 115.5n 0
+ 126n 0 126.2n {vdd} 127.8n {vdd} 128n 0
+ 138.5n 0 138.7n {vdd} 140.3n {vdd} 140.5n 0
+ 151n 0 151.2n {vdd} 152.8n {vdd} 153n 0
+ 163.5n 0 163.7n {vdd} 165.3n {vdd} 165.5n 0
+ 176n 0 176.2n {vdd} 177.8n {vdd} 178n 0
+ 188.5n 0 188.7n {vdd} 190.3n {vdd} 190.5n 0
+ 213.5n 0 213.7n {vdd} 215.3n {vdd} 215.5n 0
+ 226n 0 226.2n {vdd} 227.8n {vdd} 228n 0)
xrbelow below_source below 0 rppd w=0.5u l=2u m=1 b=0
vabove above_source 0 pwl(0 0
+ 76n 0 76.2n {vdd} 77.8n {vdd} 78n 0
+ 88.5n 0 88.7n {vdd} 90.3n {vdd} 90.5n 0
+ 201n 0 201.2n {vdd} 202.8n {vdd} 203n 0)
xrabove above_source above 0 rppd w=0.5u l=2u m=1 b=0

* controller, each output loaded by about 15 fF
xctrl vdd_logic 0 en range ckp below above phase segb enb eni ready ctrl
xload_phase phase 0 cap_cmim w=3.2u l=3.2u m=1
xload_segb segb 0 cap_cmim w=3.2u l=3.2u m=1
xload_enb enb 0 cap_cmim w=3.2u l=3.2u m=1
xload_eni eni 0 cap_cmim w=3.2u l=3.2u m=1
xload_ready ready 0 cap_cmim w=3.2u l=3.2u m=1

.control
save v(ckp) v(below) v(phase) v(segb) v(ready) v(enb) v(eni) i(vlogic)
tran 50p 250n 0 0.2n uic
rusage trantime traniter tranpoints

let half = vdd/2
let high = 0.8*vdd
let low = 0.2*vdd
let failures = 0

* levels 6 ns after each strobe, with reset before the enable and after it falls
compose sample values 15n 31n 43.5n 56n 68.5n 81n 93.5n 106n 118.5n 131n 143.5n 156n
+ 168.5n 181n 193.5n 206n 218.5n 231n 245n
compose expect_phase values 0 1 0 1 1 1 1 0 1 0 1 0 1 0 1 1 0 1 0
compose expect_segb values 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 0 0 1
compose expect_ready values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 1 1 0
compose expect_eni values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0
let i = 0
while i < length(sample)
  let ts = sample[i]
  let phase_level = -1
  let segb_level = -1
  let ready_level = -1
  let eni_level = -1
  let enb_level = -1
  meas tran phase_level find v(phase) at=$&ts
  meas tran segb_level find v(segb) at=$&ts
  meas tran ready_level find v(ready) at=$&ts
  meas tran eni_level find v(eni) at=$&ts
  meas tran enb_level find v(enb) at=$&ts
  let wrong = 0
  let wrong = wrong + (expect_phase[i] gt 0.5)*(phase_level lt high) + (expect_phase[i] lt 0.5)*(phase_level gt low)
  let wrong = wrong + (expect_segb[i] gt 0.5)*(segb_level lt high) + (expect_segb[i] lt 0.5)*(segb_level gt low)
  let wrong = wrong + (expect_ready[i] gt 0.5)*(ready_level lt high) + (expect_ready[i] lt 0.5)*(ready_level gt low)
  let wrong = wrong + (expect_eni[i] gt 0.5)*(eni_level lt high) + (expect_eni[i] lt 0.5)*(eni_level gt low)
  let wrong = wrong + (expect_eni[i] lt 0.5)*(enb_level lt high) + (expect_eni[i] gt 0.5)*(enb_level gt low)
  if wrong gt 0
    let failures = failures + wrong
    echo "mismatch at $&ts s: phase $&phase_level segb $&segb_level ready $&ready_level eni $&eni_level enb $&enb_level"
  end
  let i = i + 1
end

* below to phase, 50% at the controller's pins
compose decisions values 26n 38.5n 51n 101n 113.5n 126n 138.5n 151n 163.5n 176n 188.5n 213.5n 226n
let delay_max = 0
let delay_min = 1
let i = 0
while i < length(decisions)
  let td = decisions[i] - 0.5n
  let decided = -1
  let toggled = -1
  meas tran decided when v(below)=$&half rise=1 td=$&td
  meas tran toggled when v(phase)=$&half cross=1 td=$&td
  if decided lt 0 or toggled lt 0
    let failures = failures + 1
  else
    let delay = toggled - decided
    if delay gt delay_max
      let delay_max = delay
    end
    if delay lt delay_min
      let delay_min = delay
    end
  end
  let i = i + 1
end

* supply over the eight belows in a row, strobes 6 to 13
let supply = 0
meas tran supply avg i(vlogic) from=100n to=200n

let below_to_phase_ns = delay_max*1e9
let below_to_phase_min_ns = delay_min*1e9
let logic_supply_ua = -supply*1e6
echo "below_to_phase_ns = $&below_to_phase_ns"
echo "below_to_phase_min_ns = $&below_to_phase_min_ns"
echo "logic_supply_ua = $&logic_supply_ua"
echo "failures = $&failures"
.endc

.end
