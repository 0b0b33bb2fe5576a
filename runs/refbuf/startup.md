# Reference buffer wake-up

bagra_refbuf wakes up with vrefp at 0 V, because power-down pulls vrefp to ground. In the
first cut the gate of the output device (x) was parked at ground, so xm5 charged the 10 pF
decoupling capacitor at full strength as soon as its source switch closed, and vrefp
overshot until the loop caught up (1.17 V at ff_hot).

Two changes were tried for a slew-limited start. Both were taken out again (last section):

- x is parked at vdd by a PMOS (xmxpd), so xm5 starts off. At enable the first stage pulls
  x down with its tail current, and once xm5 conducts vrefp slews at the tail current over
  the Miller capacitor.
- The sink gates (xmsa, xmsb) are fed from nbias through about 100 kOhm of rppd with
  0.15 pF of cap_cmim. With the gates tied to nbias directly, their 0.3 pF slowed nbias at
  enable, and the rising vrefp then kicked nbias about 50 mV above its settled level through
  their gate-drain capacitance. The tail then ran well above 40 uA at the end of the slew.

The source switch xmsw stays in series with xm5, so xm5 still leaks little in power-down.
The swarm's sizes and the subcircuit's ports are unchanged, and the loop gain is nearly
the same.

## Runs

Every figure below comes from the schematic, simulated with `signoff sim` and the refbuf
testbench (benches/refbuf.sp) at one corner per run. The load is the first-cut slice array
with its ladder, the circuits folder of commit 24a0406 (before the slices were redesigned),
and so are bagra_bias and bagra_clkdrv. The deck and configuration are in runs/refbuf/decks,
which expect that folder copied to build/work/refbuf/circuits. The run folders were not kept. Currents are those of the vdd supply of the testbench (bias, buffer
and ladder), averaged from 270 to 320 ns (on) and from 8 to 18 ns (power-down).

overshoot_mv is the highest vrefp from enable to the end of the transient minus the mean
vrefp from 300 to 320 ns. The testbench prints it only when vrefp has started.

| Cut | Corner | pm_deg | startup_ns | overshoot_mv | vrefp_dip_mv | Supply on (uA) | Supply off |
|---|---|---|---|---|---|---|---|
| First cut, x parked at ground | tt | 64.98 | 32.6 | 116.0 | 0.009 | 445.5 | 9.8 nA |
| First cut, x parked at ground | ss_cold | 64.47 | 36.0 | 17.4 | 0.018 | 439.0 | 0.07 nA |
| First cut, x parked at ground | ff_hot | 66.62 | 37.8 | 324.1 | 0.010 | 453.2 | 1.68 uA |
| x parked at vdd | tt | 64.98 | 86.7 | 19.0 | 0.009 | 445.5 | 2.0 nA |
| x parked at vdd | ss_cold | 64.47 | 93.2 | 18.7 | 0.018 | 439.0 | 0.05 nA |
| x parked at vdd | ff_hot | 66.62 | 80.0 | 12.3 | 0.010 | 453.2 | 0.50 uA |
| x parked at vdd, sink gate filter (present) | tt | 65.78 | 88.6 | 11.9 | 0.013 | 445.4 | 2.0 nA |
| x parked at vdd, sink gate filter (present) | ss_cold | 65.44 | 97.1 | 13.7 | 0.029 | 438.6 | 0.05 nA |
| x parked at vdd, sink gate filter (present) | ff_hot | 67.16 | 69.2 | 5.3 | 0.012 | 453.2 | 0.50 uA |

With x parked at vdd alone, the overshoot at tt and ss_cold was within 1.3 mV of the 20 mV
limit. The sink gate filter brought it to 14 mV or less. Every cut meets the phase margin
(60 deg) and start-up (150 ns) limits. The present start-up is slower than the first cut's
because vrefp now slews, and it is above the 90 ns design target at ss_cold.

At tt the present cut wakes up as follows. nbias reaches 0.43 V within 5 ns of enable, x
falls from vdd for about 25 ns while Cc pulls vrefp about 20 mV below ground, and vrefp then
rises at about 20 V/us to a peak of 0.861 V at 105 ns before it settles at 0.849 V.

## Checks on a smaller testbench

A scratch deck with bagra_bias, the buffer and a bare 136-unit rppd ladder (no slices, no
clock) was used to compare variants of the sink gate filter at tt. It reads half to two thirds of
the overshoot that the full testbench reads, so only the ranking was used.

