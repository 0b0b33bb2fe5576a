bagra ramp, option trial k3: chgtol 3e-14, 500 ps maximum step, KLU solver
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/ramp_stimulus.inc

.include $ROOT/runs/cpu/trials/before/macro_running.inc
.option klu chgtol=3e-14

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
.end
