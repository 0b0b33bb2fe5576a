# Tail line settling at enable

The preamplifier tails of each slice kind hang on their own line from bagra_bias: ntail
(two 4/0.5 um NMOS diodes on two PMOS copies of pbias) and ptail (two 4/0.5 um ng=2 PMOS
diodes on two NMOS copies of nbias). Each is parked off in power-down and gets a capacitor,
parked at the other rail, shared onto it at enable. The plan gives the lines 20 ns at
ss_cold to come within 1% of their level (the own row bias_settle, figure
refbuf.tail_settle_ns: the end of the last 5 ns window, one clock cycle, whose mean lies
more than 1% of the line's gate-source voltage from its mean over the last 20 ns).

## Runs

All figures come from the schematic. The scratch deck is bagra_bias and bagra_refbuf with
the 136-unit ladder as one rppd bar, 32 NMOS and 30 PMOS tail devices as the lines' gate
loads (drains held at 0.25 V and vdd - 0.3 V), and en stepping at 20 ns through kit
inverters, run with `signoff sim` at ss_cold for 200 ns. It has no clocked slices, so it
shows the lines' start alone. The deck and its configurations are in runs/bias/decks
(cfg_alt.toml takes a copy of bagra_refbuf with the filter resistor changed, at
build/work/bias/alt/r0.spice).

| Attempt | Change | ntail settle | ptail settle | nbias at 30 ns / final |
|---|---|---|---|---|
| 1 | the cut of commit 54d477c (sink gates of the buffer fed from nbias through 100 kOhm and 0.15 pF) | 60 ns | 65 ns | 0.507 / 0.560 V |
| 2 | that filter's resistor cut to 25 kOhm | 90 ns | 95 ns | (overshoots) |
| 3 | no filter, sink gates straight on nbias | 85 ns | 90 ns | 0.340 / 0.560 V |

The whole refbuf bench at tt (bias, buffer, clocking slice array) read 295 ns with the
first form of the figure, which took the operating point as the final level. The clocked
slices move each line's mean away from its operating point, so the figure now takes the
line's own mean at the end of the run, and that bench has not been rerun since.

## Reading

The tail lines follow nbias, and nbias is slow. The 10 uA bench current must charge about
0.5 pF of mirror gates on nbias (the buffer's tail and its 67 um sink, the copies for pbias,
vwell and ptail), and the buffer's sink filter draws up to 5 uA from nbias for about 45 ns
while its capacitor charges. Without the filter the sink gates sit on nbias directly and
the line starts lower. The parked capacitor brings nbias to 0.38 V of its 0.56 V at once,
and the rest comes at the pace of the diode and the filter. ntail adds one more mirror
(pbias) to the chain. Three changes of the filter did not bring either line under 60 ns, so
bias_settle stays open in signoff/pending. A cure needs nbias itself to start faster, for
example a start-up current that is only on for the first tens of nanoseconds, which has not
been tried. The wake-up row, which includes the lines' start, is judged separately.