| Sink gate filter | startup_ns | overshoot_mv |
|---|---|---|
| none (x parked at vdd) | 80.1 | 12.1 |
| 100 kOhm and 0.15 pF (present) | 74.6 | 5.9 |
| 100 kOhm alone | 81.6 | 9.4 |
| 50 kOhm alone | 87.8 | 15.1 |
| 100 kOhm and 0.3 pF | 77.2 | 7.5 |
| 200 kOhm and 0.15 pF | 70.7 | 10.3 |

With the larger RC products vrefp had not settled by the end of that deck (200 ns), which
read 0.5 to 1 mV low.

## Not run

Mismatch samples, the whole-converter wake-up (benches/convert.sp) and the powerdown
testbench were not run with this cut. The remaining overshoot follows the end of the slew
(the output stage gives up the 10 pF charging current) and grows with the slice array's
load, so the redesigned slices should be checked again on the refbuf testbench.

## Both changes taken out

With the filter, the kick bench (the whole converter from an operating point with en high,
the input a quarter of a code either side of taps 30, 16 and 1) read 4, 4 and 3 wrong codes
at tap 30 at tt, ss_cold and ff_hot in the CI run of commit 2749735, where the first buffer
had read none. Without the filter, with x still parked at vdd, it read 5, 4 and 4
(`signoff sim signoff/bagra.toml kick --corner tt,ss_cold,ff_hot`, first-cut slices). With
the first buffer in the same tree it read 0 at tt, and so did the tree of commit 24a0406.
The wrong codes fall in the first ten cycles after the bench's start, at the level a
quarter of a code above tap 30, some reading one code high and some one code low. The cause
is not found yet, so bagra_refbuf is the first cut again and the overshoot stays open.

## x parked at vdd again, without the filter

The kick bench's wrong codes had nothing to do with the buffer's loop. The logic's en_analog
is low at the operating point, so the kick deck started with a wake-up, and it counted its
first samples 65 ns after the start, before a slewing vrefp had arrived (`signoff sim` of the
kick deck cut to 60 ns with vrefp and en_analog saved, at tt). The ramp and kick decks now
wait 30 cycles, the 150 ns wake-up limit, before their first counted sample, and the buffer
parks x at vdd again. The sink gate filter stays out, because the bias block's lines no
longer follow nbias (runs/bias/tail_settle.md).

The runs below are the refbuf testbench with the present circuits (cascoded preamplified
slices), `signoff sim CONFIG refbuf --corner CORNER`, schematic.

| Bias block | Corner | pm_deg | startup_ns | overshoot_mv | vrefp_dip_mv |
|---|---|---|---|---|---|
| tail lines on the old nbias | tt | 64.83 | 88.1 | 19.5 | 0.37 |
| tail lines on the old nbias | ss_cold | 64.34 | 94.5 | 18.8 | 0.14 |
| present bias block | tt | 65.20 | 84.3 | 15.0 | 0.04 |

The present bias block holds nbias more firmly (its reference diode runs at 60 uA), so the
rising vrefp kicks it less through the sink's gate-drain capacitance, and the tail current
stays closer to 40 uA at the end of the slew. The other corners are judged in CI by the own
row buffer_overshoot. With the extracted slices the same testbench did not finish within
30 minutes at tt (runs/cpu/extracted.md).

## Miller capacitor at 1.9 pF

At the crossing of ss, 1.08 V and -40 C with the bcs passives (ss_cold_bcs in
runs/crossings.md) the buffer overshot by 23.9 mV, against 15.6 mV at ss_cold, which
has the wcs passives. We ran the resistor and capacitor corners separately there, and the
capacitors alone account for it (table below).

The bcs corner takes 10% off every MIM capacitor, Cc and the decoupling included, but not
the capacitance of the devices on x, which is mostly the gate of xm5. If every capacitance
scaled, the wake-up would only run faster and overshoot by the same amount. Instead the
unity-gain frequency rises with 1/Cc (15.2 to 18.2 MHz) while the output pole, held back
by the fixed capacitance on x, rises less. The phase margin falls by 2 deg and the loop
rings harder when the slew ends.

Cc is now 1.9 pF. The larger Cc lowers the unity-gain frequency and makes the capacitance on
x a smaller share of the node. The start-up stays slew-limited (x still parks at vdd). vrefp
slews about a quarter slower, but without the overshoot it stays inside the 0.5 LSB band
once it enters it, so at ss_cold and tt the start-up hardly changes.

A 600 Ohm resistor in series with the old Cc also cut the overshoot, to 12.9 mV with a start-up
of 78 ns. Its zero moves with the resistor corner and with the gm of xm5, so we kept the
plain capacitor.

