# PMOS-input slice with preamplifier

The P slice (taps 1 to 15, 0.269 to 0.531 V) now puts a static PMOS preamplifier ahead of a
PMOS-input StrongARM latch. The preamplifier's pair sees vin and tap_hi and runs from a tail of
two copies of the bias block's reference diode, so it carries 20 uA. Its rppd loads of 33 kOhm a
side set the outputs pa and pb near 0.3 V, which gives the latch's PMOS inputs plenty of gate
drive even at 1.08 V. The latch is the usual StrongARM upside down: a tail switch from vdd on
clkn, the input pair on pa and pb, cross-coupled PMOS and NMOS, and NMOS devices that discharge
its inner nodes to vss while clkn is high. The two kit inverters on each side and the NOR SR
latch with its en reset are unchanged from the first cut. vin above the tap pulls pa below pb,
so the pa input drives the set side (yp, then rp, which sets q).

All figures below come from the schematic, run with `signoff sim runs/slices/decks_p/cfg.toml
BENCH --corner CORNER -j 2`, on the decks in runs/slices/decks_p. The output folders were not kept.

## Ports

| Port | Use |
|---|---|
| vin | converter input (vin_int) |
| tap_lo, tap_hi | ladder nodes below and at the slice's tap |
| clkp, clkn | clkp high (clkn low) is evaluation |
| en | low holds q low |
| pbias | gate line of the preamplifier's tail, from the bias block's reference diode |
| vwell | n-well line of the preamplifier's pair, about vdd minus 0.2 V |
| q | high when vin is above the tap |
| vdd, vss | supply |

## Bias block interface

The tail is two instances of the reference device, so the bias block must hold exactly that
device as a plain diode between vdd and pbias, carrying 10 uA.

| Item | Value |
|---|---|
| reference device | sg13_lv_pmos w=4u l=0.5u ng=2, diode-connected, 10 uA |
| tail copies k | 2 (XT1, XT2), 20 uA a slice |
| vwell | 10 uA through rppd w=0.5u l=38u below vdd |

Note that the present bagra_bias makes pbias with a self-cascode diode (8/0.5 over 2/0.5 um),
which this tail does not copy. The testbenches here use the plain 4/0.5 um diode on the bench's
10 uA with 0.3 pF beside it.

We put the pair's n-well on vwell. At ss_cold and tap 15 the pair's source sits at 0.984 V
against 0.868 V on vwell, a forward bias of 0.12 V, and the tail keeps 96 mV. With the well on
vdd the tail keeps 71 mV, the tail current falls from about 15 to 13 uA and the gain from 7.3
to 6.6 (char and char_wellvdd, ss_cold). The decision time barely changes (0.697 against 0.709 ns,
decision and decision_wellvdd, ss_cold). At tt and ff_hot the well is reverse biased at every
tap.

## Offset split from the kit coefficients

The split was computed from the kit's mismatch coefficients before the offset runs. It is
given here for the final sizes (pair halves of 10/0.25 um, 5 um2 a side). For the first sizing
(halves of 8/0.25 um) it gave 1.78 mV at tt, and that cut read 1.79 mV over 40 samples. The
gm/ID and gain figures come from the char bench (19.2 and 6.3 at tt, 15.5 and 4.85 at ff_hot,
tap 1).

| Part | Basis | tt | ff_hot | Target |
|---|---|---|---|---|
| pair threshold | 2.2 mV um over sqrt(2.5 um2) per half, two halves a side | 1.39 mV | 1.39 mV | 1.8 mV |
| pair current factor | 0.33% um, same areas | 0.11 mV | 0.13 mV | |
| pair length | 2 nm over 0.25 um per half, 0.8% between sides, over gm/ID | 0.42 mV | 0.52 mV | 0.6 to 0.9 mV |
| loads | rppd 1.5% um on sheet resistance, 10 nm on width, four 1/32 um bars a side, 0.73% between sides, over gm/ID | 0.38 mV | 0.47 mV | 0.8 mV |
| latch through the gain | input pair 2.8 mV between sides, regenerative PMOS and NMOS weighted 0.3 and 0.2 (assumed), 3.8 mV in all | 0.60 mV | 0.78 mV | 0.75 mV |
| total | | 1.62 mV | 1.75 mV | 2.2 to 2.3 mV, limit 3.5 mV |

