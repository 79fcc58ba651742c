pump switches at the end of a transfer, and pump capacity
.param vdd=1.2
.param per=25n segb=1 vhold=3.0
.param half={per/2}

.include build/netlist/pump_unit.spice
.include spice/pump.spice
.include spice/pump_array.spice
.include build/netlist/clock_driver.spice

vsupply vdd 0 pwl(0 0 20n {vdd})

* held output through a small kit resistor
vhold hold 0 {vhold}
xrhold hold vout 0 rsil w=10u l=2u

* the clock driver, with PHASE toggling 2 ns after every clock edge so that every edge pumps
vclock clock_source 0 pulse(0 {vdd} {half} 0.5n 0.5n {half-0.5n} {per})
rclock clock_source clk 200
vphase phase_source 0 pulse(0 {vdd} {half+2n} 0.3n 0.3n {half-0.3n} {per})
rphase phase_source phase 1k
venable enable_source 0 pwl(0 0 30n 0 31n {vdd})
renable enable_source en 1k
vsegment segment_source 0 {vdd*segb}
rsegment segment_source segb 1k
xclock vdd 0 clk en phase segb ckp ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb clamp clock_driver

xpump vdd vout 0 ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb clamp pump
.include tb/references.inc


.control
set num_threads=1

* Overdrive of a switch is its VGS (from the lower channel terminal for the NMOS, the higher for
* the PMOS) less the PSP model's own threshold vth at that device's bias (its VSB and VDS), read
* from a reference device of the same size biased at the switch's own node voltages, 50 ps before
* its drive is 15% of VDD off the rail, at the first such edge after 850 ns, once the stages have
* pumped up from rest. A constant-current threshold (100 nA*W/L at 50 mV, zero VSB, slow_cold) lies 6 mV (NMOS) and 43 mV (PMOS) above vth.
set stages = ( 1 2 3 )
set units = ( a b1 b2 b3 )
save i(vhold)
foreach s $stages
  foreach u $units
    save v(xpump.s{$s}{$u}_a) v(xpump.s{$s}{$u}_b)
    save v(xpump.xarray.s{$s}{$u}_gna) v(xpump.xarray.s{$s}{$u}_gnb) v(xpump.xarray.s{$s}{$u}_gpa) v(xpump.xarray.s{$s}{$u}_gpb)
    save @n.xref_{$s}{$u}_na.nsg13_hv_nmos[vth] @n.xref_{$s}{$u}_nb.nsg13_hv_nmos[vth]
    save @n.xref_{$s}{$u}_pa.nsg13_hv_pmos[vth] @n.xref_{$s}{$u}_pb.nsg13_hv_pmos[vth]
  end
end
save v(vdd) v(xpump.n1) v(xpump.n2) v(vout) v(ph1a) v(ph2a) v(ph1b) v(ph2b) v(ph1na) v(ph2na) v(ph1nb) v(ph2nb)

set margin = 1
set counted = 0
foreach vheld 2.85 3.15
  alterparam vhold = $vheld
  reset
  tran 1n 880n 0 0.25n uic

* each switch ends its transfer as its own drive leaves the rail: PH1 (NMOS A), PH2 (NMOS B),
* PH1N (PMOS B) and PH2N (PMOS A)
* phase 1 ends about 3 ns after the clock edge at 850 ns and phase 2 about 3 ns after the one
* at 862.5 ns; the levels sit below the ringing that follows a phase's own rise
  let high = 0.85*v(vdd)[length(v(vdd)) - 1]
  let low = 0.15*v(vdd)[length(v(vdd)) - 1]
  foreach segment a b
    meas tran fall1{$segment} when v(ph1{$segment})=$&high fall=1 td=850n
    meas tran fall2{$segment} when v(ph2{$segment})=$&high fall=1 td=860n
    meas tran rise1{$segment} when v(ph1n{$segment})=$&low rise=1 td=850n
    meas tran rise2{$segment} when v(ph2n{$segment})=$&low rise=1 td=860n
  end
  foreach segment 1 2
    if $segment = 1
      let t_na = fall1a - 50p
      let t_nb = fall2a - 50p
      let t_pb = rise1a - 50p
      let t_pa = rise2a - 50p
      set units = ( a )
    else
      let t_na = fall1b - 50p
      let t_nb = fall2b - 50p
      let t_pb = rise1b - 50p
      let t_pa = rise2b - 50p
      set units = ( b1 b2 b3 )
    end
    foreach s $stages
      if $s = 1
        let vin = v(vdd)
        let vout_stage = v(xpump.n1)
      end
      if $s = 2
        let vin = v(xpump.n1)
        let vout_stage = v(xpump.n2)
      end
      if $s = 3
        let vin = v(xpump.n2)
        let vout_stage = v(vout)
      end
      foreach u $units
        let na = v(xpump.s{$s}{$u}_a)
        let nb = v(xpump.s{$s}{$u}_b)
        let ov_na = v(xpump.xarray.s{$s}{$u}_gna) - (na + vin - abs(na - vin))/2 - @n.xref_{$s}{$u}_na.nsg13_hv_nmos[vth]
        let ov_nb = v(xpump.xarray.s{$s}{$u}_gnb) - (nb + vin - abs(nb - vin))/2 - @n.xref_{$s}{$u}_nb.nsg13_hv_nmos[vth]
        let ov_pa = (na + vout_stage + abs(na - vout_stage))/2 - v(xpump.xarray.s{$s}{$u}_gpa) - @n.xref_{$s}{$u}_pa.nsg13_hv_pmos[vth]
        let ov_pb = (nb + vout_stage + abs(nb - vout_stage))/2 - v(xpump.xarray.s{$s}{$u}_gpb) - @n.xref_{$s}{$u}_pb.nsg13_hv_pmos[vth]
        let m_na = -1
        let m_nb = -1
        let m_pa = -1
        let m_pb = -1
        meas tran m_na find ov_na at=t_na
        meas tran m_pb find ov_pb at=t_pb
        meas tran m_nb find ov_nb at=t_nb
        meas tran m_pa find ov_pa at=t_pa
        foreach sw na nb pa pb
          let m = m_{$sw}
          let c = $counted + 1
          set counted = "$&c"
          if m < $margin
            set margin = "$&m"
            echo "least overdrive so far: stage $s unit $u switch $sw at $vheld V"
          end
        end
      end
    end
  end
end

* 48 switches at two output levels, or the figure fails
if $counted < 96
  set margin = -1
end
let margin_mv = $margin*1000
echo "margin_mv = $&margin_mv"

alterparam vhold = 3.0
reset
tran 1n 900n 0 0.25n uic
let capacity = -1
meas tran capacity avg i(vhold) from=800n to=900n
let capacity_ua = capacity*1e6
echo "capacity_ua = $&capacity_ua"

alterparam per = 250n
alterparam segb = 0
reset
tran 2n 5500n 0 1n uic
let standby = -1
meas tran standby avg i(vhold) from=4500n to=5500n
let standby_capacity_ua = standby*1e6
echo "standby_capacity_ua = $&standby_capacity_ua"
.endc
.end
