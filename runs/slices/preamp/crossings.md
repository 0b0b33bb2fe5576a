# Crossings of the ranges, preamplified slices

The shortest bench of each block was run once, outside CI, at four crossings of the
specification's ranges, with `signoff sim scripts/crossings.toml BENCH --corner CORNERS`
at commit 54d477c, where circuits/ held the preamplified slices of this folder and the
slew-limited reference buffer. Every figure comes from the schematic.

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
| ss_hot_low | 0.622 | 0.464 |
| ff_hot_low | 0.374 | 0.282 |
| ss_cold_bcs | 0.684 | 0.488 |
| ff_hot_wcs | 0.265 | 0.199 |

## Input mux (inmux bench, slice array as load)

| Crossing | ron_max_ohm | idle_error_mv | switch_ns | cin at 0.30 V | cin at 0.80 V |
|---|---|---|---|---|---|
| ss_hot_low | 301 | 0.011 | 9.83 | 1.40 pF | 1.81 pF |
| ff_hot_low | 112 | 0.305 | 8.75 | 1.40 pF | 1.90 pF |
| ss_cold_bcs | 1251 | 0.0001 | 9.64 | 1.23 pF | 1.42 pF |
| ff_hot_wcs | 72 | 0.361 | 9.23 | 1.57 pF | 1.92 pF |

Both blocks hold their rows (mux_ron at most 1400 Ohm, mux_idle_error at most 1.875 mV,
decision time at most 1.6 ns) at every crossing.

## Not run

The refbuf bench was started at the four crossings and stopped unfinished, to leave the
cores to the corner runs of the ramp.
