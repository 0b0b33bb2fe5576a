# Crossings of the ranges

The shortest bench of each block was run once, outside CI, at four crossings of the
specification's ranges, with `signoff sim scripts/crossings.toml BENCH --corner CORNERS`
(`make crossings` runs the decision, inmux and refbuf benches there). The figures below
come from the circuits of commit 20e8224 (cascoded preamplified slices, the present bias block
and the slew-limited reference buffer), run with `signoff sim scripts/crossings.toml decision
inmux refbuf --corner ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 8`. Every figure comes from
the schematic. The first-cut slices' figures at the same crossings (commit 862cb39) are in the
git history of this file, and the first preamplified cut's in runs/slices/preamp/crossings.md.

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
| ss_hot_low | 0.983 | 0.468 |
| ff_hot_low | 0.643 | 0.310 |
| ss_cold_bcs | 0.976 | 0.547 |
| ff_hot_wcs | 0.469 | 0.229 |

## Input mux (inmux bench, slice array as load)

| Crossing | ron_max_ohm | idle_error_mv | cin at 0.30 V | cin at 0.80 V |
|---|---|---|---|---|
| ss_hot_low | 301 | 0.011 | 1.21 pF | 1.38 pF |
| ff_hot_low | 112 | 0.305 | 1.27 pF | 1.59 pF |
| ss_cold_bcs | 1251 | 230 | 1.05 pF | 1.00 pF |
| ff_hot_wcs | 72 | 0.360 | 1.35 pF | 1.36 pF |

## Reference buffer (refbuf bench, bias block and clocking array)

| Crossing | pm_deg | startup_ns | overshoot_mv | tail_settle_ns (printed) |
|---|---|---|---|---|
| ss_hot_low | 69.6 | 91.5 | 3.9 | 50 |
| ff_hot_low | 67.7 | 67.1 | 7.2 | 40 |
| ss_cold_bcs | 63.6 | 82.0 | 23.9 | 40 |
| ff_hot_wcs | 67.8 | 73.2 | 4.9 | 40 |

## Misses

Two rows fail at ss_cold_bcs (ss, 1.08 V, -40 C with the low-resistance, low-capacitance
passives), and both are on the open list:

- mux_idle_error reads 230 mV against 1.875 mV. The error comes from the sweep with the
  vforce path selected and vin idle (eb_max), while the vin path reads 0.00008 mV. The same
  bench reads 0.00008 mV at ss_cold with wcs passives in CI, and the first-cut slices read
  0.0003 mV at this crossing, so the cause lies with the present slices or bias block in
  that DC sweep. It has not been looked into, and no waveform or operating point of the
  run was read.
- buffer_overshoot reads 23.9 mV against 20 mV. At ss_cold with wcs passives it reads
  15.6 mV.

Every other row of the three blocks holds at every crossing. The ladder, whose ratios hold
at every resistor corner by construction, has no bench of its own.
