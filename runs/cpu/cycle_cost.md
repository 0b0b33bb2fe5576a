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
1e-12 the runs stopped twice with a timestep too small, once in this cut and once in the
refbuf deck. We took a: it halves the iterations, keeps every code and moves the supply
current by 0.08%. Its settings went into benches/macro_running.inc, convert.sp, powerdown.sp
and refbuf.sp, each transient with a 500 ps maximum step.

## Whole benches before and after

The before runs are the decks as they were (runs/cpu/trials/before/, configuration
runs/cpu/trials/before.toml), the after runs the decks with setting a
(runs/cpu/trials/after.toml), both on the same reduced extraction, run with
`signoff sim CONFIG BENCH --corner tt`, the ramp with `--samples 2`.

WHOLE_BENCH_TABLE

## The inmux deck

The inmux deck's transient (a select edge, for the printed switch_ns alone) ran at a 10 ps
print step, which capped its step there. At 100 ps it read the same on-resistance, idle-pin
error and capacitances to every printed digit, switch_ns 7.402 against 7.408 ns, in 2,824
transient iterations against 23,237 (363 s against 729 s, side by side).
