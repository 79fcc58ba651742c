* device voltages, junctions and returned charge; the deck sets window_from and window_to
let stage_in_1 = v(vdd)
let stage_out_1 = v(xdut.xpump.n1)
let stage_in_2 = v(xdut.xpump.n1)
let stage_out_2 = v(xdut.xpump.n2)
let stage_in_3 = v(xdut.xpump.n2)
let stage_out_3 = v(vout)
* hv pairs of the discharge nmos m1, then of each unit
let hv_vgs_v = vecmax(abs(v(xdut.enb)))
let hv_vgd_v = vecmax(abs(v(vout) - v(xdut.enb)))
let hv_vds_v = vecmax(abs(v(vout)))
let hv_vgs_at = vecmax(time * (abs(v(xdut.enb)) ge hv_vgs_v))
let hv_vgd_at = vecmax(time * (abs(v(vout) - v(xdut.enb)) ge hv_vgd_v))
let hv_vds_at = vecmax(time * (abs(v(vout)) ge hv_vds_v))
let hv_vgs_pair = 0
let hv_vgd_pair = 0
let hv_vds_pair = 0
set hv_vgs_unit = discharge
set hv_vgd_unit = discharge
set hv_vds_unit = discharge
let junction_forward_mv = 0
let junction_charge = 0
let window = (time ge window_from) * (time le window_to)
* stage 1 has its clamps tied off
let clamp_1 = 0*v(vdd)
let clamp_2 = v(xdut.clamp)
let clamp_3 = v(xdut.clamp)
foreach stage 1 2 3
  let in = stage_in_{$stage}
  let out = stage_out_{$stage}
  let clamp = clamp_{$stage}
  foreach part a b1 b2 b3
    let a = v(xdut.xpump.s{$stage}{$part}_a)
    let b = v(xdut.xpump.s{$stage}{$part}_b)
    let gna = v(xdut.xpump.xarray.s{$stage}{$part}_gna)
    let gnb = v(xdut.xpump.xarray.s{$stage}{$part}_gnb)
    let gpa = v(xdut.xpump.xarray.s{$stage}{$part}_gpa)
    let gpb = v(xdut.xpump.xarray.s{$stage}{$part}_gpb)
    let cm = v(xdut.xpump.xarray.s{$stage}{$part}_cm)
    * the pairs of a unit, numbered as in the lists that name them below
    let vgs1 = abs(gna - in)
    let vgs2 = abs(gnb - in)
    let vgs3 = abs(gpa - out)
    let vgs4 = abs(gpb - out)
    let vgs5 = abs(in - cm)
    let vgd1 = abs(gna - a)
    let vgd2 = abs(gnb - b)
    let vgd3 = abs(gpa - a)
    let vgd4 = abs(gpb - b)
    let vgd5 = abs(gna - gnb)
    let vgd6 = abs(gpa - gpb)
    let vgd7 = abs(clamp - cm)
    let vds1 = abs(a - in)
    let vds2 = abs(b - in)
    let vds3 = abs(a - out)
    let vds4 = abs(b - out)
    let vds5 = vgs1
    let vds6 = vgs2
    let vds7 = vgs3
    let vds8 = vgs4
    let vds9 = abs(gna - cm)
    let vds10 = abs(gnb - cm)
    let vds11 = abs(cm)
    foreach pair 1 2 3 4 5
      let peak = vecmax(vgs{$pair})
      if peak > hv_vgs_v
        let hv_vgs_v = peak
        let hv_vgs_at = vecmax(time * (vgs{$pair} ge peak))
        let hv_vgs_pair = $pair
        set hv_vgs_unit = s{$stage}{$part}
      end
    end
    foreach pair 1 2 3 4 5 6 7
      let peak = vecmax(vgd{$pair})
      if peak > hv_vgd_v
        let hv_vgd_v = peak
        let hv_vgd_at = vecmax(time * (vgd{$pair} ge peak))
        let hv_vgd_pair = $pair
        set hv_vgd_unit = s{$stage}{$part}
      end
    end
    foreach pair 1 2 3 4 5 6 7 8 9 10 11
      let peak = vecmax(vds{$pair})
      if peak > hv_vds_v
        let hv_vds_v = peak
        let hv_vds_at = vecmax(time * (vds{$pair} ge peak))
        let hv_vds_pair = $pair
        set hv_vds_unit = s{$stage}{$part}
      end
    end
    let junction_forward_mv = max(junction_forward_mv, 1000*max(vecmax(a - out), vecmax(b - out)))
    let junction_forward_mv = max(junction_forward_mv, 1000*max(vecmax(in - a), vecmax(in - b)))
    let collector = abs(@q.xdut.xpump.xq{$stage}{$part}_a.qpnpmpa[ic]) + abs(@q.xdut.xpump.xq{$stage}{$part}_b.qpnpmpa[ic])
    let charge = integ(collector * window)
    let junction_charge = junction_charge + charge[length(charge) - 1]
  end
