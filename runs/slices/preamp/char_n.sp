* bagra_slice_n preamplifier: gain, headroom and one-code step, slices 16 and 31, clock held in reset

* The clock is held in reset, so the latch stays precharged and the preamplifier is read
* alone. Each vin is driven through 1 kOhm with 2.5 pF to ground for the operating points,
* and the step source Vstep below it moves the source by one code in 50 ps.

* supplies and reference, each slice on its own supply source for its current
Vdd vdd 0 {vdd}
Vdd16 vdd16 0 {vdd}
Vdd31 vdd31 0 {vdd}
Vref vrefp 0 {vref}

* inputs
Vin16 src16 0 0.55
Vstep16 src16s src16 pwl(0 0 2n 0 2.05n 0)
Rsrc16 src16s vin16 1k
Cin16 vin16 0 2.5p
Vin31 src31 0 0.83125
Vstep31 src31s src31 pwl(0 0 2n 0 2.05n 0)
Rsrc31 src31s vin31 1k
Cin31 vin31 0 2.5p

* bias block, enabled throughout
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

* clock held in reset
Vclk clks 0 0
Vclkb clkbs 0 {vdd}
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
save all

* operating points, 2 mV either side of each tap, for gain, headroom and current
op
let t16 = v(tap16)
let t31 = v(tap31)
setplot const
let tap16v = op1.t16
let tap31v = op1.t31
foreach side -1 1
  let v16 = tap16v + $side * 0.002
  let v31 = tap31v + $side * 0.002
  alter vin16 dc = $&v16
  alter vin31 dc = $&v31
  op
end
setplot op2
let d16 = v(xslice16.dtap) - v(xslice16.dvin)
let d31 = v(xslice31.dtap) - v(xslice31.dvin)
setplot op3
let d16 = v(xslice16.dtap) - v(xslice16.dvin)
let d31 = v(xslice31.dtap) - v(xslice31.dvin)
let gain16 = (d16 - op2.d16) / 0.004
let gain31 = (d31 - op2.d31) / 0.004
let outcm16_v = (v(xslice16.dtap) + v(xslice16.dvin)) / 2
let outcm31_v = (v(xslice31.dtap) + v(xslice31.dvin)) / 2
let source16_v = v(xslice16.src)
let source31_v = v(xslice31.src)
let drain16_v = v(xslice16.cvin)
let drain31_v = v(xslice31.cvin)
let ntail_v = v(ntail)
let pair_vds31_v = @n.xslice31.xm1a.nsg13_lv_nmos[vds]
let pair_vdss31_v = @n.xslice31.xm1a.nsg13_lv_nmos[vdss]
let pair_vds16_v = @n.xslice16.xm1a.nsg13_lv_nmos[vds]
let pair_vdss16_v = @n.xslice16.xm1a.nsg13_lv_nmos[vdss]
let cascode_vds31_v = @n.xslice31.xc1.nsg13_lv_nmos[vds]
let cascode_vdss31_v = @n.xslice31.xc1.nsg13_lv_nmos[vdss]
let cascode_vds16_v = @n.xslice16.xc1.nsg13_lv_nmos[vds]
let cascode_vdss16_v = @n.xslice16.xc1.nsg13_lv_nmos[vdss]
let gmid_pair16 = @n.xslice16.xm1a.nsg13_lv_nmos[gm] / @n.xslice16.xm1a.nsg13_lv_nmos[ids]
let gmid_pair31 = @n.xslice31.xm1a.nsg13_lv_nmos[gm] / @n.xslice31.xm1a.nsg13_lv_nmos[ids]
let istatic16_ua = -i(vdd16) * 1e6
let istatic31_ua = -i(vdd31) * 1e6
print gain16 gain31 gmid_pair16 gmid_pair31
print outcm16_v outcm31_v source16_v source31_v drain16_v drain31_v ntail_v
print pair_vds16_v pair_vdss16_v pair_vds31_v pair_vdss31_v cascode_vds16_v cascode_vdss16_v cascode_vds31_v cascode_vdss31_v
print istatic16_ua istatic31_ua

* full scale at tap 31 and tap 16, vin at 0.85 V
alter vin16 dc = 0.85
alter vin31 dc = 0.85
op
let fs_drain16_v = v(xslice16.cvin)
let fs_source16_v = v(xslice16.src)
let fs_out16_v = v(xslice16.dvin)
let fs_drain31_v = v(xslice31.cvin)
let fs_source31_v = v(xslice31.src)
let fs_out31_v = v(xslice31.dvin)
print fs_drain16_v fs_source16_v fs_out16_v fs_drain31_v fs_source31_v fs_out31_v

* One code up from half a code below each tap. vin itself settles with 2.5 ns, so the
* preamplifier's figure is its lag, the time from vin to its output reaching 90 % of the step.
let v16 = tap16v - 0.009375
let v31 = tap31v - 0.009375
alter vin16 dc = $&v16
alter vin31 dc = $&v31
alter @vstep16[pwl] = [ 0 0 2n 0 2.05n 0.01875 ]
alter @vstep31[pwl] = [ 0 0 2n 0 2.05n 0.01875 ]
tran 5p 14n 0 5p
let o16 = v(xslice16.dtap) - v(xslice16.dvin)
let o31 = v(xslice31.dtap) - v(xslice31.dvin)
meas tran o16a find o16 at=1.9n
meas tran o31a find o31 at=1.9n
meas tran o16b find o16 at=13.9n
meas tran o31b find o31 at=13.9n
let l16 = o16a + 0.9 * (o16b - o16a)
let l31 = o31a + 0.9 * (o31b - o31a)
meas tran c16 when o16=$&l16 rise=1 from=2n
meas tran c31 when o31=$&l31 rise=1 from=2n
let w16 = tap16v - 0.009375 + 0.9 * 0.01875
let w31 = tap31v - 0.009375 + 0.9 * 0.01875
meas tran e16 when v(vin16)=$&w16 rise=1 from=2n
meas tran e31 when v(vin31)=$&w31 rise=1 from=2n
let step16_ns = (c16 - 2n) * 1e9
let step31_ns = (c31 - 2n) * 1e9
let lag16_ns = (c16 - e16) * 1e9
let lag31_ns = (c31 - e31) * 1e9
let stepgain16 = (o16b - o16a) / 0.01875
let stepgain31 = (o31b - o31a) / 0.01875
print step16_ns step31_ns lag16_ns lag31_ns stepgain16 stepgain31
.endc

.end
