bagra refbuf: buffer and bias with the clocked slice array, loop gain, wake-up and vrefp dip
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/benches/bench_drivers.inc

* enable step that is high at the operating point, so the loop gain is taken with en high;
* the transient starts from power-down and rises at about the time given
.subckt refbuf_enable out vbench delay=20n
vstep raw 0 dc {vdd} pulse(0 {vdd} {delay} 200p 200p 1 2)
xstage1 mid raw vbench 0 sg13g2_inv_2
xstage2 out mid vbench 0 sg13g2_inv_2
.ends refbuf_enable

* supplies: bias and buffer alone on vdd, so its current is theirs (the ladder's included);
* array and clock driver on vdda, bench drivers on vbench
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* reference, and the bias current from the same supply as the bias block
vrefsource refsource 0 {vref}
rref refsource vref 1k
iibias vdd ibias {ibias}

* input at mid-code 29 through the 1 kOhm source
vsource source 0 0.803125
rsource source vin 1k

xclock clk vbench bench_clock
xenable en vbench refbuf_enable delay=20n

xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias
xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf
xclkdrv clk en clkp clkn vdda 0 bagra_clkdrv
xarray vin vrefp clkp clkn en vwell ntail ptail
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdda 0 bagra_slice_array

* Middlebrook injection in series with the feedback sense line; 0 V in the transient
vinject xrefbuf.fb vrefp dc 0 ac 1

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

* The array clocks through the wake-up, so this deck runs at looser step tolerances and with
* the KLU solver. They leave the phase margin, start-up and overshoot as they were at gear and
* 1e-4 (runs/cpu/cycle_cost.md). The convert deck's chgtol of 1e-13 stopped here at ss_cold
* with a timestep too small.
.option method=trap reltol=1e-3 chgtol=3e-14 abstol=1e-10 vntol=1e-5 klu

.control
set num_threads=1

* operating point with en high
op
let vrefp_op = v(vrefp)
let supply_op = v(vdd)
let lowband = vrefp_op - 9.375e-3
let highband = vrefp_op + 9.375e-3
let nbias_v = v(nbias)
let pbias_v = v(pbias)
let vwell_v = v(vwell)
let vrefp_error_mv = (v(vrefp) - v(vref))*1e3
echo "levels: nbias $&nbias_v V, pbias $&pbias_v V, vwell $&vwell_v V, vrefp error $&vrefp_error_mv mV"

* loop gain by series injection on the feedback line
ac dec 20 1 3e9
let loopgain = -v(vrefp)/v(xrefbuf.fb)
let loopmag = mag(loopgain)
let loopphase = cph(loopgain)*180/pi
let loopdc = loopmag[0]
if (loopmag[0] > 1) & (loopmag[length(loopmag)-1] < 1) & (abs(loopphase[0]) < 20)
  meas ac ugf when loopmag=1 fall=1
  meas ac phaseatugf find loopphase at=ugf
  let pm_deg = 180 + phaseatugf
  let ugf_mhz = ugf/1e6
  print pm_deg
  echo "loop: unity gain at $&ugf_mhz MHz, dc gain $&loopdc"
else
  echo "refbuf: loop gain does not cross unity once from a real positive value"
end

* wake-up from power-down with the array clocking
save v(vrefp) v(en) v(nbias) v(ntail) v(ptail) v(clkp) i(vdd)
tran 100p 320n 0 500p
let vop = op1.vrefp_op
let low = op1.lowband
let high = op1.highband
let halfsupply = op1.supply_op/2
meas tran idd_off avg i(vdd) from=8n to=18n
let idd_off_ua = -idd_off*1e6
meas tran idd_on avg i(vdd) from=270n to=320n
let idd_on_ua = -idd_on*1e6
echo "supply of bias, buffer and ladder: on $&idd_on_ua uA, off $&idd_off_ua uA"

* started only if vrefp ends inside the band around its operating point
meas tran vrefp_end avg v(vrefp) from=300n to=320n
if abs(vrefp_end - vop) < 9.375e-3
  meas tran ten when v(en)=$&halfsupply rise=1
  meas tran tlow when v(vrefp)=$&low cross=last
  let tsettle = tlow
  if vecmax(v(vrefp)) > high
    meas tran thigh when v(vrefp)=$&high cross=last
    if thigh > tlow
      let tsettle = thigh
    end
  end
  let startup_ns = (tsettle - ten)*1e9
  let nbias_settled = op1.nbias_v*0.99
  meas tran tnbias when v(nbias)=$&nbias_settled rise=1
  let bias_ns = (tnbias - ten)*1e9
  print startup_ns

  * overshoot: highest vrefp after en against its settled value
  meas tran vrefp_peak max v(vrefp) from=$&ten to=320n
  let overshoot_mv = (vrefp_peak - vrefp_end)*1e3
  print overshoot_mv
  echo "bias start-up: nbias at 99% $&bias_ns ns after en"

  * Tail lines: the end of the last clock cycle whose mean lies more than 1% of the line's
  * gate-source voltage from its mean over the last 20 ns. Cycle means, because the clocked
  * slices kick the lines every cycle and move their mean away from the operating point.
  meas tran ntail_end avg v(ntail) from=300n to=320n
  meas tran ptail_end avg v(ptail) from=300n to=320n
  let nband = ntail_end*0.01
  let pband = (op1.supply_op - ptail_end)*0.01
  let tnsettle = ten
  let tpsettle = ten
  let tstart = ten
  while tstart < 295e-9
    let tstop = tstart + 5e-9
    meas tran nmean avg v(ntail) from=$&tstart to=$&tstop
    meas tran pmean avg v(ptail) from=$&tstart to=$&tstop
    if abs(nmean - ntail_end) > nband
      let tnsettle = tstop
    end
    if abs(pmean - ptail_end) > pband
      let tpsettle = tstop
    end
    let tstart = tstop
  end
  let ntail_settle_ns = (tnsettle - ten)*1e9
  let ptail_settle_ns = (tpsettle - ten)*1e9
  let tail_settle_ns = max(ntail_settle_ns, ptail_settle_ns)
  echo "tail lines within 1%: ntail $&ntail_settle_ns ns, ptail $&ptail_settle_ns ns after en"
  print tail_settle_ns
else
  echo "refbuf: vrefp did not start up"
end

* dip at the decision instants of the last cycles: clkp rising edge to 1.6 ns after
meas tran tedge when v(clkp)=$&halfsupply rise=55
let tdecide = tedge + 1.6e-9
meas tran vdip min v(vrefp) from=$&tedge to=$&tdecide
let vrefp_dip_mv = (vop - vdip)*1e3
print vrefp_dip_mv
wrdata refbuf_wave.txt v(vrefp) v(clkp) v(en) v(nbias) v(ntail) v(ptail)
rusage all
.endc
.end
