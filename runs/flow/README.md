# bagra_logic through the stock OpenROAD flow

bagra_logic (the encoder, the test-mode controller and their two kit clock gates) is taken
from RTL to a routed GDS by the stock OpenROAD-flow-scripts flow on ihp-sg13g2 at a 5 ns
clock, and then timed by OpenSTA with the routed parasitics. `make flow-bench` runs
`scripts/flow/run.sh`, which builds everything afresh in build/flow/ on two cores and prints
three figures. The bench `flow` in signoff/bagra.toml runs that target.

| Figure | What it counts | Row |
|---|---|---|
| route_violations | markers left by the detailed router, plus markers of the flow's KLayout deck (sg13g2_minimal, density rules off) on the final GDS | at most 0 |
| slack_slow_ns | worst setup or hold slack, sg13g2_stdcell_slow_1p08V_125C | at least 0 |
| slack_fast_ns | worst setup or hold slack, sg13g2_stdcell_fast_1p32V_m40C | at least 0 |

Each corner is timed in its own OpenSTA run, with the flow's extracted SPEF, a 5% derate
(early 0.95, late 1.05), and scripts/flow/constraint.sdc read after the tree is built. The
port delays count from the registers' mean clock arrival. The script fails and prints no
figure when a step stops, a report is missing, or OpenSTA warns about anything except the
asynchronous pins, which have no port delay by design.

## Flow settings

The flow repairs the slow and fast corners together (`CORNERS = slow fast`) with a 0.1 ns
setup and hold margin. Timing repair is moved after clock tree synthesis (`post_cts.tcl`),
so that it sees the port delays against the built tree. The tree uses clusters of 8 sinks
and a buffer distance of 100 um, because the kit's Liberty allows a fanout of 8. The routing
tracks follow the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5). Only plain filler
cells are placed, because the kit's decap cells can break M1.b. Metrics reports are off,
because `report_checks -from` does not end when an input gates the clock ahead of the
reference pin of the port delays.

The density rules are left out of the block's DRC, since they hold for the whole chip after
fill. With them in, the block alone misses every global density and coverage rule (15
markers).

## Results

`make flow-bench` on the RTL of commit 7122a2e (rtl/bagra_logic.sv, rtl/bagra_testmode.sv,
rtl/bagra_encoder.sv) before it was committed; the CI run of that commit read the same three
figures.

| Quantity | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.313 (hold, synchroniser stages; setup 0.548, encoder output to the controller's result word) |
| slack_fast_ns | 0.102 (hold, synchroniser stages; setup 1.80) |
| cells after synthesis | 1,015 |
| cells in the routed block, without filler | 1,197 (119 of them tie cells for the flip-flops' unused asynchronous reset) |
| die | 243 um x 243 um at 35% core utilisation |
| wall time | 285 to 335 s on two cores, of which detailed routing takes 120 to 200 s |

The routed GDS was also checked once by the kit's full KLayout deck (main and extra rules,
density off) with `run_drc.py --mp=1`, which found no marker in 284 s. That deck is not part
of the bench, because it takes as long as the flow itself.

A run at 50% utilisation routed more slowly (245 s for the detailed route alone), and one at
25% gave no clear gain, so the bench stays at 35%.
