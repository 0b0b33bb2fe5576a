bagra datasheet
===============

bagra is a 5-bit, 200 MS/s flash ADC hard macro on IHP SG13G2, built from sg13_lv devices only. It watches supply droop inside an AI accelerator: it converts 0.25 to 0.85 V from a 1 kOhm source, so one LSB is 18.75 mV, and it wakes from power-down to valid codes within 150 ns. It runs from 1.08 to 1.32 V over -40 to 125 C. The clock, a 10 uA bias current and a 0.85 V reference come from outside, and the comparators' offsets are raw, with no trim.

Thirty-one comparator slices compare the input with the taps of a 136-unit rppd ladder driven by an on-chip reference buffer. Slices 1 to 15 have PMOS-input preamplifiers and slices 16 to 31 NMOS-input ones. Each slice is a static preamplifier, a StrongARM latch and an SR latch. The code is the number of comparators whose output is high, after a bubble-correcting encoder, and it appears on d[4:0] two clock cycles after the sample. A test mode lets a production tester measure the wake-up time through a three-wire scan port.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V. Every block, the logic included, runs from vdd.
   * - vin
     - analog in
     - Input, 0.25 to 0.85 V, from a source of 1 kOhm or less. It sees 1.18 to 1.37 pF over the span and the corners (inmux bench with the extracted array, CI run of commit 7122a2e).
   * - vforce
     - analog in
     - The tester's force input, connected in place of vin while test_mode is high. Idle otherwise, at any level from 0 V to vdd.
   * - vref
     - analog in
     - 0.85 V reference. The buffer's input is a MOS gate, so it draws no DC current.
   * - ibias
     - current in
     - 10 uA sourced into the pin. In power-down the pin is parked on vdd, so the current returns into the supply.
   * - clk
     - digital in
     - 200 MHz sample clock. The comparators decide while clk is high. It may keep running in power-down.
   * - en
     - digital in
     - High to convert, low for power-down. Asynchronous to clk.
   * - rst_n
     - digital in
     - Synchronous active-low reset of the logic. Hold it low over at least two rising edges of clk.
   * - test_mode
     - digital in
     - High selects vforce and hands the enable to the test-mode controller. Change it only with no measurement running.
   * - test_start
     - digital in
     - A rising edge starts a wake-up measurement in test mode. It is synchronised to clk.
   * - scan_clk, scan_en
     - digital in
     - Scan port of the test mode, at most 25 MHz on scan_clk. Both are synchronised to clk.
   * - scan_out
     - digital out
     - Scan data, one bit a scan_clk cycle, MSB first. Low while scan_en is low.
   * - d[4:0]
     - digital out
     - Output code, two clock cycles after the sample, changing just after the rising edge of clk. Each output drives a kit inverter or about 5 fF.

Performance
-----------

