* bagra_slice_p decision time at taps 1, 14 and 15, 4.7 mV either side of each threshold, and full scale

* supplies and reference
Vdd vdd 0 {vdd}
Vref vrefp 0 {vref}

* input through the 1 kOhm source and the input mux
Vin vsrc 0 pwl(0 0.531 1u 0.531)
Rsrc vsrc vin 1k
Vforce fsrc 0 0.803
Rforce fsrc vforce 1k
Vsel sel 0 0
Xmux vin vforce sel vin_int vdd 0 bagra_inmux

* gate load of the 28 slices left out
XCrest vin_int 0 cap_cmim w=30u l=30u

* clock: complementary edges, each through two kit inverters
Vclk clks 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
Vclkb clkbs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.5n 0 3.55n {vdd})
Xc1 c1 clks vdd 0 sg13g2_inv_2
Xc2 clkp c1 vdd 0 sg13g2_inv_8
Xc3 c2 clkbs vdd 0 sg13g2_inv_2
Xc4 clkn c2 vdd 0 sg13g2_inv_8

* enable, low at power-up so every q starts low
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xe1 e1 ens vdd 0 sg13g2_inv_1
Xe2 en e1 vdd 0 sg13g2_inv_1

* tail gate line: the bias block's reference diode on the bench current
XDref pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
Iref pbias 0 {ibias}
XCpb pbias 0 cap_cmim w=14u l=14u

* well line: 10 uA pulled through 20 kOhm of rppd below vdd
XRw vdd vwell 0 rppd w=0.5u l=38u b=0
Iw vwell 0 10u

