bagra inmux bench: on-resistance over the input span, the idle pin's error and the input capacitance
.include $ROOT/circuits/bagra_slice_array.spice
* Run with: signoff sim signoff/bagra.toml inmux --corner ss_cold (and tt, ff_hot).
* signoff supplies the models, the temperature and .param vdd of the corner.
* KLU solver: the same figures as with Sparse, in less time (runs/cpu/cycle_cost.md).
.option klu
*
* Figures:
*   ron_max_ohm    largest small-signal resistance from either pin to out, 0.25 to 0.85 V
*                  on the selected pin (both paths), the other pin parked at mid-span
*   idle_error_mv  largest |out - selected source| in DC, with the selected source from 0.25
*                  to 0.85 V and the idle source at 0 V and at vdd, both fed through 1 kOhm
*                  (the n-well fault of the design review; at ff_hot its worst case)
*   switch_ns      sel edge (sel at vdd/2) to out within 0.5 LSB of the newly selected pin,
*                  0.30 V to 0.80 V, with the whole input load
*   cin_low_pf,    capacitance on out (the array, the wire and the mux's own) at 0.30 V
*   cin_high_pf    and 0.80 V on the selected pin, from a 1 MHz admittance

.csparam vddc={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* Both pins fed through 1 kOhm, as from the macro's pins (the bench's source impedance).
vvin vin_src 0 dc 0.30 ac 0
rvin vin_src vin 1k
vvf vforce_src 0 dc 0.80
rvf vforce_src vforce 1k

* sel: a real edge from a kit buffer (the logic's output stage), fed with a 100 ps ramp.
* The DC sections set the select level on vsel_level and leave the edge source at 0 V. A DC
* point that fails to converge falls back to a transient operating point, which takes the
* edge source's value at time zero, not its dc value, and would then select vin.
vseld seld_edge 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vsel_level seld seld_edge dc 0
xseldrv sel seld vdd vss sg13g2_buf_1

xdut vin vforce sel out vdd vss bagra_inmux

* Load on out: the whole slice array with its bias, reference and clock driver, clock
* stopped low (comparators in reset, preamplifiers on), and the route from the mux to the
* array. The spine along the array is in the drawn slices.
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
iibias vdd ibias {ibias}
xbias ibias en nbias pbias vwell ntail ptail vdd vss bagra_bias
xrefbuf vref vrefp en nbias vdd vss bagra_refbuf
xclkdrv clk en clkp clkn vdd vss bagra_clkdrv
xarray out vrefp clkp clkn en vwell ntail ptail
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss bagra_slice_array
xenable en 0 vdd vss sg13g2_inv_1
xclock clk vdd vdd vss sg13g2_inv_1
xcwire out vss cparasitic c=40f

* Test current pulled from out for the on-resistance; zero elsewhere.
itest out 0 dc 0

.control
set noaskquit
set num_threads=1

* 1. Real edge on sel: vin (0.30 V) to vforce (0.80 V) and back.
tran 100p 110n
meas tran t_sel when v(sel)={vddc/2} rise=1
meas tran t_set when v(out)=0.790625 rise=1
let switch_ns = (t_set - t_sel) * 1e9
print switch_ns

* 2. On-resistance, vin path (sel low): +-5 uA pulled from out at each input level.
alter vsel_level dc = 0
alter vvf dc = 0.55
alter itest dc = 5e-6
dc vvin 0.25 0.85 0.01
let da = v(vin) - v(out)
alter itest dc = -5e-6
dc vvin 0.25 0.85 0.01
let ra = (dc1.da - (v(vin) - v(out))) / 10e-6
let ra_max = vecmax(ra)
print ra_max

* 3. On-resistance, vforce path (sel high).
alter vsel_level dc = $&vddc
alter vvin dc = 0.55
alter itest dc = 5e-6
dc vvf 0.25 0.85 0.01
let db = v(vforce) - v(out)
alter itest dc = -5e-6
dc vvf 0.25 0.85 0.01
let rb = (dc3.db - (v(vforce) - v(out))) / 10e-6
let rb_max = vecmax(rb)
print rb_max
let ron_max_ohm = max(dc2.ra_max, rb_max)
print ron_max_ohm

* 4. Idle pin error, vforce path selected: vforce from 0.25 to 0.85 V, vin at 0 V, then vdd.
* 10 mV steps, so that each point starts from its neighbour's solution. A single 0.6 V step
* does not converge at ss and -40 C with bcs passives.
alter itest dc = 0
alter vvin dc = 0
dc vvf 0.25 0.85 0.01
let e0 = vecmax(abs(v(out) - v(vforce_src)))
alter vvin dc = $&vddc
dc vvf 0.25 0.85 0.01
let eb_max = max(dc5.e0, vecmax(abs(v(out) - v(vforce_src)))) * 1e3
print eb_max

* 5. Idle pin error, vin path selected: vin from 0.25 to 0.85 V, vforce at 0 V, then vdd.
alter vsel_level dc = 0
alter vvf dc = 0
dc vvin 0.25 0.85 0.01
let e0 = vecmax(abs(v(out) - v(vin_src)))
alter vvf dc = $&vddc
dc vvin 0.25 0.85 0.01
let ea_max = max(dc7.e0, vecmax(abs(v(out) - v(vin_src)))) * 1e3
print ea_max
let idle_error_mv = max(ea_max, dc6.eb_max)
print idle_error_mv

* 6. Capacitance on out at 1 MHz (vin path on): a 1 A ac current into out.
alter vvin dc = 0.30
alter itest ac = 1
ac lin 1 1meg 1meg
let cin_low_pf = abs(imag(1 / v(out))) / (2 * pi * 1e6) * 1e12
print cin_low_pf
alter vvin dc = 0.80
ac lin 1 1meg 1meg
let cin_high_pf = abs(imag(1 / v(out))) / (2 * pi * 1e6) * 1e12
print cin_high_pf
rusage all
.endc

.end
