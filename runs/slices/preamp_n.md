# NMOS-input slice with a static preamplifier

The N slice (taps 16 to 31, 0.550 to 0.831 V) now puts a static NMOS preamplifier ahead of
its StrongARM latch. The pair compares vin with tap_hi and runs from a tail current source,
so it works at a fixed current whatever the input level, and its resistor loads give a gain
of 5 to 9 over the corners. The latch takes the two preamplifier outputs on its own NMOS
pair, and the latch's mismatch reaches the input divided by that gain. The two kit inverters
on each side, the NAND SR latch with its en reset, the three ladder units and the tap
capacitor are as in the first cut (the tailless StrongARM).

Every figure below comes from the schematic, simulated with

    signoff sim runs/slices/decks_n/slice_n.toml BENCH --corner CORNER -j 2 [--samples N]

That configuration includes the locked limits, so the rows offset_sigma_n and
decision_time_n judge the benches slice_offset and decision there. The decks (slice_offset.sp,
decision.sp, preamp.sp) sit beside it.

## Ports

| Port | Direction | Use |
|---|---|---|
| vin | in | input node vin_int |
| tap_lo | in/out | ladder tap below, three units down |
| tap_hi | in/out | the slice's own tap, compared with vin |
| clkp | in | high for evaluation, low for reset |
| clkn | in | complement of clkp, not used by this kind |
| en | in | low holds q low |
| nbias | in | gate line of the preamplifier tail, from the bias block's reference diode |
| q | out | high when vin is above the tap, drives one sg13g2_inv_1 |
| vdd, vss | supply | |

## Circuit

| Part | Devices | Size |
|---|---|---|
| Preamplifier pair | XM1A, XM1B (vin), XM2A, XM2B (tap) | 12/0.4 um each, 9.6 um2 a side |
| Tail | XT1, XT2 | 4/0.5 um each, two copies of the reference device |
| Loads | XRL1, XRL2 | rppd 0.5/78 um, 40 kOhm |
| Charge dummies | XDA, XDB | 8/0.2 um, channel on clkp |
| Latch tail switch | XS0 | 8/0.13 um |
| Latch pair | XM3A, XM3B, XM4A, XM4B | 6/0.2 um each, 2.4 um2 a side |
| Latch cross-coupled pair | XM5, XM6 (NMOS), XM7, XM8 (PMOS) | 8/0.2 um, 3/0.2 um |
| Precharge | XP1 to XP4 | 1/0.13 um PMOS on ya, yb, xa, xb |

The pair's halves are separate instances, so each drawn device of the common-centroid row
gets its own mismatch draw, and so does each half of the latch pair. We chose 0.4 um rather
than 0.3 um for the pair because the narrower device of equal area put 12 to 16 fF less on
vin (78 against 94 fF at ss_cold, 61 against 74 fF at ff_hot, scratch runs of the preamp
deck with 35 kOhm loads and 8/1 um tail devices), and its length term is smaller. The loads
are rppd for their tight corner spread (plus or minus 10 %) and small mismatch (0.33 % a
resistor at this size).

The latch's input devices draw their channel charge from the preamplifier outputs at every
evaluation and give it back in reset. Through the 40 kOhm loads that moved both outputs by
about 0.25 V and kicked vin through the pair's gate-drain capacitance (4.6 mV peak-to-peak
at tt, 6.9 mV at ff_hot). Each output therefore carries a dummy NMOS with its source and
drain on clkp. It holds a channel in reset and loses it in evaluation, so it supplies most
of that charge at the same edges. At two thirds of one latch side it gave the smallest kick
at tt and ff_hot in scratch runs of the preamp deck, and the final runs read 2.0 and 2.2 mV.
The outputs still show a spike of about 0.2 V at each clock edge, where the dummy and the
latch pair switch at slightly different times.

## Bias block

