bagra bias: line settling at enable with the clocked slices of the next cut
.include $ROOT/benches/bench_drivers.inc

* supplies: bias and buffer on vdd, array and clock driver on vdda, bench drivers on vbench
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* reference, bias current and input at mid-code 29 through 1 kOhm
vrefsource refsource 0 {vref}
rref refsource vref 1k
iibias vdd ibias {ibias}
vsource source 0 0.803125
rsource source vin 1k

xclock clk vbench bench_clock
xenable en vbench bench_step delay=20n

xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias
xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf
xclkdrv clk en clkp clkn vdda 0 bagra_clkdrv

* slice array of the next cut, in the order of the converter's
xladdertail tap0 0 bagra_ladder_tail
xslice1 vin tap0 tap1 clkp clkn en ptail vwell q1 vdda 0 bagra_slice_p
xslice2 vin tap1 tap2 clkp clkn en ptail vwell q2 vdda 0 bagra_slice_p
xslice3 vin tap2 tap3 clkp clkn en ptail vwell q3 vdda 0 bagra_slice_p
xslice4 vin tap3 tap4 clkp clkn en ptail vwell q4 vdda 0 bagra_slice_p
xslice5 vin tap4 tap5 clkp clkn en ptail vwell q5 vdda 0 bagra_slice_p
xslice6 vin tap5 tap6 clkp clkn en ptail vwell q6 vdda 0 bagra_slice_p
xslice7 vin tap6 tap7 clkp clkn en ptail vwell q7 vdda 0 bagra_slice_p
xslice8 vin tap7 tap8 clkp clkn en ptail vwell q8 vdda 0 bagra_slice_p
xslice9 vin tap8 tap9 clkp clkn en ptail vwell q9 vdda 0 bagra_slice_p
xslice10 vin tap9 tap10 clkp clkn en ptail vwell q10 vdda 0 bagra_slice_p
xslice11 vin tap10 tap11 clkp clkn en ptail vwell q11 vdda 0 bagra_slice_p
xslice12 vin tap11 tap12 clkp clkn en ptail vwell q12 vdda 0 bagra_slice_p
xslice13 vin tap12 tap13 clkp clkn en ptail vwell q13 vdda 0 bagra_slice_p
xslice14 vin tap13 tap14 clkp clkn en ptail vwell q14 vdda 0 bagra_slice_p
xslice15 vin tap14 tap15 clkp clkn en ptail vwell q15 vdda 0 bagra_slice_p
xslice16 vin tap15 tap16 clkp clkn en ntail q16 vdda 0 bagra_slice_n
xslice17 vin tap16 tap17 clkp clkn en ntail q17 vdda 0 bagra_slice_n
xslice18 vin tap17 tap18 clkp clkn en ntail q18 vdda 0 bagra_slice_n
xslice19 vin tap18 tap19 clkp clkn en ntail q19 vdda 0 bagra_slice_n
xslice20 vin tap19 tap20 clkp clkn en ntail q20 vdda 0 bagra_slice_n
xslice21 vin tap20 tap21 clkp clkn en ntail q21 vdda 0 bagra_slice_n
xslice22 vin tap21 tap22 clkp clkn en ntail q22 vdda 0 bagra_slice_n
xslice23 vin tap22 tap23 clkp clkn en ntail q23 vdda 0 bagra_slice_n
xslice24 vin tap23 tap24 clkp clkn en ntail q24 vdda 0 bagra_slice_n
xslice25 vin tap24 tap25 clkp clkn en ntail q25 vdda 0 bagra_slice_n
xslice26 vin tap25 tap26 clkp clkn en ntail q26 vdda 0 bagra_slice_n
xslice27 vin tap26 tap27 clkp clkn en ntail q27 vdda 0 bagra_slice_n
xslice28 vin tap27 tap28 clkp clkn en ntail q28 vdda 0 bagra_slice_n
xslice29 vin tap28 tap29 clkp clkn en ntail q29 vdda 0 bagra_slice_n
xslice30 vin tap29 tap30 clkp clkn en ntail q30 vdda 0 bagra_slice_n
xslice31 vin tap30 tap31 clkp clkn en ntail q31 vdda 0 bagra_slice_n
xladdertop tap31 vrefp bagra_ladder_top

* estimated wire loads as in the macro
xwire_vrefp vrefp 0 cparasitic c=80f
xwire_en en 0 cparasitic c=60f

