# Risk runs at ss_cold on the first slice and mux cuts

Runs of the decision and inmux benches at ss_cold (ss, 1.08 V, -40 C, wcs passives), each
through `signoff sim signoff/bagra.toml BENCH --corner ss_cold`, schematic netlists.

## Decision time (design review R1)

| Cut | P kind, tap 15 | N kind, tap 16 | Limit |
|---|---|---|---|
| first cut | 1.615 ns | 0.598 ns | 1.6 ns |
| cut before the cascodes (run of 2026-12-25) | 1.251 ns | 0.737 ns | 1.6 ns |
| present cut, with cascodes (run of 2026-12-25) | 1.324 ns | 0.860 ns | 1.6 ns |

The first cut's P kind missed the limit by 15 ps at ss_cold. The first cut's netlist and log
were not kept, only the two figures printed by the bench. The slices then went through several
cuts whose every step was not recorded. The cut before the cascodes had grounded-source input
pairs of 20/0.13 um (P, five fingers) and 48/0.13 um (N, twelve fingers) under a latch with
its clock switches inside it, sized from the ss_cold current density of the tables (1.5 and
5.3 uA/um at 0.55 V of gate drive), and two kit inverters on each side between the latch and
the SR latch (see doc/failures.rst, "Slices flipped on alternate cycles"). The present cut adds
a cascode between each input device and the latch (4 um P, 2 um N) and narrows the pairs away
from mid-rail (runs/slices/array_kick.md); the slices that the decision bench times (taps 15,
16 and 17) keep their 20 and 48 um pairs. The N figure is now set by the full-scale case. The
present figures at tt are in the README.

## Mux on-resistance (design review R3)

| Cut | Device widths | Worst on-resistance, 0.25 to 0.85 V | Limit |
|---|---|---|---|
| first cut | 24 um N, 24 um P | 1645 Ohm (0.53 V in) | 2000 Ohm (own row mux_ron) |
| present cut (run of 2026-12-25) | 28 um N, 32 um P | 1250 Ohm | 2000 Ohm |

The first cut met the budget with 18 % to spare before layout and mismatch; the devices were
widened for margin. The present cut's idle-pin error at ss_cold is 3.8e-5 mV (row
mux_idle_error, limit 1.875 mV), its switch-over 9.1 ns and its output capacitance 1.63 pF.