The bias block must hold, as the nbias reference, one diode-connected sg13_lv_nmos of W 4 um
and L 0.5 um (one finger) carrying the 10 uA bench current, and each N slice holds k = 2
exact copies of it (XT1, XT2), for 20 uA a slice. The 16 N slices put 32 copies, 64 um2 of
gate, on nbias, which is why the device is no larger. nbias reads 0.341 V at tt, 0.422 V at
ss_cold and 0.240 V at ff_hot (preamp bench, its reference diode with 0.3 pF beside it). The
bias block parks the line at ground in power-down, which turns the tail off. In the bias
block, the slice's line is ntail, made by two such diodes at 10 uA
each, which is the same current density.

A 16/2 um device (ng 4) held the copy closer over the tap range (17.6 to 20.6 uA at ss_cold,
against 15.9 to 19.9 uA) but would have put 1024 um2 of gate on nbias, far more than the
0.35 pF that the bias block's nbias precharge is sized for.

## Offset budget

We computed the split below from the kit's mismatch coefficients before simulating, with the
pair's gm/ID taken as 20 at ff_hot and 25 at tt (weak to moderate inversion at 10 uA in
24/0.4 um) and the preamplifier gain as 5 and 6.5. Each half of the pair draws its own
length and width, so the difference between the two sides' mean lengths is 2 nm, not 2
sqrt(2) nm.

| Part | Kit term | ff_hot | tt |
|---|---|---|---|
| Pair threshold | sqrt(2) x 3.9 mV um / sqrt(9.6 um2) | 1.78 mV | 1.78 mV |
| Pair current factor, area term | sqrt(2) x 0.5 % um / sqrt(9.6 um2) = 0.23 %, over gm/ID | 0.11 mV | 0.09 mV |
| Pair length and width | 2 nm / 0.4 um = 0.5 % (width 0.03 %), over gm/ID | 0.25 mV | 0.20 mV |
| Loads | 0.46 % between the two rppd, over gm/ID | 0.23 mV | 0.18 mV |
| Latch, through the gain | 6.2 mV at its input (pair 3.6 and 1.5 mV, cross-coupled NMOS 4.4 mV, PMOS about 2 mV) | 1.23 mV | 0.95 mV |
| Total | | 2.19 mV | 2.04 mV |

The latch line is larger than the 0.75 mV that the product plan's budget allowed, because
the cross-coupled NMOS pair reaches the input about as strongly as the latch's input pair.
We found that from an earlier cut of this design, which had 4/0.13 um cross-coupled NMOS
devices: a linear fit of its 40 ff_hot offsets against each sample's drawn parameters (read
back after an operating point) gave these shares.

| Source (earlier cut, ff_hot, 40 samples) | Sensitivity | Share of the sigma |
|---|---|---|
| Pair threshold difference | 1.05 | 2.08 mV |
| Pair length difference | -0.16 mV/nm | 0.29 mV |
| Pair current factor and width | | 0.16 and 0.12 mV |
| Latch pair threshold difference | 0.14 | 0.44 mV |
| Cross-coupled NMOS threshold difference | 0.16 | 1.27 mV |
| Cross-coupled NMOS length difference | -0.14 mV/nm | 0.42 mV |
| Rest (PMOS pair, other terms) | | 0.61 mV |
| All | | 2.72 mV |

The pair's threshold draws in those 40 samples had a sigma of 1.98 mV, against 1.78 mV
expected. This cut enlarged the cross-coupled devices to 8/0.2 um (NMOS) and 3/0.2 um (PMOS)
for that reason.

## Results

The offset bench (slice_offset) finds each threshold by bisection to 0.06 mV, from the
settled input, for slices at taps 16 and 31 on their own input paths (1 kOhm, the input mux,
1.35 pF). Only the tap 16 figure is judged by the row.

