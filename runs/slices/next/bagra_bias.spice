* bagra_bias: self-cascode NMOS mirror on the 10 uA bench current

.subckt bagra_bias ibias en nbias pbias vwell ntail ptail vdd vss
+ ntail_cap_side=17u ptail_cap_side=18u

* enable buffer
xmi1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives about 20 fF of switch gates on enb
xmi1n enb en vss vss sg13_lv_nmos w=1u l=0.13u  $ half the PMOS for a mid-rail trip point
xmi2p enx enb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives five small switch gates
xmi2n enx enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ as xmi1n

* bench current steering
* In power-down the pin is tied to vdd, so the bench current circulates and the supply sees none.
xmpark ibias enx vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 20 mV above vdd at 10 uA, tt
xmsw nbias enb ibias vdd sg13_lv_pmos w=4u l=0.13u  $ pin at 0.7 V or more passes 10 uA at ss_cold

* precharge for nbias
* Parked at vdd in power-down and shared onto nbias at enable, so nbias starts near its
* level instead of being slewed from ground by 10 uA.
xckick ibias vss cap_cmim w=8u l=8u  $ 97 fF against about 0.35 pF on nbias, nbias jumps to 0.25 V

* reference, self-cascode diode
xmra nbias nbias nr vss sg13_lv_nmos w=4u l=0.5u  $ upper device 4 times the lower, copy within 3% from 0.4 to 0.85 V
xmrb nr nbias vss vss sg13_lv_nmos w=1u l=0.5u  $ lower device, about 0.13 V across it at 10 uA
xmrpd nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks nbias at ground

* pbias, PMOS self-cascode diode on a 10 uA copy
xmpa pbias nbias np vss sg13_lv_nmos w=4u l=0.5u  $ one reference copy, 10 uA
xmpb np nbias vss vss sg13_lv_nmos w=1u l=0.5u  $ as xmrb
xmqa pbias pbias qp vdd sg13_lv_pmos w=8u l=0.5u  $ upper device 4 times the lower, as the NMOS one
xmqb qp pbias vdd vdd sg13_lv_pmos w=2u l=0.5u  $ a 2/0.5 um PMOS copy of pbias carries 10 uA
xmqpark pbias enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks pbias at vdd

* n-well bias, vdd minus 10 uA through 20 kOhm
xmwa vwell nbias nw vss sg13_lv_nmos w=4u l=0.5u  $ one reference copy, 10 uA
xmwb nw nbias vss vss sg13_lv_nmos w=1u l=0.5u  $ as xmrb
xrw vdd vwell vss rppd w=0.5u l=38u b=0  $ 20 kOhm at typical, 0.2 V drop, 0.22 V at wcs

* N kind tail line, a diode of two slice tail devices on two PMOS copies of pbias
* Parked at ground in power-down. At enable a capacitor parked at vdd is shared onto the
* line, so it starts near its level instead of being slewed from ground, and then stays
* on it as decoupling.
xmna1 ntail pbias nq1 vdd sg13_lv_pmos w=8u l=0.5u  $ one pbias copy, 10 uA
xmnb1 nq1 pbias vdd vdd sg13_lv_pmos w=2u l=0.5u  $ lower device of the copy
xmna2 ntail pbias nq2 vdd sg13_lv_pmos w=8u l=0.5u  $ as xmna1
xmnb2 nq2 pbias vdd vdd sg13_lv_pmos w=2u l=0.5u  $ as xmnb1
xmnd1 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ the N slice's tail device, 10 uA
xmnd2 ntail ntail vss vss sg13_lv_nmos w=4u l=0.5u  $ as xmnd1
xmnpd ntail enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks ntail at ground
xmnpark ncharge enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks the precharge capacitor at vdd
xmnshare ncharge enx ntail vss sg13_lv_nmos w=2u l=0.13u  $ shares it onto ntail within a ns
xcn ncharge vss cap_cmim w={ntail_cap_side} l={ntail_cap_side}  $ brings ntail near its level at tt

* P kind tail line, the mirror image on two NMOS copies of nbias
xmta1 ptail nbias tq1 vss sg13_lv_nmos w=4u l=0.5u  $ one reference copy, 10 uA
xmtb1 tq1 nbias vss vss sg13_lv_nmos w=1u l=0.5u  $ as xmrb
xmta2 ptail nbias tq2 vss sg13_lv_nmos w=4u l=0.5u  $ as xmta1
xmtb2 tq2 nbias vss vss sg13_lv_nmos w=1u l=0.5u  $ as xmrb
xmtd1 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ the P slice's tail device, 10 uA
xmtd2 ptail ptail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as xmtd1
xmtpu ptail enx vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks ptail at vdd
xmtpark pcharge enb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ parks the precharge capacitor at ground
xmtshare pcharge enb ptail vdd sg13_lv_pmos w=2u l=0.13u  $ shares it onto ptail within a ns
xcp pcharge vss cap_cmim w={ptail_cap_side} l={ptail_cap_side}  $ brings ptail near its level at tt

* wire load estimates
xwnb nbias vss cparasitic c=30f
xwpb pbias vss cparasitic c=10f
xwvw vwell vss cparasitic c=20f
xwnt ntail vss cparasitic c=60f
xwpt ptail vss cparasitic c=60f

.ends bagra_bias