The usual length term assumes one device a side (2 sqrt(2) nm over L, 0.59 mV at tt). With
two halves a side each draws its own length error, so the term falls by sqrt(2). The width term
is 4 nm over the whole 10 um instance and is negligible.

## Results

| Bench | Corner | Samples | Figure |
|---|---|---|---|
| slice_offset | tt | 40 | offset_p_mv sigma 1.93 mV, mean -0.14 mV |
| slice_offset | ss_cold | 40 | sigma 1.86 mV, mean -0.04 mV |
| slice_offset | ff_hot | 40 | sigma 2.86 mV, mean -0.31 mV |
| decision | tt | none | tdec_p_ns 0.389 |
| decision | ss_cold | none | tdec_p_ns 0.697 |
| decision | ff_hot | none | tdec_p_ns 0.272 |
| memory | tt, ss_cold, ff_hot | none | memory_errors 0, memory_tdec_ns 0.51, 1.12, 0.35 |

Every corner meets the 3.5 mV and 1.6 ns limits. At tt and ss_cold the offset is within the
budget. At ff_hot it is 2.86 mV against the 2.2 to 2.3 mV budget and 1.75 mV from the split. Two
20-sample diagnostic runs (copies of the slice with mm_ok=0 on some devices, not kept) show where the difference lies:

| Run, 20 samples | tt | ff_hot |
|---|---|---|
| full slice (first 20 of the 40-sample runs) | 1.91 mV | 3.18 mV |
| latch and cancellation devices without mismatch | 1.83 mV | 1.96 mV |
| preamplifier pair without mismatch | 0.92 mV | 2.42 mV |

The preamplifier side agrees with the split, but at ff_hot the latch contributes about 2.4 mV
at the input, three times our estimate, so its own offset there is near 12 mV at gain 4.85. A
latch with input devices of 8/0.25 um, regenerative PMOS of 4/0.2 um and NMOS of 2/0.3 um read
2.91 mV over samples 1 to 20 at ff_hot (out3_off_ff), which is no real gain, so that cut was
not kept. Turning off the mismatch of the four reset devices alone, or making them 0.5/0.5 um,
read 3.35 and 2.95 mV (vc and vd), so they are not the cause either. Note that a sigma from 20
samples is uncertain by about 16%, and a changed netlist draws its samples afresh, so these
comparisons only separate large effects. The cause at ff_hot is still open.

### Decision times

Times run from the clkn fall that starts evaluation to q crossing vdd/2, at 4.7 mV either side
of each slice's own threshold (found by bisection). The full-scale cases step from 0.25 V to the
threshold plus 4.7 mV (q rises) and from 0.85 V to the threshold minus 4.7 mV (q falls), and are
evaluated 26.5 ns after the step.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap 1, rise and fall | 0.389 / 0.298 ns | 0.691 / 0.543 ns | 0.272 / 0.205 ns |
| tap 14, rise and fall | 0.385 / 0.296 ns | 0.677 / 0.533 ns | 0.269 / 0.204 ns |
| tap 15, rise and fall | 0.385 / 0.296 ns | 0.679 / 0.534 ns | 0.270 / 0.204 ns |
| full scale tap 1, up and down | 0.387 / 0.302 ns | 0.682 / 0.556 ns | 0.272 / 0.206 ns |
| full scale tap 15, up and down | 0.387 / 0.299 ns | 0.697 / 0.561 ns | 0.270 / 0.205 ns |

The memory bench drives vin_int from an ideal bench source, so the input is settled at each
evaluation, and flips slice 15's input between 4.7 mV above and below its threshold on every
cycle of the 200 MHz clock after two equal cycles. This shows what the previous decision leaves
on pa and pb, which the 50 fF and 33 kOhm (about 3 ns) let decay for only 2.5 ns. Every one of
the six decisions was right at every corner, and the decisions after a flip took 0.51 ns (tt),
1.12 ns (ss_cold) and 0.35 ns (ff_hot), against 0.39, 0.70 and 0.27 ns from a settled start.

