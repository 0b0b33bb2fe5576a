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

## Scaled lines from a light reference

The reference buffer in circuits/ no longer has the sink filter, so every run below uses
bagra_refbuf as it is. With it the cut above settles faster than the table says, but still
misses 15 ns on every line, and ntail and ptail miss 20 ns. The limit is each line's own
time constant, its load over the transconductance of a diode at 10 or 20 uA (nbias took
3.8 ns per e-fold at ss_cold), and pbias, which starts at vdd and is slewed by one 10 uA copy.

The new cut puts the bench current into a reference diode of its own (nref), which carries
only our mirror inputs, about 0.15 pF, and comes up within 3 ns from a 38 fF capacitor on
the pin. Every line is then a scaled copy with its own diode at the same current density:
pbias 4 units (40 uA), nbias 6 (60 uA), ntail 4 slice tail devices on 4 pbias copies, and
ptail 6 slice tail devices on 6 nbias copies. The tail devices are repeated instances of the
slices' own (4/0.5 um NMOS, 4/0.5 um ng=2 PMOS). The copies are drawn with fingers of the
unit width, because one wide device sits at a different level (attempt 3). Each line also
gets a capacitor parked at the far rail and shared onto it at enable. The share lands in
proportion to vdd while the levels move the other way over the corners, so each capacitor
is sized to land short of its level at ff_hot, and the scaled current covers the rest.

nbias now reaches its level through two mirrors (nref to pbias to nbias), whose copies
see drain voltages that differ from their diodes' by vdd minus both gate-source voltages
(-0.17 V at ss_cold, +0.34 V at ff_hot). That moved nbias by -0.37% and +1.46% at those
corners, so the lower devices of the nbias diode have 1.025 um fingers, which centres the
level over the corners.

### Runs

All figures come from the schematic, with `signoff sim CONFIG BENCH --corner CORNER -j 1
--out build/work/bias/run/NAME`. The device-load deck (settle_devices.sp) holds the bias
block, the buffer, the 136-unit ladder as one rppd bar and the 32 NMOS and 30 PMOS tail
devices with their drains held at 0.25 V and vdd - 0.3 V, en rising at 20 ns, 150 ns in all.
settle.sp holds the same bias block and buffer with the next cut's 16 N and 15 P slices, the
two ladder ends, the clock driver and the 200 MHz clock, and the input at mid-code 29, for
250 ns. Both print each line's settling time: the last time at which its mean over one clock
cycle (5 ns, centred) lies more than 1% of its gate-source voltage from its mean over the
last 20 ns, counted from en crossing vdd/2. Attempts 1 to 7 were run with
build/work/bias/cfg.toml, which takes the block from build/work/bias/bagra_bias.spice with
the sizes as subcircuit parameters, and its device-load deck (the one now in
settle_devices.sp). runs/bias/decks/cfg_settle.toml runs the final block with both decks
and the buffer testbench.

Settling times in ns after en, nbias / pbias / ntail / ptail:

| Attempt | Change | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 0 | the cut of commit 7a7dc53, device loads | 16.6 / 19.4 / 21.0 / 20.0 | 17.4 / 20.0 / 24.2 / 20.0 | 33.1 / 33.0 / 37.1 / 19.0 |
| 0s | the same, settle.sp with the slices | 16.5 / 19.4 / 22.1 / 22.4 | not run | not run |
| 1 | nbias capacitor (18 um side) shared straight onto nbias, a 13 um one onto pbias | 33.3 / 42.2 / 42.6 / 32.7 | not run | not run |
| 2 | separate nref, lines at 3, 3, 4 and 4 units, each copy one wide device | 15.0 / 11.6 / 13.8 / 16.8 | not run | not run |
| 3 | as 2 with unit-width fingers | 14.7 / 10.7 / 15.3 / 16.8 | not run | not run |
| 4 | pbias capacitor 14 um, pbias 4 units, nbias capacitor 10 um | 11.3 / 8.5 / 19.5 / 13.2 | not run | not run |
| 5 | capacitors 13, 16, 15 and 18 um, nbias 4 units | 6.6 / 7.1 / 12.5 / 9.7 | not run | not run |
| 6 | ntail capacitor 13 um | 6.6 / 7.1 / 4.4 / 9.7 | 9.7 / 5.6 / 7.0 / 20.6 | 13.5 / 10.9 / 13.2 / 17.6 |
| 7 | capacitors 10, 11, 8.5 and 14 um, nbias and ptail 6 units | 13.1 / 11.9 / 12.2 / 14.2 | 11.8 / 10.1 / 11.0 / 13.7 | 9.4 / 7.0 / 9.1 / 10.6 |
| 8 | 7 written out with repeated tail devices and 10 fF on nref | 13.9 / 12.7 / 13.0 / 15.0 | 12.6 / 10.8 / 11.7 / 14.6 | 11.4 / 8.4 / 10.5 / 12.6 |
| 8s | the same, settle.sp with the slices | 13.9 / 12.7 / 13.7 / 15.5 | stopped, superseded by 9 | not run |
| 9 | 8 with 1.025 um lower fingers in the nbias diode (final) | 13.9 / 12.7 / 13.0 / 14.9 | 12.5 / 10.8 / 11.7 / 14.5 | 11.3 / 8.4 / 10.5 / 12.5 |
| 9s | the same, settle.sp with the slices | 13.9 / 12.7 / 13.5 / 15.5 | not run | 10.0 / 7.8 / 9.4 / 13.0 |

