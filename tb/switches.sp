pump switches at the end of a transfer, and pump capacity
.param vdd=1.2
.param per=25n dead=1n edge=0.3n segb=1 vhold=3.0
.param half={per/2}

.include build/netlist/pump_unit.spice
.include spice/pump.spice

vsupply vdd 0 {vdd}

* held output through a small kit resistor
vhold hold 0 {vhold}
xrhold hold vout 0 rsil w=10u l=2u

* Pulse sources through 20 ohm stand in for the clock driver. With the driver in the deck the
* operating point fails, and a start from rest needs 28 periods at about 9 s each.

* segment A phases
vph1a ph1a_s 0 pulse(0 {vdd} 0 {edge} {edge} {half-dead-edge} {per})
vph2a ph2a_s 0 pulse(0 {vdd} {half} {edge} {edge} {half-dead-edge} {per})
vph1na ph1na_s 0 pulse({vdd} 0 0 {edge} {edge} {half-dead-edge} {per})
vph2na ph2na_s 0 pulse({vdd} 0 {half} {edge} {edge} {half-dead-edge} {per})
vplaa plaa_s 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {per})
vplba plba_s 0 pulse({vdd} 0 {half} {edge} {edge} {half-edge} {per})
xr1a ph1a_s ph1a 0 rsil w=2u l=4u
xr2a ph2a_s ph2a 0 rsil w=2u l=4u
xr3a ph1na_s ph1na 0 rsil w=2u l=4u
xr4a ph2na_s ph2na 0 rsil w=2u l=4u
xr5a plaa_s plaa 0 rsil w=2u l=4u
xr6a plba_s plba 0 rsil w=2u l=4u

* segment B phases; segb=0 parks it in the dead-time state
vph1b ph1b_s 0 pulse(0 {vdd*segb} 0 {edge} {edge} {half-dead-edge} {per})
vph2b ph2b_s 0 pulse(0 {vdd*segb} {half} {edge} {edge} {half-dead-edge} {per})
vph1nb ph1nb_s 0 pulse({vdd} {vdd*(1-segb)} 0 {edge} {edge} {half-dead-edge} {per})
vph2nb ph2nb_s 0 pulse({vdd} {vdd*(1-segb)} {half} {edge} {edge} {half-dead-edge} {per})
vplab plab_s 0 pulse(0 {vdd*segb} {half} {edge} {edge} {half-edge} {per})
vplbb plbb_s 0 pulse({vdd} {vdd*(1-segb)} {half} {edge} {edge} {half-edge} {per})
xr1b ph1b_s ph1b 0 rsil w=2u l=4u
xr2b ph2b_s ph2b 0 rsil w=2u l=4u
xr3b ph1nb_s ph1nb 0 rsil w=2u l=4u
xr4b ph2nb_s ph2nb 0 rsil w=2u l=4u
xr5b plab_s plab 0 rsil w=2u l=4u
xr6b plbb_s plbb 0 rsil w=2u l=4u

xpump vdd vout 0 ph1a ph2a ph1na ph2na plaa plba ph1b ph2b ph1nb ph2nb plab plbb pump

* The boosted gates have no DC path while the switches are off, so the operating point fails
* without a shunt. One of 1 TOhm on every node (3 pA at 3 V) fixes that, and the stage nodes
* start on the ideal ladder.
.options rshunt=1e12
.ic v(xpump.n1)={vdd+(vhold-vdd)/3} v(xpump.n2)={vdd+2*(vhold-vdd)/3}

.control
set num_threads=1

* Overdrive of a switch is its VGS (from the lower channel terminal for the NMOS, the higher for
* the PMOS) less the PSP model's own threshold vth at that device's bias (its VSB and VDS), read
* through the @ probe just before its gate starts to turn off in period 21. A constant-current
* threshold (100 nA*W/L at 50 mV, zero VSB, slow_cold) lies 6 mV (NMOS) and 43 mV (PMOS) above vth.
set stages = ( 1 2 3 )
set units = ( a b1 b2 b3 )
save i(vhold)
foreach s $stages
  foreach u $units
    save v(xpump.s{$s}{$u}_a) v(xpump.s{$s}{$u}_b)
    save v(xpump.xs{$s}{$u}.gna) v(xpump.xs{$s}{$u}.gnb) v(xpump.xs{$s}{$u}.gpa) v(xpump.xs{$s}{$u}.gpb)
    save @n.xpump.xs{$s}{$u}.xmna.nsg13_hv_nmos[vth] @n.xpump.xs{$s}{$u}.xmnb.nsg13_hv_nmos[vth]
    save @n.xpump.xs{$s}{$u}.xmpa.nsg13_hv_pmos[vth] @n.xpump.xs{$s}{$u}.xmpb.nsg13_hv_pmos[vth]
  end
end
save v(vdd) v(xpump.n1) v(xpump.n2) v(vout)

set margin = 1
set counted = 0
foreach vheld 2.85 3.15
  alterparam vhold = $vheld
  reset
  tran 0.125n 550n

* NMOS A and PMOS B end their transfer as PH1 falls, NMOS B and PMOS A as PH2 falls
  let t1 = 21*25n + 12.5n - 1n - 50p
  let t2 = 22*25n - 1n - 50p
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
      let ov_na = v(xpump.xs{$s}{$u}.gna) - (na + vin - abs(na - vin))/2 - @n.xpump.xs{$s}{$u}.xmna.nsg13_hv_nmos[vth]
      let ov_nb = v(xpump.xs{$s}{$u}.gnb) - (nb + vin - abs(nb - vin))/2 - @n.xpump.xs{$s}{$u}.xmnb.nsg13_hv_nmos[vth]
      let ov_pa = (na + vout_stage + abs(na - vout_stage))/2 - v(xpump.xs{$s}{$u}.gpa) - @n.xpump.xs{$s}{$u}.xmpa.nsg13_hv_pmos[vth]
      let ov_pb = (nb + vout_stage + abs(nb - vout_stage))/2 - v(xpump.xs{$s}{$u}.gpb) - @n.xpump.xs{$s}{$u}.xmpb.nsg13_hv_pmos[vth]
      let m_na = -1
      let m_nb = -1
      let m_pa = -1
      let m_pb = -1
      meas tran m_na find ov_na at=t1
      meas tran m_pb find ov_pb at=t1
      meas tran m_nb find ov_nb at=t2
      meas tran m_pa find ov_pa at=t2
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

* 48 switches at two output levels, or the figure fails
if $counted < 96
  set margin = -1
end
let margin_mv = $margin*1000
echo "margin_mv = $&margin_mv"

alterparam vhold = 3.0
reset
tran 0.125n 550n
let capacity = -1
meas tran capacity avg i(vhold) from=450n to=550n
let capacity_ua = capacity*1e6
echo "capacity_ua = $&capacity_ua"

alterparam per = 250n
alterparam segb = 0
reset
tran 1.25n 5500n
let standby = -1
meas tran standby avg i(vhold) from=4500n to=5500n
let standby_capacity_ua = standby*1e6
echo "standby_capacity_ua = $&standby_capacity_ua"
.endc
.end
