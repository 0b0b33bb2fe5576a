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

## The KLU solver

ngspice here is built with KLU as well as its default Sparse solver, and `.option klu` selects
it. Each deck below ran with its own step settings and `.option klu` added, at tt, on the
slices' present reduced extraction, against the same deck with Sparse in the CI run of commit
6fff73f, which simulated the same extraction. The ramp's is runs/cpu/trials/ramp_k0.sp
(configuration runs/cpu/trials/ramp.toml); the others are the decks as they now stand in
benches/, which differ from the runs only in their comments (`signoff sim signoff/bagra.toml
BENCH --corner tt`). Both sides ran with seven to ten ngspice runs sharing the
eight cores, so the CPU times compare only roughly; the factor times and the iterations are
the firmer measure.

| Deck at tt | Time points, Sparse / KLU | Newton iterations, Sparse / KLU | Matrix factor time | ngspice CPU time | Figures |
|---|---|---|---|---|---|
| ramp, sample 1 (default tolerances) | 62,264 / 62,194 | 218,817 / 218,547 | 364 to 121 s | 2925 to 2735 s | every code the same |
| convert | 12,556 / 12,556 | 52,333 / 52,346 | 116 to 25 s | 880 to 614 s | code_errors, wakeup_ns, vin_kick_mv and power_mw the same to every printed digit |
| kick | 8,314 / 8,314 | 34,643 / 34,643 | 49 to 17 s | 421 to 413 s | kick_errors 0 |
| powerdown | 1,708 / 1,708 | 5,986 / 5,986 | 9.5 to 3.4 s | 84 to 78 s | q_off_rail 0, idd_ua 331.12 |
| refbuf | 3,326 / 3,330 | 15,778 / 15,789 | 31 to 8 s | 246 to 194 s | startup_ns 84.55 (84.55), overshoot_mv 4.469 (4.469), the rest the same |
| inmux | | 2,835 / 2,835 | 23 to 7 s | 175 to 157 s | switch_ns the same, on-resistance and capacitances the same to eight digits, idle_error_mv 0.0013936 (0.0013936) |
| slice_offset, 40 draws | | 347,166 / 347,166 | | 733 to 665 s | every draw's offset_p_mv and offset_n_mv the same |

KLU takes the time points of Sparse to within a fraction of a percent and factors the matrix
in a fifth to a third of the time. Device evaluation, which neither solver changes, is now
90% of a macro deck's time. Every deck above takes KLU. The decision and lag benches and the
slices' own decision decks were not compared and stay on Sparse. No deck above runs a .noise
analysis, where KLU is known to fail on this machine.

The refbuf, convert, kick and powerdown decks with KLU ran at ss_cold and ff_hot as well
(`signoff sim signoff/bagra.toml refbuf convert kick powerdown --corner ss_cold,ff_hot -j 3`).
The convert, kick and powerdown decks read every figure as in the CI run of commit 6fff73f,
with the same iterations or within 14. The refbuf deck at ss_cold went through with 17,726
iterations against 18,298, start-up 94.986 ns against 94.989 ns and overshoot 5.585 mV
against 5.582 mV, and at ff_hot it read the same.

## Why trtol changed nothing

Every macro deck co-simulates the logic through XSPICE (d_cosim with adc and dac bridges),
and ngspice then lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
xspice 'A' devices" in every run log) unless the control variable xtrtol is set. The option
`trtol=14` of trials h and j was overridden in the same way, which is why they ran the same
time points as c and a. The truncation error is therefore held seven times tighter than in a
plain analog run, and chgtol is the knob that loosens it. xtrtol was not tried.

## The ramp at chgtol 3e-14 with the default current and voltage tolerances

The CI runs of commits 5d2ec7f (ramp at v2, chgtol 3e-14 with abstol 1e-10 and vntol 1e-5)
and 6fff73f (ramp at the default tolerances) simulated the same extraction, so they compare
draw by draw. Five of v2's six draws kept every one of their 256 codes at all three corners,
at 68 to 70% of the iterations. The sixth, sample 2 at tt, stopped at 748.004 ns.

That stop repeats exactly: the v2 deck with KLU (trial k2) stopped at the same time, and a copy
that saved every node from 747 ns (ramp_k2dbg.sp) shows what the circuit was doing there. The
last accepted point lies 0.50 ns after the clock's rising edge at the pin, as clkp reaches
0.89 V. The sixteen N slices' latches switch at 16 V/ns there, no node is outside the rails,
and no input of the logic's bridges is near its threshold. The step then fell from 34 ps to
6e-22 s without a converged point. We did not find the device that refused to converge.

