* bagra array kick: the analog macro without its logic, vin_int error at hold levels 0.803 V and 0.278 V
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/benches/bench_drivers.inc

* supplies, reference held by a source so the taps start settled
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp vrefp 0 {vref}
iibias vbench ibias {ibias}
ven en_analog 0 {vdd}

* input through 1 kOhm and the mux, force pin parked through its own 1 kOhm
vsource source 0 0.803125
rsource source vin 1k
rforce vforce 0 1k
xtestmode test_mode vbench bench_low
xinmux vin vforce test_mode vin_int vdd 0 bagra_inmux
cwire vin_int 0 40f

xclock clk vbench bench_clock
xbias ibias en_analog nbias pbias vwell ntail ptail vdd 0 bagra_bias
xclkdrv clk en_analog clkp clkn vdd 0 bagra_clkdrv
xarray vin_int vrefp clkp clkn en_analog vwell ntail ptail
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd 0 bagra_slice_array
xreg1 t1 q1 vdd 0 sg13g2_inv_1
xreg2 t2 q2 vdd 0 sg13g2_inv_1
xreg3 t3 q3 vdd 0 sg13g2_inv_1
xreg4 t4 q4 vdd 0 sg13g2_inv_1
xreg5 t5 q5 vdd 0 sg13g2_inv_1
xreg6 t6 q6 vdd 0 sg13g2_inv_1
xreg7 t7 q7 vdd 0 sg13g2_inv_1
xreg8 t8 q8 vdd 0 sg13g2_inv_1
xreg9 t9 q9 vdd 0 sg13g2_inv_1
xreg10 t10 q10 vdd 0 sg13g2_inv_1
xreg11 t11 q11 vdd 0 sg13g2_inv_1
xreg12 t12 q12 vdd 0 sg13g2_inv_1
xreg13 t13 q13 vdd 0 sg13g2_inv_1
xreg14 t14 q14 vdd 0 sg13g2_inv_1
xreg15 t15 q15 vdd 0 sg13g2_inv_1
xreg16 t16 q16 vdd 0 sg13g2_inv_1
xreg17 t17 q17 vdd 0 sg13g2_inv_1
xreg18 t18 q18 vdd 0 sg13g2_inv_1
xreg19 t19 q19 vdd 0 sg13g2_inv_1
xreg20 t20 q20 vdd 0 sg13g2_inv_1
xreg21 t21 q21 vdd 0 sg13g2_inv_1
xreg22 t22 q22 vdd 0 sg13g2_inv_1
xreg23 t23 q23 vdd 0 sg13g2_inv_1
xreg24 t24 q24 vdd 0 sg13g2_inv_1
xreg25 t25 q25 vdd 0 sg13g2_inv_1
xreg26 t26 q26 vdd 0 sg13g2_inv_1
xreg27 t27 q27 vdd 0 sg13g2_inv_1
xreg28 t28 q28 vdd 0 sg13g2_inv_1
xreg29 t29 q29 vdd 0 sg13g2_inv_1
xreg30 t30 q30 vdd 0 sg13g2_inv_1
xreg31 t31 q31 vdd 0 sg13g2_inv_1

.option method=trap reltol=1e-3

.control
set num_threads=1
save v(source) v(vin_int) v(clk)
foreach level 0.803125 0.278125 0.559375
  alter vsource dc = $level
  tran 50p 40n
  * windows of 1.6 ns from the pin's rising edges at 27.5, 32.5 and 37.5 ns
  let err = v(vin_int) - v(source)
  meas tran lo1 min err from=27.5n to=29.1n
  meas tran hi1 max err from=27.5n to=29.1n
  meas tran lo2 min err from=32.5n to=34.1n
  meas tran hi2 max err from=32.5n to=34.1n
  meas tran lo3 min err from=37.5n to=39.1n
  meas tran hi3 max err from=37.5n to=39.1n
  wrdata wave_$level v(source) v(vin_int) v(clk)
end
.endc
.end
