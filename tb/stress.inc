* device voltages, junctions and returned charge; the deck sets window_from and window_to
let stage_in_1 = v(vdd)
let stage_out_1 = v(xdut.xpump.n1)
let stage_in_2 = v(xdut.xpump.n1)
let stage_out_2 = v(xdut.xpump.n2)
let stage_in_3 = v(xdut.xpump.n2)
let stage_out_3 = v(vout)
let hv_vgs_v = vecmax(abs(v(xdut.enb)))
let hv_vgd_v = vecmax(abs(v(vout) - v(xdut.enb)))
let hv_vds_v = vecmax(abs(v(vout)))
let junction_forward_mv = 0
let junction_charge = 0
let window = (time ge window_from) * (time le window_to)
foreach stage 1 2 3
  let in = stage_in_{$stage}
  let out = stage_out_{$stage}
  foreach part a b1 b2 b3
    let a = v(xdut.xpump.s{$stage}{$part}_a)
    let b = v(xdut.xpump.s{$stage}{$part}_b)
    let gna = v(xdut.xpump.xarray.s{$stage}{$part}_gna)
    let gnb = v(xdut.xpump.xarray.s{$stage}{$part}_gnb)
    let gpa = v(xdut.xpump.xarray.s{$stage}{$part}_gpa)
    let gpb = v(xdut.xpump.xarray.s{$stage}{$part}_gpb)
    let hv_vgs_v = max(hv_vgs_v, max(vecmax(abs(gna - in)), vecmax(abs(gnb - in))))
    let hv_vgs_v = max(hv_vgs_v, max(vecmax(abs(gpa - out)), vecmax(abs(gpb - out))))
    let hv_vgd_v = max(hv_vgd_v, max(vecmax(abs(gna - a)), vecmax(abs(gnb - b))))
    let hv_vgd_v = max(hv_vgd_v, max(vecmax(abs(gpa - a)), vecmax(abs(gpb - b))))
    let hv_vgd_v = max(hv_vgd_v, max(vecmax(abs(gna - gnb)), vecmax(abs(gpa - gpb))))
    let hv_vds_v = max(hv_vds_v, max(vecmax(abs(a - in)), vecmax(abs(b - in))))
    let hv_vds_v = max(hv_vds_v, max(vecmax(abs(a - out)), vecmax(abs(b - out))))
    let junction_forward_mv = max(junction_forward_mv, 1000*max(vecmax(a - out), vecmax(b - out)))
    let junction_forward_mv = max(junction_forward_mv, 1000*max(vecmax(in - a), vecmax(in - b)))
    let collector = abs(@q.xdut.xpump.xq{$stage}{$part}_a.qpnpmpa[ic]) + abs(@q.xdut.xpump.xq{$stage}{$part}_b.qpnpmpa[ic])
    let charge = integ(collector * window)
    let junction_charge = junction_charge + charge[length(charge) - 1]
  end
end

* low-voltage drivers against their rails
let lv_overshoot_mv = 0
foreach net pla_sega plb_sega ph1_sega ph2_sega ph1n_sega ph2n_sega pla_segb plb_segb ph1_segb ph2_segb ph1n_segb ph2n_segb
  let node = v(xdut.{$net})
  let lv_overshoot_mv = max(lv_overshoot_mv, 1000*max(vecmax(node - v(vdd)), vecmax(-node)))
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
