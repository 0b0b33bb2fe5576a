bagra preamplifier lag of the P slice at tap 15 and the N slice at tap 16, one-code steps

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

* gate load of the 29 slices left out
XCrest vin_int 0 cap_cmim w=30u l=30u

* bias block, enabled throughout
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

* 200 MHz clock, running through the steps as in the converter, complementary edges, each
* through two kit inverters
Vclk clks 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
Xc1 c1 clks vdd 0 sg13g2_inv_2
Xc2 clkp c1 vdd 0 sg13g2_inv_8
Xc3 c2 clkbs vdd 0 sg13g2_inv_2
Xc4 clkn c2 vdd 0 sg13g2_inv_8

* enable, low at power-up so every q starts low
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xe1 e1 ens vdd 0 sg13g2_inv_1
Xe2 en e1 vdd 0 sg13g2_inv_1

* ladder: tail and top cells, the segments of the other 29 slices as kit units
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
XRt1 tap16 t1 0 rppd w=10u l=1u b=0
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
XRt45 t44 tap31 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test, each loaded by one kit inverter
Xslice15 vin_int tap14 tap15 clkp clkn en ptail vwell q15 vdd 0 bagra_slice_p
Xslice16 vin_int tap15 tap16 clkp clkn en ntail q16 vdd 0 bagra_slice_n
Xload15 qb15 q15 vdd 0 sg13g2_inv_1
Xload16 qb16 q16 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vin_int) v(q15) v(q16) v(xslice15.pa) v(xslice15.pb) v(xslice16.dvin) v(xslice16.dtap) v(vdd)
op
let supply = v(vdd)
setplot const
let vh = op1.supply / 2
let bad = 0

foreach k 15 16
  * threshold by bisection, one evaluation from the settled input
  let tapv = 0.85 * (40 + 3 * $k) / 136
  let lo = tapv - 0.03
  let hi = tapv + 0.03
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

  * one code centred on the threshold, up at 25 ns and down at 55 ns
  let vdn = thr - 0.009375
  let vup = thr + 0.009375
  alter @vin[pwl] = [ 0 $&vdn 25n $&vdn 25.05n $&vup 55n $&vup 55.05n $&vdn 1u $&vdn ]
  tran 10p 85n 0 10p

  * differential output, rising with vin
  if $k = 15
    let dout = v(xslice15.pb) - v(xslice15.pa)
    wrdata lag_p.txt v(vin_int) dout
  else
    let dout = v(xslice16.dtap) - v(xslice16.dvin)
    wrdata lag_n.txt v(vin_int) dout
  end

  * Settled levels are averages over one whole clock cycle, so the latch's kick at the two
  * clock edges drops out of the middle.
  meas tran vin0 avg v(vin_int) from=20n to=25n
  meas tran vin1 avg v(vin_int) from=50n to=55n
  meas tran vin2 avg v(vin_int) from=80n to=85n
  meas tran out0 avg dout from=20n to=25n
  meas tran out1 avg dout from=50n to=55n
  meas tran out2 avg dout from=80n to=85n
  let vinmid_up = (vin0 + vin1) / 2
  let vinmid_dn = (vin1 + vin2) / 2
  let outmid_up = (out0 + out1) / 2
  let outmid_dn = (out1 + out2) / 2

  * The last crossing in each window counts. A kick at a clock edge can carry the output
  * back over its middle once more, and only after the last crossing does every
  * evaluation see the new side.
  let tin_up = -1
  let tin_dn = -1
  let tout_up = -1
  let tout_dn = -1
  let tfirst_up = -1
  let tfirst_dn = -1
  meas tran tin_up when v(vin_int)=$&vinmid_up cross=last from=25n to=55n
  meas tran tin_dn when v(vin_int)=$&vinmid_dn cross=last from=55n to=85n
  meas tran tout_up when dout=$&outmid_up cross=last from=25n to=55n
  meas tran tout_dn when dout=$&outmid_dn cross=last from=55n to=85n
  meas tran tfirst_up when dout=$&outmid_up cross=1 from=25n to=55n
  meas tran tfirst_dn when dout=$&outmid_dn cross=1 from=55n to=85n
  let lag_up = (tout_up - tin_up) * 1e9
  let lag_dn = (tout_dn - tin_dn) * 1e9
  let spread = (tout_up - tfirst_up) * 1e9
  if tout_dn - tfirst_dn > tout_up - tfirst_up
    let spread = (tout_dn - tfirst_dn) * 1e9
  end
  let swing_in = abs(vin1 - vin0) + abs(vin1 - vin2)
  let swing_out = abs(out1 - out0) + abs(out1 - out2)
  let miss = (tin_up lt 0) or (tin_dn lt 0) or (tout_up lt 0) or (tout_dn lt 0) or (tfirst_up lt 0) or (tfirst_dn lt 0)
  set carry = ( "$&lag_up" "$&lag_dn" "$&spread" "$&swing_in" "$&swing_out" "$&miss" )
  setplot const
  let lag_up = $carry[1]
  let lag_dn = $carry[2]
  let spread = $carry[3]
  let swing_in = $carry[4] / 2
  let swing_out = $carry[5] / 2
  let miss = $carry[6]
  echo "slice $k lag up $&lag_up ns, down $&lag_dn ns, output step $&swing_out V, crossings of the middle spread over $&spread ns"

  * missed crossing, step of other than one code, or no gain
  if miss > 0
    let bad = 1
  end
  if abs(swing_in - 0.01875) > 0.002
    let bad = 1
  end
  if swing_out < 2 * swing_in
    let bad = 1
  end
  if (lag_up le 0) or (lag_dn le 0)
    let bad = 1
  end
  let worst = lag_up
  if lag_dn > lag_up
    let worst = lag_dn
  end
  if $k = 15
    let lag_p_ns = worst
  else
    let lag_n_ns = worst
  end
end

if bad > 0
  echo "lag bench: a crossing is missing or out of range, so no figure is printed"
  quit 1
end
let lag_skew_ns = lag_p_ns - lag_n_ns
print lag_p_ns lag_n_ns lag_skew_ns
rusage all
.endc

.end
