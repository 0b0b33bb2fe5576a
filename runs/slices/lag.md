# Preamplifier lag of the two slice kinds

Every slice reads vin_int through a static preamplifier, and the latch decides on the
preamplifier's output, not on vin_int itself. The two kinds settle at different speeds. The P
kind (taps 1 to 15) has 33 kOhm of rppd on each of pa and pb against about 0.1 pF, so its
time constant is 3 to 4 ns. The N kind (taps 16 to 31) has 24 kOhm on dvin and dtap and no
MIM capacitor on them. A slice therefore decides on the input as it was some time before the
clock edge, and the P slices look further back than the N slices. For a still input this does
not matter, but a moving input is read by the two halves of the array at two different
moments.

The lag bench (benches/lag.sp) measures that delay for one slice of each kind, and the skew
between them. No row of the specification judges it yet.

## Bench

A P slice at tap 15 and an N slice at tap 16 share vin_int in the setting of the decision
bench. The source feeds vin_int through 1 kOhm and the input mux, a MIM capacitor stands in
for the gate load of the other 29 slices, and the bias block, the ladder and the clock
inverters are the real ones. For each kind the slice's threshold is first found by bisection,
then the source steps by one code (18.75 mV) centred on that threshold, up at 25 ns and down
at 55 ns. The clock runs at 200 MHz through the steps, as in the converter.

The lag runs from vin_int crossing the middle of its step to the preamplifier's differential
output crossing its own middle. The outputs are taken as pb - pa and dtap - dvin, so both rise
with vin. Each settled level is an average over one whole clock cycle, which keeps the
latch's kick out of the middle. The bench prints the larger of the up and down lag for each
kind as lag_p_ns and lag_n_ns, and lag_skew_ns = lag_p_ns - lag_n_ns. A threshold at the edge
of its search, a missed crossing, a step that is not one code or an output step smaller than
twice the input step stops the deck with an error, so no figure is printed.

The latch kicks the preamplifier's outputs at both clock edges. Where the output crosses its
middle close to an edge, the kick can carry it over the middle more than once, and the bench
then takes the last crossing. That happened at two points. At ss_cold the N output crosses
just as evaluation ends, and its crossings spread over 0.52 ns. At ff_hot the P output does
the same, over 0.11 ns. In the saved waveform of the ss_cold case, the output's slope after
the kick points back to within about 0.1 ns of the last crossing, so the running clock still
gives a readable figure.

## Results

All figures come from the extracted slices (the reduced extraction of the drawn layout,
build/reduced, from `make reduced`) of commit 00d88e2, after the P slice's latch-to-q path and
the columns beside yp and ym were rewired, made with

    signoff sim signoff/bagra.toml lag --corner tt,ss_cold,ff_hot -j 2

Each run folder (build/signoff/bagra.sim.lag/spec/lag/CORNER) holds lag_p.txt and lag_n.txt,
with vin_int and the differential output of each kind's steps.

| Corner | lag_p_ns | lag_n_ns | lag_skew_ns |
|---|---|---|---|
| tt | 3.02 | 1.54 | 1.48 |
| ss_cold | 3.74 | 1.86 | 1.88 |
| ff_hot | 2.69 | 1.45 | 1.25 |

| Corner | P up / down | N up / down | P output step | N output step |
|---|---|---|---|---|
| tt | 2.99 / 3.02 ns | 1.52 / 1.54 ns | 112 mV | 106 mV |
| ss_cold | 3.65 / 3.74 ns | 1.70 / 1.86 ns | 120 mV | 122 mV |
| ff_hot | 2.69 / 2.68 ns | 1.45 / 1.43 ns | 85 mV | 89 mV |

The same bench on the P slice as drawn before its rewiring (commit e08d086) read 3.01, 3.73
and 2.70 ns for the P kind and 1.54, 1.87 and 1.45 ns for the N kind, so the rewiring moved
each printed lag by 0.01 ns or less.

The output steps are the preamplifiers' gain of 4.5 to 6.5 times the 18.75 mV step. These
figures include the clock's kick and the drawn parasitics, so they do not compare directly
with the N kind's schematic figure to 90 % in preamp_n.md.

## A falling input near the middle

The lag common to both kinds only delays the moment that the converter samples. The skew is
the error, because the P slices see the input as it was lag_skew_ns earlier than the N slices
see it. An input falling at 1 LSB/ns (a full-scale sine of about 10 MHz has that slope at
mid-scale, where codes 15 and 16 meet) therefore reaches the P slices about 1.5 codes higher
at tt (1.25 at ff_hot, 1.88 at ss_cold). The examples below are at tt, with the input given in
codes as the N slices see it (tap k at code k).

| Input seen by the N slices | Input seen by the P slices | Code read | Code without skew |
|---|---|---|---|
| 16.5 | 17.98 | 16 | 16 |
| 15.5 | 16.98 | 15 | 15 |
| 14.5 | 15.98 | 15 | 14 |
| 13.8 | 15.28 | 15 | 13 |
| 13.2 | 14.68 | 14 | 13 |
| 12.5 | 13.98 | 13 | 12 |

The transition from 16 to 15 stays at tap 16, where the N slice of that tap falls. Below it
each P slice stays high for too long, so code 15 holds from tap 16 down to about tap 13.5
(13.1 at ss_cold, 13.75 at ff_hot), and inputs in codes 13 and 14, like every code below,
read one or two codes high. The P slices, which see the higher input, lie below the N slices,
so the thermometer code has no bubble for a falling input. For a rising input the sign of
the error flips, and the slices at taps 14 and 15 can still be low while the one at tap 16 is
already high.
