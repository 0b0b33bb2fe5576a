Design failures
===============

Each entry is a failure met while building bagra, with its cause and the fix that was made. Every figure here comes from the schematic, except in the layout entries, whose figures come from the extracted slices. Entries that name a bench come from `signoff sim` runs of that bench at the corner given, and the kick entries from the array runs recorded in runs/slices/array_kick.md. The runs behind the entries on the clock driver, the slices flipping and the tap kick were made before the records in runs/ were kept, and their logs are lost; their figures are the ones read off at the time.

Logic and co-simulation
-----------------------

Thermometer bits landed on the wrong inputs
   A 38-bit input vector of the d_cosim wrapper put bits 37 to 32 on bits 5 to 0, which a walking-one test showed. Icarus's shim in ngspice holds each port in one 32-bit word. The wrapper now takes two input vectors, control first and then the thermometer.

Codes came out one cycle early
   Every clock edge advanced the pipeline twice. The adc_bridge gives X between its two thresholds, and Icarus counts both 0 to X and X to 1 as rising edges. Both thresholds are now vdd/2.

A missing co-simulation image is only a warning
   With the path of the compiled wrapper wrong, ngspice warned about mismatched input counts and ran on with the logic's outputs stuck. The path now goes through $ROOT, which signoff fills in included files too, and the post step fails a run whose log carries that warning.

Synthesis dropped register names
   read_slang flattened the hierarchy and opt_clean -purge dropped the RTL net names, so a VCD of the RTL could not annotate the netlist. Synthesis now reads the SystemVerilog with read_verilog -sv and keeps the hierarchy.

OpenROAD would not run the power script
   Its link_design wants a technology LEF. The power script runs in the sta binary instead.

The test-mode registers stayed unknown in co-simulation
   The convert, powerdown, ramp and kick decks released rst_n at 2 ns, before the first rising clock edge at 2.5 ns, so the synchronous reset never acted. The encoder's registers fill from their inputs anyway, but the controller's held X, and the output bridges drove scan_out at vdd/2, which added about 84 uA in the output stages of the power-down deck (`signoff sim` of the powerdown bench at tt, 90.7 uA in all). Every macro deck now releases rst_n at 12 ns, after two clock edges.

The logic's power counted its tie cells as toggling
   OpenSTA gave the tie cells' outputs default activity, as if every register's reset pin toggled and sat half the time in reset. The power script now sets them constant, which raised the encoder's figure on the same VCD of the convert bench at tt from 0.398 to 0.460 mW, nearer the 0.480 mW of a VCD that covers every cell pin. The script also drops the part of the VCD before the bench's own averaging window.

The controller's data path did not meet a 2 ns bound from test_mode
   test_mode reaches the controller's data registers without a synchroniser, and with a 2 ns maximum delay from the pin that path missed setup by 1.19 ns at the slow corner in the stock flow. test_mode is a static pin that changes only with no measurement running (datasheet), so the flow's constraint is one clock cycle.

Mixed-signal runs
-----------------

The macro ran at 19 s a clock cycle
   A first whole-converter run took 420 s for 22 cycles at tt, against the plan's estimate of 7 s a cycle. Nearly all of it was device evaluation (7 ms for each Newton iteration), and the 20 ps print step also capped the time step at 20 ps. The macro benches now print at 100 ps and run with trapezoidal integration at the default relative tolerance, which brought the same run to 6.7 s a cycle. The block benches keep gear at 1e-4.

The tightest step settings stopped the macro
   With chgtol at 1e-12 a 50-cycle cut of the ramp deck took 35% of the Newton iterations at tt, but the same setting with reltol 2e-3, or with the clock from a sine source, stopped with a timestep too small at 33 to 45 ns, and the refbuf deck with it stopped at 255 ns. A charge tolerance that large leaves the step unchecked until Newton fails at a clock edge. At 1e-13 the refbuf deck stopped the same way at ss_cold, and at 3e-14 with abstol 1e-10 and vntol 1e-5 one of the six ramp draws stopped at 748 ns (both in CI runs). That stop repeats at the same time point: with every node saved from 747 ns it came as the N slices' latches switched after a clock edge, with no node outside the rails, and the device that refused to converge was not found. The same draw at 3e-14 with the default current and voltage tolerances runs through. The convert, kick and powerdown decks run at 1e-13, the refbuf deck at 3e-14 with the looser current and voltage tolerances, and the ramp at 3e-14 with the default ones (runs/cpu/cycle_cost.md).

