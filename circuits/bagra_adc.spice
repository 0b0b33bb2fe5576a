* bagra_adc: the macro, analog blocks with the logic's simulation view

.subckt bagra_adc vdd vss vin vforce vref ibias clk en rst_n test_mode test_start scan_clk scan_en
+ scan_out d4 d3 d2 d1 d0

* logic: encoder and enable path
xlogic clk rst_n en test_mode test_start scan_clk scan_en
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ d4 d3 d2 d1 d0 en_analog scan_out vdd vss bagra_logic

* bias, reference and input
xbias ibias en_analog nbias pbias vwell ntail ptail vdd vss bagra_bias
xrefbuf vref vrefp en_analog nbias vdd vss bagra_refbuf
xinmux vin vforce test_mode vin_int vdd vss bagra_inmux

* clock spines
xclkdrv clk en_analog clkp clkn vdd vss bagra_clkdrv

* comparators and ladder
xarray vin_int vrefp clkp clkn en_analog vwell ntail ptail
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss bagra_slice_array

* thermometer register input stages
xreg1 t1 q1 vdd vss sg13g2_inv_1
xreg2 t2 q2 vdd vss sg13g2_inv_1
xreg3 t3 q3 vdd vss sg13g2_inv_1
xreg4 t4 q4 vdd vss sg13g2_inv_1
xreg5 t5 q5 vdd vss sg13g2_inv_1
xreg6 t6 q6 vdd vss sg13g2_inv_1
xreg7 t7 q7 vdd vss sg13g2_inv_1
xreg8 t8 q8 vdd vss sg13g2_inv_1
xreg9 t9 q9 vdd vss sg13g2_inv_1
xreg10 t10 q10 vdd vss sg13g2_inv_1
xreg11 t11 q11 vdd vss sg13g2_inv_1
xreg12 t12 q12 vdd vss sg13g2_inv_1
xreg13 t13 q13 vdd vss sg13g2_inv_1
xreg14 t14 q14 vdd vss sg13g2_inv_1
xreg15 t15 q15 vdd vss sg13g2_inv_1
xreg16 t16 q16 vdd vss sg13g2_inv_1
xreg17 t17 q17 vdd vss sg13g2_inv_1
xreg18 t18 q18 vdd vss sg13g2_inv_1
xreg19 t19 q19 vdd vss sg13g2_inv_1
xreg20 t20 q20 vdd vss sg13g2_inv_1
xreg21 t21 q21 vdd vss sg13g2_inv_1
xreg22 t22 q22 vdd vss sg13g2_inv_1
xreg23 t23 q23 vdd vss sg13g2_inv_1
xreg24 t24 q24 vdd vss sg13g2_inv_1
xreg25 t25 q25 vdd vss sg13g2_inv_1
xreg26 t26 q26 vdd vss sg13g2_inv_1
xreg27 t27 q27 vdd vss sg13g2_inv_1
xreg28 t28 q28 vdd vss sg13g2_inv_1
xreg29 t29 q29 vdd vss sg13g2_inv_1
xreg30 t30 q30 vdd vss sg13g2_inv_1
xreg31 t31 q31 vdd vss sg13g2_inv_1

* Estimated wire loads of the routes between blocks. The input's run along the array is in
* the extracted slices, so only the route from the mux to the array is left here.
xwire_vin vin_int vss cparasitic c=40f
xwire_vrefp vrefp vss cparasitic c=80f
xwire_en en_analog vss cparasitic c=60f
xwire_clk clk vss cparasitic c=20f

.ends bagra_adc
