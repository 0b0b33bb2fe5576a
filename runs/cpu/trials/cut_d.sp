bagra ramp cut to 50 cycles after the wake-up, option trial d
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/ramp_stimulus.inc

.include $ROOT/runs/cpu/trials/before/macro_running.inc
.option chgtol=1e-13 abstol=1e-9 vntol=1e-4

.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd)
tran 100p 400n 0 500p
wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0)
meas tran idd_avg avg i(vdd) from=152.5n to=397.5n
let idd_cut_ua = -idd_avg*1e6
print idd_cut_ua
rusage all
.endc
.end
