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

Each slice holds one comparator with its SR latch and three units of the 136-unit rppd ladder, so the ladder runs through the array in abutment. Slice k compares the input with tap k (0.25 V + k LSB). The code is the number of comparators whose output is high, and it appears on d[4:0] two clock cycles after the sample. In power-down (en low) the clock stops at the clock driver's first gate, the bias and the buffer are off, vrefp is pulled to ground and every latch is held with q low.

## Results

RESULTS_TABLE

## Running it

Set up once and build the tables, the logic's co-simulation image and its netlist:

```
make build
```

Run the whole converter at one corner (tt, ss_cold or ff_hot). It wakes the macro at mid-code 29, steps the input over every code and prints the code errors, wake-up time, kick and power:

```
make sim CORNER=tt
```

The test command, which CI runs after the build, is:

```
make test
```

It runs the project's pytest cases (the measurement code: DNL by code density, wake-up, worst-case picks, the ngspice and waveform readers, the yield estimator) and then `signoff run signoff/bagra.toml`, which runs every bench at every corner of the specification and holds each figure to its limit. `signoff` is a tool the project needs (installed on the machine, `signoff help`). Only its last line, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

Other targets: `make tables` (gm/ID and inverter delay tables at every corner, into build/tables), `make size-refbuf` (the particle-swarm sizing of the reference buffer, about 18 minutes on two cores, record in runs/size_refbuf) and `make logic-bench` (the encoder's self-checking Icarus bench).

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
