* bagra_bias: self-cascode NMOS mirror on the 10 uA bench current

.subckt bagra_bias ibias en nbias pbias vwell vdd vss

* enable buffer
xmi1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ minimum length, about 10 fF on en
xmi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half the PMOS for a mid-rail trip point
xmi2p enx enb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives two small gates only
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

* wire load estimates
xwnb nbias vss cparasitic c=30f
xwpb pbias vss cparasitic c=10f
xwvw vwell vss cparasitic c=20f

.ends bagra_bias
