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

## Tail lines in the buffer testbench

In the refbuf testbench the tail lines came within 1% only 40, 45 and 35 ns after enable at
tt, ss_cold and ff_hot (CI run of commit fc15e24, ptail the later line), although the block
alone settled them in 15.5 ns. The cause is nbias, not the slices. The buffer's output sink
(a 67 um self-cascode copy on nbias) sits in triode while the slew-limited start holds vrefp
near ground. As vrefp leaves ground, about 30 ns after enable at ss_cold, the sink enters
saturation and gives back part of its channel charge through its gate, and more follows
through its gate-drain overlap while vrefp climbs. That lifts nbias by 8 to 9 mV (1.5%) for
some 20 ns, and ptail, whose six copies hung on nbias, moved with it by 1.3% of its
gate-source voltage. ntail hangs on pbias and did not move.

The path given as the cause in signoff/pending, the P tails' common source rising with the
taps and reaching ptail through the tail devices' gate-drain capacitance, is small. The
device-load deck holds the tail devices' drains at fixed voltages, so it has no taps at all,
and it still put ptail at 45 ns. With the buffer on a buffered copy of nbias
(buffer_charge.sp) the same block settled ptail in 14.3 ns. Once ptail no longer followed
nbias, the refbuf testbench showed the taps' share directly: ptail sat 0.12% of its
gate-source voltage above its final mean while vrefp rose at ss_cold, and ntail moved by
less than 0.05%.

The ptail copies (xmua, xmub) therefore hang on nref. The copies of nref for pbias and vwell
have drains that do not follow vrefp, so nothing kicks nref once it is up. This doubles the
gate load on nref to about 0.3 pF. The pin capacitor xckick grows from a 5 to a 7.5 um side
(38 to 85 fF) to land nref near its level, and nref is within 1% 8.5 ns after en at ss_cold
(5.2 ns before). nbias keeps its bump, which now reaches only the buffer, whose start-up
figure already includes it. The cut adds no device and no current branch.

### Runs

All figures come from the schematic unless a line says otherwise. The decks were run with
`signoff sim build/work/bias2/CONFIG BENCH --corner CORNER -j 1 --out
build/work/bias2/run/NAME` on the circuits of commit eda1c2c. Attempt 9 at ss_cold used
cfg_base.toml and attempts 10 to 11s cfg_nref.toml and cfg_v_LABEL.toml, which take the
other cells from circuits/. Attempt 9 at tt and ff_hot, 9b and 11b used cfg_head_base.toml
and cfg_head.toml with `--schematic`, which pin every other cell of the testbench to copies
of the committed circuits, because circuits/ and signoff/bagra.toml were being changed at
the time. buffer_charge.sp is settle_devices.sp with the buffer's nbias pin on a
voltage-controlled copy of nbias, and it prints the charge the buffer's gates draw at enable
and return as vrefp rises.

Settling times in ns after en, nbias / pbias / ntail / ptail (centred 5 ns means, as above):

| Attempt | Change | Deck | ss_cold | tt | ff_hot |
|---|---|---|---|---|---|
| 9 | the block of commit fc15e24, with the slew-limited buffer | device loads | 45.0 / 12.8 / 13.0 / 45.1 | 40.0 / 10.9 / 11.8 / 40.5 | 36.1 / 8.6 / 10.6 / 36.7 |
| 9b | the same, buffer on a copy of nbias | buffer charge | 13.4 / 12.7 / 13.0 / 14.3 | not run | not run |
| 10 | ptail copies on nref | device loads | 47.6 / 17.2 / 17.3 / 11.9 | not run | not run |
| 10a | 10 with xckick at a 7 um side | device loads | 46.0 / 15.3 / 15.4 / 10.5 | 40.3 / 12.8 / 13.6 / 8.2 | 35.6 / 9.1 / 11.2 / 5.7 |
| 10b | xckick 8 um | device loads | 45.0 / 14.1 / 14.2 / 9.6 | not run | 34.2 / 10.6 / 12.2 / 10.5 |
| 10c | xckick 9 um | device loads | 43.8 / 12.5 / 12.7 / 8.3 | not run | 32.8 / 14.8 / 16.6 / 13.1 |
| 11 | xckick 7.5 um (final) | device loads | 45.5 / 14.7 / 14.8 / 10.1 | 39.7 / 11.8 / 12.6 / 4.7 | 34.9 / 5.6 / 7.8 / 8.5 |
| 11b | the same, buffer on a copy of nbias | buffer charge | 15.2 / 14.7 / 14.8 / 10.1 | not run | not run |
| 11s | the same, settle.sp with the slices | slices | 45.9 / 15.0 / 15.3 / 10.6 | not run | not run |