end

* low-voltage drivers against their rails
let lv_overshoot_mv = 0
let lv_peak_v = 0
foreach net pla_sega plb_sega ph1_sega ph2_sega ph1n_sega ph2n_sega pla_segb plb_segb ph1_segb ph2_segb ph1n_segb ph2n_segb
  let node = v(xdut.{$net})
  let lv_overshoot_mv = max(lv_overshoot_mv, 1000*max(vecmax(node - v(vdd)), vecmax(-node)))
  let to_vss = vecmax(node)
  let to_vdd = vecmax(v(vdd) - node)
  if to_vss > lv_peak_v
    let lv_peak_v = to_vss
    let lv_at = vecmax(time * (node ge to_vss))
    set lv_where = "{$net} against vss"
  end
  if to_vdd > lv_peak_v
    let lv_peak_v = to_vdd
    let lv_at = vecmax(time * (v(vdd) - node ge to_vdd))
    set lv_where = "{$net} against vdd"
  end
end

* charge through the array's output pin, forward and backward; the net current hides a channel that
* returns charge while another delivers, so the returned figure is a lower bound
let returning = i(v.xdut.xpump.vreturn) * window
let backward = integ(returning * (returning gt 0))
let forward = integ(-returning * (returning lt 0))
let returned = backward[length(backward) - 1]
let delivered = forward[length(forward) - 1]
let phase_high = (v(xdut.phase) gt v(vdd)/2) * window
let samples = length(phase_high)
let toggles = mean(abs(phase_high[1, samples - 1] - phase_high[0, samples - 2])) * (samples - 1)
let returned_pct = 100*returned/delivered
let returned_fc = 1e15*returned/max(toggles, 1)
let junction_pct = 100*junction_charge/delivered
print hv_vgs_v hv_vgd_v hv_vds_v lv_overshoot_mv junction_forward_mv junction_pct returned_pct returned_fc toggles

* where each peak is, as text lines that carry no figure
let hv_peak_v = max(hv_vgs_v, max(hv_vgd_v, hv_vds_v))
print hv_peak_v lv_peak_v
set vgs_pairs = ( "m1 gate enb to source vss" "mna and mrnb gate gna to source in, mca gate in to drain gna" "mnb and mrna gate gnb to source in, mcb gate in to drain gnb" "mpa and mrpb gate gpa to source out" "mpb and mrpa gate gpb to source out" "mca and mcb gate in to source cm" )
set vgd_pairs = ( "m1 gate enb to drain vout" "mna gate gna to drain a" "mnb gate gnb to drain b" "mpa gate gpa to drain a" "mpb gate gpb to drain b" "mrna gate gnb to drain gna and mrnb gate gna to drain gnb" "mrpa gate gpb to drain gpa and mrpb gate gpa to drain gpb" "mcm gate clamp to drain cm" )
set vds_pairs = ( "m1 drain vout to source vss" "mna drain a to source in" "mnb drain b to source in" "mpa drain a to source out" "mpb drain b to source out" "mrna drain gna to source in" "mrnb drain gnb to source in" "mrpa drain gpa to source out" "mrpb drain gpb to source out" "mca drain gna to source cm" "mcb drain gnb to source cm" "mcm drain cm to source vss" )
let hv_vgs_ns = 1e9*hv_vgs_at
let hv_vgd_ns = 1e9*hv_vgd_at
let hv_vds_ns = 1e9*hv_vds_at
let lv_ns = 1e9*lv_at
let number = 0
foreach pair $vgs_pairs
  if number = hv_vgs_pair
    echo "hv_vgs_v peak of $&hv_vgs_v V at $&hv_vgs_ns ns in $hv_vgs_unit, $pair"
  end
  let number = number + 1
end
let number = 0
foreach pair $vgd_pairs
  if number = hv_vgd_pair
    echo "hv_vgd_v peak of $&hv_vgd_v V at $&hv_vgd_ns ns in $hv_vgd_unit, $pair"
  end
  let number = number + 1
end
let number = 0
foreach pair $vds_pairs
  if number = hv_vds_pair
    echo "hv_vds_v peak of $&hv_vds_v V at $&hv_vds_ns ns in $hv_vds_unit, $pair"
  end
  let number = number + 1
end
echo "lv_peak_v peak of $&lv_peak_v V at $&lv_ns ns, $lv_where"
