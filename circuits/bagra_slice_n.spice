* bagra_slice_n: NMOS-input StrongARM-type comparator with its clock switches in the latch, NAND SR latch, three ladder units

.subckt bagra_slice_n vin tap_lo tap_hi clkp clkn en q vdd vss

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0
XR2 lad1 lad2 vss rppd w=10u l=1u b=0
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0

* input pair with grounded sources; its drains xa, xb sit at vss in reset and return there
* once the latch has decided, so the pair's gate charge is the same before and after evaluation
XM1 xa vin vss vss sg13_lv_nmos w=48u l=0.13u ng=12
XM2 xb tap_hi vss vss sg13_lv_nmos w=48u l=0.13u ng=12

* regenerative latch, with the clocked switches between the outputs and the NMOS half
XM3 ma yb xa vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 mb ya xb vss sg13_lv_nmos w=4u l=0.13u ng=2
XS1 ya clkp ma vss sg13_lv_nmos w=6u l=0.13u ng=2
XS2 yb clkp mb vss sg13_lv_nmos w=6u l=0.13u ng=2
XM5 ya yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM6 yb ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset to vdd
XR7 ya clkp vdd vdd sg13_lv_pmos w=1u l=0.13u
XR8 yb clkp vdd vdd sg13_lv_pmos w=1u l=0.13u

* NAND SR latch, ya low sets q
XL1 q ya vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XL3 ls1 ya vss vss sg13_lv_nmos w=1u l=0.13u
XL4 q qb ls1 vss sg13_lv_nmos w=1u l=0.13u

* qb side has en in its stack, so en low holds q low
XL5 qb yb vdd vdd sg13_lv_pmos w=1u l=0.13u
XL6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XL7 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XL8 ls3 yb vss vss sg13_lv_nmos w=1u l=0.13u
XL9 ls2 q ls3 vss sg13_lv_nmos w=1u l=0.13u
XL10 qb en ls2 vss sg13_lv_nmos w=1u l=0.13u

.ends bagra_slice_n