At ss_cold and tap 15 the tail does not fall into triode with these sizes. It keeps 96 mV and
about 15 uA, and the pair runs in weak inversion at gm/ID 26. The worst settled case is the
full-scale rise at tap 15, ss_cold, 0.70 ns against the 1.4 ns design target.

### Preamplifier

From the char bench (operating point with clkn high, gain from vin at the tap plus and minus
1 mV, input capacitance from an AC run at 10 MHz with vin at the tap).

| Corner | Tap | Gain | Output level | gm/ID | Tail node | C on vin |
|---|---|---|---|---|---|---|
| tt | 1 | 6.32 | 0.330 V | 19.2 /V | 0.716 V | 50.7 fF |
| tt | 15 | 6.39 | 0.313 V | 20.3 /V | 0.936 V | 49.4 fF |
| ss_cold | 1 | 7.91 | 0.342 V | 23.1 /V | 0.769 V | 56.7 fF |
| ss_cold | 15 | 7.26 | 0.275 V | 26.4 /V | 0.984 V | 55.3 fF |
| ff_hot | 1 | 4.85 | 0.314 V | 15.5 /V | 0.630 V | 44.9 fF |
| ff_hot | 15 | 4.98 | 0.306 V | 16.3 /V | 0.851 V | 43.9 fF |

The gain stays above 4 everywhere, and gm/ID stays at or above 15 /V, with the least margin at
ff_hot. The pair halves were widened from 8 to 10 um for that, since at 8 um ff_hot read gm/ID
14.75 at tap 1. The input capacitance is within the 60 fF a slice, with little room at ss_cold.

### Kick on vin and supply current

The kick bench drives vin through 1 kOhm with 2 pF beside it, runs the 200 MHz clock and reads
vin's peak-to-peak movement and the slice's own average supply current over the last two of
four cycles (slices 1 and 15, vin at 0.269 V and 0.531 V).

| Corner | vin pp, slice 1 | vin pp, slice 15 | pa pp | Supply current |
|---|---|---|---|---|
| tt | 0.83 / 0.95 mV | 0.82 / 0.81 mV | 105 to 207 mV | 34 to 37 uA |
| ss_cold | 0.60 / 0.72 mV | 0.55 / 0.60 mV | 75 to 174 mV | 28 to 31 uA |
| ff_hot | 1.12 / 1.17 mV | 1.29 / 1.09 mV | 125 to 220 mV | 38 to 45 uA |

Without cancellation the latch's gate charge kicked pa and pb by 0.3 to 0.8 V at each evaluation
edge and moved vin by 2.2 to 3.1 mV (tt). Copies of the latch's input devices with their
channels on clkn take most of that charge back, and 50 fF on pa and on pb absorb the rest,
because the copies switch about 50 ps before the latch's own edge. The outputs still move by
100 to 200 mV peak to peak around the clock edges, which is more than the tens of millivolts the
plan expected. The supply current holds the 20 uA of the tail (15 uA at tap 15, ss_cold), and the
rest is the latch, inverters and SR latch switching at 200 MHz. The tail alone, 20 uA at 1.2 V
in each of 31 slices, comes to 0.74 mW at tt if the N slices draw the same.

## Not run or not met

- The offset at ff_hot (2.86 mV) is over the 2.2 to 2.3 mV budget, though under the 3.5 mV
  limit. The latch's share there is not understood.
- The preamplifier's outputs move by 100 to 200 mV at the clock edges, and the 50 fF on each
  output gives the preamplifier a time constant near 3 ns. A flip of 9.4 mV from one cycle to
  the next costs 0.4 ns at ss_cold (memory bench), but a full-scale change followed one cycle
  later by a decision 4.7 mV from the threshold was not simulated. The full-scale cases here
  have 26.5 ns to settle.
- The cancellation devices add about 40 fF of gate load a slice on clkn, which the clock driver
  must carry (about 0.6 pF for 15 slices).
- The kick was measured for one slice at a time, never for the whole array on vin_int.
- Noise, the power-down bench and layout were not run for this cut.
- benches/decision.sp and slice_offset.sp take the tail line from the bias block in that folder.

## Cascoded preamplifier (kick fix)

