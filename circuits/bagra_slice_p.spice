* bagra_slice_p: PMOS-input StrongARM-type comparator with its clock switches in the latch, NOR SR latch, three ladder units

.subckt bagra_slice_p vin tap_lo tap_hi clkp clkn en vwell q vdd vss

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0
XR2 lad1 lad2 vss rppd w=10u l=1u b=0
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0

* input pair with its sources on vdd and its n-well on vwell; its drains xa, xb sit at vdd
* in reset and return there once the latch has decided
XM1 xa vin vdd vwell sg13_lv_pmos w=20u l=0.13u ng=5
XM2 xb tap_hi vdd vwell sg13_lv_pmos w=20u l=0.13u ng=5

* regenerative latch, with the clocked switches between the outputs and the PMOS half
XM3 ma yb xa vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4 mb ya xb vdd sg13_lv_pmos w=4u l=0.13u ng=2
XS1 ya clkn ma vdd sg13_lv_pmos w=6u l=0.13u ng=2
XS2 yb clkn mb vdd sg13_lv_pmos w=6u l=0.13u ng=2
XM5 ya yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 yb ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* reset to vss
XR7 ya clkn vss vss sg13_lv_nmos w=1u l=0.13u
XR8 yb clkn vss vss sg13_lv_nmos w=1u l=0.13u

* NOR SR latch, yb high sets q
XL1 lp1 ya vdd vdd sg13_lv_pmos w=2u l=0.13u
XL2 q qb lp1 vdd sg13_lv_pmos w=2u l=0.13u
XL3 q ya vss vss sg13_lv_nmos w=1u l=0.13u
XL4 q qb vss vss sg13_lv_nmos w=1u l=0.13u

* qb side has en in its stack, so en low holds q low
XL5 lp2 yb vdd vdd sg13_lv_pmos w=2u l=0.13u
XL6 qb q lp2 vdd sg13_lv_pmos w=2u l=0.13u
XL7 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XL8 qb yb ln2 vss sg13_lv_nmos w=1u l=0.13u
XL9 qb q ln2 vss sg13_lv_nmos w=1u l=0.13u
XL10 ln2 en vss vss sg13_lv_nmos w=1u l=0.13u

.ends bagra_slice_p
