* pair drawn with one finger short: the reduction must refuse it
.subckt pair vin da tail out vdd vss
X0 da vin tail vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.25u pre_layout=0
X1 tail vin da vdd sg13_lv_pmos ad=0.6p pd=4.6u as=0.4p ps=2.4u w=2u l=0.25u pre_layout=0
X2 da vin tail vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.25u pre_layout=0
X5 out da vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 out da vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
.ends pair