Change: PMOS cascodes XK1/XK2 (4/0.25 um, ng=2, gate on vss, well on own source) between the
pair's drains (now da, db) and the loads, so pa and pb are the cascode drains. Far from the tap
one side carries all 20 uA, which pushed that output to 0.66 V and put both cascode and pair
into triode (kick 0.30 to 0.51 mV at vin 0.25 V, tap 15). The catch devices XQ1/XQ2 (1/0.5 um, gate and
drain on vss, well on vwell) take the overflow. XC3/XC4 and XFA/XFB stay: without them the kick
got worse (rows v2, v3, v5, v6). XT1/XT2 unchanged. The offset split is unchanged apart from the catch
devices' leakage, 0.5 to 0.9 uA a side at balance, whose mismatch is not in the split.

New decks in runs/slices/preamp: kick_p.sp (ideal source, 1 kOhm,
2.5 pF, bias block's ptail and vwell, slices 1 and 15 at the tap, 0.25 V and 0.85 V, last cycle
36 to 41 ns), char_p.sp (operating point, headroom, gain, with ptail from the bias block),
step_p.sp (one-code steps 0.15 ns after an evaluation starts, from ideal sources; the next
evaluation must read the new side). Configuration: runs/slices/preamp/cfg.toml. All runs:
`signoff sim build/work/slice_p/cfg_VARIANT_BENCH.toml BENCH --corner tt,ss_cold,ff_hot -j 3
-D slice_p=build/work/slice_p/VARIANT.spice` (build/work/slice_p/run.sh), schematic figures,
logs kept in build/work/slice_p/out.