| Bench | Corner | Samples | Tap 16 sigma (row offset_sigma_n) | Tap 31 sigma | Tap 16 mean | Tap 31 mean |
|---|---|---|---|---|---|---|
| slice_offset | tt | 10 | 2.89 mV | 2.27 mV | +0.39 mV | -0.24 mV |
| slice_offset | tt | 40 | 2.17 mV | 1.86 mV | +0.43 mV | +0.25 mV |
| slice_offset | ss_cold | 40 | 2.09 mV | 1.83 mV | +0.39 mV | +0.16 mV |
| slice_offset | ff_hot | 40 | 2.39 mV | 2.03 mV | +0.47 mV | +0.25 mV |

The sigmas at tap 16 sit 0.1 to 0.2 mV above the budget (2.04 mV at tt, 2.19 mV at ff_hot).
The earlier cut, with 4/0.13 um cross-coupled NMOS and 2/0.13 um PMOS devices (and 16/2 um
tail devices, which do not enter the offset), read 2.30 mV at tt, 2.13 mV at ss_cold and
2.72 mV at ff_hot over the same 40 seeds.

The decision bench (decision) times slices 16 and 17 from clkp crossing vdd/2 to q crossing
vdd/2, 4.7 mV either side of each slice's own threshold. For full scale the input starts at
0.25 V (or 0.85 V) for one evaluation and then settles 26.5 ns at 4.7 mV past the threshold
before the timed one. At ss_cold and tap 16 the tail is in triode (pair source at 0.18 V,
15.9 uA), and the slice still decides in 0.48 ns.

| Corner | Tap 16 up / down | Tap 17 up / down | Full scale, tap 16 up / down | Full scale, tap 17 up / down | Worst (row decision_time_n) |
|---|---|---|---|---|---|
| tt | 0.22 / 0.28 ns | 0.23 / 0.28 ns | 0.23 / 0.28 ns | 0.23 / 0.28 ns | 0.283 ns |
| ss_cold | 0.39 / 0.47 ns | 0.39 / 0.47 ns | 0.40 / 0.48 ns | 0.39 / 0.48 ns | 0.484 ns |
| ff_hot | 0.15 / 0.21 ns | 0.15 / 0.21 ns | 0.16 / 0.21 ns | 0.16 / 0.21 ns | 0.210 ns |

The preamp bench drives each input through 1 kOhm with 2 pF beside it, with the slices on
their own supply sources. Gain is the differential output change for 4 mV at the input, in
reset. The pair's gm/ID is read from one half of the vin-side device. The running current
and the movements are over four 200 MHz cycles with vin held at the tap, where the slice
takes its longest decisions, and are peak-to-peak.

