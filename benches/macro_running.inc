* Macro woken at the start with en high, for the ramp and kick decks

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 {vref}
iibias vbench ibias {ibias}
rsource source vin 1k
* the idle force pin parked at vdd here and at ground in convert, the two cases of the mux wells
rforce vforce vbench 1k

xclock clk vbench bench_clock
xenable en vbench bench_high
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