### Scratch runs

The netlist of the refbuf testbench, as `signoff sim` writes it for each corner, was run
directly by ngspice with the clock input held low and the transient at a 0.2 ns step to
180 ns. The settled value is the mean from 160 to 180 ns. For the buffer with 1.51 pF at
ss_cold_bcs this deck read 82.0 ns and 23.9 mV, as the testbench did, so the clocking plays
no part in the overshoot. The scratch netlists are not in the repository. Every figure is from the
schematic.

| cc | Process, supply, temperature | Passives | pm_deg | startup_ns | overshoot_mv |
|---|---|---|---|---|---|
| 1.51 pF | ss, 1.08 V, -40 C | wcs (ss_cold) | 64.8 | 92.8 | 15.6 |
| 1.51 pF | ss, 1.08 V, -40 C | bcs (ss_cold_bcs) | 63.6 | 82.0 | 23.9 |
| 1.51 pF | ss, 1.08 V, -40 C | bcs capacitors, wcs resistors | 62.8 | 82.4 | 25.4 |
| 1.51 pF | ss, 1.08 V, -40 C | wcs capacitors, bcs resistors | 65.5 | 92.1 | 14.4 |
| 1.51 pF and 600 Ohm | ss, 1.08 V, -40 C | bcs | 68.1 | 78.2 | 12.9 |
| 1.8 pF | ss, 1.08 V, -40 C | bcs | 67.0 | 88.3 | 11.9 |
| 1.9 pF | ss, 1.08 V, -40 C | bcs | 68.0 | 79.7 | 8.8 |
| 1.9 pF | ss, 1.08 V, -40 C | wcs (ss_cold) | 69.0 | 93.8 | 4.6 |
| 1.9 pF | tt | typical | 69.5 | 84.5 | 3.1 |
| 2.1 pF | ss, 1.08 V, -40 C | bcs | 69.7 | 86.9 | 4.3 |
| 2.1 pF | ss, 1.08 V, -40 C | wcs (ss_cold) | 70.6 | 103.3 | 1.8 |
| 2.1 pF | tt | typical | 71.2 | 94.1 | 0.9 |
| 2.1 pF | ff_hot | bcs | 72.4 | 90.0 | 0.02 |

At 2.1 pF the slower slew costs 10 ns of start-up at ss_cold, which 1.9 pF does not.

### Testbench runs

The refbuf testbench with Cc at 1.9 pF, from the schematic, with
`signoff sim signoff/bagra.toml refbuf --corner tt,ss_cold,ff_hot -j 1` and
`signoff sim scripts/crossings.toml refbuf --corner ss_cold_bcs -j 1`. The figures at
1.51 pF are those of the CI run of commit fc15e24 (tt, ss_cold and ff_hot) and of run 1 in
runs/crossings.md (ss_cold_bcs).

| Corner | Cc | pm_deg | startup_ns | overshoot_mv | vrefp_dip_mv | Supply on (uA) |
|---|---|---|---|---|---|---|
| tt | 1.51 pF | 65.20 | 84.3 | 15.0 | 0.041 | 634.5 |
| tt | 1.9 pF | 69.49 | 84.5 | 3.1 | 0.042 | 634.5 |
| ss_cold | 1.51 pF | 64.83 | 92.8 | 15.6 | 0.015 | 614.0 |
| ss_cold | 1.9 pF | 68.99 | 93.8 | 4.5 | 0.016 | 614.0 |
| ff_hot | 1.51 pF | 66.71 | 61.4 | 8.7 | 0.106 | 658.5 |
| ff_hot | 1.9 pF | 70.84 | 79.8 | 0.7 | 0.106 | 658.5 |
| ss_cold_bcs | 1.51 pF | 63.56 | 82.0 | 23.9 | 0.024 | 643.2 |
| ss_cold_bcs | 1.9 pF | 68.02 | 79.7 | 8.8 | 0.024 | 643.2 |

At ff_hot the start-up is 18 ns longer. Its overshoot (8.7 mV) already stayed inside the
0.5 LSB band, so the slower slew counts there in full. The start-up grows most at the crossing of ss,
1.08 V and 125 C (ss_hot_low in runs/crossings.md), where it is still well inside 150 ns. The tail lines' printed settling time moved by
5 ns or less at tt, ff_hot and ss_cold_bcs and fell from 45 to 15 ns at ss_cold. Mismatch
samples, the kick, ramp and convert testbenches and the extracted slices were not run with
this buffer.
