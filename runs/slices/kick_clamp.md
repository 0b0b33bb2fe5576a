# Output clamps against the kick on vin

This cut is not in circuits/ now (see Taken out for run time at the end). Both slice kinds clamp the preamplifier output that carries the whole tail when vin is far
from the tap. In the N slice a 32/0.3 um NMOS follower from vdd sits on each output (XKA on dvin,
XKB on dtap) with its gate on the cascode line cg, and an 8/1 um NMOS gate capacitor (XFA, XFB)
sits on each output as well. In the P slice a 3/0.3 um PMOS (XQC on pa, XQD on pb) runs from
each output to vss with its gate on vss and its n-well on its own source. Ports, the latch, the
tail and the loads are unchanged.

## Where the kick came from

With the cascoded preamplifiers the whole converter read vin_kick 11.8 mV at ff_hot. We split
that run's error by decision window (run base_convert_ff below). Each window shows one dip of
vin_int below the source, 0.3 to 0.8 ns after the clock pin's rising edge, when the latches
start to evaluate.

| Window (base_convert_ff, schematic, ff_hot) | Source | Largest error |
|---|---|---|
| hold at code 29 after the wake-up | 0.803 V | -11.86 mV |
| staircase code 28 | 0.784 V | -10.66 mV |
| staircase code 16 | 0.559 V | -3.39 mV |
| staircase code 2 | 0.297 V | -8.23 mV |
| staircase code 1 | 0.278 V | -9.19 mV |

The row reads only the hold and code 1, and both fail. At 0.803 V most N slices have vin far
above their taps. Their vin side then carries the whole tail, dvin sits at most 30 mV above
cvin and the cascode is in triode (kick_n, 0.85 V case, slice 16), so the latch's clock-edge
swing on dvin (0.29 V peak to peak) moves cvin by 130 mV and vin through the pair's gate-drain
capacitance. At 0.278 V the same happens to the P slices, whose vin side then carries the whole
tail and lifts pa to 0.54 V, against 0.31 V at balance, where the cascode with its gate on vss
has no room left. The P slice's kick at 0.25 V (0.485 mV at slice 15) was the largest one-slice
figure of either kind.

We also wrote a shorter deck for these two levels (runs/slices/kick/array_kick.sp). It holds the analog macro without its logic, with vrefp from a source, the input through
1 kOhm and the mux, and reads the largest error in the first 1.6 ns after the clock pin's edges
at 27.5, 32.5 and 37.5 ns, for a source at 0.803, 0.278 and 0.559 V. On the previous slices it
read -11.29, -9.28 and -3.43 mV at ff_hot, within 5 % of the converter run, in 3 minutes
instead of 30, so the cut was chosen with it.

## Choice of clamp

A clamp on the low output must stay off at balance, or it loads the preamplifier and takes its
gain. At ff_hot and tap 16 the N output sits at 1.06 V at balance and falls to 0.75 V with the
whole tail (char_n), while the cascode needs it above about 0.9 V. A diode from vdd that holds
the output there still conducts at balance, because its current falls only a decade for every
0.1 V at 125 C, and it loads the outputs: 2/0.3 um took the gain at tap 16 from 4.75 to 3.78
and 8/0.3 um to 2.64 (na1, na2). The follower with its gate on cg does better, because cg sits
where the cascode needs it, 0.1 to 0.14 V below vdd, and follows the cascode over process and
temperature. At 32/0.3 um it gives less kick than the 2/0.3 um diode and keeps the gain at 4.50
(nb3). The anti-parallel clamps between the two outputs (NMOS or PMOS, nc1 to nc3) did little.
They only limit the difference of the outputs, but the tail fixes the sum of the two load
currents, so the low output falls almost as far.

The clamp leaves the kick with vin at the tap, about 0.11 mV a slice at ff_hot, which 31 slices
add up. The gate capacitors on dvin and dtap take that down to 0.044 mV, because they absorb the
latch's clock-edge charge.

In the P slice the cascode has no headroom even at balance at ff_hot (pa at 0.31 V, 0.1 V
across the cascode), so any clamp that catches the whole-tail case also loads the balanced
preamplifier. We took the gain down from 4.3 to 2.7 at ff_hot for it. At ss_cold, where the
decision time is tight, the clamp's threshold is higher and the gain is nearly unchanged.
Larger output capacitors alone were rejected because they slow the preamplifier: 100 fF on
each output left 0.34 mV of kick, and 200 fF, which gave 0.21 mV, would make the output's time
constant about 8 ns (33 kOhm with about 0.24 pF).

