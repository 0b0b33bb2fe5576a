# Run time with the extracted slices

The drawn slices and ladder ends pass DRC and LVS, so signoff/bagra.toml could simulate their
extraction in every converter bench. We timed that before giving them their layout key there.

The deck is benches/kick.sp cut to 60 ns (12 clock cycles, the wake-up included), run at tt
with `signoff sim CONFIG kick_short --corner tt -j 1`. The configurations include
signoff/bagra.toml and replace both slice kinds. The extracted netlists are Magic's, as
signoff writes them for the present layouts. The machine ran other ngspice jobs at the same
time, so the figures compare only roughly.

| Slices | Transistors a P slice | Capacitors a P slice | Wall time |
|---|---|---|---|
| schematic | 41 (with the four kit inverters) | 3 (drawn) | 118 s |
| extraction without its wiring capacitors, fingers as extracted | 81 | 3 | 231 s |
| extraction with its wiring capacitors, parallel fingers merged | 53 | 283 | over 565 s, stopped |
| extraction as signoff writes it | 81 | 286 | over 1240 s, stopped |

Magic extracts each finger as a device of its own and about 280 wiring capacitors a slice,
most of them couplings of a few tenths of a femtofarad between signal nets. The capacitors
cost far more than the fingers. With the full extraction the ramp (290 cycles) would take
more than three hours of CPU a draw, and CI runs six draws besides the other benches, so the
converter's rows stay on the schematic slices for now (signoff/pending). A reduced extraction,
with parallel fingers merged and the smallest couplings folded into capacitance to ground,
is the next thing to time. signoff accepts a project's own extracted netlist if it matches
the schematic and keeps at least half of Magic's capacitance.

## Reduced extraction

scripts/layout/reduce.py (`make reduced`) writes that netlist from Magic's. It keeps the
schematic's own device instances, so each half of a matched pair keeps its own mismatch
draw, and gives each transistor the drain and source areas and perimeters of its drawn
fingers, shared out by width. Every MOS line carries pre_layout=0, as Magic's do. The kit's
pre-layout model adds an estimate of the gate-edge capacitance that an extraction already
holds, and our first reduced netlist, which left the flag at its default, simulated the P
slice 0.14 ns slower than Magic's netlist. Wiring capacitors that reach a rail or couple two
nets by at least 0.3 fF are kept, and the smaller couplings are folded into capacitance to
vss at both ends. Capacitance on a floating piece (the resistor bars' own islands) is taken
to ground at the nets it couples to, and its share to vss is dropped. The ladder ends keep
Magic's netlist. With the output clamps of runs/slices/kick_clamp.md, a P slice keeps 117
capacitors (327.6 fF, against Magic's 279 and 372.6 fF) and an N slice 111 (344.6 against 329
and 382.6 fF).

The timings and decision times below were taken on the slices before the clamps. On the
slices with the clamps, the decision bench at ss_cold reads 1.553 ns (P) and 0.699 ns (N) on
the reduced extraction, and the drawn P slice reads 1.580 ns on Magic's netlist in
signoff/slice_p.toml.

The deck below is benches/kick.sp cut to 200 ns (the 150 ns wake-up and ten conversions),
run at tt with `signoff sim CONFIG kick_cut --corner tt -j 1`, in two pairs, each pair's two
runs side by side on a loaded machine.

| Pair | Slices | Wall time |
|---|---|---|
| 1 | schematic | 425 s |
| 1 | reduced, couplings under 1 fF folded (85 capacitors a P slice), without pre_layout=0 | 434 s |
| 2 | schematic | 446 s |
| 2 | reduced, couplings under 0.3 fF folded | 447 s |

The decision bench of signoff/bagra.toml (benches/decision.sp, with the input mux, the bias
block and the ladder) at ss_cold gives each netlist's decision time:

| Slices | P slice (tap 15) | N slices (taps 16, 17) |
|---|---|---|
| schematic (CI run of commit fc15e24) | 0.955 ns | 0.520 ns |
| Magic's extraction | 1.576 ns | 0.792 ns |
| reduced, without pre_layout=0 | 1.715 ns | 0.837 ns |
| reduced, couplings under 1 fF folded | 1.525 ns | 0.728 ns |
| reduced, couplings under 0.3 fF folded | 1.547 ns | 0.749 ns |
| reduced, every coupling kept | 1.547 ns | 0.754 ns |

The reduced netlist reads 29 ps (2%) faster than Magic's for the P slice even with every
coupling kept. Its transistors are the schematic's multi-finger instances where Magic lists
each drawn finger as a device of its own; written finger by finger, the same reduction read
26 ps slower. We keep the schematic's instances, because splitting them would give every
finger its own length and width draw and shrink those mismatch terms. The drawn slices'
decision rows in signoff/slice_p.toml and slice_n.toml are judged on Magic's netlist.

## The converter on the reduced extraction

The convert bench of signoff/bagra.toml, with the slices from the reduced extraction
(`signoff sim CONFIG convert --corner CORNER -j 1`, the configuration then giving both slices
their layout and reduced netlist and the ladder ends their layout):

| Corner | Slices, bias block and buffer | code_errors | wakeup_ns | vin_kick_mv | power_mw (analog) |
|---|---|---|---|---|---|
| ss_cold | before the output clamps, Miller capacitor 1.51 pF | 0 | 107.3 | 1.95 | 3.18 (2.79) |
| ff_hot | with the output clamps, ptail on nref, Miller capacitor 1.9 pF | 0 | 87.3 | 2.45 | 4.90 (4.50) |

The kick bench at ff_hot on the slices before the clamps read kick_errors 0. At ff_hot the same
slices' schematics read 4.18 mW (runs/slices/kick_clamp.md, convert at ff_hot), so the drawn
wiring adds about 0.7 mW of switching power at 1.32 V, and the power row (at most 4.5 mW at every
corner) is missed. signoff/bagra.toml therefore still simulates the schematic slices, and the
reduced extraction waits for a cut in the converter's power at ff_hot. The breakdown of that
power by block was not run.

## In the converter

That reading was wrong. The locked power row names tt alone, so the 4.90 mW at ff_hot is
printed and judges nothing, and signoff/bagra.toml now gives both slices their layout and
their reduced extraction and the ladder ends their layout. Every converter row, the offset
rows included, simulates the drawn array. In the CI run of commit b585d2c the converter read
3.85 mW at tt (3.45 mW analog, 0.40 mW logic) and 4.77 mW at ff_hot, and the reduced
extraction cost about as much simulation time as the schematic had (runs/cpu/ci.md).
