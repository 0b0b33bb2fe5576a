# Crossings of the ranges

The shortest bench of each block was run once, outside CI, at four crossings of the
specification's ranges, with `signoff sim scripts/crossings.toml BENCH --corner CORNERS`
(`make crossings` runs the decision, inmux and refbuf benches there). The circuits are those
of commit 862cb39: the first-cut slices and the slew-limited reference buffer. Every figure
comes from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 125 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

## Comparator slices (decision bench)

Taps 15 (P), 16 and 17 (N) at 4.7 mV either side of each slice's threshold, and the
full-scale steps. Limit 1.6 ns.

| Crossing | tdec_p_ns | tdec_n_ns |
|---|---|---|
| ss_hot_low | 0.795 | 0.657 |
| ff_hot_low | 0.476 | 0.424 |
| ss_cold_bcs | 1.323 | 0.879 |
| ff_hot_wcs | 0.356 | 0.283 |

## Input mux (inmux bench, slice array as load)

| Crossing | ron_max_ohm | idle_error_mv | switch_ns | cin at 0.30 V | cin at 0.80 V |
|---|---|---|---|---|---|
| ss_hot_low | 303 | 0.011 | 5.25 | 0.91 pF | 0.99 pF |
| ff_hot_low | 112 | 0.310 | 5.02 | 0.99 pF | 1.08 pF |
| ss_cold_bcs | 1251 | 0.0003 | 5.51 | 0.88 pF | 0.97 pF |
| ff_hot_wcs | 72 | 0.371 | 5.05 | 1.02 pF | 1.17 pF |

Both blocks hold their rows (mux_ron at most 1400 Ohm, mux_idle_error at most 1.875 mV,
decision time at most 1.6 ns) at every crossing. The same benches with the preamplified
slices are in slices/next/crossings.md.

## Not run

The refbuf bench (buffer and bias with the clocking array, about 20 minutes a crossing) was
not run at the crossings, to leave the cores to the corner runs. The ladder, whose ratios
hold at every resistor corner by construction, has no bench of its own. Both stay on the
open list.
