Design failures
===============

Each entry is a failure met while building bagra, with its cause and the fix that was made.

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

Mixed-signal runs
-----------------

The macro ran at 19 s a clock cycle
   A first whole-converter run took 420 s for 22 cycles at tt, against the plan's estimate of 7 s a cycle. Nearly all of it was device evaluation (7 ms for each Newton iteration), and the 20 ps print step also capped the time step at 20 ps. The macro benches now print at 100 ps and run with trapezoidal integration at the default relative tolerance, which brought the same run to 6.7 s a cycle. The block benches keep gear at 1e-4.

Blocks
------

Clock edges too slow
   The kit's inv_16 as the spine driver gave 140 to 180 ps edges on 460 fF. The output stage is now a pair of our own devices (28 and 56 um).

Mux on-resistance margin
   The first mux cut (24 um on each device) read 1645 Ohm at ss_cold with 0.53 V in, only 18% under the 2 kOhm budget before layout and mismatch. The devices were widened (N 28 um, P 32 um), which gives 1250 Ohm.

A dc sweep lost its point
   A two-source .dc sweep from 0 to 1.08 V in one step of 1.08 V gave a single point at ss_cold through rounding. The idle-pin cases are now separate sweeps at 0 V and at vdd.