## Results

Every figure comes from the schematic unless its line says extracted, simulated with

    signoff sim runs/slices/kick/cfg.toml BENCH --corner CORNER --schematic -j 1 -D slice_n=... -D slice_p=...

where runs/slices/kick/cfg.toml includes signoff/bagra.toml, replaces both slices with the files
given (by default the ones in circuits/) and adds the decks runs/slices/preamp/kick_n.sp,
kick_p.sp, char_n.sp, char_p.sp and the array deck. The runs were made with a scratch copy of
that configuration, and the variants' netlists were scratch files that were not kept. The
final variants are equal to circuits/bagra_slice_n.spice and bagra_slice_p.spice.

### Whole converter

| Figure (benches/convert.sp, schematic, ff_hot) | Before (base_convert_ff) | Clamps (final_convert_ff) | Limit |
|---|---|---|---|
| vin_kick_mv | 11.835 mV | 3.161 mV | 4.7 mV |
| Hold at code 29, largest error | -11.86 mV | -2.82 mV | |
| Staircase code 1, largest error | -9.19 mV | -3.16 mV | |
| Staircase code 16, largest error | -3.39 mV | -1.46 mV | |
| code_errors | 0 | 0 | 0 |
| wakeup_ns | 72.3 ns | 87.3 ns | 150 ns |
| power_mw | 4.131 mW | 4.180 mW | 4.5 mW |
| kick_errors (benches/kick.sp, final_kick_ff) | | 0 | 0 |

Note that the reference buffer in the tree changed between these two runs (its Miller
capacitor went from 1.51 to 1.9 pF), so the wake-up figures are not a comparison of the slices
alone. The bias block was the same in both.