The converter testbench stopped before its listing
   `make sim` ran the convert bench and then stopped with make's error, because `signoff sim` exits non-zero when a row misses (vin_kick at tt), so the listing of codes never printed. The target now goes on to the listing, which fails only when the run wrote no record.

Blocks
------

Clock edges too slow
   The kit's inv_16 as the spine driver gave 140 to 180 ps edges on 460 fF. The output stage is now a pair of our own devices (28 and 56 um).

Mux on-resistance margin
   The first mux cut (24 um on each device) read 1645 Ohm at ss_cold with 0.53 V in, only 18% under the 2 kOhm budget before layout and mismatch. The devices were widened (N 28 um, P 32 um), which gives 1250 Ohm.

A dc sweep lost its point
   A two-source .dc sweep from 0 to 1.08 V in one step of 1.08 V gave a single point at ss_cold through rounding. The idle-pin cases are now separate sweeps at 0 V and at vdd.

Slices flipped on alternate cycles
   With one inverter after each latch node, a slice at a steady input decided high and low on alternate cycles. The latch nodes hover near mid-rail before they split, and the SR latch's load, which depends on its state, reached them unequally (through the inverter's Miller capacitance), moving the threshold by up to 40 mV. Two equal kit inverters on each side now give both nodes the same load until they split.

A tap moved with its own slice's kick
   Slice 2 decided wrong at code 1 (tt) because its tap, with about 1 kOhm of ladder behind it and little capacitance, moved by 9 mV when its own input pair switched. Each slice now puts 0.2 pF of cap_cmim on its tap, which leaves 0.3 mV.

Input pairs that were off kicked the input node
   Codes 0 and 1 read one high at tt. Below about 0.5 V the N slices' vin-side devices are off or barely on, so their drains floated and followed the latch at reset and at evaluation, and 16 of them moved vin_int by 8 to 30 mV through their gate-drain capacitance while slices 1 and 2 decided. Slice 1's threshold sat 12 mV under its tap. The P slices do the same above 0.6 V. Each pair now reaches its latch through a cascode with its gate on the rail, which holds an off device's drain at the cascode's cut-off. That cured the ends of the span but lost codes 2 to 5, where the 48 um N pairs are partly on, so the pairs away from mid-rail are narrower. With 8 um P pairs up to tap 10 codes 7 to 9 were lost instead, the other way round; 8 um P pairs at taps 1 to 6 and 16 um N pairs at 19 to 31 lose none at any corner. The runs are in runs/slices/array_kick.md.

Cascodes too wide at ss_cold
   With 8 um cascodes, slice 16 decided high with 0.25 V in at ss_cold. The latch node shares its charge with the cascode's node at evaluation, and with the tap-side device barely on the latch decided on that sharing. 2 um N and 4 um P cascodes decide the full-scale case in 0.86 ns.

Wrong codes after a full-span input step
   The convert staircase first went from mid-code 29 straight to code 0. The 1 kOhm source, the mux and about 2 pF on vin_int had not settled within half a code at the first counted sample, 7.5 ns after the step, so code 0 read one high. The staircase now runs from code 31 down, so no step exceeds two codes.

Offset search too narrow
   The slice-offset bench searched 30 mV either side of the tap, and some mismatch samples lay outside, which gave no figure. It now searches 120 mV either side in 12 halvings and still reports a threshold at the edge of that range as no measurement.

Comparator offset ten to twenty times the limit
   The first slices were StrongARM latches with grounded-source input pairs and no tail. At tt and ff_hot those pairs start evaluation with 0.65 V or more of gate drive and tens of millivolts across them, so they act as resistors under the latch and its own mismatch reaches the input with a gain below one. The offset sigma read 34.5 mV (P) and 29.5 mV (N) at tt and up to 66 mV at ff_hot (slice_offset, 40 samples, runs/slices/offset.md). The next cut of each slice has a static preamplifier of its kind on a tail current source, with a gain of 4.9 to 9 at every corner, ahead of its StrongARM latch, and meets the offset rows in block runs (runs/slices/preamp_p.md and preamp_n.md).

