* bagra N slice preamplifier: gain, supply current, input capacitance and kick on vin at taps 16 and 31

* supplies and reference, each slice on its own supply source
Vdd vdd 0 {vdd}
Vdd16 vdd16 0 {vdd}
Vdd31 vdd31 0 {vdd}
Vref vrefp 0 {vref}

* tail gate line, the bias block's reference diode on the bench current
Iref vdd nbias {ibias}
XMR nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u
XCnb nbias 0 cap_cmim w=14u l=14u

* each input through 1 kOhm, with about 2 pF of the rest of the array beside it
Vin16 src16 0 0.55 ac 1
Rsrc16 src16 vin16 1k
XCrest16 vin16 0 cap_cmim w=36u l=36u
Vm16 vin16 pin16 0
Vin31 src31 0 0.831
Rsrc31 src31 vin31 1k
XCrest31 vin31 0 cap_cmim w=36u l=36u
Vm31 vin31 pin31 0

* 200 MHz clock, in reset at time zero for the operating point and ac
Vclk clks 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vclkb clkbs 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
Xc1 c1 clks vdd 0 sg13g2_inv_2
Xc2 clkp c1 vdd 0 sg13g2_inv_4
Xc3 c2 clkbs vdd 0 sg13g2_inv_2
Xc4 clkn c2 vdd 0 sg13g2_inv_4

* Enable low at time zero, so the operating point finds the SR latch reset and not
* balanced halfway, where it drew 30 uA of crowbar current at tt.
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xe1 e1 ens vdd 0 sg13g2_inv_1
Xe2 en e1 vdd 0 sg13g2_inv_1

* ladder: tail and top cells, the other slices' segments as kit units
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
XRt42 t41 tap30 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test
Xslice16 pin16 tap15 tap16 clkp clkn en nbias q16 vdd16 0 bagra_slice_n
Xslice31 pin31 tap30 tap31 clkp clkn en nbias q31 vdd31 0 bagra_slice_n
Xload16 qb16 q16 vdd 0 sg13g2_inv_1
Xload31 qb31 q31 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save all

* gain and operating point, clock in reset, input 2 mV either side of the tap
op
let supply = v(vdd)
let t16 = v(tap16)
let t31 = v(tap31)
setplot const
let vddv = op1.supply
let tap16v = op1.t16
let tap31v = op1.t31
let lo16 = tap16v - 0.002
let lo31 = tap31v - 0.002
let hi16 = tap16v + 0.002
let hi31 = tap31v + 0.002
alter @vin16[dc] = $&lo16
alter @vin31[dc] = $&lo31
op
let d16 = v(xslice16.dtap) - v(xslice16.dvin)
let d31 = v(xslice31.dtap) - v(xslice31.dvin)
let c16 = (v(xslice16.dtap) + v(xslice16.dvin)) / 2
let c31 = (v(xslice31.dtap) + v(xslice31.dvin)) / 2
let s16 = v(xslice16.src)
let nb = v(nbias)
let i16 = -i(vdd16)
let i31 = -i(vdd31)
setplot const
set carry = ( "$&op2.d16" "$&op2.d31" "$&op2.c16" "$&op2.c31" "$&op2.s16" "$&op2.nb" "$&op2.i16" "$&op2.i31" )
alter @vin16[dc] = $&hi16
alter @vin31[dc] = $&hi31
op
let d16 = v(xslice16.dtap) - v(xslice16.dvin)
let d31 = v(xslice31.dtap) - v(xslice31.dvin)
let gmid_pair16 = @n.xslice16.xm1a.nsg13_lv_nmos[gm] / @n.xslice16.xm1a.nsg13_lv_nmos[ids]
let gmid_pair31 = @n.xslice31.xm1a.nsg13_lv_nmos[gm] / @n.xslice31.xm1a.nsg13_lv_nmos[ids]
print gmid_pair16 gmid_pair31
setplot const
let gain16 = (op3.d16 - $carry[1]) / 0.004
let gain31 = (op3.d31 - $carry[2]) / 0.004
let outcm16_v = $carry[3]
let outcm31_v = $carry[4]
let source16_v = $carry[5]
let nbias_v = $carry[6]
let istatic16_ua = $carry[7] * 1e6
let istatic31_ua = $carry[8] * 1e6
print gain16 gain31 outcm16_v outcm31_v source16_v nbias_v istatic16_ua istatic31_ua

* input capacitance of one slice, clock in reset
alter @vin16[dc] = $&tap16v
alter @vin31[dc] = $&tap31v
ac lin 1 10meg 10meg
let cin16_ff = imag(i(vm16) / v(pin16)) / (2 * 3.14159265 * 10e6) * 1e15
print cin16_ff
setplot const

* kick: 200 MHz clock, input held at the tap, peak-to-peak of vin over the last 4 cycles
tran 10p 40n 0 20p
meas tran kick16_mv pp v(vin16) from=20n to=40n
meas tran kick31_mv pp v(vin31) from=20n to=40n
meas tran tapkick16_mv pp v(tap16) from=20n to=40n
meas tran iavg16 avg i(vdd16) from=20n to=40n
meas tran iavg31 avg i(vdd31) from=20n to=40n
meas tran outswing16_mv pp v(xslice16.dtap) from=20n to=40n
let kick16_mv = kick16_mv * 1000
let kick31_mv = kick31_mv * 1000
let tapkick16_mv = tapkick16_mv * 1000
let outswing16_mv = outswing16_mv * 1000
let irun16_ua = -iavg16 * 1e6
let irun31_ua = -iavg31 * 1e6
print kick16_mv kick31_mv tapkick16_mv outswing16_mv irun16_ua irun31_ua
.endc

.end