| Array deck (runs/slices/kick/array_kick.sp, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before, source at 0.803 / 0.278 / 0.559 V | | | -11.29 / -9.28 / -3.43 mV |
| Clamps, source at 0.803 / 0.278 / 0.559 V | -1.31 / -1.74 / -0.85 mV | -0.62 / -0.90 / -0.59 mV | -2.64 / -3.39 / -1.52 mV |

The ff_hot line of the clamps was run with the P clamps drawn as one finger (ng=1), which is
electrically the same cut. The tt and ss_cold lines ran after the bias block in the tree had
changed, and on the final netlists.

### One slice

The kick decks drive each slice's vin from an ideal source through 1 kOhm with 2.5 pF and read
vin's peak-to-peak movement over the last clock cycle. Figures are for slices 16 and 31 (N) or
1 and 15 (P), vin at the tap, at 0.25 V and at 0.85 V.

| Kick on vin (schematic) | tt | ss_cold | ff_hot | ff_hot before |
|---|---|---|---|---|
| N, at the tap | 0.035 / 0.038 mV | 0.029 / 0.032 mV | 0.044 / 0.048 mV | 0.123 / 0.145 mV |
| N, vin 0.25 V | 0.011 / 0.010 mV | 0.009 / 0.008 mV | 0.014 / 0.012 mV | 0.038 / 0.046 mV |
| N, vin 0.85 V | 0.051 / 0.041 mV | 0.043 / 0.035 mV | 0.089 / 0.052 mV | 0.638 / 0.191 mV |
| P, at the tap | 0.034 / 0.033 mV | 0.023 / 0.022 mV | 0.074 / 0.070 mV | 0.131 / 0.120 mV |
| P, vin 0.25 V | 0.042 / 0.089 mV | 0.026 / 0.057 mV | 0.085 / 0.154 mV | 0.175 / 0.485 mV |
| P, vin 0.85 V | 0.051 / 0.049 mV | 0.038 / 0.037 mV | 0.065 / 0.064 mV | 0.101 / 0.091 mV |

| Preamplifier (char_n, char_p, schematic) | ss_cold | ff_hot |
|---|---|---|
| N gain, tap 16 / 31 | 6.53 / 7.59 (6.53 / 7.59 before) | 4.50 / 4.43 (4.75 / 5.04 before) |
| N output lag for a one-code step, tap 16 / 31 | 3.91 / 3.87 ns (1.56 / 1.51 ns before) | 3.61 / 3.42 ns (1.36 / 1.31 ns before) |
| N low output with the whole tail, tap 16 | 0.597 V (0.574 V before) | 0.909 V (0.747 V before) |
| P gain, tap 1 / 15 | 7.04 / 6.46 (7.07 / 6.47 before) | 2.72 / 2.86 (4.32 / 4.56 before) |

The N output capacitors slow the preamplifier, and the lag of 3.4 to 3.9 ns is still within
one clock cycle.

### Rows

| Row (bench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| decision_time_p (decision, schematic) | 0.617 ns | 0.955 ns | 0.482 ns | 1.6 ns |
| decision_time_n (decision, schematic) | 0.286 ns | 0.498 ns | 0.238 ns | 1.6 ns |
| offset_sigma_p (slice_offset, 40 samples, schematic) | | | 2.59 mV | 3.5 mV |
| offset_sigma_n (slice_offset, 40 samples, schematic) | | | 2.72 mV | 3.5 mV |
| P slice, extracted decision (signoff/slice_p.toml) | 1.053 ns | 1.580 ns | 0.787 ns | 1.6 ns |
| N slice, extracted decision (signoff/slice_n.toml) | 0.423 ns | 0.694 ns | 0.304 ns | 1.6 ns |

Before the clamps the schematic read 0.61, 0.96 and 0.47 ns (P) and 0.29, 0.52 and 0.25 ns
(N), the offsets at ff_hot 2.09 mV (P) and 2.59 mV (N), and the drawn slices 1.046, 1.578 and
0.774 ns (P) and 0.430, 0.716 and 0.307 ns (N) at tt, ss_cold and ff_hot. The P offset rose
with the lower gain at ff_hot. The new instances also change every later device's mismatch
draw, so the samples do not compare one by one. The drawn P slice is 1.6 ps slower at ss_cold
and 7 to 13 ps slower at tt and ff_hot, and the drawn N slice is slightly faster.

Both configurations end SIGNOFF PASS (DRC, LVS, extraction, the extracted decision rows and,
for the P slice, the planted merged-well fault). The rule script reads 0 violations on every
drawn cell. The P clamps take a row of their own above the pair, each in its own n-well, so
both slices and the array grew from 126 to 130.2 um in height. The N clamps sit in the
cascode row and the output capacitors at the ends of the tail row.

## Runs

Every run is `signoff sim CONFIG BENCH --corner CORNER --schematic -j 1` with the
configuration above and `-D slice_n=VARIANT.spice` or `-D slice_p=...`, except the two converter runs, which took both files. The first
few runs before the `--schematic` flag was added used the schematics too, except one char_p
run of the base P slice, which signoff took from the reduced extraction and which was rerun.
Variants are named as their files.

| Variant | Change | Kick at ff_hot, worst case of the kind | Gain at ff_hot |
|---|---|---|---|
| base_n | N slice before this change | 0.638 mV (slice 16, 0.85 V) | 4.75 / 5.04 |
| na1 | NMOS diode 2/0.3 um from vdd on each output | 0.207 mV | 3.78 / 3.45 |
| na2 | the same, 8/0.3 um | 0.127 mV | 2.64 / 2.29 |
| na3 | the same, 2/0.13 um | 0.273 mV | |
| nb1 | NMOS follower 4/0.3 um, gate on cg | 0.374 mV | |
| nb2 | the same, 16/0.3 um | 0.237 mV | 4.62 / 4.70 |
| nb3 | the same, 32/0.3 um | 0.186 mV (tt 0.125, ss_cold 0.100) | 4.50 / 4.44 |
| nc1 | anti-parallel NMOS diodes 4/0.3 um between the outputs | 0.357 mV | |
| nc2, nc3 | anti-parallel PMOS diodes 2/0.3 and 8/0.3 um, wells on their sources | 0.481, 0.401 mV | |
| nd1, nd2 | nb3 with 50 or 100 fF MIM on each output | 0.125, 0.094 mV | |
| ne1 = final_n | nb3 with 8/1 um NMOS gate capacitors on each output | 0.089 mV | 4.50 / 4.43 |
| base_p | P slice before this change | 0.485 mV (slice 15, 0.25 V) | 4.32 / 4.56 |
| pc1, pc4, pc3 | PMOS 4, 2, 1 um by 0.3 um, gate on vss, well on pa | 0.136, 0.200, 0.270 mV | 2.54, 2.99, 3.41 (tap 1) |
| pc2 | PMOS 16/0.3 um, well on vwell | 0.215 mV, every other case worse | |
| pc5 | PMOS 3/0.3 um, gate on vss, well on pa | 0.161 mV | 2.73 / 2.88 |
| pn1, pn2, pn3 | NMOS diode 1/0.5, 2/0.5, 1/1 um from each output to vss | 0.126, 0.074, 0.171 mV | 2.45, 1.95, 2.83 (tap 1) |
| pe82, pe116 | 100 or 200 fF MIM on each output in place of 50 fF | 0.342, 0.214 mV | |
| final_p | pc5 drawn as two fingers | 0.154 mV | 2.72 / 2.86 |

| Array deck run (ff_hot) | Source at 0.803 / 0.278 / 0.559 V |
|---|---|
| base_n, base_p | -11.29 / -9.28 / -3.43 mV |
| nd1, pc3 | -3.81 / -5.49 / -2.07 mV |
| nd2, pc4 | -2.90 / -4.11 / -1.68 mV |
| nb3, pc4 | -4.81 / -4.43 / -2.10 mV |
| ne1, pn3 | -2.69 / -3.37 / -1.53 mV (tt -1.23 / -1.29 / -0.79 mV) |
| final_n, pc5 | -2.64 / -3.39 / -1.52 mV |

The decision bench also ran at all three corners on final_n with pn3 as the P slice (P 0.956,
0.625 and 0.482 ns at ss_cold, tt and ff_hot), before the P clamp became a PMOS for the layout.

The signoff runs were `signoff run signoff/slice_p.toml -j 1 --out build/work/kick/signoff_slice_p`
and the same for slice_n, after `make layout` and `make rules`.

## Not run

- The converter benches ran only at ff_hot (convert and kick), and the ramp and power-down
  benches did not run. vin_kick at tt and ss_cold is inferred from the array deck (1.7 and
  0.9 mV). The kick bench ran after the bias block in the tree had changed.
- The offset ran only at ff_hot. The step_p deck and the memory bench were not run, so the P
  preamplifier's step response with the clamp is not checked, and the N output lag was read
  only at ss_cold and ff_hot.
- The wake-up with the N clamps' gate load on cg was not separated from the reference
  buffer's change.
- The extracted slices were not simulated in the converter or the array deck.

## Failure notes

- Anti-parallel clamps between the two outputs did little, because the tail fixes the sum of
  the two load currents and the low output falls almost as far. Fix: a clamp from the supply
  on each output.
- A P clamp with its well on vwell made every case worse (0.17 mV at the tap), because the
  output's dip reaches the pair's body through the well. Fix: each clamp's well on its own
  source.
- An NMOS diode on pa and pb in the reset row added a routing track, which moved the P slice's
  Metal3 straps by 0.7 um, and putting the PMOS clamps in the tail row broke the planted
  merged-well fault's patch. Fix: a row of their own above the pair.

## Taken out for run time

The clamps were in commit 66a7def. Its CI run (`.ci/run` on a clean clone with an empty HOME,
2026-12-26, schematic slices) met every converter row it reached: vin_kick 1.61, 0.78 and
3.08 mV at tt, ss_cold and ff_hot, code_errors 0, wake-up 97.3, 107.3 and 87.3 ns, power 3.31,
2.69 and 4.17 mW, offset sigma P 1.61, 1.60 and 2.60 mV and N 2.26, 2.10 and 2.72 mV (40
samples), decision P 0.617, 0.955 and 0.482 ns and N 0.286, 0.498 and 0.238 ns, and ramp DNL
0.50 and 0.50 LSB at tt and 0.375 LSB at ff_hot (sample 1), with no missing codes and no falls.
But each ramp draw took 75 to 80 minutes of CPU, against 53 to 61 minutes of wall time for the
slices without clamps, and the sixth draw, which starts when the first convert run ends, would
have ended the run after more than two hours. A 200 ns cut of the kick deck (wake-up and ten
conversions) on the same loaded machine took 640 s of CPU with the clamps and 597 s without,
and the slices of commit eda1c2c with the bias block and buffer of either commit took 564 and
566 s side by side, so the cost lies in the clamped slices' conversion cycles, where most
clamps conduct. The slices went back to the cut of commit eda1c2c, and vin_kick is open again
(signoff/pending). The clamps come back once a conversion cycle with them costs no more than
one without, for example with MIM output capacitors in place of the MOS gate capacitors, or
once the ramp deck itself runs faster.
