# Wiring of the drawn P slice

The drawn P slice (scripts/layout/slice_p.py) decided tap 15 in 1.578 ns at ss_cold on
Magic's netlist, against the 1.6 ns row. We shortened its wiring until it decided in 1.41 ns,
with the outline, the full-width Metal3 lines and the device rows where they were. Every
decision time below is tdec_p_ns from the decision bench (benches/slice_decision_p.sp) on
Magic's netlist of the slice, and every offset is the sigma of offset_p_mv over 40 fixed-seed
samples on the reduced extraction (make reduced).

## Where the time goes

Magic put 24 and 23 fF of wiring on da and db, 32 fF on tail, 15 fF on yp and ym, 13 fF on
pa and pb and 10 fF on ls. Before moving any wire we scaled the capacitors of chosen nets in a
copy of Magic's netlist and ran the decision bench on it at ss_cold, through a scratch
configuration that is signoff/slice_p.toml with `extracted =` pointing at the copy. Each
capacitor is scaled by the smaller factor of its two nets.

| Capacitors scaled (netlist) | tdec_p_ns at ss_cold |
|---|---|
| none (before) | 1.578 |
| da, db, tail to zero (before) | 1.578 |
| pa, pb to zero (before) | 1.563 |
| ls to zero (before) | 1.512 |
| dp, dm to zero (before) | 1.490 |
| yp, ym halved (before) | 1.427 |
| yp, ym to zero (before) | 1.317 |
| yp, ym, dp, dm, ls to zero (before) | 1.163 |
| none (trial 1) | 1.514 |
| couplings of yp and ym to clkn to zero (trial 1) | 1.560 |
| couplings of yp and ym to vss to zero (trial 1) | 1.461 |
| couplings yp to dp and ym to dm to zero (trial 1) | 1.460 |
| sp to zero (trial 1) | 1.424 |
| rp to zero (trial 1) | 1.370 |
| qb to zero (trial 1) | 1.347 |
| q to zero (trial 1) | 1.329 |
| rp, rm, sp, sm to zero (trial 1) | 1.300 |
| q, qb, lp1, lp2, ln2 to zero (trial 1) | 1.247 |

The preamplifier's nets do not matter here. The bench holds the input for the whole cycle
before each edge, so pa and pb have settled when the latch fires, and the cascodes keep da,
db and tail still. What counts is the path from the latch to q. For a rising q that is yp, sp
(the smallest node, at 0.03 ns a fF), rp, then qb and q of the NOR latch, each 10 to 17 fF
before. Note that the coupling of yp and ym to clkn speeds the latch up, because both nodes
get the same push, so we left it alone.

## Trials

Every trial keeps the rows, the channels' full-width lines (straps and vss shields, which the
N slice checks and the array joins) and the cell's 39.6 by 126 um.

| Trial | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | commit e08d086 | 1.046 | 1.578 | 0.774 |
| 1 | yp and ym trunks keep the next Metal4 columns free (they had sat 0.3 um from clkn's), ls swaps its track with pa and pb next to the latch row | | 1.514 | |
| 2 | as 1, with sp and sm joined by a Metal2 dogleg inside the buffer row, and q and qb swapped onto the tracks of rp and rm between the shields of both hold channels | | 1.408 | |
| 3 | as 2, with the buffer channel's freed track left empty | 0.896 | 1.409 | 0.663 |

Trial 2 moved everything above the buffer channel down by the 0.7 um of the track that the
dogleg freed, so the straps left their heights and the cell came out 124.8 um tall. Trial 3 is
the one drawn now. Its wiring capacitance, from `signoff extract signoff/slice_p.toml`:

| Net | Before (fF) | Trial 3 (fF) |
|---|---|---|
| yp, ym | 14.48, 15.15 | 12.12, 12.69 |
| ls | 10.24 | 8.55 |
| dp, dm | 7.69, 7.69 | 7.66, 7.66 |
| sp, sm | 2.98, 2.98 | 1.16, 1.16 |
| rp, rm | 12.82, 13.88 | 10.73, 11.13 |
| q, qb | 17.65, 15.16 | 12.66, 11.85 |
| pa, pb | 12.86, 12.69 | 13.18, 13.02 |
| da, db, tail | 24.46, 22.65, 31.79 | 24.48, 22.66, 31.79 |

The offset did not move. Both sigmas of trial 3 lie within 1% of those before, well inside
the 11% scatter of a 40-sample estimate, and the mean moved towards zero.

| offset_p_mv, 40 samples | ss_cold sigma | ss_cold mean | ff_hot sigma | ff_hot mean |
|---|---|---|---|---|
| before | 1.790 | 0.880 | 1.783 | 0.412 |
| trial 3 | 1.797 | 0.686 | 1.800 | 0.349 |

At the crossings of the ranges (runs/crossings.md) trial 3 decides in 1.482 ns at
ss_hot_low, which is slower than ss_cold. The layout before read 1.733 ns there, over the
limit.

## Runs

| Run | Command | Netlist |
|---|---|---|
| decision times | `signoff sim signoff/slice_p.toml decision --corner tt,ss_cold,ff_hot -j 2` (ss_cold alone for trials 1 and 2) | Magic's, of the layout of each trial |
| scaled capacitors | `signoff sim SCRATCH decision --corner ss_cold -j 1` | Magic's, of the layout before or of trial 1, with the capacitors of the table scaled |
| offsets | `make reduced`, then `signoff sim signoff/bagra.toml slice_offset --corner ss_cold,ff_hot --samples 40 -j 2` | reduced extraction of the slices |
| sign-off | `signoff run signoff/slice_p.toml -j 2` | Magic's |