Every figure below comes from the CI run of commit 7122a2e (`.ci/run` on a clean clone, 2026-12-27). The Source column says what was simulated: the extracted slices (the comparator array from its drawn layout, the bias block, buffer, mux and clock driver as schematics), the behavioural model, or the logic alone. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 125 C, passives bcs).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Quantity
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - DNL, 256-sample ramp, two draws
     - 0.85 LSB
     - 0.25, 0.125 LSB
     - 0.25, 0.25 LSB
     - 0.375, 0.25 LSB
     - extracted
   * - missing codes, falls in the ramp
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - model DNL against the ramp's, same draw
     - 0.25 LSB at tt
     - 0.125, 0.125 LSB
     -
     -
     - model and extracted
   * - ENOB, 1 MHz at -1 dBFS, two draws
     - 4.5 bit
     - 4.92, 4.93 bit
     - 4.91, 4.92 bit
     - 4.92, 4.92 bit
     - model
   * - wake-up, enable to a settled code
     - 150 ns
     - 97.3 ns
     - 107.3 ns
     - 87.3 ns
     - extracted
   * - test-mode count (idle vin at 0 V and at vdd)
     -
     - 19, 19
     - 21, 21
     - 18, 18
     - extracted
   * - power at 200 MS/s (analog and logic)
     - 4.5 mW at tt
     - 3.95 mW (3.45, 0.50)
     - 3.24 mW
     - 4.88 mW
     - extracted
   * - power-down current, clk running
     - 2 uA at tt (stretch)
     - 3.41 uA
     - 3.58 uA
     - 16.1 uA
     - extracted
   * - comparator offset sigma, P and N kind, 40 draws
     - 3.5 mV
     - 1.71, 2.03 mV
     - 1.80, 1.90 mV
     - 1.80, 2.39 mV
     - extracted slice
   * - decision time at 4.7 mV, P and N kind
     - 1.6 ns
     - 0.880, 0.452 ns
     - 1.373, 0.750 ns
     - 0.657, 0.329 ns
     - extracted slice
   * - buffer phase margin
     - 60 deg
     - 69.0 deg
     - 68.7 deg
     - 70.3 deg
     - extracted
   * - buffer start-up to 0.5 LSB
     - 150 ns
     - 84.5 ns
     - 95.0 ns
     - 78.6 ns
     - extracted
   * - input kick on vin_int in the decision window
     - 4.7 mV (open)
     - 5.06 mV
     - 2.29 mV
     - 8.82 mV
     - extracted
   * - mux on-resistance, 0.25 to 0.85 V
     - 1.4 kOhm
     - 158 Ohm
     - 1251 Ohm
     - 72 Ohm
     - extracted
   * - input capacitance at 0.30 and 0.80 V
     -
     - 1.27, 1.21 pF
     - 1.23, 1.18 pF
     - 1.37, 1.31 pF
     - extracted
   * - logic slack at 5 ns, 5% derate, slow and fast corner
     - 0 ns
     - 0.313, 0.102 ns
     -
     -
     - routed logic

The kick on vin_int misses its own limit of a quarter of a code at tt and ff_hot and stays open. The power at ff_hot is above 4.5 mW, but the specification states power at 1.2 V and 27 C only. In power-down 2.82 uA of the 3.41 uA at tt is the logic's clock gate, which still sees clk. doc/ramp_dnl.png shows the DNL of the first tt draw against the model's, doc/wakeup.png the wake-up of vrefp and the codes at tt, and doc/model_spectrum.png the model's output spectrum at tt. The array's layout is in doc/slice_array.png.

Normal operation
----------------

With en low the macro is powered down. The clock driver stops the comparators' clock, so they sit in reset, the bias block and the buffer are off, vrefp is pulled to ground and the ladder carries no current. Every SR latch is held with its output low, so the code in power-down is 0. The logic's clock is gated while en and test_mode are both low, and d holds its last value.

When en rises, the bias lines are precharged, the buffer slews vrefp up at its first stage's current and the comparators start to decide on the next rising edge of clk. The code settles within one code of its final value within the wake-up time, and d gives one code a clock cycle from then on. The sample is taken at the rising edge of clk and shows on d two cycles later.

A moving input is seen at slightly different moments by the two slice kinds, because the PMOS preamplifiers' outputs are slower. For a step of one code the P kind lags by 2.7 to 3.7 ns and the N kind by 1.5 to 1.9 ns (lag bench on the extracted slices of commit 00d88e2, runs/slices/lag.md). A droop of 1 LSB/ns near mid-scale therefore reads up to two codes high in codes 13 to 15. At 1 MHz the skew costs little.

Test mode
---------

In test mode the converter measures its own wake-up time. With test_mode high the input mux connects vforce, and a rising edge on test_start makes the controller hold the converter in power-down for 64 cycles of clk, enable it and count clock cycles until eight consecutive codes lie within one code of each other with none of them at 0 or 31. Code 31 is what a reference still at 0 V gives, and code 0 is what the array gives before its bias lines let the latches decide. The controller then powers the converter down and holds a 14-bit word for the scan port.

