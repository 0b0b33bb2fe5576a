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
