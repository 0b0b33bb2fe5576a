* bagra_slice_p kick on vin and on its tap, slices 1 and 15, vin at the tap, at 0.25 V and at 0.85 V

* Each slice's vin is driven from an ideal source through 1 kOhm with 2.5 pF to ground, so
* one slice's kick is read on its own. The tail line ptail and the well line vwell come from
* the next cut's bias block, enabled from the operating point on. Each slice has its own
* supply source, for its current. Figures are peak to peak over the last full clock cycle
* (36 to 41 ns, the clock's period is 5 ns), after seven cycles from the operating point.

* supplies and reference
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd15 vdd15 0 {vdd}
Vref vrefp 0 {vref}

* inputs
Vin1 src1 0 0.26875
Rsrc1 src1 vin1 1k
Cin1 vin1 0 2.5p
Vin15 src15 0 0.53125
Rsrc15 src15 vin15 1k
Cin15 vin15 0 2.5p

* bias block, enabled throughout
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

* 200 MHz clock, complementary edges, each through two kit inverters; clkn falls (evaluation) at about 1 ns + k 5 ns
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

* ladder: tail and top cells, slices 1 and 15 in place, the others as kit units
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
XRm36 m35 m36 0 rppd w=10u l=1u b=0
XRm37 m36 m37 0 rppd w=10u l=1u b=0
XRm38 m37 m38 0 rppd w=10u l=1u b=0
XRm39 m38 tap14 0 rppd w=10u l=1u b=0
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
Xslice1 vin1 tap0 tap1 clkp clkn en ptail vwell q1 vdd1 0 bagra_slice_p
Xslice15 vin15 tap14 tap15 clkp clkn en ptail vwell q15 vdd15 0 bagra_slice_p
Xload1 qb1 q1 vdd 0 sg13g2_inv_1
Xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
save v(vin1) v(vin15) v(tap1) v(tap15) i(vdd1) i(vdd15) v(xslice1.pa) v(xslice1.pb) v(xslice15.pa) v(xslice15.pb) v(clkn) v(ptail)
let worst = 0
let worst_tap = 0
foreach c 1 2 3
  if $c = 1
    set case = tap
    alter vin1 dc = 0.26875
    alter vin15 dc = 0.53125
  end
  if $c = 2
    set case = lo
    alter vin1 dc = 0.25
    alter vin15 dc = 0.25
  end
  if $c = 3
    set case = hi
    alter vin1 dc = 0.85
    alter vin15 dc = 0.85
  end
  tran 5p 41n 0 5p
  meas tran k1 pp v(vin1) from=36n to=41n
  meas tran k15 pp v(vin15) from=36n to=41n
  meas tran k1prev pp v(vin1) from=31n to=36n
  meas tran k15prev pp v(vin15) from=31n to=36n
  meas tran t1 pp v(tap1) from=36n to=41n
  meas tran t15 pp v(tap15) from=36n to=41n
  meas tran pa1 pp v(xslice1.pa) from=36n to=41n
  meas tran pa15 pp v(xslice15.pa) from=36n to=41n
  meas tran pb1 pp v(xslice1.pb) from=36n to=41n
  meas tran pb15 pp v(xslice15.pb) from=36n to=41n
  meas tran i1 avg i(vdd1) from=36n to=41n
  meas tran i15 avg i(vdd15) from=36n to=41n
  meas tran pt pp v(ptail) from=36n to=41n
  wrdata wave_$case v(clkn) v(vin1) v(vin15) v(xslice1.pa) v(xslice1.pb) v(xslice15.pa) v(xslice15.pb) v(tap1) v(tap15)
  set carry = ( "$&k1" "$&k15" "$&k1prev" "$&k15prev" "$&t1" "$&t15" "$&pa1" "$&pa15" "$&pb1" "$&pb15" "$&i1" "$&i15" "$&pt" )
  setplot const
  let kick_t1_$case = $carry[1] * 1000
  let kick_t15_$case = $carry[2] * 1000
  let kickprev_t1_$case = $carry[3] * 1000
  let kickprev_t15_$case = $carry[4] * 1000
  let tapkick_t1_$case = $carry[5] * 1000
  let tapkick_t15_$case = $carry[6] * 1000
  let pa_t1_$case = $carry[7] * 1000
  let pa_t15_$case = $carry[8] * 1000
  let pb_t1_$case = $carry[9] * 1000
  let pb_t15_$case = $carry[10] * 1000
  let isup_t1_$case = -$carry[11] * 1e6
  let isup_t15_$case = -$carry[12] * 1e6
  let ptail_$case = $carry[13] * 1000
  print kick_t1_$case kick_t15_$case kickprev_t1_$case kickprev_t15_$case
  print tapkick_t1_$case tapkick_t15_$case pa_t1_$case pa_t15_$case pb_t1_$case pb_t15_$case
  print isup_t1_$case isup_t15_$case ptail_$case
  if kick_t1_$case > worst
    let worst = kick_t1_$case
  end
  if kick_t15_$case > worst
    let worst = kick_t15_$case
  end
  if tapkick_t1_$case > worst_tap
    let worst_tap = tapkick_t1_$case
  end
  if tapkick_t15_$case > worst_tap
    let worst_tap = tapkick_t15_$case
  end
end
let kick_p_mv = worst
let tapkick_p_mv = worst_tap
print kick_p_mv tapkick_p_mv
.endc

.end
