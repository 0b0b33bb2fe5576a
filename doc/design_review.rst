Design review
=============

The plan was reviewed before any circuit was designed, and again later by a second reading of the plan and the specification. Each finding below came with a failing case worked by hand. The plan was changed where the case held, and no limit was eased. The last column names the bench, row or record that exercises the case in this project.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V and -40 C the sum of Vthn (about 0.60 V) and Vthp (about 0.57 V) exceeds the supply. Tap 16 then sits about 50 mV below threshold for either input kind, and a 12/0.4 um pair carries about 0.3 uA, far too little to decide in 1.6 ns.
     - blocks the specification
     - Input pairs of taps 14 to 18 are sized at ss_cold first, at minimum length with width set by offset, with at most 10 mV across the tail switch. The PMOS kind may forward-bias its wells by up to 0.3 V. Tap 16 goes to the faster kind.
     - decision bench (taps 15, 16, 17 and full scale) at every corner, rows decision_time_p and decision_time_n; first-cut record in runs/risk
   * - R2
     - Wake-up could never fail. The reference starts at 0 V, so the first code is 31, which is within one code of an input at mid-code 30. A buffer needing 300 ns would pass, and a controller that compares each code with the previous one stops while the code still drifts one step a cycle.
     - blocks the specification
     - The input (and the tester's force level) sits at mid-code 29. Wake-up ends at the first code after which every code is within one of the settled code, and the measurement fails unless the first valid code is 31. The controller waits for eight codes spanning at most one code, none of them 31.
     - convert.wakeup_ns (row wakeup) and the wake-up extractor's tests; the controller's count in the testmode bench (row testmode), and the logic bench with its planted fault logic_settle_zero (row logic_bench)
   * - R3
     - The input mux is off at mid-rail at ss_cold. Both pass devices are 70 to 150 mV under threshold with body effect, so a 20 um gate reads about 25 kOhm, and the input time constant moves from 3 ns to 40 ns over the span.
     - blocks the specification
     - PMOS pass devices with their well on the switched signal, both devices sized at ss_cold with 0.55 V in, on-resistance at most 2 kOhm over the span. The model takes on-resistance against input level.
     - inmux bench, row mux_ron at every corner; first-cut record in runs/risk
   * - R4
     - At evaluation the N kind pulls the input node down through its gate capacitance and the P kind pushes it up. The unbalanced charge on 1.5 pF is tens of millivolts and takes about 2 ns to recover.
     - blocks the specification
     - The slices do not rely on the kinds cancelling. Each input pair is isolated from its latch by a cascode and sized to the gate drive it sees (see S2 below). The model takes each kind's systematic shift from a single slice at the corner. The kick that the other slices put on vin_int is not in it (runs/model/agreement.md).
     - convert.vin_kick_mv at mid-codes 1 and 29; kick bench (row kick_errors); ramp DNL at codes 15 and 16
   * - R5
     - The ramp overruns a run's default 30 minutes. A macro cycle costs about 7 s, so the 256-cycle ramp takes 33 to 36 minutes, and CI about 420 core-minutes.
     - costs CI time
     - The ramp starts from an operating point with en high and has 90 minutes. The first macro runs time 20 cycles at each corner.
     - runs/cpu (20-cycle timing, ramp and CI times)
   * - R6
     - The model agreement sits on its limit. One ramp step is 2.34 mV, so two flipped samples are exactly 0.25 LSB, and dividing by the mean inner count (7.97) turns that into 0.251.
     - blocks the specification
     - Both DNLs are normalised to the ideal 8 samples a code.
     - tests/test_measure.py (opposite 0.5 mV shifts give 0.25 LSB, a 2.5 mV shift gives 0.375 LSB)
   * - R7
     - The power figure cannot see the logic, which runs in Icarus and draws nothing, so a 4.4 mW reading could be a 4.9 mW macro.
     - costs margin
     - power_mw adds the logic's power from OpenSTA on the synthesised netlist with the run's own VCD, and the bench prints both parts.
     - convert.power_mw with power_analog_mw and power_logic_mw (row power)
   * - R8
     - In power-down the comparators sit in reset, so each SR latch keeps its operating-point state. Without mismatch both outputs sit near 0.6 V, drawing crowbar current and giving the logic unknown inputs.
     - costs margin
     - Each latch is held with q low by a device on en.
     - convert and powerdown check that every q starts within 0.1 V of a rail (row q_off_rail)
   * - R9
     - Power-down current is not leakage only. The clock driver's input stage keeps switching and the logic keeps clocking.
     - costs margin (stretch row)
     - The clock driver gates clk at its first stage, and two kit clock gates stop the logic's clock while en and test_mode are both low. The gate cell still sees clk, which OpenSTA charges at about 3 uW.
     - powerdown.idd_ua (row powerdown_current, stretch)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the PMOS wells on the switched signal in both gates, the gate that is off forward-biases a junction. At 125 C with vin at 0.85 V and vforce grounded, the off device's well junction conducts and pulls the input node down by more than 5 LSB. Parking vforce at vdd with vin at 0.25 V pulls it up instead, and test mode has the same fault with the pins exchanged.
     - blocks the specification
     - Each PMOS well is switched to its signal only while its gate is on, and to vdd while it is off.
     - inmux bench, idle_error_mv with the idle pin at 0 V and at vdd at every corner (row mux_idle_error); the convert bench parks vforce at 0 V and the ramp and kick benches at vdd, each through 1 kOhm. The testmode bench runs with vin idle at 0 V and at vdd, each through 1 kOhm (row testmode).
   * - S2
     - The kick of the upper taps is about 112 fC an evaluation. With the input near 0.8 V the other gates of those pairs draw about as much from the input node, which is 75 mV (4 LSB) on 1.5 pF, and about 2.5 LSB remains at the decision through 3 kOhm. The P slices cannot cancel it there, and near 0.25 V the sign flips. Single-slice benches do not show it.
     - blocks the specification
     - The case held in the whole converter at tt, though not as worked. An input pair that is off or barely on leaves its drain floating, and the latch moved that drain and, through the gate-drain capacitance, the input node, by 8 to 30 mV (schematic at tt, runs/slices/array_kick.md). Codes 0 to 5 were lost in the convert bench at tt. Each pair now reaches its latch through a cascode with its gate on the rail, which parks an off device's drain at the cascode's cut-off, and the pairs away from mid-rail are narrower (8 um P at taps 1 to 6, 16 um N at taps 19 to 31, where the two kinds' kicks balance at tt). Each tap carries 0.2 pF against its own slice's kick. The slices tried in the present cut switch within 6 mV of their taps in the array, and no wrong code is read at any corner.
     - kick bench, a quarter of a code either side of taps 1, 16 and 30 at every corner (row kick_errors); convert.code_errors (rows function_tt and function); runs/slices/array_kick.md

Review of the first whole converter
-----------------------------------

The first whole converter, with every block as first-cut transistors and the encoder co-simulated, was read as netlists and waveforms and its CI run was repeated on a clean clone. Its findings changed the plan. The figures in the failing cases come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The comparator has no integration gain. Its input pairs have grounded sources and no tail, so at tt and ff_hot they start evaluation with 0.65 V or more of gate drive and tens of millivolts across them, and the latch's own mismatch reaches the input with a gain below one. Offset sigma read 34.5 mV (P) and 29.5 mV (N) at tt from 39 of 40 samples and 66 mV at ff_hot, and the ramp at tt lost 19 codes.
     - blocks the specification
     - Each slice is a static preamplifier of its kind on a tail current source, with cascodes to its loads, then a StrongARM latch and the SR latch (see T4 and T8). The P latch's tail switch is weak, so its inputs start evaluation with little gate drive at ff_hot and the latch's length mismatch is divided by the preamplifier's gain. Offset sigma reads 1.79, 1.78 and 2.18 mV (P) and 2.23, 2.08 and 2.84 mV (N) at tt, ss_cold and ff_hot on the schematic (runs/slices/preamp_p.md and preamp_n.md).
     - slice_offset with 40 samples at every corner (rows offset_sigma_p and offset_sigma_n); decision at every corner; ramp rows at every corner; runs/slices/preamp_p.md and preamp_n.md
   * - T2
     - The mismatch rows were judged at tt alone, because a row with samples runs at the typical corner unless it names its corners. A design good at tt alone would have signed off.
     - blocks the specification
     - The locked offset, ramp and ENOB rows name all three corners.
     - the limits file; six ramp draws and 120 offset runs in every CI run
   * - T3
     - Minimum-length pairs carry a length mismatch that no width removes. The kit varies L by 2 nm a device, 1.5% of current factor at 0.13 um, and fingers of one instance share one draw.
     - costs margin
     - The preamplifier pairs use longer channels (0.25 um P, 0.4 um N), and each common-centroid half is an instance of its own. The P latch's length mismatch at 0.13 um set its offset at ff_hot until the weak tail switch divided it by the preamplifier's gain.
     - slice_offset; runs/slices/preamp_p.md and preamp_n.md (offset split from the kit's coefficients)
   * - T4
     - The input node was kicked by 16.8 mV at tt and 33.5 mV at ff_hot inside the decision window. It carries the sum of every slice's kick while each tap carries only its own, so the difference lands on the thresholds and changes with the input level.
     - blocks the specification
     - An own row holds the kick to a quarter of a code (4.7 mV) at every corner. The preamplifier alone did not isolate the input node, because its outputs follow the latch (32 to 36 mV in commit 54d477c). Cascodes between the pairs and their loads hold the pairs' drains still, which brought one slice's kick on 2.5 pF to 0.02 to 0.64 mV (runs/slices/preamp_p.md and preamp_n.md), but the sum over a kind still read 11.8 mV at ff_hot. Where vin is far from a slice's tap, one side carries the whole tail and its cascode falls into triode. A follower from vdd on each N output, with its gate on the cascode line, and a clamp to vss on each P output keep the cascodes in saturation, and met the row at every corner (1.61, 0.78 and 3.08 mV in the CI run of commit 66a7def), but each conversion cycle then cost about 30% more to simulate and CI ran past two hours. The clamps are out of the tree until they simulate as cheaply, and the row is open (runs/slices/kick_clamp.md, signoff/pending).
     - convert.vin_kick_mv (row vin_kick); kick bench at every corner (row kick_errors)
   * - T5
     - The reference overshoots at wake-up, to 1.17 V at ff_hot and 0.97 V at tt against 0.85 V, because the output device's gate was parked at ground and drove 10 pF at full strength until the loop caught it. The codes at mid-code 29 ran 30 22 19 before they settled.
     - costs margin
     - x is parked at vdd, so vrefp slews at the first stage's current through the Miller capacitor. The kick bench's wrong codes at tap 30 with this start came from the bench, which counted samples during the wake-up (doc/failures.rst). The own row buffer_overshoot holds vrefp within 20 mV of its settled value at every corner.
     - refbuf.overshoot_mv (row buffer_overshoot); convert.wakeup_ns (row wakeup); runs/refbuf/startup.md
   * - T6
     - The wake-up measurement refused a fast reference. It required the first valid code to be 31, so at ff_hot, where the reference is up before the first sample, the run gave no figure although the codes settled 47 ns after enable.
     - blocks the specification (a row not measured)
     - No condition on the first valid code. The settled code (the most common of the last eight) must lie within one code of 29, and the record must hold at least eight codes from the first sample after enable and end inside the band.
     - tests/test_measure.py (a record settled at its first code, one settled at the wrong code, one that ends outside); convert at every corner (row wakeup)
   * - T7
     - Power-down current hid leakage. The bias block parks the ibias pin on vdd in power-down, so the bench's 10 uA flowed back into the supply and read as -9.5 uA at tt.
     - costs margin (stretch row)
     - The powerdown bench probes the pin and adds its current to the supply current, and prints both parts.
     - powerdown.idd_supply_ua, ibias_pin_ua and idd_ua (row powerdown_current, stretch)
   * - T8
     - A StrongARM with its input pair on the input node still kicks it, because each conducting pair swings from cut-off to full triode every cycle, about 0.9 pC a cycle at tap 30 with the pair sizes that the offset needs.
     - blocks the specification
     - Every slice is a static preamplifier of its kind, then a StrongARM latch and the SR latch. Its input pairs no longer swing from cut-off to triode, and their cascodes keep the latch off their drains (see T4).
     - kick bench and convert.vin_kick_mv at every corner; runs/slices/preamp/README.md
   * - T9
     - The gate area that the offset needs does not fit a 1.5 pF input. The preamplifier gates come to about 1.9 pF, and 2.2 pF with the mux and wire, a time constant near 5 ns with 1 kOhm and the mux.
     - costs margin
     - Input capacitance budget 2.2 pF, mux on-resistance at most 1.4 kOhm at every corner, the inmux bench loaded by the real array.
     - inmux bench (row mux_ron at 1.4 kOhm, cin_low_pf and cin_high_pf printed at 0.30 V and 0.80 V); the preamplified array read 1.23 to 1.57 pF and 1.42 to 1.93 pF at the crossings and ss_cold (runs/slices/preamp/crossings.md)
   * - T10
     - The P kind at tap 15 misses 1.6 ns at ss_cold with a tailed StrongARM pair of 10/0.3 um, 2.2 to 2.9 ns when the first cut's times are scaled.
     - blocks the specification
     - The latch decides on the preamplified difference, and the P preamplifier's pair is sized at ss_cold with its well bias. The P slice decides tap 15 in 0.95 ns at ss_cold on the schematic. Drawn, it reads 1.58 ns on Magic's netlist in signoff/slice_p.toml and 1.55 ns on the reduced extraction in the converter's decision bench, because the weak latch tail switch that holds the offset at ff_hot costs speed.
     - decision bench at ss_cold, tap 15 and full scale (row decision_time_p); runs/slices/preamp_p.md
   * - T11
     - One bias line cannot be quiet and quick, and the controller could settle on code 0. Sixteen tails on nbias bring it up in about 40 ns at ss_cold, and until the tails conduct every q stays at its power-down 0.
     - blocks the specification (test mode)
     - Separate bias lines for each kind's tails, each a scaled diode at the slices' current density with its own precharge capacitor, on a reference diode that carries only the mirror inputs. The bias block alone settles in 14 to 15.5 ns at every corner. In the refbuf testbench ptail came within 1% only after 40 to 45 ns, because the buffer's sink returns about 80 fC of gate charge to nbias as vrefp leaves ground, and ptail's copies hung on nbias. They now hang on the reference diode, and the testbench reads 15, 15 and 10 ns at tt, ss_cold and ff_hot (runs/bias/tail_settle.md). The controller's settle window holds no 0 and no 31.
     - runs/bias/tail_settle.md; refbuf.tail_settle_ns (printed at every corner, no row); the logic bench's case of ten zeros, then 31s, then 29s (row logic_bench)

Review of the drawn slices
--------------------------

The landing with the preamplified slices, the drawn array and its two analog configurations was read as netlists, extraction and waveforms, and its CI run was repeated on a clean clone (85.6 minutes of wall time and 600 CPU-minutes on eight cores). The figures in the failing cases come from that run unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Every converter row was judged on the schematic slices, while the specification asks for the offset of the extracted slice and for the ramp with the drawn array extracted. The drawn P slice decides 0.62 ns slower than its schematic, so the schematic figures overstate the margins. The extraction had been held back for the power at ff_hot (4.90 mW), but the power row holds at tt alone.
     - blocks the specification
     - signoff/bagra.toml gives both slices their layout and their reduced extraction, and the ladder ends their layout, so every converter row, the offset rows included, simulates the drawn array. The wire-load estimates that the slices' wiring now holds (the tail lines, vwell and the input spine along the array) are cut to the routes between blocks. The ff_hot power is printed and gates nothing.
     - every converter row in CI; README results table
   * - U2
     - CI could not hold the rest of the specification. The converter's transients took 91% of its 600 CPU-minutes, the output clamps that met vin_kick pushed it past two hours, and the model, testmode and flow benches were still to come.
     - blocks the specification
     - The convert, kick and powerdown decks run at chgtol 1e-13, abstol 1e-10 and vntol 1e-5 with a 500 ps maximum step, which halves their Newton iterations with the same figures. The same setting moved two of the 256 codes of a ramp draw, and 5e-14 one code in each of the two draws at tt. The ramp runs at chgtol 3e-14 with a 500 ps step and the default current and voltage tolerances, which keeps every code of its six draws at 69 to 71% of the iterations; with the looser current and voltage tolerances as well, one draw stopped with a timestep too small. The refbuf deck runs at chgtol 3e-14, which cuts its iterations by 79% with the same figures. The inmux deck's transient runs at a 100 ps step. The macro, refbuf, inmux and offset decks use the KLU solver, which takes Sparse's time points and factors the matrix in a fifth to a third of the time. Each setting was kept only where the whole bench gave the same figures at tt, and the ramp's at all three corners. The ramp rows come first in the locked limits and the own rows are ordered longest bench first. CI still spends more than its 300 CPU-minute target: 392 CPU-minutes and 55.8 minutes in the run of commit 511624f, on a machine that evaluated devices about 1.4 times more slowly than in the run before (runs/cpu/ci.md).
     - runs/cpu/cycle_cost.md; runs/cpu/ci.md
   * - U3
     - vin_int was kicked by 6.6, 2.3 and 11.8 mV (tt, ss_cold, ff_hot) inside the decision window without the output clamps. The ramp rows held, but the kick is a threshold shift that depends on the input level.
     - costs margin
     - The clamps cost about 30% more per conversion cycle, which the CI budget of 300 CPU-minutes does not hold with the present benches (runs/cpu/ci.md), so they stay out and the own row stays open with its best figure.
     - convert.vin_kick_mv (row vin_kick); kick bench (row kick_errors); runs/slices/kick_clamp.md
   * - U4
     - The drawn P slice decided tap 15 in 1.578 ns at ss_cold on Magic's netlist, 22 ps inside 1.6 ns, and the drawn slices had not been run at the crossings.
     - costs margin, may block at a crossing
     - The wiring of the latch-to-output path and of the latch nodes was shortened, which reads 1.409 ns at ss_cold with the offset unchanged. At the crossings the drawn P slice was slowest at ss, 1.08 V and 125 C, where it read 1.733 ns before the change and 1.482 ns after.
     - signoff/slice_p.toml (row decision_time_p); runs/slices/slice_p_wiring.md; runs/crossings.md
   * - U5
     - The README's results table came from an earlier tree. It gave the tail lines 40 to 45 ns and marked them open, where the landed tree read 10 to 15 ns.
     - costs trust
     - The table is written from the CI run of the landed tree and names it.
     - README
   * - U6
     - The two kinds sample a moving input at different moments. Each P preamplifier output carries 33 kOhm against about 0.1 pF, a time constant of 3 to 4 ns, against 1.3 to 1.6 ns for the N kind, so on a falling input of about 1 LSB/ns codes 13 to 16 read up to two codes high. No row of the specification sees it.
     - costs margin
     - The lag bench prints each kind's lag for a one-code step at taps 15 and 16 on the extracted slices of commit 00d88e2, with the P slice rewired: 3.02, 3.74 and 2.69 ns for the P kind and 1.54, 1.86 and 1.45 ns for the N kind at tt, ss_cold and ff_hot, a skew of 1.25 to 1.88 ns. The model delays each kind by its preamplifier's small-signal time constant, and the datasheet states the skew. Bringing the kinds together waits until the specification is built.
     - lag bench (printed, no row); runs/slices/lag.md
   * - U7
     - `make sim CORNER=tt` on a fresh clone stopped with make's error after the convert bench, because `signoff sim` exits non-zero when a row misses, so the listing of codes never printed.
     - costs the user
     - make sim goes on to the listing, which fails only when the run wrote no record.
     - make sim on a fresh clone