.. list-table:: Scan word, shifted out MSB first
   :header-rows: 1
   :widths: 12 18 70

   * - Bits
     - Field
     - Meaning
   * - 13
     - timeout
     - 1 if no settled window had started 255 cycles after enable
   * - 12 to 8
     - code
     - the last code of the settled window, which should be 29 (within one code)
   * - 7 to 0
     - count
     - clock cycles from the enable edge to the first code of the settled window, 255 at most

The count includes the encoder's two cycles of latency, so count times the clock period is the wake-up time as the specification defines it (enable to the first code after which every code stays within one code). At 200 MHz a count of 30 is 150 ns.

Tester procedure:

1. Power the macro (vdd 1.08 to 1.32 V), apply vref = 0.85 V and 10 uA into ibias, and run clk at 200 MHz.
2. Hold rst_n low over at least two rising edges of clk, then high. Keep en low.
3. Set test_mode high. Drive vforce to 0.8031 V (mid-code 29) through at most 1 kOhm. vin may idle at any level from 0 V to vdd.
4. Raise test_start and hold it high for at least 10 ns. The measurement takes 64 cycles of power-down, the wake-up and eight cycles, 2 us at most including a time-out.
5. Wait 2 us after test_start, then raise scan_en. After 30 ns (six cycles of clk), scan_out holds bit 13.
6. Read scan_out, then give scan_clk a rising edge (high and low for at least 20 ns each) and read the next bit just before the following rising edge. Thirteen rising edges give bits 12 to 0.
7. Lower scan_en, then test_mode. The word can be read again while test_mode stays high, until the next measurement.

The part passes if timeout is 0, the code is 28, 29 or 30, and the count is 30 or less. The count reads in cycles of the tester's clock, so a slower clock reads a smaller count for the same wake-up time.

Duty-cycled bursts
------------------

A droop monitor need not convert all the time. It can wake, take N samples and power down again, and the energy of such a burst is the wake-up energy plus N conversions and the two cycles of latency:

   E(N) = E_wake + (N + 2) E_conversion

E_wake is the supply energy of the macro from enable to the first settled code, and E_conversion is the converting power over the 200 MS/s rate (analog supply from the transistors plus the logic from OpenSTA). Both come from the convert bench at each corner (CI run of commit 7122a2e, extracted slices).

.. list-table:: Energy of one burst (energy per conversion in parentheses)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - E_wake
     - E_conversion
     - N = 1
     - N = 10
     - N = 100
     - N = 1000
   * - tt
     - 323 pJ
     - 19.8 pJ
     - 382 pJ
     - 560 pJ (56.0)
     - 2.34 nJ (23.4)
     - 20.1 nJ (20.1)
   * - ss_cold
     - 278 pJ
     - 16.2 pJ
     - 326 pJ
     - 472 pJ (47.2)
     - 1.93 nJ (19.3)
     - 16.5 nJ (16.5)
   * - ff_hot
     - 373 pJ
     - 24.4 pJ
     - 446 pJ
     - 665 pJ (66.5)
     - 2.86 nJ (28.6)
     - 24.8 nJ (24.8)

The wake-up costs as much as 16 conversions at tt, so bursts of a few hundred samples run within 10% of the converting power. Between bursts the macro draws its power-down current (3.4 uA at tt with clk running, 4.1 uW), which adds 4.1 pJ for every microsecond of idle time. doc/burst_energy.png plots the energy per conversion against N.

Behavioural model
-----------------

The model (bagra/model.py) runs the long records that the transistor benches cannot, such as the 8,192-sample sine of the ENOB rows. Comparator k's threshold is its tap, from the ladder's units and vrefp, plus its own offset, plus its kind's systematic shift. The input reaches the comparators late by the 1 kOhm source and the input path's series resistance against the array's input capacitance, both taken against the input level, and each kind adds its preamplifier's lag. The reference follows its wake-up curve after enable and dips at each decision. Each comparator adds its kind's input-referred noise, an estimate from .noise because ngspice's devices are silent in a transient.

