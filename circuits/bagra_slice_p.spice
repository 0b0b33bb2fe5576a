* bagra_slice_p: PMOS-input comparator slice for taps 1 to 15, with its three ladder units

.subckt bagra_slice_p vin tap_lo tap_hi clkp clkn en vwell q vdd vss wpair=20u ngpair=5

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0  $ ladder unit, 1/136 of vrefp
XR2 lad1 lad2 vss rppd w=10u l=1u b=0  $ ladder unit
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0  $ ladder unit

* Tap decoupling. tap_hi has about 1 kOhm of ladder behind it and little capacitance of
* its own, so the pair's own kick at the clock edge moved it by up to 9 mV (slice 2 at
* code 1, tt), enough to make that slice decide wrong.
XCT tap_hi vss cap_cmim w=11.6u l=11.6u  $ about 0.2 pF, tap_hi then moves by 0.3 mV

* Input pair with its sources on vdd and its n-well on vwell. Where the pair conducts, its
* drains xa, xb sit at vdd in reset and return there once the latch has decided.
XM1 xa vin vdd vwell sg13_lv_pmos w={wpair} l=0.13u ng={ngpair}  $ 20 um: 1.5 uA/um at VSG 0.55 V, L 0.13 um, ss_cold, tap 15 in time
XM2 xb tap_hi vdd vwell sg13_lv_pmos w={wpair} l=0.13u ng={ngpair}  $ as XM1

* Cascodes, gates on vss. Above about 0.6 V the vin-side device is off, and without them its
* floating drain carried the latch's swings onto vin_int, which shifted slice 31's threshold.
XK1 ka vss xa vdd sg13_lv_pmos w=4u l=0.13u  $ tap 15 in 1.32 ns at ss_cold
XK2 kb vss xb vdd sg13_lv_pmos w=4u l=0.13u  $ as XK1

* regenerative latch, clock switches between the outputs and the PMOS half
XM3 ma yb ka vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ 16 um bought little offset, so kept small
XM4 mb ya kb vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as XM3
XS1 ya clkn ma vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ 1.5x XM3, adds little series resistance
XS2 yb clkn mb vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ as XS1
XM5 ya yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ half of XM3, only restores the low side
XM6 yb ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ as XM5

* reset to vss
XR7 ya clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ resets ya well inside 2.5 ns at ss_cold
XR8 yb clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ as XR7

* Two equal inverters on each side, for the reason given in bagra_slice_n.
XB1 sa ya vdd vss sg13g2_inv_1  $ smallest kit inverter, 181/217 ps into 5 fF at ss_cold
XB2 sb yb vdd vss sg13g2_inv_1  $ as XB1
XB3 ra sa vdd vss sg13g2_inv_1  $ as XB1
XB4 rb sb vdd vss sg13g2_inv_1  $ as XB1

* NOR SR latch, rb high sets q
XL1 lp1 ra vdd vdd sg13_lv_pmos w=2u l=0.13u  $ two in series, so twice XL3
XL2 q qb lp1 vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL3 q ra vss vss sg13_lv_nmos w=1u l=0.13u  $ drives one kit inverter
XL4 q qb vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL3

* qb side has en in its stack, so en low holds q low
XL5 lp2 rb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL6 qb q lp2 vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL7 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pulls qb up alone, only when en is low
XL8 qb rb ln2 vss sg13_lv_nmos w=1u l=0.13u  $ as XL3
XL9 qb q ln2 vss sg13_lv_nmos w=1u l=0.13u  $ as XL3
XL10 ln2 en vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL3

.ends bagra_slice_p
