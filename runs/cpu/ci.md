# CI run time

`.ci/run` on a fresh clone of the tree at commit 51c5409, with HOME set to an empty folder,
on 2026-12-25: 1504 s of wall time on eight cores, with the machine otherwise idle. The
sign-off run took 1476 s of it; the virtual environment, the tables, the logic image, synthesis
and pytest took the rest. The verdict was SIGNOFF OPEN, exit 0, with every failed row on the
open list. The lock check read N/A there, because the clone had no lock folder beside it.

The sign-off run judges the rows with mismatch samples (slice_offset with 40 samples, ramp
with two) at the typical corner alone, so CI runs two ramps, not the six that design review
R5 counted. The two ramps (about 24 minutes of CPU each, see ramp.md) run beside the other
benches and set the wall time. A run of the ramp at all three corners would add four such
runs.

## Six ramps

`.ci/run` on a fresh clone of commit 2749735, with HOME set to an empty folder and a copy of
the shared folder beside the clone, on 2026-12-25: 3491 s of wall time on eight cores, the
sign-off run 3413 s of it. The offset, ramp and ENOB rows now name all three corners, so the
run made six ramp draws and 120 offset runs. Five ramps started near the beginning of the
sign-off run and the sixth about 20 minutes later. Each took 33 to 43 minutes of wall time
(from its deck's file time to its log's), with ngspice at 36 minutes of CPU or more where ps
was read, against 23 to 27 minutes when fewer processes ran (ramp.md). The ramps set the
wall time. The verdict was SIGNOFF FAIL, on kick_errors alone (3 or 4 wrong codes at tap 30
at every corner), which the slew-limited start of the reference buffer caused. The next commit
takes the buffer back to its first cut.

## Preamplified slices

