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
block of runs/slices/next, the slice's line is ntail, made by two such diodes at 10 uA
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
