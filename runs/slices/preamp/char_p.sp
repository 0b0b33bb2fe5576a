* bagra_slice_p preamplifier operating point, headroom and gain at taps 1 and 15, ptail from the bias block

Vdd vdd 0 {vdd}
Vin vin 0 dc 0.53125 ac 1
Vtap tap 0 0.53125
Vclkn clkn 0 {vdd}
Vclkp clkp 0 0
Ven en 0 {vdd}

Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

Xs vin tap tap clkp clkn en ptail vwell q vdd 0 bagra_slice_p
Xload qb q vdd 0 sg13g2_inv_1

.control
foreach k 1 15
  let t = 0.85 * (40 + 3 * $k) / 136
  alter vtap dc = t
  let vp = t + 0.001
  alter vin dc = vp
  op
  let d1 = v(xs.pa) - v(xs.pb)
  set carry = "$&d1"
  let vm = t - 0.001
  alter vin dc = vm
  op
  let d2 = v(xs.pa) - v(xs.pb)
  let g = -($carry - d2) / 0.002
  set carry = "$&g"
  alter vin dc = t
  op
  let gain_$k = $carry
  let tail_$k = v(xs.tail)
  let vsd_tail_$k = v(vdd) - v(xs.tail)
  let vsd_pair_$k = v(xs.tail) - v(xs.da)
  let vsd_casc_$k = v(xs.da) - v(xs.pa)
  let pa_$k = v(xs.pa)
  let ptail_v_$k = v(ptail)
  let vwell_v_$k = v(vwell)
  let isup_ua_$k = -i(vdd) * 1e6
  let vdss_pair_$k = @n.xs.xm1a.nsg13_lv_pmos[vdss]
  let vdss_casc_$k = @n.xs.xk1.nsg13_lv_pmos[vdss]
  let vdss_tail_$k = @n.xs.xt1.nsg13_lv_pmos[vdss]
  let id_pair_ua_$k = @n.xs.xm1a.nsg13_lv_pmos[ids] * 1e6
  let gmid_pair_$k = @n.xs.xm1a.nsg13_lv_pmos[gm] / @n.xs.xm1a.nsg13_lv_pmos[ids]
  let icatch_ua_$k = @n.xs.xq1.nsg13_lv_pmos[ids] * 1e6
  let icasc_ua_$k = @n.xs.xk1.nsg13_lv_pmos[ids] * 1e6
  print icatch_ua_$k icasc_ua_$k
  print gain_$k tail_$k vsd_tail_$k vsd_pair_$k vsd_casc_$k pa_$k ptail_v_$k vwell_v_$k
  print vdss_pair_$k vdss_casc_$k vdss_tail_$k id_pair_ua_$k gmid_pair_$k
  ac lin 1 10meg 10meg
  let cin_ff_$k = -imag(i(vin)) / (2 * pi * 10e6) * 1e15
  print cin_ff_$k
end

* far from the tap: vin at 0.25 V and 0.85 V, taps 1 and 15
foreach k 1 15
  foreach lv 250 850
    let t = 0.85 * (40 + 3 * $k) / 136
    alter vtap dc = t
    alter vin dc = $lv / 1000
    op
    let x_tail_$k\_$lv = v(xs.tail)
    let x_da_$k\_$lv = v(xs.da)
    let x_db_$k\_$lv = v(xs.db)
    let x_pa_$k\_$lv = v(xs.pa)
    let x_pb_$k\_$lv = v(xs.pb)
    let x_vsdc1_$k\_$lv = v(xs.da) - v(xs.pa)
    let x_vdssc1_$k\_$lv = @n.xs.xk1.nsg13_lv_pmos[vdss]
    let x_vsdp1_$k\_$lv = v(xs.tail) - v(xs.da)
    let x_vdssp1_$k\_$lv = @n.xs.xm1a.nsg13_lv_pmos[vdss]
    print x_tail_$k\_$lv x_da_$k\_$lv x_db_$k\_$lv x_pa_$k\_$lv x_pb_$k\_$lv x_vsdc1_$k\_$lv x_vdssc1_$k\_$lv x_vsdp1_$k\_$lv x_vdssp1_$k\_$lv
  end
end
.endc

.end
