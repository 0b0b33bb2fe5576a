bagra model buffer: vrefp wake-up with the array as load, then a few clock cycles for its dip
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/benches/bench_drivers.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 1k
iibias vdd ibias {ibias}

* input at mid-scale through the 1 kOhm source
vsource source 0 0.55
rsource source vin 1k

* The clock starts at 200 ns, so the wake-up runs with every comparator in reset and the
* cycles after it show the dip alone.
xenable en vbench bench_step delay=20n
vclock clockraw 0 pulse(0 {vdd} 202.4n 100p 100p 2.4n 5n)
xclock1 clockmid clockraw vbench 0 sg13g2_inv_4
xclock2 clk clockmid vbench 0 sg13g2_inv_8

xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias
xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf
xclkdrv clk en clkp clkn vdd 0 bagra_clkdrv
xarray vin vrefp clkp clkn en vwell ntail ptail
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd 0 bagra_slice_array
xwire_vrefp vrefp 0 cparasitic c=80f

* the default deck settings of the project's benches, with KLU
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vrefp) v(clk) v(en)
tran 100p 230n 0 500p
meas tran vrefp_settled avg v(vrefp) from=190n to=200n
print vrefp_settled
wrdata buffer.txt v(vrefp) v(clk) v(en)
rusage all
.endc
.end