The latch kicked the preamplifier outputs
   In the first P slice with a preamplifier, the latch's gate charge kicked the preamplifier's outputs by 0.3 to 0.8 V through their 33 kOhm loads at each evaluation, which reached vin through the pair (2.2 to 3.1 mV on vin from one slice at tt). A copy of each latch input device with its channel on clkn now takes about the same charge back as clkn falls, and 50 fF on each output absorbs the rest, which leaves about 1 mV.

The preamplified slices kicked the input node in the array
   With both preamplified kinds in the converter (commit 54d477c), vin_int moved by 32 to 36 mV inside the decision window, the kick bench read 3, 9 and 2 wrong codes at tt, ss_cold and ff_hot, and the staircase read codes 14 and 13 one high at ss_cold. The preamplifier's outputs still swing by 0.1 to 0.4 V at the latch's edges and reach vin_int through the input pairs' gate-drain capacitance, about 1.5 mV a slice, and the conducting slices of a kind add up. Each pair now reaches its loads through a cascode, which holds the pair's drains still while the latch moves the outputs. One slice's kick on 2.5 pF fell from 0.6 to 3.2 mV to 0.02 to 0.64 mV, and the kick bench reads no wrong code. The sum over a kind still misses the 4.7 mV row (signoff/pending).

The reference overshoots at wake-up
   vrefp peaked at 1.17 V at ff_hot and 0.97 V at tt against 0.85 V (refbuf bench). The output device's gate was parked at ground in power-down, so it charged 10 pF at full strength until the loop caught it, and the codes at mid-code 29 ran 30 22 19 before they settled. The gate now parks at vdd, so vrefp slews at the first stage's current over the Miller capacitor, and the overshoot reads 15.0 mV at tt with the present bias block (`signoff sim signoff/bagra.toml refbuf --corner tt`). The kick bench's wrong codes at tap 30 that this start seemed to cause came from the bench itself (see the entry on the ramp and kick decks below).

Offset of the cascoded P slice at ff_hot
   With its cascodes the P slice read 3.56 mV of offset sigma at ff_hot (40 samples, schematic). Its outputs sit near 0.3 V, so the PMOS latch inputs started evaluation with about 1 V of gate drive behind a wide tail switch, the latch integrated little, and the 2 nm length mismatch of the 0.13 um cross-coupled devices reached the input nearly undivided. Shifting one device at a time by 10 mV or 10 nm and bisecting the threshold accounted for 3.52 mV. A weak tail switch (2/0.3 um) brings it to 2.18 mV at ff_hot (runs/slices/preamp_p.md), at the price of a larger kick at ff_hot.

Tail lines that followed a slow nbias
   The tail lines took 60 to 65 ns to settle at ss_cold, because nbias was the bench current's own diode and 10 uA had to charge every mirror gate on it. The bench current now runs into a reference diode that carries only the mirror inputs, and each line is a scaled diode at the slices' current density with its own precharge capacitor, which settles within 15.5 ns at every corner (runs/bias/tail_settle.md).

Slices far from their taps kicked the input node
   With the cascoded preamplifiers the converter still read vin_kick 11.8 mV at ff_hot, as a dip 0.3 to 0.8 ns after each clock edge. Where vin is far above an N slice's tap (or far below a P slice's), that side carries the whole tail, its output falls until the cascode is in triode, and the latch's clock-edge swing reaches the pair's drain. Clamps between the two outputs did little, because the tail fixes the sum of the load currents. Each N output got a follower from vdd with its gate on the cascode line and an 8/1 um gate capacitor, and each P output a 3/0.3 um PMOS to vss with its well on its own source. That met the row at every corner (3.08 mV at ff_hot in the CI run of commit 66a7def), but the clamped slices made each conversion cycle about 30% dearer to simulate and CI ran past two hours, so they are out of the tree again until they simulate as cheaply (runs/slices/kick_clamp.md).

