# Slice thresholds inside the array

These runs chased the code errors of the first whole-converter run at tt (codes 0 and 1
read one high). Every figure here comes from the schematic at tt (tt models, 1.2 V, 27 C)
unless the line names ss_cold.

## Deck

The macro's analog blocks as in bagra_adc (bagra_bias, bagra_inmux, bagra_clkdrv and the
slice array with its ladder), with vrefp held at 0.85 V by a bench source in place of the
buffer, so that each run starts with settled taps. The input is a DC level through 1 kOhm
and the mux, and en rises at 20 ns. A 0 V source in the input of each slice kind measured
the charge that each kind draws from vin_int. The code is the number of latch outputs high,
read 2 ns after each rising clock edge, over cycles 4 to 10. The decks lived in the build
folder and are not part of the tree; the kick bench (benches/kick.sp, row kick_errors) now
runs the same case on the whole macro at every corner.

## Threshold of the slice against its tap

Each cell gives the interval that holds the slice's threshold, from the levels tried.

| Cut | Slice 1 | Slice 3 | Slices 4 and 5 | Slice 14 | Slice 18 | Slice 30 | Slice 31 |
|---|---|---|---|---|---|---|---|
| First cut | -15 to -10 mV | | | | | | |
| First cut, N slices fed from a separate ideal source | 0 to +5 mV | | | | | | |
| First cut, every slice fed from an ideal source | -5 to 0 mV | | | | | | |
| Pair drains reset to the rail in reset | +7 to +10 mV | | | | | | -9 to -7 mV |
| Cascodes of 8 um | -4 to -2 mV | | | | | | -6 to -4 mV |
| Cascodes of 4 um (P) and 2 um (N) | -3 to 0 mV | above +9 mV | above +9 mV | | | | -9 to -6 mV |
| Same, with 8 um P pairs at taps 1 to 12 and 16 um N pairs at 19 to 31 | -5 to 0 mV | -5 to 0 mV | -5 to 0 mV | -5 to 0 mV | -5 to 0 mV | 0 to +5 mV | |
| Same, 8 um P pairs at taps 1 to 10 | -5 to 0 mV | -5 to 0 mV | -5 to 0 mV | | | 0 to +5 mV | |

The last cut in that table lost codes 7 to 9 in the whole converter at tt, so the narrow P
pairs were tried over other ranges, at slices 6 to 10.

| Cut | Slice 2 | Slice 6 | Slice 7 | Slice 8 | Slice 9 | Slice 10 | Others |
|---|---|---|---|---|---|---|---|
| 8 um P pairs at taps 1 to 10 | | | | -12 to -8 mV | | -12 to -8 mV | slice 12 -4 to 0 mV |
| Same, N pairs at taps 16 to 18 also 16 um | | | | below -9 mV | | below -9 mV | slices 14 and 17 -5 to 0 mV |
| Same as the first row, N pairs at taps 19 to 31 8 um | | | | -8 to -4 mV | | below -8 mV | slice 30 above +4 mV |
| Same as the first row, 0.6 pF on each tap | | | | below -5 mV | | below -5 mV | slices 1, 5, 12, 14, 17, 30 within 5 mV |
| 8 um P pairs at taps 1 to 6 (present cut) | -6 to +6 mV | -6 to +6 mV | -6 to +6 mV | | -6 to +6 mV | | |

With the N slices of the first of those cuts fed from a separate source, slice 10 no longer
switched 4 mV below its tap, so the N slices' kick set these shifts too. How it splits between the kinds
depends on the level, and the present cut balances it at tt. The whole converter then reads
the staircase with no wrong code at tt, ss_cold and ff_hot, and the kick bench reads no wrong
code a quarter of a code either side of taps 1, 16 and 30 at the three corners.

With the N slices on a separate source, slice 1 was close to its tap, so the error came from
the N slices. Below about 0.5 V their vin-side device is off or barely on, and its drain
floated. At reset it took charge from the latch node above it, and at evaluation it moved
with the latch, and both moved vin_int through that device's gate-drain capacitance (30 mV
at reset and 8 to 22 mV at evaluation, while slices 1 to 5 decided). Resetting the drains to
the rail only changed the sign. A cascode with its gate on the rail keeps an off device's
drain at the cascode's cut-off, which cured the ends of the span but not codes 2 to 5, where
the 48 um N pairs are partly on. Narrower pairs away from mid-rail cut their charge in
proportion and brought every slice tried within 5 mV of its tap.

## Decision time at ss_cold on the way

| Change | Figure (decision bench at ss_cold) |
|---|---|
| N cascodes of 8 um | slice 16 never fell in the full-scale case (decided high with 0.25 V in) |
| N cascodes of 2 um | full-scale fall 0.84 ns |
| N cascodes of 4 um, one finger | full-scale fall 1.05 ns |
| P cascodes of 4 um, N of 2 um (present) | P kind 1.32 ns, N kind 0.86 ns (rows decision_time_p and decision_time_n) |
| 8 um P pair at tap 15's level | 2.06 ns, so taps 11 to 15 keep 20 um |
| 8 um P pair at tap 10's level (vrefp scaled to 0.7 V) | 1.12 ns |
| 16 um N pair at tap 17 | 0.84 ns |

With 8 um cascodes, the charge that the latch node shares into the cascode's own node at
evaluation pulled the vin side down before the weak tap-side device at tap 16 could act, so
the latch decided on its starting state. Smaller cascodes share less.