* latch outputs loaded by the register's input stage
xload1 t1 q1 vdda 0 sg13g2_inv_1
xload2 t2 q2 vdda 0 sg13g2_inv_1
xload3 t3 q3 vdda 0 sg13g2_inv_1
xload4 t4 q4 vdda 0 sg13g2_inv_1
xload5 t5 q5 vdda 0 sg13g2_inv_1
xload6 t6 q6 vdda 0 sg13g2_inv_1
xload7 t7 q7 vdda 0 sg13g2_inv_1
xload8 t8 q8 vdda 0 sg13g2_inv_1
xload9 t9 q9 vdda 0 sg13g2_inv_1
xload10 t10 q10 vdda 0 sg13g2_inv_1
xload11 t11 q11 vdda 0 sg13g2_inv_1
xload12 t12 q12 vdda 0 sg13g2_inv_1
xload13 t13 q13 vdda 0 sg13g2_inv_1
xload14 t14 q14 vdda 0 sg13g2_inv_1
xload15 t15 q15 vdda 0 sg13g2_inv_1
xload16 t16 q16 vdda 0 sg13g2_inv_1
xload17 t17 q17 vdda 0 sg13g2_inv_1
xload18 t18 q18 vdda 0 sg13g2_inv_1
xload19 t19 q19 vdda 0 sg13g2_inv_1
xload20 t20 q20 vdda 0 sg13g2_inv_1
xload21 t21 q21 vdda 0 sg13g2_inv_1
xload22 t22 q22 vdda 0 sg13g2_inv_1
xload23 t23 q23 vdda 0 sg13g2_inv_1
xload24 t24 q24 vdda 0 sg13g2_inv_1
xload25 t25 q25 vdda 0 sg13g2_inv_1
xload26 t26 q26 vdda 0 sg13g2_inv_1
xload27 t27 q27 vdda 0 sg13g2_inv_1
xload28 t28 q28 vdda 0 sg13g2_inv_1
xload29 t29 q29 vdda 0 sg13g2_inv_1
xload30 t30 q30 vdda 0 sg13g2_inv_1
xload31 t31 q31 vdda 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(nbias) v(pbias) v(ntail) v(ptail) v(vwell) v(vrefp) v(en) i(vdd)
tran 20p 250n
* settling of the four lines after en: centred 5 ns mean against the mean of the last 20 ns
let supply = v(vdd)[0]
let halfsupply = supply/2
let tstop = time[length(time)-1]
let tfinal = tstop - 20e-9
meas tran ten when v(en)=$&halfsupply rise=1
meas tran idd_off avg i(vdd) from=8n to=18n
let idd_off_ua = -idd_off*1e6
meas tran idd_on avg i(vdd) from=$&tfinal to=$&tstop
let idd_on_ua = -idd_on*1e6
meas tran nbias_end avg v(nbias) from=$&tfinal to=$&tstop
meas tran pbias_end avg v(pbias) from=$&tfinal to=$&tstop
meas tran ntail_end avg v(ntail) from=$&tfinal to=$&tstop
meas tran ptail_end avg v(ptail) from=$&tfinal to=$&tstop
meas tran vwell_end avg v(vwell) from=$&tfinal to=$&tstop
meas tran vrefp_end avg v(vrefp) from=$&tfinal to=$&tstop
let pbias_vsg = supply - pbias_end
let ptail_vsg = supply - ptail_end

set ten_s = $&ten
set nbias_f = $&nbias_end
set pbias_f = $&pbias_end
set ntail_f = $&ntail_end
set ptail_f = $&ptail_end
set pbias_b = $&pbias_vsg
set ptail_b = $&ptail_vsg

* one-cycle means from the running integral on a uniform grid
linearize v(nbias) v(pbias) v(ntail) v(ptail)
let dt = time[1] - time[0]
let half = floor(2.5e-9/dt + 0.5)
let last = length(time) - 1
let tmid = time[half, last - half]
let nb = integ(v(nbias))
let pb = integ(v(pbias))
let nt = integ(v(ntail))
let pt = integ(v(ptail))
let span = 2*half*dt
let nbias_mean = (nb[2*half, last] - nb[0, last - 2*half])/span
let pbias_mean = (pb[2*half, last] - pb[0, last - 2*half])/span
let ntail_mean = (nt[2*half, last] - nt[0, last - 2*half])/span
let ptail_mean = (pt[2*half, last] - pt[0, last - 2*half])/span
let nbias_out = abs(nbias_mean - $nbias_f) gt 0.01*$nbias_f
let pbias_out = abs(pbias_mean - $pbias_f) gt 0.01*$pbias_b
let ntail_out = abs(ntail_mean - $ntail_f) gt 0.01*$ntail_f
let ptail_out = abs(ptail_mean - $ptail_f) gt 0.01*$ptail_b
let nbias_ns = (vecmax(nbias_out*tmid) - $ten_s)*1e9
let pbias_ns = (vecmax(pbias_out*tmid) - $ten_s)*1e9
let ntail_ns = (vecmax(ntail_out*tmid) - $ten_s)*1e9
let ptail_ns = (vecmax(ptail_out*tmid) - $ten_s)*1e9
print nbias_ns pbias_ns ntail_ns ptail_ns
setplot tran1
print nbias_end pbias_end ntail_end ptail_end vwell_end vrefp_end
print pbias_vsg ptail_vsg idd_off_ua idd_on_ua
wrdata settle_wave.txt v(nbias) v(pbias) v(ntail) v(ptail) v(vrefp)
.endc
.end
