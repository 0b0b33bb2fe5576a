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
- runs/slices/next/decision.sp and slice_offset.sp take the tail line from the bias block in that folder.