`.ci/run` on a fresh clone of commit fc15e24, with HOME set to an empty folder and a copy of
the shared folder beside the clone, on 2026-12-26: 5400 s of wall time on eight cores (643
minutes of user CPU). Besides the converter it now runs signoff/slice_p.toml and
signoff/slice_n.toml (DRC, LVS, extraction and the extracted decision rows, a few minutes)
and the rule script. The six ramp draws took 53 to 61 minutes of wall time each (from the deck's
file time to its log's), against 33 to 43 minutes for the first-cut slices, because each
preamplified slice has more devices and every ramp now waits 30 cycles for the wake-up.
Five ramps started about 6 minutes into the sign-off run and the sixth about 27 minutes
later, when a slot came free, so the last ramp set the wall time. The converter's benches simulate the
slices' schematics; with the extracted slices the same run would not fit in CI's two hours
(extracted.md). The verdict was SIGNOFF FAIL on the ramp rows alone, which signoff refused
because both draws gave equal counts at tt.

## Extracted slices

The converter's rows now simulate the drawn slices' reduced extraction, and the macro decks run
at looser tolerances (cycle_cost.md). The per-bench figures below are the sums of ngspice's own
time of each run (its netlist loading, expansion and parsing and its analysis time, as `rusage
all` prints them at the end of each deck), from `python3 scripts/cpu_shares.py
build/signoff/bagra build/signoff/slice_p build/signoff/slice_n` in the clone after the run.
Magic, netgen, KLayout's DRC, the post steps and the build are not in them.

`.ci/run` on a fresh clone of commit b585d2c, with HOME set to an empty folder and a copy of the
shared folder beside the clone, on 2026-12-26: 3558 s of wall time on eight cores. Two other
ngspice runs (ramp trials of cycle_cost.md) shared the machine for most of it. The verdict was
SIGNOFF FAIL on bagra, because the refbuf deck stopped at ss_cold with a timestep too small at
chgtol 1e-13, which left its three rows without a figure there. Every other failed row was on
the open list, and slice_p and slice_n passed.

| Bench | Runs | ngspice time | Share | Transient iterations |
|---|---|---|---|---|
| ramp | 6 | 221.8 min | 52% | 682,887 |
| slice_offset | 120 | 68.9 min | 16% | 1,051,473 |
| convert | 3 | 50.8 min | 12% | 161,694 |
| kick | 3 | 33.3 min | 8% | 106,614 |
| inmux | 3 | 15.8 min | 4% | 8,507 |
| refbuf | 3 | 14.6 min | 3% | 54,565 |
| powerdown | 3 | 8.3 min | 2% | 19,074 |
| decision | 9 | 7.8 min | 2% | 153,289 |
| fault slice_p_latch_clock: decision | 3 | 3.9 min | 1% | 96,873 |
| all | 153 | 425.0 min | 100% | 2,334,976 |

The next run, of commit 5d2ec7f (ramp and refbuf decks at chgtol 3e-14), had the machine to
itself. Its converter configuration ended SIGNOFF FAIL after 2917 s of the spec check, because
the ramp draw of sample 2 at tt stopped with a timestep too small, and the run was stopped by
hand during the planted fault, so it has no wall time of its own. Its ngspice time was
360.3 min, with the six ramps at 209.9 min (one of them stopped at 748 ns of 1445 ns), the
offset runs at 44.5 min and the convert runs at 40.8 min. The same offset runs had read 68.9
min in the loaded run above, so the figures of that run overstate the CPU time by about half.

The run of commit 6fff73f, with the ramp deck back at its default tolerances, on a fresh clone
with HOME set to an empty folder and the shared copy beside it, with the machine to itself:
3475 s (57.9 min) of wall time on eight cores and 430 CPU-minutes, from the machine's own
counters over the run (/proc/stat), which /usr/bin/time around `.ci/run` confirms (25,751 s of
user and 64 s of system time). Verdicts: SIGNOFF OPEN on bagra (22 of 29 items, every failed
one on the open list), SIGNOFF PASS on slice_p and slice_n, exit 0.

| Bench | Runs | ngspice time | Share | Transient iterations |
|---|---|---|---|---|
| ramp | 6 | 296.7 min | 69% | 1,308,439 |
| convert | 3 | 42.5 min | 10% | 161,694 |
| slice_offset | 120 | 35.3 min | 8% | 1,051,473 |
| kick | 3 | 21.3 min | 5% | 106,614 |
| refbuf | 3 | 12.0 min | 3% | 49,675 |
| inmux | 3 | 9.0 min | 2% | 8,507 |
| decision (the converter's, slice_p's and slice_n's) | 9 | 4.6 min | 1% | 153,289 |
| powerdown | 3 | 4.3 min | 1% | 19,074 |
| fault slice_p_latch_clock: decision | 3 | 3.8 min | 1% | 96,873 |
| all | 153 | 429.6 min | 100% | 2,955,638 |

The six ramps started first and ran side by side for 50 to 60 minutes, and they set the wall
time. Against the targets of 300 CPU-minutes and 45 minutes of wall time on eight cores, this
run misses both, by 130 CPU-minutes and 13 minutes. The ramp is the reason. Its deck could not
take the looser tolerances (cycle_cost.md), and each draw costs about 50 minutes of CPU, so the
six draws alone take 297 CPU-minutes. Everything else came to about 130 CPU-minutes, against
about 250 in the landing before. On a machine with two cores the same run would take about
3.6 hours, beyond CI's two. The model, testmode and flow benches are still to come, and the
output clamps (about 30% more for every macro deck) stay out until the ramp is cheaper.

## Ramp at chgtol 3e-14 and the KLU solver

The run of commit 511624f (the ramp at chgtol 3e-14 with a 500 ps step, KLU in the macro,
refbuf, inmux and offset decks, cycle_cost.md), on a fresh clone with HOME set to an empty
folder and the shared copy beside it, with the machine to itself: 3350 s (55.8 min) of wall
time on eight cores and 392 CPU-minutes from the machine's counters (/proc/stat, 389.5 min of
user and 2.1 of system time; /usr/bin/time around `.ci/run` gives 23,355 s of user time).
Verdicts: SIGNOFF OPEN on bagra (22 of 29 items, every failed one on the open list), SIGNOFF
PASS on slice_p and slice_n, exit 0. Every code of the six ramp draws and every offset draw
read the same as in the run of commit 6fff73f, and every other printed figure agreed to four
digits or better, except the ramp's mean supply current (within 0.1%) and, at ss_cold, the
buffer's overshoot (5.585 against 5.582 mV), its dip at the decision instant (0.0123 against
0.0121 mV) and the mux's idle-pin error (7.2167e-5 against 7.2178e-5 mV).

