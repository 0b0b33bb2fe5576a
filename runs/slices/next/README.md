# Preamplified slices, the next cut

These files are the next cut of the comparator slices and of the bias block that feeds
them. They are not in the converter yet: circuits/ still holds the first cut, whose
tailless input pairs miss the offset rows by a factor of ten.

| File | What it is |
|---|---|
| bagra_slice_p.spice | P slice: static PMOS preamplifier on a tail current source, PMOS StrongARM latch, SR latch |
| bagra_slice_n.spice | N slice: static NMOS preamplifier on a tail current source, NMOS StrongARM latch, SR latch |
| bagra_bias.spice | bias block with the two precharged tail lines ntail and ptail |
| decision.sp, slice_offset.sp | the decision and offset benches with the tail lines from the bias block |
| slice_p_tail_clock.patch | planted fault for this P slice (its tail switch on clkp), to go into tests/faults with it |
| crossings.md | decision and inmux benches of this cut at four crossings of the ranges |

When the cut goes in, scripts/slice_array.py gives the array the ports vin vrefp clkp clkn
en vwell ntail ptail q1 to q31 vdd vss, puts ptail and vwell on every P slice and ntail on
every N slice, and drops the per-range pair widths, and bagra_adc wires ntail and ptail from
the bias block to the array.

## What they meet

Every figure comes from the schematic. In block runs (records preamp_p.md and preamp_n.md
beside this folder) both kinds hold the offset rows with 40 samples at every corner (P 1.93,
1.86 and 2.86 mV, N 2.17, 2.09 and 2.39 mV at tt, ss_cold and ff_hot) and decide within
0.70 ns. With them in the converter (commit 54d477c, `signoff sim signoff/bagra.toml BENCH
--corner CORNER`), the staircase read no wrong code at tt and ff_hot, the wake-up took 87 ns
(tt), 97 ns (ss_cold) and 82 ns (ff_hot), and the power at tt was 3.07 mW. The ramp with two mismatch samples (`signoff sim
signoff/bagra.toml ramp --corner tt,ss_cold,ff_hot --samples 2`) read a worst |DNL| of 0.5
and 1.0 LSB at tt, 1.0 and 1.0 at ss_cold and 0.63 and 1.0 at ff_hot, against 5.75, 3.63
and 12.1 LSB for the first cut. Code 0 never appeared (code 1 neither in three of the six
draws) and code 31 held 15 or 16 samples, so the whole transfer sits about one code high,
and 7 to 9 falls of one code each spoil monotonicity. Both point at the kick below, which
leaves vin_int several millivolts above its source at each decision.

## Why they are not in the converter

The same runs read 2 wrong staircase codes at ss_cold (codes 14 and 13 read one high at the
first counted sample after a step) and 3, 9 and 2 kick_errors at tt, ss_cold and ff_hot,
where the first cut reads none. vin_int moved by 32 to 36 mV inside the decision window.
Each preamplifier's outputs swing by 0.1 to 0.4 V when its latch starts and ends an
evaluation, and that swing reaches vin_int through the input pair's gate-drain capacitance,
about 1.5 mV a slice on the 2 pF of the input node. The conducting slices of one kind add
up, and vin_int, behind the 1 kOhm source and the mux, takes about 4.6 ns to recover, so 2
to 5 mV are left at the next decision. 50 fF more on the N preamplifier's outputs did not
remove the kick_errors at tt, which come in the first 15 cycles after the bench's start from
its operating point while the tail lines settle (runs/bias/tail_settle.md). The capacitors
also slow the preamplifier, which is what the staircase at ss_cold already shows for the P
kind.

The next step is a cascode between each input pair and its loads, so that the pair's drains
no longer follow the latch, or a latch input that draws no net charge from the preamplifier,
with the tail lines made to settle within 20 ns.