ptail pulled by the buffer's start
   In the refbuf testbench ptail came within 1% of its level only 40 to 45 ns after enable, although the bias block alone settles in 15 ns. The buffer's sink leaves triode as vrefp leaves ground and returns about 80 fC of gate charge to nbias, which lifted nbias by 9 mV for some 20 ns, and ptail's copies hung on nbias. They now hang on the reference diode nref, whose pin capacitor grew from 38 to 85 fF to keep it quick. The testbench reads 15, 15 and 10 ns at tt, ss_cold and ff_hot (runs/bias/tail_settle.md).

Layout
------

Extracted thresholds moved by unequal wiring
   The first routing of the P slice passed DRC and LVS but moved its extracted threshold by 22 mV at tt and 14 mV at ss_cold (runs of signoff/slice_p.toml while drawing, whose folders were not kept), and at ff_hot the bench found no threshold within 30 mV. The operating point was still balanced. A few femtofarads of unequal wiring on pa and pb, dp and dm, yp and ym, and sp and sm set it, which removing the wiring capacitance group by group showed. Both slices are now drawn mirror-symmetric about their centre line, and each pair's nets share a track height. The N slice's first routing moved its threshold by 2.6 to 8.5 mV for the same reason, because the vdd strap split the ya and yb tracks.

