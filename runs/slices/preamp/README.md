# Preamplified slices, decks and history

Both slice kinds in circuits/ are a static preamplifier of their kind on a tail current
source from its own bias line (ptail or ntail from bagra_bias), a cascode on each side
between the pair and its loads, then a StrongARM latch and the SR latch with its en reset.
The records are runs/slices/preamp_p.md and preamp_n.md, the bias lines' record is
runs/bias/tail_settle.md.

| File | What it runs |
|---|---|
| cfg.toml | configuration for the decks below, on the circuits folder |
| kick_p.sp, kick_n.sp | one slice's kick on vin through 1 kOhm and 2.5 pF, at its tap, at 0.25 V and at 0.85 V, taps 1 and 15 (P) or 16 and 31 (N) |
| char_p.sp, char_n.sp | operating point, headroom and preamplifier gain at the end taps |
| step_p.sp | a one-code input step from an ideal source, read at the next evaluation |
| crossings.md | decision and inmux benches of the first preamplified cut at four crossings of the ranges |

Run a deck with `signoff sim runs/slices/preamp/cfg.toml BENCH --corner CORNER`.

## How the cut got here

The first preamplified cut (commit 54d477c) met the offset and decision rows as blocks, but in
the whole converter it kicked vin_int by 32 to 36 mV inside the decision window and read 3 to
9 wrong codes in the kick bench. Each preamplifier's outputs swing by 0.1 to 0.4 V when its
latch starts and ends an evaluation, and the input pair's gate-drain capacitance carried that
to vin. The cascodes hold the pair's drains still. The P kind's cascode gates sit on vss and
small catch devices keep the cascode saturated when one side carries the whole tail. The N
kind's cascode gates sit on a line 0.1 to 0.14 V below vdd, made in each slice. The P latch's
tail switch was then made weak, which cut the offset sigma at ff_hot from 3.56 to 2.18 mV
(40 samples, schematic) because the latch inputs no longer start evaluation with 1 V of gate
drive.