The nbias column of the device-load and slices decks is the buffer's bump, which the tail
lines no longer see. In attempts 10b and 10c nref landed past its level at ff_hot (0.463 V
against 0.414 V with the 8 um capacitor) and came back at the pace of its own diode. The
buffer's gates draw 170 fC from nbias at enable and return 81 fC as vrefp rises at ss_cold
(attempt 9b, 171 and 82 fC in 11b).

The refbuf testbench (`signoff sim build/work/bias2/CONFIG refbuf --corner CORNER -j 2 --out
build/work/bias2/run/NAME`, `--schematic` with cfg_head.toml), with the slices' schematics
and the committed buffer:

| Block | Corner | pm_deg | startup_ns | overshoot_mv | tail_settle_ns (ntail, ptail) |
|---|---|---|---|---|---|
| attempt 9, CI run of commit fc15e24 | tt | 65.2 | 84.3 | 15.0 | 40 |
| attempt 9, CI run of commit fc15e24 | ss_cold | 64.8 | 92.8 | 15.6 | 45 |
| attempt 9, CI run of commit fc15e24 | ff_hot | 66.7 | 61.4 | 8.7 | 35 |
| attempt 11 (rb_k75_ss_cold, cfg_v_k75.toml) | ss_cold | 64.83 | 93.43 | 15.63 | 15 (15, 10) |
| attempt 11 (rb_head, cfg_head.toml) | tt | 65.20 | 84.05 | 15.03 | 15 (15, 5) |
| attempt 11 (rb_head, cfg_head.toml) | ff_hot | 66.71 | 60.51 | 8.68 | 10 (10, 10) |

At ss_cold ntail is now the later line. Its 5 ns window from 10 to 15 ns still lies outside
1% (the line comes up from its precharge), and every window from 15 ns on lies within 0.5%.
The buffer's rows hold at every corner, and its start-up moves by less than 1 ns. Two more
runs took the buffer with a 1.9 pF Miller capacitor, not committed when they ran. With the
slices from their reduced extraction (rb_final, cfg.toml) the figure read 15 and 10 ns at tt
and ff_hot, and the same run at ss_cold stopped before simulating, because the reduced P
slice no longer matched its schematic. With the slices' schematics, which by then had output
clamps (rb_wts_ss_cold, cfg.toml with `--schematic`), it read 15 ns at ss_cold (ntail 15,
ptail 10), with 68.99 deg, 94.44 ns and 4.54 mV for the buffer's rows.

### Levels and current

ptail now passes one mirror from nref instead of three, so its gate-source voltage returns
to that of attempt 0. Final levels of the device-load deck, attempt 11 against attempt 9:

| Line | ss_cold | tt | ff_hot |
|---|---|---|---|
| vdd - ptail | 0.5868 / 0.5828 V (+0.68%) | 0.5269 / 0.5257 V (+0.24%) | 0.4347 / 0.4374 V (-0.61%) |

The other lines did not move. The ptail branch follows the same shift, so the supply current
of bias, buffer and ladder in that deck changes by +2.8, +0.8 and -1.5 uA at ss_cold, tt and
ff_hot (659.3 to 662.1, 685.0 to 685.8, 712.8 to 711.3 uA), about 1 uW at tt. The power-down
current is unchanged at every corner (0.09 nA, 3.6 nA and 0.88 uA), because the cut adds
only a larger capacitor parked at vdd.

### Not run

The refbuf testbench at the crossings of runs/crossings.md, mismatch draws, the converter
benches (convert, kick, ramp, powerdown) and the slice benches (decision, slice_offset) with
this block. Both the converter and slice benches see the ptail level shift above, at most
0.7% of its gate-source voltage.

### Failure notes

ptail late in the refbuf testbench: its copies hung on nbias, which the buffer's sink kicks
by 9 mV as vrefp leaves ground. The copies now hang on nref, with a larger pin capacitor to
keep nref quick.
