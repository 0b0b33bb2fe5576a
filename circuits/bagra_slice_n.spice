* bagra_slice_n: NMOS-input comparator slice for taps 16 to 31, with its three ladder units

.subckt bagra_slice_n vin tap_lo tap_hi clkp clkn en nbias q vdd vss

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0  $ ladder unit, 1/136 of vrefp
XR2 lad1 lad2 vss rppd w=10u l=1u b=0  $ ladder unit
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0  $ ladder unit

* Tap decoupling. tap_hi has about 1 kOhm of ladder behind it and little capacitance of
* its own, so any kick from the slice at the clock edge lands on it almost in full.
XCT tap_hi vss cap_cmim w=11.6u l=11.6u  $ about 0.2 pF, holds tap_hi against the kick

* Preamplifier input pair. Each side is two instances, the halves of a common-centroid
* row, so that every drawn device has its own mismatch draw.
XM1A cvin vin src vss sg13_lv_nmos w=12u l=0.4u ng=3  $ 9.6 um2 a side for the 1.8 mV threshold term, 0.4 um for less gate-drain capacitance on vin
XM1B cvin vin src vss sg13_lv_nmos w=12u l=0.4u ng=3  $ as XM1A
XM2A ctap tap_hi src vss sg13_lv_nmos w=12u l=0.4u ng=3  $ as XM1A
XM2B ctap tap_hi src vss sg13_lv_nmos w=12u l=0.4u ng=3  $ as XM1A

* Preamplifier tail, two copies of the bias block's 10 uA reference diode. At tap 16 and
* ss_cold the source sits at 0.18 V and the tail drops to about 16 uA in triode, which
* leaves the pair deeper in weak inversion with more gain.
XT1 src nbias vss vss sg13_lv_nmos w=4u l=0.5u  $ same as the reference device, kept small because the 16 N slices put 32 copies on nbias
XT2 src nbias vss vss sg13_lv_nmos w=4u l=0.5u  $ as XT1

* Cascode gate line, 0.1 to 0.14 V below vdd. Any lower and the pair at tap 31 leaves
* saturation at ss_cold, and at vdd the cascodes fall into triode at ff_hot.
XRG vdd cg vss rppd w=0.5u l=234u b=0  $ 120 kOhm on the copy below
XMG cg nbias vss vss sg13_lv_nmos w=0.5u l=0.5u  $ an eighth of a tail device, about 1.2 uA
XCG cg vdd cap_cmim w=24u l=24u  $ about 0.9 pF, holds cg against the outputs' swing through the cascodes' gate-drain capacitance

* cascodes, the latch sees their drains
XC1 dvin cg cvin vss sg13_lv_nmos w=24u l=0.3u ng=6  $ 0.45 V gate-source at ss_cold, so the pair keeps its headroom at tap 31
XC2 dtap cg ctap vss sg13_lv_nmos w=24u l=0.3u ng=6  $ as XC1

* preamplifier loads
XRL1 vdd dvin vss rppd w=0.5u l=47u b=0  $ 24 kOhm, gain 4.7 at ff_hot with the cascode still in saturation there
XRL2 vdd dtap vss rppd w=0.5u l=47u b=0  $ as XRL1

* Charge dummies. The latch's input devices draw their channel charge from dvin and dtap
* at every evaluation and give it back in reset. Each dummy has its channel on clkp, so it
* holds a channel in reset and loses it in evaluation, and returns most of that charge at
* the same edges.
XDA clkp dtap clkp vss sg13_lv_nmos w=8u l=0.2u ng=4  $ 2/3 of one latch side, least vin kick at tt and ff_hot
XDB clkp dvin clkp vss sg13_lv_nmos w=8u l=0.2u ng=4  $ as XDA

* StrongARM latch. Side a takes dtap, which rises with vin, so ya falls and q is set when
* vin is above the tap. The pair is split into halves like the preamplifier's.
XS0 lt clkp vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ pulls lt to ground within 0.1 ns of the clock edge at tt
XM3A xa dtap lt vss sg13_lv_nmos w=6u l=0.2u ng=2  $ 2.4 um2 a side, its threshold term reaches vin divided by the gain of 5 to 9
XM3B xa dtap lt vss sg13_lv_nmos w=6u l=0.2u ng=2  $ as XM3A
XM4A xb dvin lt vss sg13_lv_nmos w=6u l=0.2u ng=2  $ as XM3A
XM4B xb dvin lt vss sg13_lv_nmos w=6u l=0.2u ng=2  $ as XM3A
XM5 ya yb xa vss sg13_lv_nmos w=8u l=0.2u ng=2  $ its mismatch reaches the input about as strongly as the latch pair's, so 1.6 um2
XM6 yb ya xb vss sg13_lv_nmos w=8u l=0.2u ng=2  $ as XM5
XM7 ya yb vdd vdd sg13_lv_pmos w=3u l=0.2u  $ only restores the high side, 0.2 um for the same reason as XM5
XM8 yb ya vdd vdd sg13_lv_pmos w=3u l=0.2u  $ as XM7

* precharge to vdd in reset
XP1 ya clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ resets ya well inside 2.5 ns at ss_cold
XP2 yb clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XP1
XP3 xa clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XP1
XP4 xb clkp vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as XP1

* Two equal inverters on each side. ya and yb hover near mid-rail before they split, where
* the SR latch's unequal, state-dependent input load moved the threshold by up to 40 mV.
* With two stages both sides see the same load until they split.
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
