# Ramp run time

The ramp bench (256 samples, two mismatch samples a corner) was run at each corner with
`signoff sim signoff/bagra.toml ramp --corner CORNER` on 2026-12-25, the three corners at
once in three copies of the tree, so that six ngspice runs shared eight cores with up to four
shorter benches. The CPU time of each ngspice process was read with ps every 20 s, so each
figure below may be up to 20 s short.

| Run | CPU time | Wall time |
|---|---|---|
| tt, sample 1 | 1449 s (24.2 min) | 1652 s |
| tt, sample 2 | 1414 s (23.6 min) | 1592 s |
| ss_cold, sample 1 | 1616 s (26.9 min) | 1805 s |
| ss_cold, sample 2 | 1600 s (26.7 min) | 1785 s |
| ff_hot, sample 1 | 1384 s (23.1 min) | 1557 s |
| ff_hot, sample 2 | 1397 s (23.3 min) | 1577 s |

The 20-cycle estimates of cycles20.md (25.2, 25.8 and 25.7 min) lie within 11 % of these. The ramp's limit of 90
minutes a run leaves room for a machine that is three times slower or busier.