Trial k3, the deck now in benches/ramp.sp, keeps chgtol 3e-14, the 500 ps step and KLU, and
leaves abstol and vntol at their defaults, so Newton converges as tightly as in the default
deck:

| Draw | Deck | dnl_max_lsb | Codes against the default deck | Newton iterations | ngspice CPU time |
|---|---|---|---|---|---|
| tt, sample 1 | default (CI of 6fff73f) | 0.25 | | 218,817 | 2925 s |
| tt, sample 1 | k2: v2 with KLU | 0.25 | every code the same | 152,037 | 1784 s |
| tt, sample 1 | k3 | 0.25 | every code the same | 155,665 | 1823 s |
| tt, sample 2 | default (CI of 6fff73f) | 0.125 | | 217,708 | 2919 s |
| tt, sample 2 | k2: v2 with KLU | | stopped at 748.004 ns, as v2 | | |
| tt, sample 2 | k3 | 0.125 | every code the same | 158,133 | 1893 s |
| ss_cold, sample 1 | default (CI of 6fff73f) / k3 | 0.25 / 0.25 | every code the same | 222,566 / 153,452 | 3173 / 2073 s |
| ss_cold, sample 2 | default (CI of 6fff73f) / k3 | 0.25 / 0.25 | every code the same | 221,704 / 156,928 | 3080 / 2189 s |
| ff_hot, sample 1 | default (CI of 6fff73f) / k3 | 0.375 / 0.375 | every code the same | 213,967 / 149,866 | 2872 / 2063 s |
| ff_hot, sample 2 | default (CI of 6fff73f) / k3 | 0.25 / 0.25 | every code the same | 213,677 / 150,379 | 2835 / 2091 s |

The draws at ss_cold and ff_hot ran as benches/ramp.sp with k3's settings (`signoff sim
signoff/bagra.toml ramp --corner ss_cold,ff_hot --samples 2 -j 4`), four side by side with
three to four other ngspice runs. So k3 keeps all 1,536 codes of the six draws that CI makes,
and every draw runs through, at 69 to 71% of the iterations and 62 to 74% of the CPU time.

Trial k5 is k3 at chgtol 5e-14 (runs/cpu/trials/ramp_k5.sp), at tt:

| Draw | dnl_max_lsb | Codes against the default deck | Newton iterations | ngspice CPU time |
|---|---|---|---|---|
| tt, sample 1 | 0.375 | sample 191 one code higher (24 against 23), as at 1e-13 | 137,462 | 2049 s |
| tt, sample 2 | 0.125 | one code different | 134,932 | 1972 s |

So 5e-14 moves a code in each draw, and its ss_cold and ff_hot draws were not run. The ramp
deck takes k3. A ramp draw then costs 69 to 71% of the iterations of the default deck and, with
KLU, 62 to 74% of its CPU time. That misses half. The charge tolerance is what cuts the
iterations, and every value above 3e-14 that was tried moved codes: one a draw at 5e-14, two
in sample 1 at 1e-13, which halves the iterations.

## Settings in the decks

| Deck | Step settings | Newton iterations at tt against before | Solver |
|---|---|---|---|
| convert, kick, powerdown | trap, reltol 1e-3, chgtol 1e-13, abstol 1e-10, vntol 1e-5, 500 ps maximum step (benches/macro_steps.inc) | 51%, 50%, 45% | KLU |
| refbuf | trap, reltol 1e-3, chgtol 3e-14, abstol 1e-10, vntol 1e-5, 500 ps maximum step | 21% | KLU |
| ramp | trap, reltol 1e-3, chgtol 3e-14, 500 ps maximum step | 71% | KLU |
| inmux | gear, reltol 1e-4, 100 ps print step in its transient | 12% of the transient's | KLU |
| slice_offset | gear, reltol 1e-4 (unchanged) | 100% | KLU |
| decision, lag | gear, reltol 1e-4 (unchanged) | 100% | Sparse |

A conversion cycle of the convert and kick decks costs half of what it did before these
trials, or less. The ramp's costs 62 to 74% of its CPU time, because no looser charge tolerance
kept its codes.
