# bagra

bagra is a 5-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices only). It watches supply droop inside an AI accelerator, converting 0.25 to 0.85 V (1 LSB = 18.75 mV) from a 1 kOhm source, on 1.08 to 1.32 V over -40 to 125 C. It wakes from power-down to valid codes within 150 ns. The clock, a 10 uA bias current and a 0.85 V reference come from outside, and offsets are raw, with no trim.

```
 vin ──1k──┐
           inmux ── vin_int ──┬─────────┬──── ... ────┬─────────┐
 vforce ───┘ (test_mode)      │         │             │         │
                          slice_p 1 .. slice_p 15  slice_n 16 .. slice_n 31
 vref ── refbuf ── vrefp ─ ladder_top ─ tap31 ─ ... ─ tap1 ─ tap0 ─ ladder_tail ─ vss
 ibias ─ bias ─┘   └ 10 pF cap_cmim                        (40 units, 0.25 V at tap0)
 clk ── clkdrv (gated by en) ── clkp / clkn spines ── every slice
 31 SR-latch outputs ── kit inverters ── bagra_logic (encoder) ── d[4:0]
```

Each slice holds one comparator with its SR latch and three units of the 136-unit rppd ladder, so the ladder runs through the array in abutment. The comparator is a latch under a grounded-source input pair, PMOS for taps 1 to 15 and NMOS for 16 to 31, which reaches the latch through cascodes. The pairs are 20 um (P) and 48 um (N) near mid-rail and 8 um (P, taps 1 to 6) and 16 um (N, taps 19 to 31) away from it, so that the charge they kick onto vin_int stays small at every input level. Slice k compares the input with tap k (0.25 V + k LSB). The code is the number of comparators whose output is high, and it appears on d[4:0] two clock cycles after the sample. In power-down (en low) the clock stops at the clock driver's first gate, the bias and the buffer are off, vrefp is pulled to ground and every latch is held with q low. At enable the buffer drives vrefp at the full strength of its output device, which overshoots (runs/refbuf/startup.md).

These slices miss the offset rows by a factor of ten. Their next cut, a static preamplifier of each kind ahead of a StrongARM latch, meets the offset and decision rows at every corner as blocks but still kicks the input node too hard in the whole converter, so it waits in runs/slices/next with the reasons.

## Results

