* pair as Magic would extract it: four fingers, a shorted dummy, the inverter's devices
.subckt pair vin da tail out vdd vss
X0 da vin tail vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.25u pre_layout=0
X1 tail vin da vdd sg13_lv_pmos ad=0.6p pd=4.6u as=0.4p ps=2.4u w=2u l=0.25u pre_layout=0
X2 da vin tail vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.25u pre_layout=0
X3 tail vin da vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.25u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0 ps=0 w=2u l=0.25u pre_layout=0
X5 out da vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 out da vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X7 tail net_4_1 vss rppd l=8u w=1u
X8 net_4_1 vdd vss rppd l=8u w=1u
Cw0 da vin 5e-16
Cw1 da tail 1e-16
Cw2 vin vdd 5e-17
Cw3 net_4_1 vss 2e-15
Cw4 net_9_2 da 3e-16
Cw5 net_9_2 vss 4e-15
Rfloat0 net_9_2 0 1e15
.ends pair
