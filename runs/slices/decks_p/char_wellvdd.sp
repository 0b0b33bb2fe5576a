* bagra_slice_p preamplifier operating point and gain at taps 1 and 15, pair well on vdd

Vdd vdd 0 {vdd}
Vin vin 0 dc 0.531 ac 1
Vtap tap 0 0.531
Vclkn clkn 0 {vdd}
Vclkp clkp 0 0
Ven en 0 {vdd}

* tail gate line, the bias block's reference diode on the 10 uA bench current
XD pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Iref pbias 0 {ibias}
XCpb pbias 0 cap_cmim w=14u l=14u

* well line, 10 uA through 20 kOhm below vdd
XRw vdd vwell 0 rppd w=0.5u l=38u b=0
Iw vwell 0 10u

Xs vin tap tap clkp clkn en pbias vdd q vdd 0 bagra_slice_p
Xload qb q vdd 0 sg13g2_inv_1

.control
foreach t 0.269 0.531
  alter vtap dc = $t
  let vp = $t + 0.001
  alter vin dc = $&vp
  op
  let d1 = v(xs.pa) - v(xs.pb)
  set carry = "$&d1"
  echo "tap $t tail $&v(xs.tail) pa $&v(xs.pa) pb $&v(xs.pb) pbias $&v(pbias) vwell $&v(vwell) isup $&i(vdd)"
  let vm = $t - 0.001
  alter vin dc = $&vm
  op
  let d2 = v(xs.pa) - v(xs.pb)
  let g = ($carry - d2) / 0.002
  let gain = -g
  let vload = (v(xs.pa) + v(xs.pb)) / 2
  let gm_id = gain / vload
  print gain vload gm_id
  alter vin dc = $t
  ac lin 1 10meg 10meg
  let cin_ff = -imag(i(vin)) / (2 * pi * 10e6) * 1e15
  print cin_ff
end
.endc

.end
