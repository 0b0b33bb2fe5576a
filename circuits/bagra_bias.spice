* bagra_bias: self-cascode mirrors on the 10 uA bench current, with the slices' tail lines

.subckt bagra_bias ibias en nbias pbias vwell ntail ptail vdd vss
+ ntail_cap_side=8.5u ptail_cap_side=14u

* enable buffer
xmi1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives about 40 fF of switch gates on enb
xmi1n enb en vss vss sg13_lv_nmos w=1u l=0.13u  $ half the PMOS for a mid-rail trip point
xmi2p enx enb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives the small switch gates on enx
xmi2n enx enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ as xmi1n

* bench current steering
* In power-down the pin is tied to vdd, so the bench current circulates and the supply sees none.
xmpark ibias enx vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 20 mV above vdd at 10 uA, tt
xmsw nref enb ibias vdd sg13_lv_pmos w=4u l=0.13u  $ pin at 0.7 V or more passes 10 uA at ss_cold
xckick ibias vss cap_cmim w=7.5u l=7.5u  $ 85 fF parked at vdd, lands nref near its level at enable

* Reference diode. It carries only our own mirror inputs, about 0.3 pF, so it comes up
* within 9 ns. Every line below is a scaled copy with its own diode at the same current
* density, so each sits at the level the slices are sized to but drives its load with
* several times the bench current.
xmra nref nref nr vss sg13_lv_nmos w=4u l=0.5u  $ upper device 4 times the lower, copy within 3% from 0.4 to 0.85 V
xmrb nr nref vss vss sg13_lv_nmos w=1u l=0.5u  $ lower device, about 0.13 V across it at 10 uA
xmrpd nref enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks nref at ground

* pbias, PMOS self-cascode diode at 40 uA
xmpa pbias nref np vss sg13_lv_nmos w=16u l=0.5u ng=4  $ four reference copies, 40 uA
xmpb np nref vss vss sg13_lv_nmos w=4u l=0.5u ng=4  $ lower devices of the copies
xmqa pbias pbias qp vdd sg13_lv_pmos w=32u l=0.5u ng=4  $ four 8/0.5 um upper devices, as in every pbias copy
xmqb qp pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  $ a 2/0.5 um PMOS copy of pbias carries 10 uA
xmqpark pbias enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks pbias at vdd

* pbias precharge, parked at ground and shared at enable
xmqcpark qcharge enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks the capacitor at ground
xmqsharen qcharge enx pbias vss sg13_lv_nmos w=2u l=0.13u  $ shares it within a ns
xmqsharep qcharge enb pbias vdd sg13_lv_pmos w=4u l=0.13u  $ as xmqsharen, for the upper half of the swing
xcq qcharge vss cap_cmim w=11u l=11u  $ 0.18 pF, lands pbias short of its level at every corner

* nbias, NMOS self-cascode diode at 60 uA for the buffer's 0.4 pF of gates
xmba nbias pbias bq vdd sg13_lv_pmos w=48u l=0.5u ng=6  $ six pbias copies, 60 uA
xmbb bq pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6  $ lower devices of the copies
xmna nbias nbias bn vss sg13_lv_nmos w=24u l=0.5u ng=6  $ six reference diodes, the level of nref at 60 uA
xmnb bn nbias vss vss sg13_lv_nmos w=6.15u l=0.5u ng=6  $ 1.025 um fingers centre the level against the copies' drain voltage over the corners
xmbpd nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks nbias at ground

* nbias precharge, parked at vdd and shared at enable
xmbpark bcharge enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks the capacitor at vdd
xmbsharen bcharge enx nbias vss sg13_lv_nmos w=2u l=0.13u  $ shares it within a ns
xmbsharep bcharge enb nbias vdd sg13_lv_pmos w=4u l=0.13u  $ as xmbsharen, for the upper half of the swing
xcb bcharge vss cap_cmim w=10u l=10u  $ 0.15 pF, lands nbias short of its level at every corner

* n-well bias, vdd minus 10 uA through 20 kOhm
xmwa vwell nref nw vss sg13_lv_nmos w=4u l=0.5u  $ one reference copy, 10 uA
xmwb nw nref vss vss sg13_lv_nmos w=1u l=0.5u  $ as xmrb
xrw vdd vwell vss rppd w=0.5u l=38u b=0  $ 20 kOhm at typical, 0.2 V drop, 0.22 V at wcs

* N kind tail line, a diode of four slice tail devices on four pbias copies
xmta ntail pbias nq vdd sg13_lv_pmos w=32u l=0.5u ng=4  $ four pbias copies, 40 uA
xmtb nq pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  $ lower devices of the copies
xmtd1 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ the N slice's tail device, 10 uA
xmtd2 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ as xmtd1
xmtd3 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ as xmtd1
xmtd4 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ as xmtd1
xmnpd ntail enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks ntail at ground

* ntail precharge, parked at vdd and shared at enable
xmnpark ncharge enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks the capacitor at vdd
xmnshare ncharge enx ntail vss sg13_lv_nmos w=2u l=0.13u  $ shares it onto ntail within a ns
xcn ncharge vss cap_cmim w={ntail_cap_side} l={ntail_cap_side}  $ 0.11 pF, lands ntail short of its level at ff_hot

* P kind tail line, a diode of six slice tail devices on six reference copies
* The copies hang on nref, not on nbias. The buffer's sink returns about 80 fC of gate
* charge to nbias as vrefp leaves ground, which lifts nbias by 9 mV at ss_cold for some
* 20 ns and would pull ptail off its level by 1.3% of its gate-source voltage.
xmua ptail nref uq vss sg13_lv_nmos w=24u l=0.5u ng=6  $ six reference copies, 60 uA
xmub uq nref vss vss sg13_lv_nmos w=6u l=0.5u ng=6  $ lower devices of the copies
xmud1 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ the P slice's tail device, 10 uA
xmud2 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmud1
xmud3 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmud1
xmud4 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmud1
xmud5 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmud1
xmud6 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmud1
xmtpu ptail enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks ptail at vdd

* ptail precharge, parked at ground and shared at enable
xmtpark pcharge enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks the capacitor at ground
xmtshare pcharge enb ptail vdd sg13_lv_pmos w=2u l=0.13u  $ shares it onto ptail within a ns
xcp pcharge vss cap_cmim w={ptail_cap_side} l={ptail_cap_side}  $ 0.3 pF, lands ptail short of its level at ff_hot

* Wire load estimates. The tail lines and vwell run along the array in the drawn slices, so
* only the route from this block to the array is left here.
xwnr nref vss cparasitic c=10f
xwnb nbias vss cparasitic c=30f
xwpb pbias vss cparasitic c=10f
xwvw vwell vss cparasitic c=10f
xwnt ntail vss cparasitic c=10f
xwpt ptail vss cparasitic c=10f

.ends bagra_bias