Attempt 1 landed nbias at 0.66 V against 0.56 V, and the capacitor, which stays on the line,
doubled its time constant. Attempt 2 moved pbias from 0.390 to 0.318 V at ss_cold. Attempt 6
had its capacitors sized at ss_cold, and at tt and ff_hot they landed nbias and pbias past
their levels, which dragged ptail. Attempt 8 held every level but nbias at ff_hot (+1.46%)
and ptail there (+1.13% of its gate-source voltage). The same trim at 1.08 um fingers put
nbias at -1.61% at ss_cold and at 1.03 um within 0.9% everywhere.

### Levels and current

Final levels of attempt 9 against attempt 0, device-load deck, in V (ptail as vdd minus
its level, so the change is that of its gate-source voltage):

| Line | ss_cold | tt | ff_hot |
|---|---|---|---|
| nbias | 0.5558 / 0.5602 (-0.78%) | 0.4884 / 0.4898 (-0.29%) | 0.4174 / 0.4141 (+0.79%) |
| pbias | 0.3901 / 0.3901 | 0.5579 / 0.5579 | 0.7542 / 0.7543 |
| ntail | 0.4216 / 0.4216 | 0.3416 / 0.3416 | 0.2434 / 0.2434 |
| vdd - ptail | 0.5828 / 0.5869 (-0.68%) | 0.5257 / 0.5269 (-0.24%) | 0.4374 / 0.4347 (+0.61%) |
| vwell | 0.8638 / 0.8638 | 0.9976 / 0.9976 | 1.1301 / 1.1301 |

The lines now draw 200 uA plus the bench's 10 uA, against 60 uA before, so the supply
current of bias, buffer and ladder at tt rose from 537 to 685 uA (device-load deck), about
0.18 mW more. That is over the bias share of the power budget (0.1 mW) but inside the
converter's 3.5 mW target, where the next cut read 3.07 mW. In power-down the same deck read
11.5 nA at tt (10.3 nA before), 0.1 nA at ss_cold and 2.1 uA at ff_hot, with the bench
current circulating through the pin as before.

### Buffer

runs/bias/decks/refbuf.sp is the refbuf testbench with the tail lines wired to the array,
run with cfg_refbuf_work.toml in build/work/bias (the circuits/ cells with this bias block).

| Run | startup_ns | pm_deg | tail_settle_ns |
|---|---|---|---|
| attempt 0, cut of commit 7a7dc53 (base2_refbuf_tt) | 32.86 | 64.94 | 25 |
| attempt 8 (f1_refbuf_tt) | 32.72 | 65.01 | 15 |
| attempt 9, final (f2_refbuf_tt) | 32.93 | 65.11 | 15 |

All three are at tt. startup_ns is set by the last crossing of the upper half-code edge as
the buffer's own 116 mV overshoot decays, so it moved by 70 ps with the same overshoot in
both cuts, while nbias reached 99% 2.4 ns earlier. The final cut is therefore 0.2% slower
to start at tt. The 70 ps were accepted, and this cut is circuits/bagra_bias.spice.
runs/bias/decks/cfg_settle.toml reruns the three benches on the circuits folder.

### Not run

The slices' deck at tt (attempt 8s was stopped for attempt 9), mismatch draws
(nbias now passes two mirrors, so its level carries their mismatch, where before it was the
bench current's own diode), the refbuf testbench at ss_cold and ff_hot, and the converter
benches (convert, kick, ramp) with this block.
