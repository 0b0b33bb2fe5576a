bagra powerdown: en low with the clock running, supply current from a transient
.include $ROOT/circuits/bagra_slice_array.spice
.include $ROOT/circuits/bagra_logic.spice
.include $ROOT/circuits/bagra_adc.spice
.include $ROOT/benches/bench_drivers.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 {vref}
* The bias block parks the ibias pin on vdd in power-down, so the bench current returns
* into the supply there. Its probe lets the figure add it back.
iibias vbench ibias_source {ibias}
vibias ibias_source ibias 0
vsource source 0 0.803125
rsource source vin 1k
rforce vforce 0 1k

xclock clk vbench bench_clock
xenable en vbench bench_low
xreset rst_n vbench bench_step delay=12n
xtestmode test_mode vbench bench_low
xstart test_start vbench bench_low
xscanclk scan_clk vbench bench_low
xscanen scan_en vbench bench_low

xadc vdd 0 vin vforce vref ibias clk en rst_n test_mode test_start scan_clk scan_en scan_out
+ d4 d3 d2 d1 d0 bagra_adc

xload4 d4n d4 vbench 0 sg13g2_inv_1
xload3 d3n d3 vbench 0 sg13g2_inv_1
xload2 d2n d2 vbench 0 sg13g2_inv_1
xload1 d1n d1 vbench 0 sg13g2_inv_1
xload0 d0n d0 vbench 0 sg13g2_inv_1
xloadscan scan_outn scan_out vbench 0 sg13g2_inv_1

.include $ROOT/benches/macro_steps.inc

.control
set num_threads=1
save v(vdd) i(vdd) i(vibias)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(xadc.q$k)
end
tran 100p 200n 0 500p
let vsup = v(vdd)[0]

* every latch output near a rail in power-down
let off_rail = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let qstart = -1
  meas tran qstart find v(xadc.q$k) at=190n
  if (qstart < -0.05) | ((qstart > 0.1) & (qstart < vsup - 0.1))
    let off_rail = off_rail + 1
  end
end
let q_off_rail = off_rail
print q_off_rail

* mean over whole clock cycles once settled
meas tran iavg avg i(vdd) from=100n to=200n
meas tran ipin avg i(vibias) from=100n to=200n
let idd_supply_ua = -iavg * 1e6
let ibias_pin_ua = ipin * 1e6
let idd_analog_ua = idd_supply_ua + ibias_pin_ua
print idd_supply_ua ibias_pin_ua idd_analog_ua
rusage all
.endc
.end
