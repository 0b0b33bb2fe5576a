* bagra decision time at taps 15, 16 and 17, 4.7 mV either side of each threshold, and full scale

* supplies and reference
Vdd vdd 0 {vdd}
Vref vrefp 0 {vref}

* input through the 1 kOhm source and the input mux
Vin vsrc 0 pwl(0 0.55 1u 0.55)
Rsrc vsrc vin 1k
Vforce fsrc 0 0.803
Rforce fsrc vforce 1k
Vsel sel 0 0
Xmux vin vforce sel vin_int vdd 0 bagra_inmux

* gate load of the 28 slices left out
XCrest vin_int 0 cap_cmim w=30u l=30u

* Bias lines from the bias block, which stays enabled while the slices' en pulses, so the
* tails conduct from the operating point on
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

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

* ladder: tail and top cells, the 14 slices' segments on each side as kit units
Xtail tap0 0 bagra_ladder_tail
XRb1 tap0 b1 0 rppd w=10u l=1u b=0
XRb2 b1 b2 0 rppd w=10u l=1u b=0
XRb3 b2 b3 0 rppd w=10u l=1u b=0
XRb4 b3 b4 0 rppd w=10u l=1u b=0
XRb5 b4 b5 0 rppd w=10u l=1u b=0
XRb6 b5 b6 0 rppd w=10u l=1u b=0
XRb7 b6 b7 0 rppd w=10u l=1u b=0
XRb8 b7 b8 0 rppd w=10u l=1u b=0
XRb9 b8 b9 0 rppd w=10u l=1u b=0
XRb10 b9 b10 0 rppd w=10u l=1u b=0
XRb11 b10 b11 0 rppd w=10u l=1u b=0
XRb12 b11 b12 0 rppd w=10u l=1u b=0
XRb13 b12 b13 0 rppd w=10u l=1u b=0
XRb14 b13 b14 0 rppd w=10u l=1u b=0
XRb15 b14 b15 0 rppd w=10u l=1u b=0
XRb16 b15 b16 0 rppd w=10u l=1u b=0
XRb17 b16 b17 0 rppd w=10u l=1u b=0
XRb18 b17 b18 0 rppd w=10u l=1u b=0
XRb19 b18 b19 0 rppd w=10u l=1u b=0
XRb20 b19 b20 0 rppd w=10u l=1u b=0
XRb21 b20 b21 0 rppd w=10u l=1u b=0
XRb22 b21 b22 0 rppd w=10u l=1u b=0
XRb23 b22 b23 0 rppd w=10u l=1u b=0
XRb24 b23 b24 0 rppd w=10u l=1u b=0
XRb25 b24 b25 0 rppd w=10u l=1u b=0
XRb26 b25 b26 0 rppd w=10u l=1u b=0
XRb27 b26 b27 0 rppd w=10u l=1u b=0
XRb28 b27 b28 0 rppd w=10u l=1u b=0
XRb29 b28 b29 0 rppd w=10u l=1u b=0
XRb30 b29 b30 0 rppd w=10u l=1u b=0
XRb31 b30 b31 0 rppd w=10u l=1u b=0
XRb32 b31 b32 0 rppd w=10u l=1u b=0
XRb33 b32 b33 0 rppd w=10u l=1u b=0
XRb34 b33 b34 0 rppd w=10u l=1u b=0
XRb35 b34 b35 0 rppd w=10u l=1u b=0
XRb36 b35 b36 0 rppd w=10u l=1u b=0
XRb37 b36 b37 0 rppd w=10u l=1u b=0
XRb38 b37 b38 0 rppd w=10u l=1u b=0
XRb39 b38 b39 0 rppd w=10u l=1u b=0
XRb40 b39 b40 0 rppd w=10u l=1u b=0
XRb41 b40 b41 0 rppd w=10u l=1u b=0
XRb42 b41 tap14 0 rppd w=10u l=1u b=0
XRt1 tap17 t1 0 rppd w=10u l=1u b=0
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
XRt42 t41 tap31 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test, each loaded by one kit inverter
Xslice15 vin_int tap14 tap15 clkp clkn en ptail vwell q15 vdd 0 bagra_slice_p
Xslice16 vin_int tap15 tap16 clkp clkn en ntail q16 vdd 0 bagra_slice_n
Xslice17 vin_int tap16 tap17 clkp clkn en ntail q17 vdd 0 bagra_slice_n
Xload15 qb15 q15 vdd 0 sg13g2_inv_1
Xload16 qb16 q16 vdd 0 sg13g2_inv_1
Xload17 qb17 q17 vdd 0 sg13g2_inv_1