Every parameter comes from block simulations at the corner that CI makes in the same run (bagra/model_bench.py), and a comparator's offset comes from its own devices' deviations in the mismatch draw, read from an operating point of the ramp deck's netlist with the same seed. So the model's comparators for a seed are the transistor ramp's. The latch's own mismatch, which the preamplifier's gain divides by 5 to 6, and the kick that the other slices put on vin_int are not in the model. So the model's comparators read 1.3 to 1.4 mV rms of offset, where the offset bench's 40 draws of one slice at taps 15 and 16 read a sigma of 1.7 to 2.4 mV.

The input path's series resistance comes from the slice pair's input impedance at 1 MHz, less the 1 kOhm source. It holds the mux and the series resistance of the load, a slice and a MIM capacitor that stands for the rest of the array, so it reads above the inmux bench's on-resistance with the real array (278 against 158 Ohm at tt, 487 against 72 Ohm at ff_hot). At ff_hot the difference lengthens the model's input delay by about half a nanosecond (415 Ohm against 1.26 pF). The model was not run with the inmux bench's figure in its place.

.. list-table:: Model parameters, two draws at each corner (model bench, CI run of commit 7122a2e)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - preamplifier gain, P and N kind
     - 6.01, 5.63
     - 6.46, 6.46
     - 4.56, 4.74
   * - preamplifier lag (small-signal), P and N kind
     - 3.56, 2.25 ns
     - 5.33, 3.77 ns
     - 3.18, 2.00 ns
   * - systematic shift of a nominal slice, P and N kind
     - 0.67, 1.85 mV
     - 0.67, 1.85 mV
     - 0.44, 1.44 mV
   * - input-referred noise, P and N kind (estimate)
     - 0.16, 0.16 mV rms
     - 0.13, 0.14 mV rms
     - 0.20, 0.21 mV rms
   * - rms offset of the 31 comparators, two draws
     - 1.40, 1.30 mV
     - 1.42, 1.30 mV
     - 1.40, 1.34 mV
   * - settled vrefp, and its dip at a decision
     - 0.8494 V, 0.12 mV
     - 0.8482 V, 0.03 mV
     - 0.8500 V, 0.26 mV
   * - reference wake-up to 0.5 LSB, array in reset
     - 84.1 ns
     - 94.4 ns
     - 77.7 ns
   * - largest series resistance after the source, least input capacitance
     - 278 Ohm, 1.15 pF
     - 1152 Ohm, 1.13 pF
     - 487 Ohm, 1.26 pF
   * - ENOB, 1 MHz at -1 dBFS, two draws
     - 4.92, 4.93 bit
     - 4.91, 4.92 bit
     - 4.92, 4.92 bit

The model's DNL on the transistor ramp's 256 input samples lies within 0.125 LSB of the ramp's at every code in both tt draws (row model_agreement, limit 0.25 LSB, runs/model/agreement.md), and doc/ramp_dnl.png shows the first draw. The model's thresholds sit about one ramp step (2.3 mV) above the transistors' at most codes, a common shift that leaves the DNL alone.

Limitations
-----------

- en reaches the logic's clock gate without a synchroniser, because a synchroniser would need the clock that the gate stops. The gate's latch holds GATE while clk is high, so en should not change in the half nanosecond before a rising edge of clk (the cell's setup time at the slow corner is 0.12 to 0.59 ns, by input slew). A change there can leave the latch metastable for a cycle.
- test_mode reaches the controller's data path without a synchroniser. Change it only with no measurement running, and with en low.
- In power-down the logic's clock gate still sees clk, which costs about 3.4 uW (2.8 uA) in the typical Liberty (powerdown bench at tt, CI run of commit 7122a2e, logic from OpenSTA). Stop clk outside the macro to reach the leakage alone.
- The kick of the comparators on vin_int reaches 5.1 mV at tt and 8.8 mV at ff_hot inside the decision window (row vin_kick, open, convert bench with the extracted slices, CI run of commit 7122a2e). It is a threshold shift of up to half a code that follows the input level.
