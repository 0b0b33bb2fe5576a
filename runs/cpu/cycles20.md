# 20-cycle macro transient at each corner

Written by scripts/time_cycles.py: benches/ramp.sp cut to 100 ns (20 clock cycles at 200 MHz), schematic netlists, typical models with no mismatch draw, ngspice on one thread, one run after another; the load average at each run's start says how busy the machine's other cores were. The expected ramp time scales the CPU time by the ramp's 1315 ns over 100 ns; it leaves out the ramp's mismatch draw.

| Corner | CPU time, 20 cycles | Expected ramp CPU time | Load average at start |
|---|---|---|---|
| tt | 114.9 s | 25.2 min | 1.0 |
| ss_cold | 114.1 s | 25.0 min | 1.1 |
| ff_hot | 102.1 s | 22.4 min | 1.0 |
