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
