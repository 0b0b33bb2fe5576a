# Model against the transistor ramp

The ramp bench's post step runs the behavioural model on the same draw as the transistor
ramp (the deviations that benches/model_draw.inc prints from the ramp deck's own run) and
on the same 256 input samples, and prints model_dnl_error_lsb, the largest per-code
difference of the two DNLs (row model_agreement, at most 0.25 LSB at tt). Both DNLs count
8 samples a code, so one sample is 0.125 LSB.

The transistor ramps are the two tt draws of `signoff sim signoff/bagra.toml ramp --corner tt
--samples 2` on the working tree of 2026-12-27 (extracted slices, worst |DNL| 0.25 and 0.125
LSB, as in the CI run of commit 511624f). The model's figures come from running the post
step again on those two run folders, and the second line from the model's own block runs
with the draw read from an operating point of the ramp deck's netlist (the same deviations,
compared device by device).

| Model | Sample 1 | Sample 2 |
|---|---|---|
| taps from the nominal buffer's vrefp, slices' static sensitivities, kind shifts and lags | 0.250 LSB | 0.125 LSB |
| the same, with vrefp moved by the draw of the buffer's input pair and mirror | 0.125 LSB | 0.125 LSB |

The second line is the model as built. In the first, sample 1's model thresholds sat one
or two ramp steps above the transistors' at the upper codes, which the buffer's offset in
that draw explains. With it, the model's thresholds sit a ramp step (2.3 mV) above the
transistors' at most codes of both draws, and that common shift leaves the DNL alone. The
model does not hold the kick that the other slices put on vin_int in the decision window
(convert.vin_kick_mv, 5.06 mV at tt), which single-slice runs do not show, and a part of
it is the likely cause. The P and N kinds' lags come from the preamplifiers' small-signal
bandwidth (3.56 and 2.25 ns at tt), which is longer than the lag bench's step delay (3.02
and 1.54 ns), because the latch decides while the preamplifier's output is still moving.

The model's part of the post step took about 240 s of CPU a draw at tt (slice pair 60 s,
reference wake-up 120 s, slice thresholds 20 s), so the post step runs it at tt alone,
where the row holds.
