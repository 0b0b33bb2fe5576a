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
