# Slice offset of the first cut

These runs are of the first, tailless slices. The preamplified slices that replaced them
are recorded in preamp_p.md and preamp_n.md.

The slice_offset bench (40 fixed-seed mismatch samples of one slice of each kind at taps 15
and 16, fed through 1 kOhm and the mux) on the schematic, run with
`signoff sim signoff/bagra.toml slice_offset --corner CORNER`. The limit is a sigma of 3.5 mV.

| Cut | Corner | P kind, sigma | N kind, sigma |
|---|---|---|---|
| before the cascodes | tt | 23.2 mV | 19.6 mV |
| present (cascodes of 4 um P and 2 um N) | tt | 34.5 mV from 39 samples | 29.5 mV from 39 samples |
| present | ss_cold | 4.86 mV | 9.22 mV |
| present | ff_hot | 66.4 mV from 17 samples | 47.4 mV from 17 samples |

At tt, sample 29 of the present cut put the P slice's threshold beyond 120 mV from its tap,
the edge of the search, and at ff_hot 23 of the 40 samples did so for one kind or the other.
The bench gives no figure for those corners, so the rows read as not measured there. The
sigmas above leave those samples out, computed from the other logs, so they understate the
spread. Earlier slice cuts with larger latch devices read 4.9 mV (P) and 2.6 mV (N) at tt but
kicked vin_int by about 108 mV; their netlists and logs were lost with the build folder, so
they are not described further here.

The offset is far larger at tt and ff_hot than at ss_cold, which points at the pair's operating point.
The input devices have their sources on the rail and no tail, so at tt they run with 0.65 to
0.7 V of gate drive and only tens of millivolts across them. They act as resistors under
the latch, and the latch's own mismatch reaches the input divided by a small gain. At ss_cold
the gate drive is about 0.15 V smaller and the pair gives more gain. The cascodes added
series resistance on both sides and lowered that gain further. The next cut must give the
input pair gain at every corner, with a tail or a preamplifier ahead of the latch, and must
keep the kick figures of runs/slices/array_kick.md. Until then the rows offset_sigma_p and
offset_sigma_n stay open in signoff/pending.