* ladder: tail and top cells, slices 1, 14 and 15 in place, the others as kit units
Xtail tap0 0 bagra_ladder_tail
XRm1 tap1 m1 0 rppd w=10u l=1u b=0
XRm2 m1 m2 0 rppd w=10u l=1u b=0
XRm3 m2 m3 0 rppd w=10u l=1u b=0
XRm4 m3 m4 0 rppd w=10u l=1u b=0
XRm5 m4 m5 0 rppd w=10u l=1u b=0
XRm6 m5 m6 0 rppd w=10u l=1u b=0
XRm7 m6 m7 0 rppd w=10u l=1u b=0
XRm8 m7 m8 0 rppd w=10u l=1u b=0
XRm9 m8 m9 0 rppd w=10u l=1u b=0
XRm10 m9 m10 0 rppd w=10u l=1u b=0
XRm11 m10 m11 0 rppd w=10u l=1u b=0
XRm12 m11 m12 0 rppd w=10u l=1u b=0
XRm13 m12 m13 0 rppd w=10u l=1u b=0
XRm14 m13 m14 0 rppd w=10u l=1u b=0
XRm15 m14 m15 0 rppd w=10u l=1u b=0
XRm16 m15 m16 0 rppd w=10u l=1u b=0
XRm17 m16 m17 0 rppd w=10u l=1u b=0
XRm18 m17 m18 0 rppd w=10u l=1u b=0
XRm19 m18 m19 0 rppd w=10u l=1u b=0
XRm20 m19 m20 0 rppd w=10u l=1u b=0
XRm21 m20 m21 0 rppd w=10u l=1u b=0
XRm22 m21 m22 0 rppd w=10u l=1u b=0
XRm23 m22 m23 0 rppd w=10u l=1u b=0
XRm24 m23 m24 0 rppd w=10u l=1u b=0
XRm25 m24 m25 0 rppd w=10u l=1u b=0
XRm26 m25 m26 0 rppd w=10u l=1u b=0
XRm27 m26 m27 0 rppd w=10u l=1u b=0
XRm28 m27 m28 0 rppd w=10u l=1u b=0
XRm29 m28 m29 0 rppd w=10u l=1u b=0
XRm30 m29 m30 0 rppd w=10u l=1u b=0
XRm31 m30 m31 0 rppd w=10u l=1u b=0
XRm32 m31 m32 0 rppd w=10u l=1u b=0
XRm33 m32 m33 0 rppd w=10u l=1u b=0
XRm34 m33 m34 0 rppd w=10u l=1u b=0
XRm35 m34 m35 0 rppd w=10u l=1u b=0
XRm36 m35 tap13 0 rppd w=10u l=1u b=0
XRt1 tap15 t1 0 rppd w=10u l=1u b=0
XRt2 t1 t2 0 rppd w=10u l=1u b=0
XRt3 t2 t3 0 rppd w=10u l=1u b=0
XRt4 t3 t4 0 rppd w=10u l=1u b=0
XRt5 t4 t5 0 rppd w=10u l=1u b=0
XRt6 t5 t6 0 rppd w=10u l=1u b=0
XRt7 t6 t7 0 rppd w=10u l=1u b=0
XRt8 t7 t8 0 rppd w=10u l=1u b=0
XRt9 t8 t9 0 rppd w=10u l=1u b=0
XRt10 t9 t10 0 rppd w=10u l=1u b=0
XRt11 t10 t11 0 rppd w=10u l=1u b=0
XRt12 t11 t12 0 rppd w=10u l=1u b=0
XRt13 t12 t13 0 rppd w=10u l=1u b=0
XRt14 t13 t14 0 rppd w=10u l=1u b=0
XRt15 t14 t15 0 rppd w=10u l=1u b=0
XRt16 t15 t16 0 rppd w=10u l=1u b=0
XRt17 t16 t17 0 rppd w=10u l=1u b=0
XRt18 t17 t18 0 rppd w=10u l=1u b=0
XRt19 t18 t19 0 rppd w=10u l=1u b=0
XRt20 t19 t20 0 rppd w=10u l=1u b=0
XRt21 t20 t21 0 rppd w=10u l=1u b=0
XRt22 t21 t22 0 rppd w=10u l=1u b=0
XRt23 t22 t23 0 rppd w=10u l=1u b=0
XRt24 t23 t24 0 rppd w=10u l=1u b=0
XRt25 t24 t25 0 rppd w=10u l=1u b=0
XRt26 t25 t26 0 rppd w=10u l=1u b=0
XRt27 t26 t27 0 rppd w=10u l=1u b=0
XRt28 t27 t28 0 rppd w=10u l=1u b=0
XRt29 t28 t29 0 rppd w=10u l=1u b=0
XRt30 t29 t30 0 rppd w=10u l=1u b=0
XRt31 t30 t31 0 rppd w=10u l=1u b=0
XRt32 t31 t32 0 rppd w=10u l=1u b=0
XRt33 t32 t33 0 rppd w=10u l=1u b=0
XRt34 t33 t34 0 rppd w=10u l=1u b=0
XRt35 t34 t35 0 rppd w=10u l=1u b=0
XRt36 t35 t36 0 rppd w=10u l=1u b=0
XRt37 t36 t37 0 rppd w=10u l=1u b=0
XRt38 t37 t38 0 rppd w=10u l=1u b=0
XRt39 t38 t39 0 rppd w=10u l=1u b=0
XRt40 t39 t40 0 rppd w=10u l=1u b=0
XRt41 t40 t41 0 rppd w=10u l=1u b=0
XRt42 t41 t42 0 rppd w=10u l=1u b=0
XRt43 t42 t43 0 rppd w=10u l=1u b=0
XRt44 t43 t44 0 rppd w=10u l=1u b=0
XRt45 t44 t45 0 rppd w=10u l=1u b=0
XRt46 t45 t46 0 rppd w=10u l=1u b=0
XRt47 t46 t47 0 rppd w=10u l=1u b=0
XRt48 t47 tap31 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test, each loaded by one kit inverter
Xslice1 vin_int tap0 tap1 clkp clkn en pbias vwell q1 vdd 0 bagra_slice_p
Xslice14 vin_int tap13 tap14 clkp clkn en pbias vwell q14 vdd 0 bagra_slice_p
Xslice15 vin_int tap14 tap15 clkp clkn en pbias vwell q15 vdd 0 bagra_slice_p
Xload1 qb1 q1 vdd 0 sg13g2_inv_1
Xload14 qb14 q14 vdd 0 sg13g2_inv_1
Xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
save v(q1) v(q14) v(q15) v(clkn) v(vdd)
op
let supply = v(vdd)
setplot const
let vh = op1.supply / 2
let vddv = op1.supply
set vhs = "$&vh"
set vdds = "$&vddv"
let worst = 0
let bad = 0

