bagra testmode: wake-up measured by the test-mode controller, word read back on the scan port
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The leaf netlist brings only the kit cells that the leaves use, so the kit's whole cell
* file is read too, and ngspice warns that it redefines those few cells with the same cards.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc

* idle input pin level, 0 here and vdd in the second case
.param idle_level=0

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference and bias from the bench
vref vref 0 {vref}
iibias vbench ibias {ibias}

* force pin at mid-code 29 and idle input pin, each through 1 kOhm
vforcesource force_source 0 0.803125
rforce force_source vforce 1k
vidle idle 0 {idle_level}
rsource idle vin 1k

* control pins through kit drivers
* The synchronous reset needs a clock edge while rst_n is low, so it is released at 12 ns,
* after the edges at 2.5 and 7.5 ns. A measurement started at 20 ns enables the converter
* at 352.5 ns, and scan_en rises at 650 ns, after any count up to 50, which leaves a count
* of 30 (the 150 ns wake-up limit) a margin of 20. scan_clk runs at
* 25 MHz off the 5 ns grid of clk, its first edge 21.3 ns after scan_en, when the word is
* on scan_out.
xclock clk vbench bench_clock
xenable en vbench bench_low
xreset rst_n vbench bench_step delay=12n
xtestmode test_mode vbench bench_high
xstart test_start vbench bench_step delay=20n
xscanen scan_en vbench bench_step delay=650n
xscanclk scan_clk vbench bench_pulse delay=671.3n period=40n

xadc vdd 0 vin vforce vref ibias clk en rst_n test_mode test_start scan_clk scan_en scan_out
+ d4 d3 d2 d1 d0 bagra_adc

* outputs loaded by kit inverters
xload4 d4n d4 vbench 0 sg13g2_inv_1
xload3 d3n d3 vbench 0 sg13g2_inv_1
xload2 d2n d2 vbench 0 sg13g2_inv_1
xload1 d1n d1 vbench 0 sg13g2_inv_1
xload0 d0n d0 vbench 0 sg13g2_inv_1
xloadscan scan_outn scan_out vbench 0 sg13g2_inv_1

.include $ROOT/benches/macro_steps.inc

.control
set num_threads=1
save v(vdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.en_analog) v(scan_out) v(scan_clk) v(scan_en)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(xadc.q$k)
end

* 14 rising edges of scan_clk, the last at 1191.3 ns
tran 100p 1194n 0 500p
let vsup = v(vdd)[0]

* every latch output near a rail in power-down
let off_rail = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let qstart = -1
  meas tran qstart find v(xadc.q$k) at=15n
  if (qstart < -0.05) | ((qstart > 0.1) & (qstart < vsup - 0.1))
    let off_rail = off_rail + 1
  end
end
let q_off_rail = off_rail
print q_off_rail

wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.en_analog) v(scan_out) v(scan_clk) v(scan_en)
rusage all
.endc
.end