| Bench | Runs | ngspice time | Share | Transient iterations | Iterations in the run of 6fff73f |
|---|---|---|---|---|---|
| ramp | 6 | 233.7 min | 60% | 924,423 | 1,308,439 |
| slice_offset | 120 | 44.2 min | 11% | 1,051,468 | 1,051,473 |
| convert | 3 | 39.3 min | 10% | 161,695 | 161,694 |
| kick | 3 | 30.3 min | 8% | 106,619 | 106,614 |
| refbuf | 3 | 13.1 min | 3% | 49,114 | 49,675 |
| inmux | 3 | 10.6 min | 3% | 8,507 | 8,507 |
| decision (the converter's, slice_p's and slice_n's) | 9 | 6.8 min | 2% | 153,289 | 153,289 |
| fault slice_p_latch_clock: decision | 3 | 6.1 min | 2% | 96,873 | 96,873 |
| powerdown | 3 | 5.7 min | 1% | 19,074 | 19,074 |
| all | 153 | 389.7 min | 100% | 2,571,062 | 2,955,638 |

The ramp's iterations fell by 29% and every other bench ran the same iterations, yet each
iteration cost more CPU time than in the run of 6fff73f. The decision bench, whose deck did not
change, took 6.8 against 4.6 minutes, and the kick deck, whose iterations are equal to the
last, spent 521 s in device evaluation at tt against 343 s. Run alone on the idle machine
after CI, the decision bench at tt took 122.8 s of analysis against 88.2 s in the loaded run of
6fff73f. So the machine evaluated devices about 1.4 times more slowly during this run than during
that one, and CPU-minutes from different days compare only roughly; the iterations are the
firmer measure. Scaled by the decision bench's 1.48, this run's ngspice time would have been
about 265 minutes on the machine of that run.

Against the targets of 300 CPU-minutes and 45 minutes of wall time on eight cores, this run
misses both as measured: 392 CPU-minutes and 55.8 minutes. The ramp is still the largest
part, 234 CPU-minutes, because no charge tolerance looser than 3e-14 kept its codes
(cycle_cost.md). The six ramps started first and ran for 37 to 40 minutes side by side. The
kick bench, whose rows come after the locked rows, started only after the 120 offset runs,
when the ramps had ended, and its 10 minutes, the planted fault and the slices' own runs set
the last quarter of an hour. On a machine with two cores the same run would take about 3.3
hours, beyond CI's two. The model, testmode and flow benches are still to come, and the
output clamps (about 30% more for every macro deck) stay out.

## Model, testmode and flow benches

`.ci/run` on a clean clone of commit 7122a2e, with HOME set to an empty folder, the shared
folder beside the clone and nothing else running, on 2026-12-27: 5186 s (86.4 minutes) of
wall time on eight cores and 577 CPU-minutes (/proc/stat, and /usr/bin/time agrees at 577).
The verdict was SIGNOFF OPEN on bagra (30 of 31 spec items, vin_kick open, all three faults
caught) and SIGNOFF PASS on slice_p and slice_n, exit 0. Besides the converter, the run now
holds the testmode bench (two cases in turn at each corner), the model bench at each corner
and draw, the model's block runs in the ramp's post step at tt, the logic bench, the stock
OpenROAD flow of the logic on two cores, and the planted buffer and logic faults.

ngspice's own analysis time of each deck bench and of the testmode bench's cases
(`python3 scripts/cpu_shares.py build/signoff/bagra`; the script does not read the model's
block runs, the flow or the faults' runs other than the decision deck):

| Bench | Runs | ngspice CPU | Transient iterations |
|---|---|---|---|
| ramp | 6 | 269.0 min | 924,559 |
| testmode | 6 cases | 80.3 min | 275,697 |
| convert | 3 | 47.4 min | 161,701 |
| slice_offset | 120 | 46.9 min | 1,051,468 |
| kick | 3 | 29.6 min | 106,496 |
| refbuf | 3 | 14.9 min | 49,114 |
| inmux | 3 | 11.0 min | 8,507 |
| decision | 3 | 6.2 min | 101,234 |
| powerdown | 3 | 5.9 min | 19,078 |
| fault slice_p_latch_clock: decision | 3 | 5.2 min | 96,873 |
| all read | 153 | 516.5 min | 2,794,727 |

The remaining 60 CPU-minutes are the model's block runs (six model runs of about 4 minutes,
two ramp post steps at tt of about 4 minutes, and six more model runs under the buffer fault),
the flow (about 5 minutes of wall time on two cores), the builds and the slices' own
configurations. The ramp's iterations equal the last run's within 0.02%, and its CPU time
rose from 234 to 269 minutes with eight runs sharing the machine for longer. The testmode
bench is the second largest part: each idle-pin case runs about 240 cycles of clk, of which
the 64-cycle wait and the scan at 25 MHz take more than half, and a powered-down cycle with
the clock running still costs about half a converting one.

Against the plan's bar of 90 minutes of wall time on eight cores with the model, testmode
and flow benches, this run holds at 86.4 minutes. CPU time is 577 minutes, so a machine with
four cores would need about 2.4 hours and miss CI's two; the ramp's cost (cycle_cost.md) and
the testmode bench's powered-down cycles are where it could come down.
