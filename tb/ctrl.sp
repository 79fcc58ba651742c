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

* the comparator's latch: cleared to above 0.1 ns after each strobe starts, set to below 1 ns
* after the strobe at strobes 0 1 2 6 to 13 15 16, and held until the next strobe starts; strobes
* 4 5 14 decide above and strobe 3 does not decide, which reads as above
vbelow below_source 0 pwl(0 0
+ 26n 0 26.2n {vdd} 37.6n {vdd} 37.8n 0
+ 38.5n 0 38.7n {vdd} 50.1n {vdd} 50.3n 0
+ 51n 0 51.2n {vdd} 62.6n {vdd} 62.8n 0
+ 101n 0 101.2n {vdd} 112.6n {vdd} 112.8n 0
+ 113.5n 0 113.7n {vdd} 125.1n {vdd} 125.3n 0
+ 126n 0 126.2n {vdd} 137.6n {vdd} 137.8n 0
+ 138.5n 0 138.7n {vdd} 150.1n {vdd} 150.3n 0
+ 151n 0 151.2n {vdd} 162.6n {vdd} 162.8n 0
+ 163.5n 0 163.7n {vdd} 175.1n {vdd} 175.3n 0
+ 176n 0 176.2n {vdd} 187.6n {vdd} 187.8n 0
+ 188.5n 0 188.7n {vdd} 200.1n {vdd} 200.3n 0
+ 213.5n 0 213.7n {vdd} 225.1n {vdd} 225.3n 0
+ 226n 0 226.2n {vdd} 237.6n {vdd} 237.8n 0)
xrbelow below_source below 0 rppd w=0.5u l=2u m=1 b=0
vabove above_source 0 pwl(0 {vdd}
+ 26n {vdd} 26.2n 0 37.6n 0 37.8n {vdd}
+ 38.5n {vdd} 38.7n 0 50.1n 0 50.3n {vdd}
+ 51n {vdd} 51.2n 0 62.6n 0 62.8n {vdd}
+ 101n {vdd} 101.2n 0 112.6n 0 112.8n {vdd}
+ 113.5n {vdd} 113.7n 0 125.1n 0 125.3n {vdd}
+ 126n {vdd} 126.2n 0 137.6n 0 137.8n {vdd}
+ 138.5n {vdd} 138.7n 0 150.1n 0 150.3n {vdd}
+ 151n {vdd} 151.2n 0 162.6n 0 162.8n {vdd}
+ 163.5n {vdd} 163.7n 0 175.1n 0 175.3n {vdd}
+ 176n {vdd} 176.2n 0 187.6n 0 187.8n {vdd}
+ 188.5n {vdd} 188.7n 0 200.1n 0 200.3n {vdd}
+ 213.5n {vdd} 213.7n 0 225.1n 0 225.3n {vdd}
+ 226n {vdd} 226.2n 0 237.6n 0 237.8n {vdd})
xrabove above_source above 0 rppd w=0.5u l=2u m=1 b=0

* controller, each output loaded by about 15 fF
xctrl vdd_logic 0 en range ckp below above phase segb enb eni ready ctrl
xload_phase phase 0 cap_cmim w=3.2u l=3.2u m=1
xload_segb segb 0 cap_cmim w=3.2u l=3.2u m=1
xload_enb enb 0 cap_cmim w=3.2u l=3.2u m=1
xload_eni eni 0 cap_cmim w=3.2u l=3.2u m=1
xload_ready ready 0 cap_cmim w=3.2u l=3.2u m=1

.control
save v(ckp) v(below) v(above) v(phase) v(segb) v(ready) v(enb) v(eni) i(vlogic)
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
compose expect_ready values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0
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

* strobe end to phase at each decision below, 50% at the controller's pins
compose strobes values 25n 37.5n 50n 100n 112.5n 125n 137.5n 150n 162.5n 175n 187.5n 212.5n 225n
let delay_max = 0
let delay_min = 1
let i = 0
while i < length(strobes)
  let td = strobes[i] + 0.5n
  let sampled = -1
  let toggled = -1
  meas tran sampled when v(ckp)=$&half fall=1 td=$&td
  meas tran toggled when v(phase)=$&half cross=1 td=$&td
  if sampled lt 0 or toggled lt 0
    let failures = failures + 1
  else
    let delay = toggled - sampled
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

let strobe_end_to_phase_ns = delay_max*1e9
let strobe_end_to_phase_min_ns = delay_min*1e9
let logic_supply_ua = -supply*1e6
echo "strobe_end_to_phase_ns = $&strobe_end_to_phase_ns"
echo "strobe_end_to_phase_min_ns = $&strobe_end_to_phase_min_ns"
echo "logic_supply_ua = $&logic_supply_ua"
echo "failures = $&failures"
.endc

.end
