# Crossings of the ranges

The shortest bench of each block was run outside CI at four crossings of the specification's
ranges, with `signoff sim scripts/crossings.toml BENCH --corner CORNERS` (`make crossings`
runs the decision, inmux and refbuf benches there). Every figure comes from the schematic,
except those of the drawn slices, and each names its run from the table of runs below. The
first-cut slices' figures at the same crossings (commit 862cb39) are in the git history of
this file, and the first preamplified cut's in runs/slices/preamp/crossings.md.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 125 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

| Run | Command | Circuits and testbenches |
|---|---|---|
| 1 | `signoff sim scripts/crossings.toml decision inmux refbuf --corner ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 8` | commit 20e8224 (cascoded preamplified slices, the present bias block, buffer with Cc 1.51 pF) |
| 2 | `signoff sim scripts/crossings.toml inmux --corner ss_cold_bcs -j 1` | as run 1, with the inmux testbench's select level and sweep steps of the Misses section |
| 3 | `signoff sim scripts/crossings.toml refbuf --corner ss_cold_bcs -j 1` | as run 1, with the buffer's Cc at 1.9 pF |
| 4 | `signoff sim CONFIG refbuf --corner ss_hot_low --schematic -j 1` | as run 3 |
| 5 | `signoff sim CONFIG refbuf --corner ff_hot_low --schematic -j 1` | as run 3 |
| 6 | `signoff sim scripts/crossings_slice_p.toml decision --corner ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2` | drawn P slice with the wiring of runs/slices/slice_p_wiring.md (trial 3) |
| 7 | `signoff sim scripts/crossings_slice_n.toml decision --corner ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2` | drawn N slice as in commit e08d086 |
| 8 | as run 6 | drawn P slice as in commit e08d086 |

CONFIG is a scratch configuration that includes scripts/crossings.toml and takes bagra_bias,
bagra_slice_p and bagra_slice_n from commit eda1c2c, which holds the same three cells as
20e8224. Runs 2 and 3 read the same files from the working tree.

## Comparator slices (decision bench)

Taps 15 (P), 16 and 17 (N) at 4.7 mV either side of each slice's threshold, and the
full-scale steps. Limit 1.6 ns. All from run 1.

| Crossing | tdec_p_ns | tdec_n_ns |
|---|---|---|
| ss_hot_low | 0.983 | 0.468 |
| ff_hot_low | 0.643 | 0.310 |
| ss_cold_bcs | 0.976 | 0.547 |
| ff_hot_wcs | 0.469 | 0.229 |

## Drawn slices (decision bench, Magic's netlist)

The drawn slices' own decision benches (benches/slice_decision_p.sp at tap 15 and
benches/slice_decision_n.sp) on Magic's netlist of each slice, 4.7 mV either side of the
threshold. scripts/crossings_slice_p.toml and scripts/crossings_slice_n.toml add the four
crossings to signoff/slice_p.toml and signoff/slice_n.toml. Limit 1.6 ns.

| Crossing | tdec_p_ns, run 6 | tdec_n_ns, run 7 | tdec_p_ns before the rewiring, run 8 |
|---|---|---|---|
| ss_hot_low | 1.482 | 0.704 | 1.733 |
| ff_hot_low | 0.929 | 0.427 | 1.091 |
| ss_cold_bcs | 1.422 | 0.742 | 1.558 |
| ff_hot_wcs | 0.667 | 0.303 | 0.784 |

Note that ss_hot_low, not ss_cold, is the slowest case of the drawn P slice. Before the
rewiring it missed the limit there by 0.13 ns, and it now holds it by 0.12 ns.

## Input mux (inmux bench, slice array as load)

| Crossing | Run | ron_max_ohm | idle_error_mv | cin at 0.30 V | cin at 0.80 V |
|---|---|---|---|---|---|
| ss_hot_low | 1 | 301 | 0.011 | 1.21 pF | 1.38 pF |
| ff_hot_low | 1 | 112 | 0.305 | 1.27 pF | 1.59 pF |
| ss_cold_bcs | 2 | 1251 | 0.00008 | 1.05 pF | 1.00 pF |
| ff_hot_wcs | 1 | 72 | 0.360 | 1.35 pF | 1.36 pF |

## Reference buffer (refbuf bench, bias block and clocking array)

| Crossing | Run | pm_deg | startup_ns | overshoot_mv | tail_settle_ns (printed) |
|---|---|---|---|---|---|
| ss_hot_low | 4 | 73.2 | 118.3 | 0.15 | 55 |
| ff_hot_low | 5 | 71.7 | 86.5 | 0.46 | 45 |
| ss_cold_bcs | 3 | 68.0 | 79.7 | 8.8 | 45 |
| ff_hot_wcs | 1 | 67.8 | 73.2 | 4.9 | 40 |

The figures of run 1 at ff_hot_wcs are those of the buffer with Cc at 1.51 pF. The buffer
with 1.9 pF was not run at that crossing. At ss_hot_low the larger Cc slows the start-up
from 91.5 ns (run 1) to 118.3 ns, the slowest start-up of any corner or crossing run so far
and 32 ns inside the limit. Runs 4 and 5 print 0.15 and 0.46 mV of
overshoot, which signoff leaves unjudged as implausibly small for a figure in mV.

## Misses

Run 1 missed two rows at ss_cold_bcs. Neither came from the slices or the bias block.

mux_idle_error read 230 mV against 1.875 mV, and the fault was in the testbench. In the
sweep with the vforce path selected and vin idle at vdd, the step from 0.25 to 0.85 V did
not converge (Newton, gmin stepping and source stepping all failed), so ngspice fell back to
a transient operating point. That takes every source at its value at time zero. The select
source was the PWL edge of the switching test, whose dc value the deck had set to vdd but
whose time-zero value is 0 V. The point was therefore solved with the vin path on, and out
sat at vin's 1.08 V, which is 230 mV above 0.85 V. Printed at that point, the select
buffer's output is low. Swept in 10 mV steps, the same case converges at every point and
reads 0.00008 mV. The testbench now sets the select level on a DC source of its own in
series with the edge, and sweeps both idle-pin cases in 10 mV steps, so that each point
starts from its neighbour's solution. Run 2 has no fallback in its log. With this testbench,
`signoff sim CONFIG inmux --corner tt,ss_cold,ff_hot --schematic -j 1` reads idle_error_mv
0.0015 at tt, 0.00008 at ss_cold and 0.360 at ff_hot, as the CI run of commit fc15e24 read
them with the old testbench, and no point falls back to a transient operating point.

buffer_overshoot read 23.9 mV against 20 mV. The bcs corner takes 10% off the Miller
capacitor but not the gate capacitance of the output device, so the phase margin falls and
the loop rings at the end of the slew. Cc is now 1.9 pF, and run 3 reads 8.8 mV. Cause,
scratch runs and the signing corners are in runs/refbuf/startup.md.

With these runs every row of the three blocks holds at every crossing, the buffer's at
ff_hot_wcs with the old Cc. The ladder, whose ratios hold at every resistor
corner by construction, has no bench of its own.