| Variant | Bench | Corner | Figures |
|---|---|---|---|
| base (the cut before this change) | kick_p | tt / ss_cold / ff_hot | worst vin pp 0.693 / 0.568 / 1.037 mV; worst tap pp 5.86 / 4.42 / 8.16 mV; at tap 0.61, 0.60 mV (tt) |
| v1 cascode only | kick_p | tt / ss_cold / ff_hot | at tap 0.035 / 0.024 / 0.102 mV; vin 0.25 V tap 15: 0.40 / 0.30 / 0.51 mV (fails); tap pp worst 2.81 / 1.82 / 4.08 mV |
| v1 | char | tt / ss_cold / ff_hot | gain 6.57, 6.69 / 8.13, 7.36 / 4.91, 5.22 (taps 1, 15); cascode Vsd at ff_hot 95 mV; vin 0.25 V tap 15: pair Vsd 36 to 67 mV, pa 0.64 to 0.67 V (triode) |
| v2 v1 without XFA/XFB | kick_p | tt / ss_cold / ff_hot | tap 15 at 0.25 V 0.85 / 0.75 / 0.99 mV (fails) |
| v3 v1 without XFA/XFB, XC3/XC4 | kick_p | tt / ss_cold / ff_hot | 1.35 / 0.49 / 2.54 mV (fails) |
| v4 v1 + catch 8/0.25 um ng=4, well vwell | kick_p | tt / ss_cold / ff_hot | worst 0.033 / 0.027 / 0.071 mV, tap pp 0.25 / 0.19 / 0.58 mV (meets) |
| v4 | char | tt / ss_cold / ff_hot | catch takes 2.9 to 3.8 uA; gain 3.53 / 3.75 / 2.78 (fails gain) |
| v5 v4 without XFA/XFB | kick_p | tt / ss_cold / ff_hot | worst 0.103 / 0.085 / 0.176 mV (fails ff_hot) |
| v6 v4 without XFA/XFB, XC3/XC4 | kick_p | tt / ss_cold / ff_hot | worst 0.244 / 0.118 / 0.582 mV (fails) |
| v10 v4 with catch well on vdd | char | tt / ss_cold / ff_hot | gain 4.11 / 4.52 / 3.01 (fails gain) |
| v8 catch 2/0.5 um | char | tt / ss_cold / ff_hot | gain 5.47 / 5.86 / 4.00 (tap 1 at ff_hot: no margin) |
| v8 | kick_p | tt / ss_cold / ff_hot | worst (tap 15 at 0.25 V) 0.117 / 0.056 / 0.214 mV; tap pp 0.89 / 0.37 / 1.65 mV |
| v9 catch 1/1 um | char, kick_p | tt / ss_cold / ff_hot | gain 6.15 / 6.79 / 4.53; tap 15 at 0.25 V 0.207 / 0.149 / 0.347 mV |
| **v7 = final, catch 1/0.5 um** | char | tt / ss_cold / ff_hot | gain 5.90, 6.01 / 7.07, 6.47 / 4.32, 4.56 (taps 1, 15); catch 0.50 to 0.88 uA; C on vin 33 to 37 fF (was 44 to 57) |
| v7 | char, tap 1 | tt / ss_cold / ff_hot | pair Vsd 0.219 / 0.209 / 0.219 V against vdss 0.126 / 0.100 / 0.162 V; cascode Vsd 0.183 / 0.255 / 0.101 V against vdss 0.163 / 0.131 / 0.210 V (ff_hot: weak inversion, under the model's vdss) |
| v7 | kick_p, tap 1: tap / 0.25 / 0.85 V | tt | 0.030 / 0.044 / 0.056 mV |
| v7 | kick_p, tap 15: tap / 0.25 / 0.85 V | tt | 0.029 / **0.172** / 0.055 mV |
| v7 | kick_p, tap 1: tap / 0.25 / 0.85 V | ss_cold | 0.022 / 0.028 / 0.041 mV |
| v7 | kick_p, tap 15: tap / 0.25 / 0.85 V | ss_cold | 0.021 / 0.108 / 0.039 mV |
| v7 | kick_p, tap 1: tap / 0.25 / 0.85 V | ff_hot | 0.082 / 0.112 / 0.068 mV |
| v7 | kick_p, tap 15: tap / 0.25 / 0.85 V | ff_hot | 0.077 / **0.294** / 0.066 mV |
| v7 | kick_p, worst tap_hi pp | tt / ss_cold / ff_hot | 1.28 / 0.68 / 2.24 mV (base 5.86 / 4.42 / 8.16) |
| v7 | kick_p, supply current at the tap (slice 1, 15) | tt / ss_cold / ff_hot | 43.7, 42.9 / 35.0, 31.7 / 54.7, 54.2 uA (base 39.5, 38.9 at tt) |
| v7 | step_p | tt / ss_cold / ff_hot | step_errors 0 / 0 / 0; at the evaluation after the step the preamplifier's output is about 80% settled at ss_cold |
| v7 | decision (benches/decision.sp) | tt / ff_hot | tdec_p_ns 0.378 / 0.268 |
| v7 | decision | ss_cold | tdec_p_ns 0.673 (tap 15 up 0.673, down 0.528 ns; full scale up 0.518, down 0.377 ns) |
| v7 | slice_offset, 40 samples | tt | first 15 samples: sigma 2.33 mV, mean -0.97 mV; the rest were still running |
| v7 | slice_offset, 20 samples | ss_cold, ff_hot | only 2 and 3 samples done when this was written (ff_hot: -3.99 mV mean over 3 samples, which tells little); not finished |

Not met: the kick at vin 0.25 V on slice 15 at tt (0.172 mV) and ff_hot (0.294 mV). The catch
trades gain for that case: v8 meets tt and ss_cold but reads 0.214 mV at ff_hot with a gain of 4.00
there. A catch strong enough for ff_hot (v4) drops the gain to 2.8. Supply current is 32 to 55 uA a
slice, not 20 to 25 uA. The tail is 20 uA, and the latch, inverters and SR latch switching at
200 MHz add the rest, as before. Not run: the whole converter (convert, kick, ramp benches),
the memory bench, offset with 40 samples at ss_cold and ff_hot.

## Latch tail switch and the offset at ff_hot

The cascoded slice read offset_p_mv sigma 3.56 mV at ff_hot over 40 samples (run base_ff below),
over the 3.5 mV limit. We traced the excess to the latch's length mismatch, and a weak tail switch
(XS0 at 2/0.3 um instead of 8/0.13 um, ng=4) brings ff_hot to 2.18 mV on the same draws. That
variant raises the kick on vin at ff_hot, though, so circuits/bagra_slice_p.spice is unchanged.
The variant is kept as build/work/poff/final.spice.

### Cause

pa and pb sit near 0.3 V, so with the wide tail switch the latch inputs XM3/XM4 start evaluation
with about 1 V of source-gate voltage at ff_hot (1.32 V supply). Their gm/ID is low, dp and dm
reach the threshold of XM5/XM6 quickly, and the latch integrates little before it regenerates.
A current mismatch in XM3 to XM6 then reaches pa and pb with a gain near 1. In the kit model that
current mismatch is dominated by the 2 nm length term, which the split above left out for the
latch. At L = 0.13 um (XM5/XM6) it is 1.5% a device, which no width removes.

We found this with one-device sensitivities rather than with mm_ok. Note that mm_ok=0 on an
instance returns the nominal device but draws no random numbers for it, so every instance after
it in the netlist gets a different draw (checked on a three-device deck in build/work/poff/t).
The mm_ok runs in "Results" above therefore compared different draws as well as different
devices. Instead, each sensitivity deck (build/work/poff/diag, nominal ff_hot models, plain
ngspice) shifts one device's gate by 10 mV or its length by 10 nm and finds the threshold by
bisection to 0.005 mV. Each shift is scaled to the kit's one-sigma value (threshold, current
factor, length), summed in quadrature over both sides, and gives the prediction below. The
prediction for the present slice, 3.52 mV, agrees with the 3.56 mV of the Monte Carlo run.

