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
     - Input, 0.25 to 0.85 V, from a source of 1 kOhm or less. It sees about 1.2 pF (1.15 to 1.26 pF from the model's blocks over the corners).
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

Normal operation
----------------

With en low the macro is powered down. The clock driver stops the comparators' clock, so they sit in reset, the bias block and the buffer are off, vrefp is pulled to ground and the ladder carries no current. Every SR latch is held with its output low, so the code in power-down is 0. The logic's clock is gated while en and test_mode are both low, and d holds its last value.

When en rises, the bias lines are precharged, the buffer slews vrefp up at its first stage's current and the comparators start to decide on the next rising edge of clk. The code settles within one code of its final value within the wake-up time, and d gives one code a clock cycle from then on. The sample is taken at the rising edge of clk and shows on d two cycles later.

A moving input is seen at slightly different moments by the two slice kinds, because the PMOS preamplifiers' outputs are slower. For a step of one code the P kind lags by 2.7 to 3.7 ns and the N kind by 1.5 to 1.9 ns (lag bench on the extracted slices, runs/slices/lag.md). A droop of 1 LSB/ns near mid-scale therefore reads up to two codes high in codes 13 to 15. At 1 MHz the skew costs little.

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
