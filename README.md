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
 31 SR-latch outputs ── kit inverters ── bagra_logic (encoder, test-mode controller) ── d[4:0], scan_out
```

Each slice holds one comparator with its SR latch and three units of the 136-unit rppd ladder, so the ladder runs through the array in abutment. Slice k compares the input with tap k (0.25 V + k LSB). The comparator is a static preamplifier of the slice's kind (PMOS pair for taps 1 to 15, NMOS for 16 to 31) on a tail current source from its own bias line, with a cascode on each side between the pair and its loads, followed by a StrongARM latch and the SR latch. The preamplifier's gain of 4 to 7 divides the latch's mismatch, and the cascodes keep the latch's kick off the pair's drains, so little of it reaches vin_int. The code is the number of comparators whose output is high, and it appears on d[4:0] two clock cycles after the sample. In power-down (en low) the clock stops at the clock driver's first gate, the bias block, its tail lines and the buffer are off, vrefp is pulled to ground and every latch is held with q low. At enable each bias line gets a precharge capacitor parked at the other rail, and the buffer slews vrefp at its first stage's current over the Miller capacitor, so vrefp does not overshoot by more than a code at the top tap.

bagra_logic (rtl/) holds the encoder, the test-mode controller with its scan port, and the enable mux. With test_mode high the mux connects vforce, and a rising edge on test_start makes the controller hold the converter in power-down for 64 cycles, enable it and count cycles until eight codes in a row lie within one code with none at 0 or 31. It then powers the converter down and holds the 14-bit word {timeout, code, count} for the tester, who shifts it out on scan_out at up to 25 MHz. Two kit clock gates (sg13g2_lgcp_1) stop the encoder's clock while en and test_mode are both low and the controller's clock while test_mode is low. Every whole-converter bench co-simulates the logic in Icarus, and `make flow-bench` takes it through the kit's stock OpenROAD flow (scripts/flow, runs/flow). doc/datasheet.rst gives the pins, the tester procedure and the energy of a duty-cycled burst.

The behavioural model (bagra/model.py) gives each comparator a threshold: its tap, from the ladder's units and the buffer's vrefp, plus its own offset, plus its kind's shift. A comparator sees the input late by the input's time constant (the 1 kOhm source and the mux's on-resistance against the array's capacitance, both against input level) and by its kind's preamplifier lag, and adds its kind's noise. The reference follows its wake-up curve after enable and dips at each decision. bagra/model_bench.py takes every parameter from block simulations at the corner with signoff's own header and cells: the slice pair of the offset bench without mismatch (preamplifier gain, the threshold's sensitivity to each input-side device's threshold, current factor, width and length, bandwidth, noise from .noise, input capacitance and the mux's resistance), the offset bench's bisection (each kind's shift), the buffer with the array as load (wake-up, settled vrefp, dip) and the buffer's sensitivity to its pair and mirror. The deviations of a seed's draw are read from an operating point of the ramp deck's netlist (benches/model_draw.inc), so the model's comparators are those of the transistor ramp with the same seed. The comparators' noise is an estimate from .noise, because ngspice's devices are silent in a transient. The latch's own mismatch and the kick that the other slices put on vin_int are not in the model (runs/model/agreement.md).

The slices, the ladder ends and the whole array are drawn (scripts/layout, doc/slice_array.png). The drawn cells pass DRC and LVS and their extracted decision rows in signoff/slice_p.toml and signoff/slice_n.toml, which simulate Magic's netlist. Every converter row in signoff/bagra.toml simulates the drawn slices too, through a reduced extraction (`make reduced`, scripts/layout/reduce.py). It keeps the schematic's own transistors, so each half of a matched pair keeps its own mismatch draw, with the drawn junction areas and Magic's wiring capacitors, and folds couplings under 0.3 fF into capacitance to ground. It runs as fast as the schematic, where Magic's full netlist ran more than ten times slower, and reads the P slice's decision time 2% faster than Magic's netlist (runs/cpu/extracted.md). The bias block, the buffer, the mux and the clock driver are not drawn yet and are simulated as schematics with estimated wire loads.

## Results

Every figure in this table comes from the CI run of commit 7122a2e (`.ci/run` on a clean clone with an empty HOME and the lock beside it, 2026-12-27, 5186 s and 577 CPU-minutes on eight cores, SIGNOFF OPEN on bagra with vin_kick the one open row, SIGNOFF PASS on slice_p and slice_n, all three planted faults caught), from `signoff run signoff/bagra.toml`. The slices and the ladder ends are simulated from their extraction (the slices' reduced extraction, the ladder ends' Magic netlist), and the bias block, the buffer, the mux, the clock driver and the kit cells from their schematics, so every transistor row below sees the drawn array. signoff's own table calls these rows "met on the schematic" because some blocks are still schematics. The enob rows come from the behavioural model, whose parameters come from block simulations in the same run, and the logic and flow rows from Icarus and the OpenROAD flow. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 125 C). A row marked open is listed with its reason in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ramp_dnl (2 samples) | at most 0.85 LSB | 0.25, 0.125 | 0.25, 0.25 | 0.375, 0.25 | met |
| ramp_missing_codes, ramp_monotonic (2 samples) | 0 | 0, 0 and 0, 0 | 0, 0 and 0, 0 | 0, 0 and 0, 0 | met |
| model_agreement (2 samples, model against the ramp) | at most 0.25 LSB at tt | 0.125, 0.125 | | | met |
| function_tt, function (code errors, staircase) | 0 | 0 | 0 | 0 | met |
| wakeup | at most 150 ns | 97.3 ns | 107.3 ns | 87.3 ns | met |
| power | at most 4.5 mW at tt | 3.95 mW (analog 3.45, logic 0.50) | 3.24 mW (printed) | 4.88 mW (printed) | met |
| testmode (scan errors, idle vin at 0 V and at vdd) | 0 | 0 (count 19, code 29) | 0 (count 21, code 29) | 0 (count 18, code 29) | met |
| enob, enob_stretch (model, 2 samples) | at least 4.5 bit, 4.7 bit | 4.92, 4.93 | 4.91, 4.92 | 4.92, 4.92 | met |
| offset_sigma_p (40 samples) | at most 3.5 mV | 1.71 mV | 1.80 mV | 1.80 mV | met |
| offset_sigma_n (40 samples) | at most 3.5 mV | 2.03 mV | 1.90 mV | 2.39 mV | met |
| decision_time_p | at most 1.6 ns | 0.880 ns | 1.373 ns | 0.657 ns | met |
| decision_time_n | at most 1.6 ns | 0.452 ns | 0.750 ns | 0.329 ns | met |
| buffer_phase_margin | at least 60 deg | 69.0 deg | 68.7 deg | 70.3 deg | met |
| buffer_startup | at most 150 ns | 84.5 ns | 95.0 ns | 78.6 ns | met |
| buffer_overshoot (own row) | at most 20 mV | 4.47 mV | 5.59 mV | 1.65 mV | met |
| model_startup (own row, model's reference wake-up) | at most 150 ns | 84.1 ns | 94.4 ns | 77.7 ns | met |
| vin_kick (own row) | at most 4.7 mV | 5.06 mV | 2.29 mV | 8.82 mV | open |
| kick_errors (own row) | 0 | 0 | 0 | 0 | met |
| latch_start_convert, latch_start_powerdown, latch_start_testmode (own rows) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| mux_ron (own row, array as load) | at most 1400 Ohm | 158 Ohm | 1251 Ohm | 72 Ohm | met |
| mux_idle_error (own row) | at most 1.875 mV | 0.0014 mV | 0.00007 mV | 0.359 mV | met |
| powerdown_current (stretch, tt) | at most 2 uA | 3.41 uA (analog 0.59, logic 2.82) | 3.58 uA (printed) | 16.1 uA (printed) | missed, gates nothing |
| logic_bench, logic_bench_checks, logic_reset | 0, at least 1, 0 | 0, 1467, 0 | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns, at least 0 ns | 0, 0.313 ns, 0.102 ns | | | met |

The planted faults are a P slice whose latch tail switch takes the wrong clock phase (fails decision_time_p), the reference buffer's tail halved (the model's reference wake-up reads 159, 178 and 144 ns and fails model_startup), and a settle window that accepts code 0 (fails logic_bench). The testmode count agrees with the convert bench's wake-up within a cycle at every corner (19, 21 and 18 cycles of 5 ns against 97.3, 107.3 and 87.3 ns). doc/datasheet.rst gives the model's parameters, the energy of a duty-cycled burst and the tester procedure.

The input capacitance of vin_int with the whole drawn array reads 1.27 and 1.21 pF at 0.30 and 0.80 V at tt, 1.23 and 1.18 pF at ss_cold and 1.37 and 1.31 pF at ff_hot (inmux bench, same run). The power at ff_hot is above 4.5 mW, but the specification states power at 1.2 V and 27 C, where the row holds. The main open row of the converter is the kick on vin_int, which the N preamplifiers near full scale cause at ff_hot. Output clamps met it in an earlier cut (runs/slices/kick_clamp.md), but they cost about 30% more simulation time a conversion cycle, which CI cannot spend today (runs/cpu/ci.md).

The two kinds' preamplifiers lag the input by different amounts, so they sample a moving input at different moments. The lag bench (`signoff sim signoff/bagra.toml lag --corner CORNER`, no row) reads, on the extracted slices of commit 00d88e2:

| Corner | P kind, tap 15 | N kind, tap 16 | Skew |
|---|---|---|---|
| tt | 3.02 ns | 1.54 ns | 1.48 ns |
| ss_cold | 3.74 ns | 1.86 ns | 1.88 ns |
| ff_hot | 2.69 ns | 1.45 ns | 1.25 ns |

An input falling at 1 LSB/ns near mid-scale therefore reads up to two codes high in codes 13 to 15 (runs/slices/lag.md).

The drawn slices (extracted with Magic, capacitance only). DRC, LVS and the decision times come from `signoff run` of signoff/slice_p.toml and signoff/slice_n.toml in the same CI run (both SIGNOFF PASS), whose decision decks feed the input through the 1 kOhm source with the other slices' gate load and the taps through 1 kOhm:

| Cell | Size | DRC | LVS | decision time tt, ss_cold, ff_hot (extracted) |
|---|---|---|---|---|
| bagra_slice_p | 39.6 x 126 um | clean | match | 0.896, 1.409, 0.663 ns |
| bagra_slice_n | 39.6 x 126 um | clean | match | 0.430, 0.716, 0.307 ns |
| bagra_ladder_tail, bagra_ladder_top | 79.2 x 87.6 um, 66 x 15.6 um | clean | match | |
| bagra_slice_array | 1452 x 126 um | clean | match (1672 devices) | |

The drawn P slice decides slowest at ss, 1.08 V and 125 C, in 1.482 ns, and the N slice in 0.742 ns at ss_cold with bcs passives (runs/crossings.md, four crossings of the ranges on Magic's netlist).

## Layout

The comparator array is one row of abutting cells, 1452 x 126 um: the ladder tail (its 40 units folded into seven rows), a dummy slice, the 15 P slices, the 16 N slices, a dummy slice and the ladder top. Every slice is 39.6 x 126 um and mirror-symmetric about its centre line, because unequal wiring of a few femtofarads on the latch's and preamplifier's pairs moved the extracted threshold by up to 22 mV in the first routing. Each preamplifier pair is one common-centroid row (D A B B A D) with end dummies. The ladder's three units a slice run along the bottom edge at a 13.2 um pitch, and the supplies, clocks, en, vin and the bias lines run straight across every slice on Metal3, so abutment joins them.

| Net | Metal3 strap, centre (um) | Width (um) |
|---|---|---|
| vss | 14.40 | 1.2 |
| en | 18.97 | 0.5 |
| clkn, clkp | 41.59, 42.49 | 0.5 |
| vdd | 59.38 | 1.2 |
| vin | 78.37 | 0.5 |
| pbias (ptail), vwell | 79.27, 80.17 | 0.5, P slices only |
| nbias (ntail) | 87.67 | 0.5, N slices only |

scripts/layout draws every cell from the kit's PCells, made one at a time in KLayout, and takes each slice's devices from its schematic. doc/slice_p.png and doc/slice_array.png are made from the GDS by `make plots`. The dummy slices hold three shorted ladder units and the straps, and no transistors.

## Running it

Nothing needs to be set up by hand. Every make target first builds what it needs: a Python environment in build/venv (numpy, scipy, matplotlib, pytest and gdstk from PyPI), the gm/ID and delay tables, the logic's co-simulation image, its synthesised netlist, the drawn cells in build/gds and the slices' reduced extraction in build/reduced. Run the whole converter at one corner (tt, ss_cold or ff_hot) with

```
make sim CORNER=tt
```

It wakes the macro at mid-code 29, steps the input down over every code from 31 to 0, prints the code errors, wake-up time, kick and power, and then lists every counted sample with its input, expected code and output code. The listing follows even when a row misses, and the target fails only when the simulation wrote no record. The test command, which CI runs, is

```
make test
```

It runs the project's pytest cases (the measurement code: DNL by code density, wake-up, worst-case picks, the ngspice and waveform readers, the yield estimator, the stimulus schedules, the rule script, the reduced extraction, the run-time summary, the wake-up energy, the behavioural model and the scan-word reader), the project's own LU.b and wide-metal measurement on every drawn cell (`make rules`), and then `signoff run` on signoff/bagra.toml, signoff/slice_p.toml and signoff/slice_n.toml. The first runs every bench of the converter at every corner of the specification, with the drawn slices extracted, the model's block simulations, the logic's Icarus bench and its OpenROAD flow, and holds each figure to its limit. It also applies each planted fault in tests/faults to a copy and checks that its row fails. The other two check the drawn slices, the ladder ends and the abutted array with DRC and LVS, and judge each slice kind's decision time on its extraction. The target fails if any of the three does. `signoff` is a tool the project needs (installed on the machine, `signoff help`). Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

Other targets: `make layout` (the drawn cells, into build/gds), `make plots` (the layout plots in doc/), `make tables` (gm/ID and inverter delay tables at every corner, into build/tables), `make size-refbuf` (the particle-swarm sizing of the reference buffer, about 18 minutes on two cores, record in runs/size_refbuf), `make logic-bench` (the logic's self-checking Icarus bench: encoder, test-mode controller, scan port and clock gates), `make flow-bench` (the logic through the stock OpenROAD flow at 5 ns, about 5 minutes on two cores, record in runs/flow), `make datasheet-plots` (the datasheet's plots from a sign-off run's folders, RUN=build/signoff/bagra by default) and `make crossings` (the decision, inmux and refbuf benches at four crossings of the specification's ranges, and the drawn slices' decision benches on Magic's netlist there, record in runs/crossings.md). `python3 scripts/cpu_shares.py build/signoff/bagra` sums ngspice's own CPU time of each bench of a sign-off run (records in runs/cpu). `python3 scripts/time_cycles.py` times a 20-cycle macro transient at each corner and estimates the ramp's run time from it (record in runs/cpu).

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block, and the levels above (bagra_slice_array, bagra_adc) |
| benches/ | plain ngspice decks, one a bench, and the generated input sources |
| rtl/ | the logic in SystemVerilog, and the d_cosim wrapper |
| bagra/ | Python: ngspice runner, tables, measurement code, stimulus, yield estimator, particle swarm, the behavioural model and its block runs, and the testmode bench's command |
| scripts/ | table sweeps, buffer sizing, synthesis and power scripts, netlist generators, the datasheet plots, the OpenROAD flow in scripts/flow, and the layout scripts and rule script in scripts/layout |
| signoff/ | the sign-off configurations (the converter, and each drawn slice kind), the locked limits and the open items |
| runs/ | records of runs made outside CI |
| doc/ | datasheet and its plots, design review, design failures, layout plots |
| tests/ | pytest cases, the logic bench, the planted faults in tests/faults, and test inputs in tests/cases |

## Tools and packages

ngspice 45 with the kit's OSDI models, Icarus Verilog (also inside ngspice through d_cosim), Yosys, OpenSTA (the `sta` binary), OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) come with the machine. KLayout's Python module (the machine's $PYTHON_EXE) makes the kit's PCells and runs the rule script, and Magic, netgen and KLayout run inside signoff's DRC, LVS and extraction. CI installs numpy, scipy, matplotlib, pytest and gdstk from PyPI into a virtual environment. Every package named by the specification was served.
