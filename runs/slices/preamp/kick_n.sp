* bagra_slice_n kick on vin and on its tap, slices 16 and 31, vin at the tap, at 0.25 V and at 0.85 V

* Each slice's vin is driven from an ideal source through 1 kOhm with 2.5 pF to ground, so
* one slice's kick is read on its own. The tail line ntail comes from the next cut's bias
* block, enabled from the operating point on. Figures are peak to peak over the last full
* clock cycle (36 to 41 ns, period 5 ns), seven cycles after the operating point.

* supplies and reference, each slice on its own supply source for its current
Vdd vdd 0 {vdd}
Vdd16 vdd16 0 {vdd}
Vdd31 vdd31 0 {vdd}
Vref vrefp 0 {vref}

* inputs
Vin16 src16 0 0.55
Rsrc16 src16 vin16 1k
Cin16 vin16 0 2.5p
Vin31 src31 0 0.83125
Rsrc31 src31 vin31 1k
Cin31 vin31 0 2.5p

* bias block, enabled throughout
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

* 200 MHz clock, complementary edges, each through two kit inverters; clkp rises at about 1 ns + k 5 ns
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

* ladder: tail and top cells, slices 16 and 31 in place, the others as kit units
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
XRb42 b41 b42 0 rppd w=10u l=1u b=0
XRb43 b42 b43 0 rppd w=10u l=1u b=0
XRb44 b43 b44 0 rppd w=10u l=1u b=0
XRb45 b44 tap15 0 rppd w=10u l=1u b=0
XRm1 tap16 m1 0 rppd w=10u l=1u b=0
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
XRm39 m38 m39 0 rppd w=10u l=1u b=0
XRm40 m39 m40 0 rppd w=10u l=1u b=0
XRm41 m40 m41 0 rppd w=10u l=1u b=0
XRm42 m41 tap30 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test, each loaded by one kit inverter
Xslice16 vin16 tap15 tap16 clkp clkn en ntail q16 vdd16 0 bagra_slice_n
Xslice31 vin31 tap30 tap31 clkp clkn en ntail q31 vdd31 0 bagra_slice_n
Xload16 qb16 q16 vdd 0 sg13g2_inv_1
Xload31 qb31 q31 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(clkp) v(vin16) v(vin31) v(tap16) v(tap31) i(vdd16) i(vdd31) v(xslice16.dvin) v(xslice16.dtap) v(xslice31.dvin) v(xslice31.dtap) v(ntail) v(xslice16.cvin) v(xslice31.cvin) v(xslice16.src) v(xslice31.src)
let worst = 0
let worst_tap = 0
foreach index 1 2 3
  if $index = 1
    set case = tap
    alter vin16 dc = 0.55
    alter vin31 dc = 0.83125
  end
  if $index = 2
    set case = lo
    alter vin16 dc = 0.25
    alter vin31 dc = 0.25
  end
  if $index = 3
    set case = hi
    alter vin16 dc = 0.85
    alter vin31 dc = 0.85
  end
  tran 5p 41n 0 5p
  meas tran k16 pp v(vin16) from=36n to=41n
  meas tran k31 pp v(vin31) from=36n to=41n
  meas tran t16 pp v(tap16) from=36n to=41n
  meas tran t31 pp v(tap31) from=36n to=41n
  meas tran dv16 pp v(xslice16.dvin) from=36n to=41n
  meas tran dv31 pp v(xslice31.dvin) from=36n to=41n
  meas tran dt16 pp v(xslice16.dtap) from=36n to=41n
  meas tran dt31 pp v(xslice31.dtap) from=36n to=41n
  meas tran i16 avg i(vdd16) from=36n to=41n
  meas tran i31 avg i(vdd31) from=36n to=41n
  meas tran nt pp v(ntail) from=36n to=41n
  meas tran cv16 pp v(xslice16.cvin) from=36n to=41n
  meas tran cv31 pp v(xslice31.cvin) from=36n to=41n
  wrdata wave_$case v(clkp) v(vin16) v(vin31) v(tap16) v(tap31) v(xslice16.dvin) v(xslice16.dtap) v(xslice31.dvin) v(xslice31.dtap) v(xslice16.cvin) v(xslice31.cvin) v(xslice16.src) v(xslice31.src)
  set carry = ( "$&k16" "$&k31" "$&t16" "$&t31" "$&dv16" "$&dv31" "$&dt16" "$&dt31" "$&i16" "$&i31" "$&nt" "$&cv16" "$&cv31" )
  setplot const
  let kick_t16_$case = $carry[1] * 1000
  let kick_t31_$case = $carry[2] * 1000
  let tapkick_t16_$case = $carry[3] * 1000
  let tapkick_t31_$case = $carry[4] * 1000
  let dvin_t16_$case = $carry[5] * 1000
  let dvin_t31_$case = $carry[6] * 1000
  let dtap_t16_$case = $carry[7] * 1000
  let dtap_t31_$case = $carry[8] * 1000
  let isup_t16_$case = -$carry[9] * 1e6
  let isup_t31_$case = -$carry[10] * 1e6
  let ntail_pp_$case = $carry[11] * 1000
  let cvin_t16_$case = $carry[12] * 1000
  let cvin_t31_$case = $carry[13] * 1000
  print kick_t16_$case kick_t31_$case tapkick_t16_$case tapkick_t31_$case
  print dvin_t16_$case dvin_t31_$case dtap_t16_$case dtap_t31_$case
  print cvin_t16_$case cvin_t31_$case isup_t16_$case isup_t31_$case ntail_pp_$case
  if kick_t16_$case > worst
    let worst = kick_t16_$case
  end
  if kick_t31_$case > worst
    let worst = kick_t31_$case
  end
  if tapkick_t16_$case > worst_tap
    let worst_tap = tapkick_t16_$case
  end
  if tapkick_t31_$case > worst_tap
    let worst_tap = tapkick_t31_$case
  end
end
let kick_n_mv = worst
let tapkick_n_mv = worst_tap
print kick_n_mv tapkick_n_mv
.endc

.end