.control
save v(q15) v(q16) v(q17) v(clkp) v(clkn) v(vdd)
op
let supply = v(vdd)
setplot const
let vh = op1.supply / 2
let vddv = op1.supply
set vhs = "$&vh"
set vdds = "$&vddv"
let worst_p = 0
let worst_n = 0
let bad = 0

* evaluation edge at 1 ns; a second one at 31 ns after the input has settled
set wave1 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 )
set waveb1 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds )
set wave2 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 31n 0 31.05n $vdds 33.5n $vdds 33.55n 0 )
set waveb2 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds 31n $vdds 31.05n 0 33.5n 0 33.55n $vdds )

foreach k 15 16 17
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

  * q rises at thr + 4.7 mV, then falls at thr - 4.7 mV after a held-off settle
  let vup = thr + 0.0047
  let vdn = thr - 0.0047
  alter @vclk[pwl] = [ $wave2 ]
  alter @vclkb[pwl] = [ $waveb2 ]
  alter @vin[pwl] = [ 0 $&vup 4n $&vup 4.5n $&vdn 1u $&vdn ]
  tran 10p 34n 0 50p

  * each kind is timed from the clock phase that starts its evaluation
  if $k = 15
    meas tran tclk1 when v(clkn)=$vhs fall=1
    meas tran tclk2 when v(clkn)=$vhs fall=2
  else
    meas tran tclk1 when v(clkp)=$vhs rise=1
    meas tran tclk2 when v(clkp)=$vhs rise=2
  end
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
  let miss = $carry[3]
  echo "slice $k decision up $&tup ns, down $&tdn ns"
  if miss
    let bad = 1
  end
  if $k = 15
    if tup > worst_p
      let worst_p = tup
    end
    if tdn > worst_p
      let worst_p = tdn
    end
  else
    if tup > worst_n
      let worst_n = tup
    end
    if tdn > worst_n
      let worst_n = tdn
    end
  end
end

* full scale: 0.85 V, then 0.25 V
alter @vin[pwl] = [ 0 0.85 4n 0.85 4.5n 0.25 1u 0.25 ]
tran 10p 34n 0 50p
meas tran tclkp1 when v(clkp)=$vhs rise=1
meas tran tclkp2 when v(clkp)=$vhs rise=2
meas tran tclkn1 when v(clkn)=$vhs fall=1
meas tran tclkn2 when v(clkn)=$vhs fall=2
foreach k 15 16 17
  let tq1 = -1
  let tq2 = -1
  meas tran tq1 when v(q$k)=$vhs rise=1 from=1n to=3.5n
  meas tran tq2 when v(q$k)=$vhs fall=1 from=31n to=33.5n
  if $k = 15
    let tup = (tq1 - tclkn1) * 1e9
    let tdn = (tq2 - tclkn2) * 1e9
  else
    let tup = (tq1 - tclkp1) * 1e9
    let tdn = (tq2 - tclkp2) * 1e9
  end
  let miss = (tq1 lt 0) or (tq2 lt 0)
  echo "slice $k full scale up $&tup ns, down $&tdn ns"
  set fs$k = ( "$&tup" "$&tdn" "$&miss" )
end
setplot const
foreach k 15 16 17
  if $k = 15
    set carry = ( $fs15 )
  end
  if $k = 16
    set carry = ( $fs16 )
  end
  if $k = 17
    set carry = ( $fs17 )
  end
  let tup = $carry[1]
  let tdn = $carry[2]
  if $carry[3] > 0
    let bad = 1
  end
  if $k = 15
    if tup > worst_p
      let worst_p = tup
    end
    if tdn > worst_p
      let worst_p = tdn
    end
  else
    if tup > worst_n
      let worst_n = tup
    end
    if tdn > worst_n
      let worst_n = tdn
    end
  end
end

if bad > 0
  echo tdec_p_ns = unresolved
  echo tdec_n_ns = unresolved
else
  let tdec_p_ns = worst_p
  let tdec_n_ns = worst_n
  print tdec_p_ns tdec_n_ns
end
rusage all
.endc

.end
