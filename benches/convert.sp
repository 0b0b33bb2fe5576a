bagra convert: wake-up from power-down at mid-code 29, then a staircase over every code
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc
.include $ROOT/benches/convert_stimulus.inc

* supplies: the macro alone on vdd, bench drivers on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference and bias from the bench
vref vref 0 {vref}
iibias vbench ibias {ibias}

* input through the 1 kOhm source, force pin parked at ground through its own 1 kOhm
rsource source vin 1k
rforce vforce 0 1k

* clock, enable and control pins through kit drivers
xclock clk vbench bench_clock
xenable en vbench bench_step delay=20n
xreset rst_n vbench bench_step delay=12n
xtestmode test_mode vbench bench_low
xstart test_start vbench bench_low
xscanclk scan_clk vbench bench_low
xscanen scan_en vbench bench_low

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
save v(vdd) v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int) v(en) v(xadc.vrefp) i(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(xadc.q$k)
end
tran 100p 710n 0 500p
let vsup = v(vdd)[0]

* every latch output near a rail before enable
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

* analog supply power over the staircase
meas tran iavg avg i(vdd) from=220n to=700n
let power_analog_mw = -iavg * vsup * 1e3
print power_analog_mw

wrdata wave.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(source) v(xadc.vin_int) v(en)
wrdata wake.txt v(xadc.vrefp) i(vdd)
rusage all
.endc
.end