| Part at ff_hot, both sides | Present slice | XS0 2/0.3 um |
|---|---|---|
| XM5/XM6 length | 1.98 mV | 0.76 mV |
| XM3/XM4 length | 1.63 mV | 0.69 mV |
| XM7/XM8 threshold | 1.41 mV | 0.69 mV |
| pair threshold (four halves) | 1.35 mV | 1.34 mV |
| XM5/XM6 threshold and current factor | 1.00 mV | 0.56 mV |
| XM3/XM4 threshold and current factor | 0.73 mV | 0.57 mV |
| XC3/XC4 length | 0.35 mV | 0.33 mV |
| loads, pair length, cascodes, catch, reset, inverters | 0.59 mV | not rerun |
| predicted sigma | 3.52 mV | 2.02 mV (eight rows above), about 2.1 mV in all |

With XS0 at 2/0.3 um the switch limits the latch current, so ls falls during evaluation and the
inputs run at a lower gate drive. The latch parts fall by a factor of 2 to 2.6, and the pair's
own threshold becomes the largest part, as the split intended.

### Attempts

| Variant | Change from the present slice | Predicted sigma, ff_hot (eight latch and pair rows) |
|---|---|---|
| present | none | 3.47 mV (3.52 mV with every row) |
| va | XM3/XM4 and XC3/XC4 8/0.4 um ng=4, XM5/XM6 4/0.3 um, XM7/XM8 2/0.3 um | 3.99 mV (XM7/XM8 threshold rose to 2.75 mV) |
| vb | XS0 2/0.13 um | 2.58 mV |
| vb2 | XS0 1/0.13 um | 2.20 mV |
| vb3 | XS0 2/0.3 um | 2.02 mV |
| vc1 | vb3 with XC3/XC4 4/0.2 um ng=2 | kick only |
| vc2 | vb3 with XC3/XC4 3/0.2 um ng=2 | kick only |

Longer latch devices (va) made things worse, because the regenerative NMOS then decides more of
the outcome. Every weak-switch variant helps the offset and every one raises the kick.

### Runs

All figures come from the schematic. The configuration build/work/poff/cfg.toml includes
signoff/bagra.toml and replaces bagra_slice_p with `$slice`, so each run is `signoff sim
build/work/poff/cfg.toml BENCH --corner CORNER -j J -D slice=build/work/poff/VARIANT.spice --out
build/work/poff/RUN` (base_ff ran without -D, on a copy of the present slice). The benches are
slice_offset (benches/slice_offset.sp), decision (benches/decision.sp) and kick_p
(runs/slices/preamp/kick_p.sp). Because the variants keep the present instance list, sample k
draws the same mismatch for the P slice in every variant, so offset_p_mv of base_ff and
vb3_off_ff correlate at 0.86 sample by sample. Note that circuits/bagra_slice_n.spice changed in
the tree between base_ff and the vb3 runs, so offset_n_mv in these runs is not comparable.