All figures come from the schematic (no layout is drawn yet). The rows with mismatch samples, the inmux rows, the logic rows and the power-down current come from the CI run of commit 2749735 (`signoff run signoff/bagra.toml` inside `.ci/run` on a clean clone, 2026-12-25, 3491 s on eight cores), whose circuits these rows share with the final ones. That commit had a slew-limited start in the reference buffer, which broke the kick bench, so the buffer went back to its first cut. The rows marked * come from `signoff sim signoff/bagra.toml BENCH --corner CORNER` runs of the final circuits, or where they say so from the CI run of commit 51c5409, which had the same buffer and slices. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 125 C). A row marked open is listed with its reason in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| offset_sigma_p (40 samples) | at most 3.5 mV | 34.5 mV from 39 samples | 4.86 mV | 66 mV from 17 samples | open |
| offset_sigma_n (40 samples) | at most 3.5 mV | 29.5 mV from 39 samples | 9.22 mV | 47 mV from 17 samples | open |
| decision_time_p | at most 1.6 ns | 0.504 ns | 1.324 ns | 0.356 ns | met |
| decision_time_n | at most 1.6 ns | 0.386 ns | 0.860 ns | 0.283 ns | met |
| function_tt, function (code errors, staircase) * (tt: CI run of 51c5409) | 0 | 0 | 0 | 0 | met |
| wakeup * (tt: CI run of 51c5409, earlier wake-up rule) | at most 150 ns | 42.3 ns | 32.3 ns | 47.3 ns | met |
| power * (CI run of 51c5409) | at most 4.5 mW | 1.744 mW (analog 1.344, logic 0.400) | | | met |
| vin_kick (own row) * (tt: CI run of 51c5409) | at most 4.7 mV | 16.8 mV | 11.8 mV | 33.5 mV | open |
| kick_errors (own row) * | 0 | 0 | 0 | 0 | met |
| latch_start_convert, latch_start_powerdown (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| ramp_dnl (2 samples) | at most 0.85 LSB | 4.63, 7.38 | 2.38, 6.88 | 8.25, 7.13 | open |
| ramp_missing_codes | 0 | 19, 17 | 6, 11 | 22, 24 | open |
| ramp_monotonic | 0 | 8, 5 | 3, 3 | 9, 6 | open |
| buffer_phase_margin * (CI run of 51c5409) | at least 60 deg | 65.0 deg | 64.5 deg | 66.6 deg | met |
| buffer_startup * (CI run of 51c5409) | at most 150 ns | 32.6 ns | 36.0 ns | 37.8 ns | met |
| reference overshoot (printed, no row yet) | 20 mV planned | 116 mV | 17.4 mV | 324 mV | open |
| powerdown_current (stretch) | at most 2 uA | 331 uA (analog 0.52, logic 330.5) | | | missed, gates nothing |
| mux_ron (own row, array as load) | at most 1400 Ohm | 158 Ohm | 1251 Ohm | 72 Ohm | met |
| mux_idle_error (own row) | at most 1.875 mV | 0.003 mV | 0.0003 mV | 0.371 mV | met |
| logic_bench, logic_bench_checks, logic_reset | 0, at least 1, 0 | 0, 945, 0 | | | met |
| testmode, enob, enob_stretch, model_agreement, flow rows | | not built | | | open |

The slice offsets are the design's main open problem, and they also set the ramp rows. The preamplified slices that meet the offset rows as blocks wait in runs/slices/next, because they kick the input node too hard in the whole converter. The ramp's CPU time and CI's time are in runs/cpu.

## Running it

Nothing needs to be set up by hand. Every make target first builds what it needs: a Python environment in build/venv (numpy, scipy, matplotlib and pytest from PyPI), the gm/ID and delay tables, the logic's co-simulation image and its synthesised netlist. Run the whole converter at one corner (tt, ss_cold or ff_hot) with

```
make sim CORNER=tt
```

It wakes the macro at mid-code 29, steps the input down over every code from 31 to 0, prints the code errors, wake-up time, kick and power, and then lists every counted sample with its input, expected code and output code. The test command, which CI runs, is

```
make test
```

It runs the project's pytest cases (the measurement code: DNL by code density, wake-up, worst-case picks, the ngspice and waveform readers, the yield estimator, the stimulus schedules) and then `signoff run signoff/bagra.toml`, which runs every bench at every corner of the specification and holds each figure to its limit. `signoff` is a tool the project needs (installed on the machine, `signoff help`). Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

Other targets: `make tables` (gm/ID and inverter delay tables at every corner, into build/tables), `make size-refbuf` (the particle-swarm sizing of the reference buffer, about 18 minutes on two cores, record in runs/size_refbuf), `make logic-bench` (the encoder's self-checking Icarus bench) and `make crossings` (the decision, inmux and refbuf benches at four crossings of the specification's ranges, record in runs/crossings.md). `python3 scripts/time_cycles.py` times a 20-cycle macro transient at each corner and estimates the ramp's run time from it (record in runs/cpu).

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block, and the levels above (bagra_slice_array, bagra_adc) |
| benches/ | plain ngspice decks, one a bench, and the generated input sources |
| rtl/ | the logic in SystemVerilog, and the d_cosim wrapper |
| bagra/ | Python: ngspice runner, tables, measurement code, stimulus, yield estimator and particle swarm |
| scripts/ | table sweeps, buffer sizing, synthesis and power scripts, netlist generators |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| runs/ | records of runs made outside CI |
| doc/ | design review, design failures |
| tests/ | pytest cases, the logic bench, and test inputs in tests/cases |

## Tools and packages

ngspice 45 with the kit's OSDI models, Icarus Verilog (also inside ngspice through d_cosim), Yosys and OpenSTA (the `sta` binary) come with the machine. CI installs numpy, scipy, matplotlib and pytest from PyPI into a virtual environment. Every package named by the specification was served.
