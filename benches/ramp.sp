bagra ramp: 256 samples over exactly 32 LSB at 200 MS/s, after the wake-up
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/ramp_stimulus.inc

.include $ROOT/benches/macro_running.inc

* Trapezoidal steps at the default relative tolerance, chgtol 3e-14, a 500 ps step in the tran
* line and the KLU solver: every code of the draws compared stays as at the default tolerances
* (runs/cpu/cycle_cost.md). At chgtol 1e-13 two of 256 codes moved, and at 3e-14 with the
* convert deck's current and voltage tolerances one draw stopped with a timestep too small.
.option method=trap reltol=1e-3 chgtol=3e-14 klu

.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd)
tran 100p 1445n 0 500p
wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0)

* The counts can come out equal in two mismatch draws, so an analog figure goes beside them:
* the macro's mean supply current over the counted samples.
meas tran idd_avg avg i(vdd) from=152.5n to=1427.5n
let idd_ramp_ua = -idd_avg*1e6
print idd_ramp_ua
rusage all
.endc

.include $ROOT/benches/model_draw.inc
.end