| Run | Bench, samples | Corner | Figures |
|---|---|---|---|
| base_ff | slice_offset, 40 | ff_hot | offset_p_mv sigma 3.56 mV, mean -1.23 mV |
| diag base | sensitivity decks, 17 shifts | ff_hot | predicted sigma 3.52 mV |
| diag va, vb, vb2, vb3 | sensitivity decks, 8 shifts each | ff_hot | table above |
| vb2_dec_ss | decision | ss_cold | tdec_p_ns 0.958 (tap 15 up 0.958, down 0.798 ns; full scale up 0.823, down 0.646 ns) |
| vb3_dec_ss | decision | ss_cold | tdec_p_ns 0.954 (tap 15 up 0.954, down 0.795 ns; full scale up 0.821, down 0.645 ns) |
| vb3_off_ff | slice_offset, 40 | ff_hot | offset_p_mv sigma 2.18 mV, mean -0.89 mV |
| vb3_off_tt_ss | slice_offset, 40 | tt | sigma 1.79 mV, mean -0.66 mV |
| vb3_off_tt_ss | slice_offset, 40 | ss_cold | sigma 1.78 mV, mean -0.53 mV |
| vb3_kick | kick_p | tt | vin pp at tap 0.036 / 0.035 mV, at 0.25 V 0.053 / 0.227 mV, at 0.85 V 0.067 / 0.065 mV (slices 1 / 15); supply 40.7 / 39.9 uA at tap |
| vb3_kick | kick_p | ss_cold | at tap 0.024 / 0.023, at 0.25 V 0.030 / 0.111, at 0.85 V 0.044 / 0.041 mV; supply 33.6 / 30.4 uA |
| vb3_kick | kick_p | ff_hot | at tap 0.131 / 0.120, at 0.25 V 0.175 / **0.485**, at 0.85 V 0.101 / 0.091 mV; supply 50.5 / 50.0 uA |
| vc1_kick_ff | kick_p, -j 1 | ff_hot | at tap 0.100 / 0.091, at 0.25 V 0.137 / 0.416, at 0.85 V 0.083 / 0.068 mV |
| vc2_kick_ff | kick_p, -j 1 | ff_hot | at tap 0.128 / 0.115, at 0.25 V 0.165 / 0.431, at 0.85 V 0.093 / 0.068 mV |
| vb_kick_ff | kick_p, -j 1 | ff_hot | at tap 0.100 / 0.092, at 0.25 V 0.137 / 0.377, at 0.85 V 0.081 / 0.077 mV; supply 52.2 uA |
| vb2_kick_ff | kick_p, -j 1 | ff_hot | at tap 0.113 / 0.103, at 0.25 V 0.152 / 0.426, at 0.85 V 0.088 / 0.081 mV; supply 50.6 uA |

For comparison, the present slice read on the same kick_p deck and bias block (v7 in the
previous section) 0.082 / 0.077, 0.112 / 0.294 and 0.068 / 0.066 mV at ff_hot, and 0.030 / 0.029,
0.044 / 0.172 and 0.056 / 0.055 mV at tt, with 54.7 / 54.2 uA (ff_hot) and 43.7 / 42.9 uA (tt) at
the tap.

### Outcome

vb3 meets the offset at every corner (2.18 mV at ff_hot, under the 2.5 mV target) and decides in
0.95 ns at ss_cold. Its supply current is 4 to 8% below the present slice's, and the preamplifier
is untouched, because XS0 is off while the gain is measured. The kick is what stops it. At ff_hot
the worst case (slice 15, vin at 0.25 V) rises from 0.294 to 0.485 mV, slice 1 at 0.25 V goes
over 0.15 mV (0.175 mV), and the tap cases grow by about 60%. The waveforms show why. With the weak
switch, ls rises slowly, so XM3/XM4 give pa and pb their charge back well after XC3/XC4 have
pulled them down. The dip is about 110 to 125 mV in both (ff_hot, vin at the tap), but 0.2 ns after
the clock edge pa is still 125 mV low with vb3 and within 30 mV with the present slice. Smaller
XC3/XC4 (vc1, vc2) recover only part of the kick.

Not run: the sensitivity decks at tt and ss_cold, the char, step and memory benches for any
variant, decision at tt and ff_hot, and a 40-sample offset for vb, vb2 or vc1. The slow rise of ls is
what the next step must address. One option is a cancellation device clocked from ls, so that it
tracks the latch's own edge, with the offset rerun on the same draws.