| Figure (preamp bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain, tap 16 | 7.12 | 8.53 | 5.73 |
| Gain, tap 31 | 6.37 | 7.73 | 5.06 |
| Pair gm/ID, tap 16 | 26.7 /V | 34.3 /V | 20.1 /V |
| Pair gm/ID, tap 31 | 25.5 /V | 32.2 /V | 19.5 /V |
| Output common mode, tap 16 | 0.826 V | 0.736 V | 0.915 V |
| Output common mode, tap 31 | 0.753 V | 0.650 V | 0.858 V |
| Pair source, tap 16 | 0.269 V | 0.179 V | 0.382 V |
| nbias | 0.341 V | 0.422 V | 0.240 V |
| Supply current in reset, tap 16 | 18.8 uA | 15.9 uA | 22.3 uA |
| Supply current in reset, tap 31 | 22.5 uA | 19.9 uA | 25.4 uA |
| Supply current at 200 MHz, tap 16 | 49.8 uA | 36.4 uA | 71.1 uA |
| Supply current at 200 MHz, tap 31 | 55.5 uA | 40.2 uA | 74.1 uA |
| Input capacitance on vin, tap 16, reset | 72 fF | 79 fF | 65 fF |
| vin movement, tap 16 (1 kOhm, 2 pF) | 2.02 mV | 1.65 mV | 2.16 mV |
| vin movement, tap 31 (1 kOhm, 2 pF) | 1.97 mV | 1.59 mV | 2.21 mV |
| Tap 16 movement | 11.4 mV | 8.8 mV | 12.8 mV |
| dtap movement, tap 16 | 398 mV | 344 mV | 406 mV |

## Not met, not run

- Input capacitance on vin is 72 fF at tt, 79 fF at ss_cold and 65 fF at ff_hot, against
  about 60 fF a slice. Most of it is the vin-side device's gate-drain capacitance multiplied
  by the preamplifier's gain. The array's 1.9 pF can still hold if the P slices come in
  well under 60 fF (16 N slices at 72 fF take 1.15 pF at tt).
- The preamplifier draws 18.8 uA at tap 16 and 22.5 uA at tap 31 at tt, so 31 such
  preamplifiers would take about 0.77 mW against 0.75 mW. With the clock running and vin at
  the tap, the whole slice draws 50 to 56 uA at tt. The larger cross-coupled devices added
  about 10 uA of that (40 to 42 uA with 4/0.13 um devices).
- The latch line of the offset budget (1.0 to 1.2 mV) is above the 0.75 mV that the plan
  allowed, while the total stays within 2.4 mV at every corner.
- The preamplifier outputs still swing by 0.35 to 0.4 V peak-to-peak at the clock edges, not
  tens of millivolts. The slice moves its own tap by 8.8 to 12.8 mV peak-to-peak (0.2 pF tap
  capacitor, 1 kOhm of ladder), which settles within the ladder's 0.2 ns time constant but
  has not been checked in the array.
- Only taps 16 and 31 (offset, preamplifier) and 16 and 17 (decision) were simulated. The
  kick was measured for one slice beside 2 pF, not for the 31 slices of the array, and no
  power-down or whole-converter bench was run with this cut.

## Cascoded preamplifier

In the converter the 31 slices moved vin_int by 32 to 36 mV after each clock edge. Each
preamplifier output swings by 0.3 to 0.6 V when the latch starts and ends an evaluation, and
the input pair passed that to vin through its gate-drain capacitance. This cut puts an NMOS
cascode (XC1, XC2, 24/0.3 um) between each pair drain and its load, so the latch and the
charge dummies see the cascode drains (dvin, dtap) and the pair drains (cvin, ctap) stay
within 15 to 30 mV at the tap.

The cascode gates sit on their own line cg, 0.10 V (ss_cold) to 0.14 V (ff_hot) below vdd.
It is a 120 kOhm rppd from vdd on a 0.5/0.5 um copy of the tail device, with 0.9 pF to vdd.
With the gates at vdd the cascodes were in triode at ff_hot (0.02 V across them against
0.17 V needed), because their gate-source voltage there is only 0.35 V. The drop cannot be
larger, because at tap 31 and ss_cold the pair keeps only 0.11 V across it (0.09 V needed).
A 0.1 pF capacitor on cg was too small: the outputs' swing reached cg through the cascodes'
gate-drain capacitance and the kick at the tap rose from 0.05 to 0.18 mV at ss_cold.

The loads went from 40 to 24 kOhm (rppd 0.5/47 um). With the cascode the pair's output
resistance no longer loads them, so the gain stays at 4.75 or more at ff_hot, and the higher
output level keeps the cascodes in saturation. The tail devices XT1, XT2, the charge dummies,
the latch and the SR latch are unchanged. The slice gains four devices on the cascode line
and cg, and its ports are as before.

Every figure in this section comes from the schematic, simulated with

    signoff sim runs/slices/preamp/cfg.toml BENCH --corner CORNER -j 2 [--samples N]

(the runs used the same configuration in a scratch folder). The kick bench (kick_n.sp)
drives each slice's vin from an ideal source through 1 kOhm with 2.5 pF to ground and takes
ntail from the next cut's bias block. Its figures are peak to peak over the last full clock
cycle, seven cycles after the operating point. The characterisation bench (char_n.sp) holds
the clock in reset and reads gain (4 mV at the input), the headroom of the pair and the
cascode (drain-source voltage against the kit's saturation voltage, on XM1A and XC1), the
static supply current, and the lag of the differential output behind vin for a one-code
step (both to 90 %).

### Results

| Figure | tt | ss_cold | ff_hot | Goal |
|---|---|---|---|---|
| vin kick, tap 16, vin at the tap | 0.071 mV | 0.062 mV | 0.124 mV | 0.15 mV |
| vin kick, tap 31, vin at the tap | 0.081 mV | 0.071 mV | 0.145 mV | 0.15 mV |
| vin kick, tap 16, vin 0.25 V | 0.019 mV | 0.014 mV | 0.038 mV | 0.15 mV |
| vin kick, tap 31, vin 0.25 V | 0.024 mV | 0.017 mV | 0.046 mV | 0.15 mV |
| vin kick, tap 16, vin 0.85 V | 0.405 mV | 0.243 mV | 0.638 mV | 0.15 mV |
| vin kick, tap 31, vin 0.85 V | 0.096 mV | 0.080 mV | 0.191 mV | 0.15 mV |
| Worst tap_hi kick | 1.51 mV | 0.75 mV | 3.50 mV | first cut 16.4, 14.6, 17.0 mV |
| Gain, tap 16 / tap 31 | 5.67 / 6.32 | 6.53 / 7.59 | 4.75 / 5.04 | at least 4 |
| Pair drain-source, tap 31 (saturation) | 0.176 V (0.117) | 0.113 V (0.092) | 0.240 V (0.151) | |
| Cascode drain-source, tap 31 (saturation) | 0.247 V (0.117) | 0.295 V (0.090) | 0.173 V (0.152) | |
| Static supply current, tap 16 / tap 31 | 20.3 / 24.1 uA | 16.4 / 20.4 uA | 25.2 / 28.4 uA | about 20 to 25 uA |
| Output lag behind vin, one-code step, tap 16 / 31 | 1.45 / 1.40 ns | 1.56 / 1.50 ns | 1.36 / 1.31 ns | within one cycle |
| Offset sigma, tap 16, 40 samples (mean) | 2.23 mV (+0.22) | 2.08 mV (+0.22) | 2.84 mV (+0.15) | 3.5 mV |
| Decision time, worst of taps 16, 17 and full scale | 0.293 ns | 0.521 ns | 0.251 ns | 1.6 ns |

The static current includes the cascode line's 1.2 uA. The figures at 0.25 V and at the tap
meet the goal everywhere, and the kick at 0.85 V for tap 31 meets it at tt and ss_cold.

At tap 16 with vin at 0.85 V the whole tail current (about 20 uA) flows through the vin side,
and its output falls to 0.57 V (ss_cold), 0.66 V (tt) or 0.75 V (ff_hot), below the cascode's
source plus its saturation voltage. The cascode goes into triode, cvin follows dvin by 44 to
130 mV, and the kick is 0.24 to 0.64 mV. That is still 5 to 12 times less than the first cut
(2.8 to 3.2 mV) but misses the goal. The margin cannot come from the loads, because gain 4
at ff_hot already needs 0.2 V of drop at balance, nor from cg, which tap 31 at ss_cold pins.

### Offset split

The loads and the gain changed, so two lines of the split above move. The 0.5/47 um rppd
differ by 0.60 % (0.43 % each), 0.30 mV at ff_hot and 0.24 mV at tt over gm/ID. The latch's
6.2 mV reaches the input divided by 4.75 (ff_hot) and 5.7 (tt), 1.31 and 1.09 mV. The
cascodes' own mismatch is divided by their gm times ro and is left out. The total becomes
2.25 mV at ff_hot and 2.13 mV at tt, against the 2.84 and 2.23 mV read on 40 samples.

### Runs

Attempts are named by their changes from the first cut of this folder. The first cut is the
slice before this section, and the final cut is circuits/bagra_slice_n.spice.

| Run | Netlist | Bench | Corners | Result |
|---|---|---|---|---|
| 1 | first cut | kick | tt, ss_cold, ff_hot | vin kick 1.54 to 3.24 mV, worst at tap 16 and 0.85 V; tap_hi kick 14.6 to 17.0 mV |
| 2 | cascode 12/0.3 um, gates at vdd, 40 kOhm | kick, char | ss_cold | kick 0.13 mV (tap 16) and 0.27 mV (tap 31) at the tap, 2.03 mV at tap 16 and 0.85 V; cascode at tap 31 in triode (0.055 V against 0.098 V); step lag not read (window too short) |
| 3 | cascode 24/0.5 um, gates at vdd, 40 kOhm | kick, char | ss_cold | stopped before it finished, to stay within two simulator processes |
| 4 | cascode 24/0.3 um, gates at vdd, 26.7 kOhm | char | ss_cold, ff_hot | gain 7.3 to 8.5 (ss_cold), 4.6 to 4.9 (ff_hot); cascode at tap 31 in triode at ff_hot (0.020 V against 0.165 V) |
| 5 | cascode 24/0.5 um, gates at vdd, 26.7 kOhm | char | ss_cold, ff_hot | as run 4, gain 4.5 to 4.8 at ff_hot, cascode in triode at ff_hot |
| 6 | as run 4 | kick | ss_cold, ff_hot | ss_cold 0.05 to 0.14 mV except 0.54 mV at tap 16 and 0.85 V; ff_hot 0.46 to 0.83 mV except at 0.25 V |
| 7 | cascode 24/0.3 um, cg on 80 kOhm, 0.1 pF, 24 kOhm | char | ss_cold, ff_hot | cascode at ff_hot just in triode (0.12 V against 0.15 V) |
| 8 | cascode 24/0.3 um, cg on 120 kOhm, 0.1 pF, 24 kOhm | char | ss_cold, ff_hot | both devices in saturation at both corners, gain 6.5 to 7.6 and 4.75 to 5.04 |
| 9 | as run 8 | kick | ss_cold, ff_hot | 0.08 to 0.39 mV (ss_cold) and 0.13 to 0.82 mV (ff_hot); cg followed the outputs |
| 10 | as run 8 with 0.9 pF on cg (final devices) | kick | tt, ss_cold, ff_hot | as the results table |
| 11 | final devices | decision | tt, ss_cold, ff_hot | tdec_n_ns 0.293, 0.521, 0.251 |
| 12 | final devices | slice_offset, 40 samples | tt, ss_cold, ff_hot | offset_n_mv sigma 2.23, 2.08, 2.84 mV |
| 13 | final cut | char | tt, ss_cold, ff_hot | as the results table |
| 14 | final cut | kick | tt, ss_cold, ff_hot | same figures as run 10 |

Runs 2 to 12 simulated copies of the slice in a scratch folder. Runs 10 to 12 had the same
devices as the final cut, whose comments were written afterwards.

### Not met, not run

- The kick at tap 16 with vin at 0.85 V (0.24 to 0.64 mV), and at tap 31 with vin at 0.85 V
  at ff_hot (0.19 mV), miss 0.15 mV. A clamp on the low output or a cascode line that tracks
  the pair's source would be the next things to try.
- The offset sigma at ff_hot (2.84 mV) is above the 2.5 mV design target, within the limit.
- The charge dummies were not removed in any run, so whether they still earn their place is
  open. The kick was not read for taps between 16 and 31 or for vin between the three
  levels, nor in the whole converter.
- The tap_hi kick is 3.5 mV at worst (ff_hot, tap 16, vin 0.25 V), down from 17 mV.
- No power-down or wake-up run was made with this cut. In power-down ntail is parked at
  ground, so cg rests at vdd. After enable it settles with 120 kOhm and 0.9 pF, a time
  constant of about 0.1 us, and until then the cascodes sit as they did with their gates at
  vdd (in triode at ff_hot). That is close to the 120 ns wake-up target and must be checked.