Reduced extraction counted the gate-edge capacitance twice
   The first reduced netlist of the slices (schematic devices, Magic's junctions and wiring capacitors) made the P slice decide in 1.715 ns at ss_cold in the decision bench, against 1.576 ns on Magic's own netlist. Every capacitor and junction area matched Magic's. The kit's transistor models add an estimate of the gate-edge capacitance unless pre_layout=0 is given, and Magic's netlist gives it. The reduction now writes pre_layout=0 on every transistor and reads 1.547 ns (runs/cpu/extracted.md).

A DC sweep fell back to the wrong select level
   At ss, 1.08 V and -40 C with bcs passives (runs/crossings.md), the inmux bench's idle-pin error read 230 mV. The sweep with vforce selected and vin idle at vdd stepped 0.6 V at once and did not converge, so ngspice fell back to a transient operating point, which takes each source at time zero. The select source was a PWL whose dc value had been altered to vdd but whose value at time zero was 0 V, so that point was solved with vin selected. The bench now sets the select level on a DC source in series with the edge source and sweeps both idle-pin cases in 10 mV steps. It reads 0.000076 mV at that crossing.

Buffer overshoot at the low capacitor corner
   At the same crossing the buffer overshot by 23.9 mV against 20 mV. The bcs corner takes 10% off every MIM capacitor, the Miller capacitor included, but not the output device's gate capacitance on x, so the unity-gain frequency rose more than the output pole and the loop rang as the slew ended. The Miller capacitor is now 1.9 pF instead of the sizing run's 1.51 pF, which reads 8.8 mV there and costs 27 ns of start-up at ss, 1.08 V and 125 C (118 ns against 150 ns) (runs/refbuf/startup.md).

The drawn P slice decided slowly
   The drawn P slice decided tap 15 in 1.578 ns at ss_cold and 1.733 ns at ss, 1.08 V and 125 C (Magic's netlist, decision bench), against 1.6 ns. Scaling the extracted capacitors net by net showed that the wiring on the latch-to-output path (sp, rp, q, qb) and on yp and ym sets the time, and that the preamplifier's nets do not, because they have settled when the latch fires. A clkn connector also ran 0.3 um from yp's. sp and sm are now joined inside the buffer row, q, qb and ls sit next to their rows, and the Metal4 columns beside yp and ym stay empty, which reads 1.409 and 1.482 ns with the offset unchanged (runs/slices/slice_p_wiring.md, runs/crossings.md).

Measurement
-----------

The DNL extractor refused a real ramp
   A ramp at tt with mismatch fell by two codes once, where a slice with a large offset swapped places with its neighbour, and the extractor treated any fall of more than one code as a record out of order, so the run gave no figures. Every fall now counts as a non-monotonic step, and only a record whose codes do not follow the sample number (correlation under 0.5, as in a reversed or shuffled record) is refused.

One unmeasurable figure voided a whole convert run
   At ff_hot the reference buffer overshoots after enable and the first valid code is 30, so the wake-up extractor refuses the run, as the plan requires. The post step then printed nothing, and the staircase's code errors and the power were lost with the wake-up. It now leaves out only wakeup_ns, whose row then reads as not measured.

The wake-up measurement refused a fast reference
   The extractor required the first valid code after enable to be 31. At ff_hot the reference was up before the first sample, so the run gave no wake-up figure although the codes settled 47 ns after enable. The settled code is now the most common of the last eight, it must lie within one code of 29, and nothing is asked of the first valid code.

Power-down current read negative
   The powerdown bench read -9.5 uA of analog supply current at tt. In power-down the bias block parks the ibias pin on vdd, so the bench's 10 uA flowed back into the supply and would have hidden that much leakage. The bench now probes the pin and adds its current to the supply's.

The ramp and kick decks counted samples during the wake-up
   Both decks were written as if the macro ran from the operating point with en high. It does not: the logic's en_analog leaves the operating point low and rises within a nanosecond, so each deck starts with a whole wake-up (`signoff sim` of the kick deck at tt, cut to 60 ns, with vrefp and en_analog saved: vrefp rises from 0 V after 1 ns and peaks at 0.96 V at 12 ns). The kick deck counted from 65 ns and the ramp from its fifth cycle, so a buffer that slews to its level in 80 to 90 ns lost the first tap-30 samples, and the first buffer's overshoot reached the ramp's first samples. Both decks now wait 30 cycles, the 150 ns wake-up limit, before their first counted sample.

Equal ramp counts were refused
   Once the slices met their offset rows, both ramp draws at tt read a DNL of 0.25 LSB, no missing code and no fall (CI run of commit fc15e24), and signoff refused the three ramp rows, because equal samples show nothing of mismatch. The ramp deck now prints the macro's mean supply current over the counted samples beside its counts.

The latch's kick crossed the lag bench's threshold
   In the lag bench the preamplifier's differential output crossed its middle at the clock edge that ends evaluation at ss_cold (N) and ff_hot (P), and the latch's kick carried it over the middle up to three times within 0.52 ns. The bench averages each settled level over a whole clock cycle and takes the last crossing, which the output's slope after the kick confirms within about 0.1 ns (runs/slices/lag.md).

Behavioural model
-----------------

The model's noise was read as a power
   The first model bench took the square root of ngspice's onoise_total, which is already an rms voltage, and read 5.1 and 5.4 mV of input noise for the P and N kinds at tt, for an ENOB of 4.48 bits (`signoff sim` of the model bench at tt, two samples). The noise is now the integrated output noise divided by the preamplifier's gain, 0.16 mV at tt.

The reference block stopped on the planted buffer fault
   With the convert deck's step settings, the model's buffer deck stopped when the buffer's tail was halved, at tt and at ss_cold (at ss_cold with a timestep too small at 213 ns, 11 ns after its clock started). The deck now runs at gear and a relative tolerance of 1e-4, as the block benches do, and reads the same wake-up on the good buffer (83.6 ns at tt, 94.3 ns at ss_cold).

The ramp's post step found no header
   A deck bench's post step gets SIGNOFF_HEADER, but the file exists only for command benches, so the model's block runs in the ramp's post step stopped. They now take the header from the top of the deck that signoff ran.

The model's thresholds sat above the transistors' in one draw
   The first model took vrefp from the nominal buffer, and in the first tt draw its thresholds sat one or two ramp steps above the transistor ramp's at the upper codes, a DNL difference of 0.25 LSB, on the limit. That draw's buffer offset moved vrefp. The model now reads the buffer's input pair and mirror from the draw too, and both draws read 0.125 LSB (runs/model/agreement.md).

The testmode bench cost twice its estimate
   Each idle-pin case took 14 to 17 CPU-minutes at the three corners (`signoff sim` of the testmode bench), against 8. A cycle with the converter powered down and the clock running still took 38 time points against 69 while converting, and the 64-cycle wait and the 14-bit scan at 25 MHz hold 58% of the time points. The scan now starts at 650 ns, which leaves room for a count of 50, where it started at 900 ns.
