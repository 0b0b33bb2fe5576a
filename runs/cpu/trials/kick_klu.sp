bagra kick, option trial: the deck's own step settings and the KLU solver
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/kick_stimulus.inc

.include $ROOT/runs/cpu/trials/before/macro_running.inc

* Charge, current and voltage tolerances ten times their defaults and a 500 ps step halve the
* Newton iterations with the same codes (runs/cpu/cycle_cost.md).
.option chgtol=1e-13 abstol=1e-10 vntol=1e-5
.option klu

.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int)
tran 100p 465n 0 500p
wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int)
rusage all
.endc
.end
