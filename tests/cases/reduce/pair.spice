* small cell for the reduction's tests: a split pair, an inverter and a two-unit resistor
.subckt pair vin da tail out vdd vss
XM1A da vin tail vdd sg13_lv_pmos w=4u l=0.25u ng=2
XM1B da vin tail vdd sg13_lv_pmos w=4u l=0.25u ng=2
XB1 out da vdd vss sg13g2_inv_1
XR1 tail mid vss rppd w=1u l=8u b=0
XR2 mid vdd vss rppd w=1u l=8u b=0
.ends pair