* evaluation starts at the clkn fall near 1 ns; a second one at 31 ns after the input has settled
set wave1 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 )
set waveb1 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds )
set wave2 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 31n 0 31.05n $vdds 33.5n $vdds 33.55n 0 )
set waveb2 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds 31n $vdds 31.05n 0 33.5n 0 33.55n $vdds )

foreach k 1 14 15
  * threshold by bisection, one evaluation from the settled input
  let tapv = 0.85 * (40 + 3 * $k) / 136
  let lo = tapv - 0.03
  let hi = tapv + 0.03
  alter @vclk[pwl] = [ $wave1 ]
  alter @vclkb[pwl] = [ $waveb1 ]
  repeat 10
    let mid = (lo + hi) / 2
    alter @vin[pwl] = [ 0 $&mid 1u $&mid ]
    tran 10p 3.5n 0 20p
    meas tran qend find v(q$k) at=3.45n
    set carry = "$&qend"
    setplot const
    let qe = $carry
    if qe > vh
      let hi = mid
    else
      let lo = mid
    end
  end
  let thr = (lo + hi) / 2
  let offset_mv = (thr - tapv) * 1000
  echo "slice $k threshold $&thr V, $&offset_mv mV from its tap"
  if abs(offset_mv) gt 29.5
    let bad = 1
  end
  set thr$k = "$&thr"

  * q rises at thr + 4.7 mV, then falls at thr - 4.7 mV after a held-off settle
  let vup = thr + 0.0047
  let vdn = thr - 0.0047
  alter @vclk[pwl] = [ $wave2 ]
  alter @vclkb[pwl] = [ $waveb2 ]
  alter @vin[pwl] = [ 0 $&vup 4n $&vup 4.5n $&vdn 1u $&vdn ]
  tran 10p 34n 0 50p
  meas tran tclk1 when v(clkn)=$vhs fall=1
  meas tran tclk2 when v(clkn)=$vhs fall=2
  let tq1 = -1
  let tq2 = -1
  meas tran tq1 when v(q$k)=$vhs rise=1 from=1n to=3.5n
  meas tran tq2 when v(q$k)=$vhs fall=1 from=31n to=33.5n
  let tup = (tq1 - tclk1) * 1e9
  let tdn = (tq2 - tclk2) * 1e9
  let miss = (tq1 lt 0) or (tq2 lt 0)
  set carry = ( "$&tup" "$&tdn" "$&miss" )
  setplot const
  let tup = $carry[1]
  let tdn = $carry[2]
  echo "slice $k decision up $&tup ns, down $&tdn ns"
  if $carry[3] > 0
    let bad = 1
  end
  if tup > worst
    let worst = tup
  end
  if tdn > worst
    let worst = tdn
  end
end

* full scale at slices 1 and 15: from the far end of the input range to 4.7 mV past the
* threshold, evaluated after the input has settled
foreach k 1 15
  if $k = 1
    set thr = $thr1
  else
    set thr = $thr15
  end
  let vup = $thr + 0.0047
  let vdn = $thr - 0.0047
  foreach dir 1 2
    if $dir = 1
      alter @vin[pwl] = [ 0 0.25 4n 0.25 4.5n $&vup 1u $&vup ]
    else
      alter @vin[pwl] = [ 0 0.85 4n 0.85 4.5n $&vdn 1u $&vdn ]
    end
    tran 10p 34n 0 50p
    meas tran tclk2 when v(clkn)=$vhs fall=2
    let tq2 = -1
    if $dir = 1
      meas tran tq2 when v(q$k)=$vhs rise=1 from=31n to=33.5n
    else
      meas tran tq2 when v(q$k)=$vhs fall=1 from=31n to=33.5n
    end
    let tfs = (tq2 - tclk2) * 1e9
    let miss = tq2 lt 0
    set carry = ( "$&tfs" "$&miss" )
    setplot const
    let tfs = $carry[1]
    echo "slice $k full scale $dir decision $&tfs ns"
    if $carry[2] > 0
      let bad = 1
    end
    if tfs > worst
      let worst = tfs
    end
  end
end

if bad > 0
  echo tdec_p_ns = unresolved
else
  let tdec_p_ns = worst
  print tdec_p_ns
end
.endc

.end
