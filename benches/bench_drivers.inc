* Bench drivers: sources with real edges through kit cells, on the bench supply

* 200 MHz clock, rising at 2.5 ns + k x 5 ns at the pin
.subckt bench_clock out vbench
vpulse raw 0 pulse(0 {vdd} 2.4n 100p 100p 2.4n 5n)
xstage1 mid raw vbench 0 sg13g2_inv_4
xstage2 out mid vbench 0 sg13g2_inv_8
.ends bench_clock

* one rising step at the pin, at about the time given
.subckt bench_step out vbench delay=20n
vstep raw 0 pulse(0 {vdd} {delay} 200p 200p 1 2)
xstage1 mid raw vbench 0 sg13g2_inv_2
xstage2 out mid vbench 0 sg13g2_inv_2
.ends bench_step

* a pin held low by a kit cell
.subckt bench_low out vbench
xstage out vbench vbench 0 sg13g2_inv_1
.ends bench_low

* a pin held high by a kit cell
.subckt bench_high out vbench
xstage out 0 vbench 0 sg13g2_inv_1
.ends bench_high

* a clock of any period at the pin, first rising at about the time given
.subckt bench_pulse out vbench delay=0 period=40n
vpulse raw 0 pulse(0 {vdd} {delay} 200p 200p {period/2-200p} {period})
xstage1 mid raw vbench 0 sg13g2_inv_2
xstage2 out mid vbench 0 sg13g2_inv_2
.ends bench_pulse
