# 20-cycle macro transient at each corner

Written by scripts/time_cycles.py: benches/ramp.sp cut to 100 ns (20 clock cycles at 200 MHz), schematic netlists, typical models with no mismatch draw, ngspice on one thread, one run after another; the load average at each run's start says how busy the machine's other cores were. The expected ramp time scales the CPU time by the ramp's 1315 ns over 100 ns; it leaves out the ramp's mismatch draw.

| Corner | CPU time, 20 cycles | Expected ramp CPU time | Load average at start |
|---|---|---|---|
| tt | 115.2 s | 25.2 min | 1.0 |
| ss_cold | 117.9 s | 25.8 min | 1.9 |
| ff_hot | 117.2 s | 25.7 min | 1.1 |
