* bagra_slice_n: NMOS-input comparator slice for taps 16 to 31, with its three ladder units

.subckt bagra_slice_n vin tap_lo tap_hi clkp clkn en q vdd vss wpair=48u ngpair=12

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0  $ ladder unit, 1/136 of vrefp
XR2 lad1 lad2 vss rppd w=10u l=1u b=0  $ ladder unit
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0  $ ladder unit

* Tap decoupling. tap_hi has about 1 kOhm of ladder behind it and little capacitance of
* its own, so the pair's own kick at the clock edge moved it by up to 9 mV (slice 2 at
* code 1, tt), enough to make that slice decide wrong.
XCT tap_hi vss cap_cmim w=11.6u l=11.6u  $ about 0.2 pF, tap_hi then moves by 0.3 mV

* Input pair with grounded sources. Where the pair conducts, its drains xa, xb sit at vss in
* reset and return there once the latch has decided, so the pair's gate charge is the same
* before and after evaluation and the input node sees little kick.
XM1 xa vin vss vss sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ 48 um: 5.3 uA/um at VGS 0.55 V, L 0.13 um, ss_cold, tap 16 in time
XM2 xb tap_hi vss vss sg13_lv_nmos w={wpair} l=0.13u ng={ngpair}  $ as XM1

* Cascodes, gates on vdd. Below about 0.5 V the vin-side device is off, and without them its
* floating drain carried the latch's swings onto vin_int, which moved slice 1's threshold
* 12 mV low in the array (tt). We keep them small because ya shares its charge with ka.
XK1 ka vdd xa vss sg13_lv_nmos w=2u l=0.13u  $ 8 um lost the full-scale fall at tap 16, ss_cold
XK2 kb vdd xb vss sg13_lv_nmos w=2u l=0.13u  $ as XK1

* regenerative latch, clock switches between the outputs and the NMOS half
XM3 ma yb ka vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 16 um bought little offset, so kept small
XM4 mb ya kb vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as XM3
XS1 ya clkp ma vss sg13_lv_nmos w=6u l=0.13u ng=2  $ 1.5x XM3, adds little series resistance
XS2 yb clkp mb vss sg13_lv_nmos w=6u l=0.13u ng=2  $ as XS1
XM5 ya yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ half of XM3, only restores the high side
XM6 yb ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ as XM5

* reset to vdd
XR7 ya clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ resets ya well inside 2.5 ns at ss_cold
XR8 yb clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XR7

* Two equal inverters on each side. ya and yb hover near mid-rail before they split, where
* the SR latch's unequal, state-dependent input load (or its load seen through a single
* inverter's Miller capacitance) moved the threshold by up to 40 mV and made the decision
* flip on alternate cycles. With two stages both sides see the same load until they split.
XB1 sa ya vdd vss sg13g2_inv_1  $ smallest kit inverter, 181/217 ps into 5 fF at ss_cold
XB2 sb yb vdd vss sg13g2_inv_1  $ as XB1
XB3 ra sa vdd vss sg13g2_inv_1  $ as XB1
XB4 rb sb vdd vss sg13g2_inv_1  $ as XB1

* NAND SR latch, ra low sets q
XL1 q ra vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives one kit inverter
XL2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XL1
XL3 ls1 ra vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL1
XL4 q qb ls1 vss sg13_lv_nmos w=1u l=0.13u  $ as XL1

* qb side has en in its stack, so en low holds q low
XL5 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XL1
XL6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XL1
XL7 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XL1
XL8 ls3 rb vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL1
XL9 ls2 q ls3 vss sg13_lv_nmos w=1u l=0.13u  $ as XL1
XL10 qb en ls2 vss sg13_lv_nmos w=1u l=0.13u  $ as XL1

.ends bagra_slice_n
