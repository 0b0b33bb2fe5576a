# Cost of a conversion cycle

The macro decks (ramp, convert, kick, powerdown) and the refbuf deck, which clocks the whole
array through the wake-up, spend most of CI's time. Each conversion cycle of the macro costs
four or five Newton iterations at each of 60 to 80 time points, and 80% of an iteration is
device evaluation, so we cut the number of iterations and kept only settings under which the
whole benches read the same figures.

Every run below simulates the reduced extraction of the drawn slices (signoff/bagra.toml with
the slices' layout and `make reduced`) with the other blocks as schematics, at tt with no
mismatch unless a sample is named, on one thread. CPU times are ngspice's own (`rusage all`)
and were taken with 8 to 14 ngspice runs sharing the eight cores, so they compare only within
a group that ran side by side. Iterations and time points do not depend on the load.

## Trials on a 50-cycle cut

The deck is benches/ramp.sp cut to 400 ns (the 150 ns wake-up and 50 conversions), in
runs/cpu/trials/cut_*.sp, run with

    signoff sim runs/cpu/trials/cut.toml cut_base cut_a cut_b cut_c cut_d cut_e --corner tt -j 6

and then the later groups the same way. Settings are added to the deck's trapezoidal steps at
reltol 1e-3 and its 100 ps print step, which also capped the step at 100 ps.

| Trial | Settings | Time points (rejected) | Newton iterations | CPU time | Mean supply current | Codes |
|---|---|---|---|---|---|---|
| base | none | 17,278 (4,407) | 60,524 | 1554 s | 2940.5 uA | |
| a | chgtol 1e-13, abstol 1e-10, vntol 1e-5, maximum step 500 ps | 7,191 (1,516) | 29,614 | 910 s | 2942.9 uA | same as base |
| b | a, and reltol 2e-3 | 5,576 (959) | 26,909 | 875 s | 2944.8 uA | two wake-up codes differ |
| c | a with chgtol 1e-12 | 3,642 (454) | 21,206 | 731 s | 2950.3 uA | six wake-up codes differ |
| d | a with abstol 1e-9 and vntol 1e-4 | 7,188 (1,514) | 28,875 | 910 s | 2942.9 uA | same as base |
| e | a with gear, maximum order 2 | 9,656 (2,123) | 37,854 | 1030 s | 2925.4 uA | same as base |
| f | c, and reltol 2e-3 | stopped at 44.7 ns, timestep too small | | | | |
| g | c, clock source a 200 MHz sine into the same kit inverters | stopped at 33.0 ns, timestep too small | | | | |
| h | c, and trtol 14 | 3,642 (454) | 21,206 | 520 s | 2950.3 uA | same as c |
| i | a, with the sine clock of g | 6,058 (1,859) | 35,824 | 616 s | 2874.0 uA | |
| j | a, and trtol 14 | 7,215 (1,546) | 29,874 | 512 s | 2871.9 uA | |

Trials i and j ran later, on a P slice whose wiring was being redrawn, so their supply current
is not comparable with the rest. Against a, trtol changed nothing and the sine clock, which
removes the pulse source's four breakpoints a cycle, cost more iterations than it saved.

The time points crowd into the first 0.5 ns after each clock edge at the pin, where every
latch and the clock spines switch at once (20 of a's 71 points a cycle after the rising edge
and 21 after the falling edge). A larger chgtol lets the step grow fastest there, but at
1e-12 the runs stopped three times with a timestep too small, twice in this cut and once in
the refbuf deck. We took a for the cut: it halves the iterations, keeps every code of the cut and
moves the supply current by 0.08%. The whole benches below then decided where it stays.

## Whole benches before and after

The before runs are the decks as they were (runs/cpu/trials/before/, configuration
runs/cpu/trials/before.toml), the after runs the decks with setting a
(runs/cpu/trials/after.toml), run with `signoff sim CONFIG BENCH --corner tt`, the ramp with
`--samples 2` and its second sample stopped, so only sample 1 was compared. The P slice's
wiring was redrawn while these ran, so after.toml simulates the slices' reduced extraction as
the before runs read it (build/frozen, copied from a before run's folder).

| Bench at tt | Figures before | Figures after | Newton iterations | CPU time |
|---|---|---|---|---|
| convert | code_errors 0, wakeup_ns 97.328, vin_kick_mv 4.722, power_mw 3.927 (analog 3.529) | 0, 97.328, 4.812, 3.930 (3.532) | 102,593 to 51,993 | 2253 to 746 s |
| kick | kick_errors 0 (largest departure over the counted edges 4.975 mV) | 0 (5.070 mV) | 67,948 to 34,258 | 1668 to 535 s |
| powerdown | q_off_rail 0, idd_ua 331.10 (analog 0.567 uA) | 0, 331.12 (0.585 uA) | 13,179 to 5,986 | 470 to 124 s |
| refbuf | pm_deg 69.049, startup_ns 84.24, overshoot_mv 4.468, tail_settle_ns 15, vrefp_dip_mv 0.024 | 69.049, 84.52, 4.462, 15, 0.023 | 77,087 to 18,176 | 1755 to 283 s |
| ramp, sample 1 | dnl_max_lsb 0.25, no missing code, no fall, idd_ramp_ua 2978.35 | 0.375, none, none, 2979.63 | 215,693 to 109,843 | 3856 to 1552 s |

Every figure held within the bounds we set (vin_kick_mv within 0.1 mV, wakeup_ns within a clock
cycle, power_mw within 1%, the kick bench's codes equal), except the ramp's codes. Two of its
256 samples read one code higher after (sample 151, 18 against 19, and sample 191, 23 against
24), so its DNL moved from 0.25 to 0.375 LSB. The thresholds moved by a tenth of a millivolt or
so, as vin_kick_mv did, and two samples lay closer than that to a threshold. The setting is
therefore kept in the convert, kick, powerdown and refbuf decks and not in the ramp deck.

## The ramp at smaller charge tolerances

Both ramp decks below are the ramp as it was with one more option line and a 500 ps maximum
step (runs/cpu/trials/ramp_v1.sp and ramp_v2.sp, configuration runs/cpu/trials/after.toml,
same reduced extraction, sample 1 at tt).

| Trial | Settings | dnl_max_lsb | Codes against before | idd_ramp_ua | Newton iterations | CPU time |
|---|---|---|---|---|---|---|
| v1 | chgtol 1e-13 alone | 0.375 | samples 151 and 191 one code higher, as with a | 2979.65 | 111,897 | 2295 s |
| v2 | chgtol 3e-14, abstol 1e-10, vntol 1e-5 | 0.25 | every code the same | 2978.62 | 148,902 | 2943 s |

So the charge tolerance alone moves those two thresholds, and at 3e-14 every code stays with
31% fewer iterations than before. In the CI run of commit 5d2ec7f, with v2 in the ramp deck,
the draw of sample 2 at tt stopped at 748 ns with a timestep too small (trouble with node
ibias, 1212 iterations at the last time point), where the same draw had run through at chgtol
1e-13 in the CI run of commit b585d2c. The ramp deck therefore keeps the default step
tolerances, and the ramp, which is more than half of CI's time, is no cheaper than before.

## The refbuf deck at ss_cold

In the CI run of commit b585d2c the refbuf deck with setting a stopped at ss_cold with a
timestep too small at 188 ns (trouble with node vref), so its three rows gave no figure there.
The ramp's setting v2, with the same 500 ps step (runs/cpu/trials/refbuf_v2.sp), ran through
at ss_cold on both the frozen and the present extraction, and at tt it read:

| Figure at tt | Before (gear, 1e-4, 20 ps step) | a | v2 |
|---|---|---|---|
| pm_deg | 69.049 | 69.049 | 69.049 |
| startup_ns | 84.24 | 84.52 | 84.55 |
| overshoot_mv | 4.468 | 4.462 | 4.464 |
| tail_settle_ns | 15 | 15 | 15 |
| vrefp_dip_mv | 0.024 | 0.023 | 0.023 |
| Newton iterations | 77,087 | 18,176 | 16,376 |

The start-up moves by 0.3 ns of 84 ns, far inside a clock cycle, and the rest is unchanged, so
the refbuf deck takes v2. It ran through at every corner in the CI run of commit 5d2ec7f. A run at gear and 1e-4 with chgtol 1e-13 was stopped unfinished.


## The inmux deck

The inmux deck's transient (a select edge, for the printed switch_ns alone) ran at a 10 ps
print step, which capped its step there. At 100 ps it read the same on-resistance, idle-pin
error and capacitances to every printed digit, switch_ns 7.402 against 7.408 ns, in 2,824
transient iterations against 23,237 (363 s against 729 s, side by side).

## Settings in the decks

| Deck | Step settings | Newton iterations at tt against before |
|---|---|---|
| convert, kick, powerdown | trap, reltol 1e-3, chgtol 1e-13, abstol 1e-10, vntol 1e-5, 500 ps maximum step | 51%, 50%, 45% |
| refbuf | trap, reltol 1e-3, chgtol 3e-14, abstol 1e-10, vntol 1e-5, 500 ps maximum step | 21% |
| ramp | trap, reltol 1e-3, default step tolerances, 100 ps print step (unchanged) | 100% |
| inmux | gear, reltol 1e-4, 100 ps print step in its transient | 12% of the transient's |
| slice_offset, decision, lag | gear, reltol 1e-4 (unchanged) | 100% |

A conversion cycle of the convert and kick decks costs half of what it did, and the ramp's does
not, because no looser setting kept both its codes and its run to the end.
