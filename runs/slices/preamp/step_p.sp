* bagra_slice_p one-code steps: slices 1 and 15, vin from ideal sources, each step 0.1 ns after an evaluation starts

* A one-code step (18.75 mV) lands 0.15 ns after an evaluation starts, so the preamplifier
* has one clock cycle until the next evaluation, which must read the new side (4.7 mV past
* the tap). Up: tap - 14.05 mV to tap + 4.7 mV at 21.2 ns; down: tap + 14.05 mV to
* tap - 4.7 mV at 61.2 ns (20 ns at tap + 14.05 mV between).

* supplies and reference
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd15 vdd15 0 {vdd}
Vref vrefp 0 {vref}

* inputs, ideal sources
Vin1 vin1 0 pwl(0 0.254700 21.2n 0.254700 21.25n 0.273450 41.2n 0.273450 41.25n 0.282800 61.2n 0.282800 61.25n 0.264050)
Vin15 vin15 0 pwl(0 0.517200 21.2n 0.517200 21.25n 0.535950 41.2n 0.535950 41.25n 0.545300 61.2n 0.545300 61.25n 0.526550)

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
save v(q1) v(q15) v(clkn) v(xslice1.pa) v(xslice1.pb) v(xslice15.pa) v(xslice15.pb) v(vdd)
tran 10p 72n 0 10p
let vh = v(vdd)[0] / 2
* evaluation starts (clkn falls) at about 21.05 and 61.05 ns; the next ones at 26.05 and 66.05 ns
meas tran te_up when v(clkn)=0.5 fall=6
meas tran te_dn when v(clkn)=0.5 fall=14
let tr_up = te_up + 2.3n
let tr_dn = te_dn + 2.3n
let tu2 = te_up + 10n
let td2 = te_dn + 5n
meas tran q1up find v(q1) at=$&tr_up
meas tran q15up find v(q15) at=$&tr_up
meas tran q15dn find v(q15) at=$&tr_dn
meas tran q1dn find v(q1) at=$&tr_dn
* preamplifier difference at the evaluation after the step against its value 3 cycles later
let d1 = v(xslice1.pa) - v(xslice1.pb)
let d15 = v(xslice15.pa) - v(xslice15.pb)
meas tran d1a find d1 at=te_up
meas tran d1b find d1 at=$&tu2
meas tran d15a find d15 at=te_up
meas tran d15b find d15 at=$&tu2
meas tran d1c find d1 at=te_dn
meas tran d1d find d1 at=$&td2
meas tran d15c find d15 at=te_dn
meas tran d15d find d15 at=$&td2
let up_errors = (q1up lt vh) + (q15up lt vh)
let dn_errors = (q1dn gt vh) + (q15dn gt vh)
let step_errors = up_errors + dn_errors
let te_up_ns = te_up * 1e9
let te_dn_ns = te_dn * 1e9
print te_up_ns te_dn_ns q1up q15up q1dn q15dn
print d1a d1b d15a d15b d1c d1d d15c d15d
print step_errors
.endc

.end
