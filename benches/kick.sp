bagra kick: a quarter of a code either side of taps 30, 16 and 1, after the wake-up
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/kick_stimulus.inc

.include $ROOT/benches/macro_running.inc
.include $ROOT/benches/macro_steps.inc

.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int)
tran 100p 465n 0 500p
wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int)
rusage all
.endc
.end
