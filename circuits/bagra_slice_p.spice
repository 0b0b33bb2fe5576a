* bagra_slice_p: PMOS-input comparator slice for taps 1 to 15, with its three ladder units

.subckt bagra_slice_p vin tap_lo tap_hi clkp clkn en pbias vwell q vdd vss

* ladder segment
XR1 tap_lo lad1 vss rppd w=10u l=1u b=0  $ ladder unit, 1/136 of vrefp
XR2 lad1 lad2 vss rppd w=10u l=1u b=0  $ ladder unit
XR3 lad2 tap_hi vss rppd w=10u l=1u b=0  $ ladder unit

* Tap decoupling. tap_hi has about 1 kOhm of ladder behind it and little capacitance of
* its own, so a kick at the clock edge moves it directly.
XCT tap_hi vss cap_cmim w=11.6u l=11.6u  $ about 0.2 pF, holds tap_hi against the pair's kick

* preamplifier tail, two copies of the bias block's reference diode
XT1 tail pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ same as the reference diode, 10 uA
XT2 tail pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  $ as XT1, 20 uA in all

* Preamplifier pair, each side drawn as the A and B halves of a common-centroid row. The
* well sits on vwell, about 0.2 V below vdd, which forward-biases it slightly at tap 15 and
* lowers |Vth| where the tail has the least room (ss_cold).
XM1A da vin tail vwell sg13_lv_pmos w=10u l=0.25u ng=5  $ 5 um2 a side for 1.4 mV Vth offset, gm/ID 15 at ff_hot
XM1B da vin tail vwell sg13_lv_pmos w=10u l=0.25u ng=5  $ as XM1A
XM2A db tap_hi tail vwell sg13_lv_pmos w=10u l=0.25u ng=5  $ as XM1A
XM2B db tap_hi tail vwell sg13_lv_pmos w=10u l=0.25u ng=5  $ as XM1A

* Cascodes, gates on vss, each well on its own source. They hold da and db still while pa
* and pb follow the latch, so the pair's gate-drain capacitance carries no kick to vin.
XK1 pa vss da da sg13_lv_pmos w=4u l=0.25u ng=2  $ cascode, vin side, 10 uA at Vsg 0.42 (ff_hot) to 0.57 V (ss_cold)
XK2 pb vss db db sg13_lv_pmos w=4u l=0.25u ng=2  $ as XK1, tap side

* Catch devices. Far from the tap one side carries the whole tail and its output would rise
* above the cascode's source, so both would leave saturation and pass the kick again.
XQ1 vss vss da vwell sg13_lv_pmos w=1u l=0.5u  $ takes 0.5 to 0.9 uA at balance, 10% of the gain
XQ2 vss vss db vwell sg13_lv_pmos w=1u l=0.5u  $ as XQ1

* Preamplifier loads, four bars a side. Separate bars average the 10 nm width error, which
* dominates the mismatch of a 1 um wide bar.
XLA1 pa la1 vss rppd w=1u l=32u b=0  $ 33 kOhm a side, 0.3 V at 10 uA, gain 4.8 to 7.9 over the corners
XLA2 la1 la2 vss rppd w=1u l=32u b=0  $ as XLA1
XLA3 la2 la3 vss rppd w=1u l=32u b=0  $ as XLA1
XLA4 la3 vss vss rppd w=1u l=32u b=0  $ as XLA1
XLB1 pb lb1 vss rppd w=1u l=32u b=0  $ as XLA1
XLB2 lb1 lb2 vss rppd w=1u l=32u b=0  $ as XLA1
XLB3 lb2 lb3 vss rppd w=1u l=32u b=0  $ as XLA1
XLB4 lb3 vss vss rppd w=1u l=32u b=0  $ as XLA1

* StrongARM latch. vin above the tap pulls pa below pb, so the pa input drives the set side yp.
* The tail switch is weak on purpose. pa and pb sit near 0.3 V, and a strong switch gives the
* inputs about 1 V of gate drive at ff_hot, so the latch integrates little and the length
* mismatch of XM3 to XM6 reaches the input almost undivided.
XS0 ls clkn vdd vdd sg13_lv_pmos w=2u l=0.3u  $ limits the latch current, so ls drops and the inputs run at lower gate drive
XM3 dp pa ls vdd sg13_lv_pmos w=6u l=0.2u ng=3  $ 1.2 um2 for 2.8 mV, divided by the preamplifier's gain
XM4 dm pb ls vdd sg13_lv_pmos w=6u l=0.2u ng=3  $ as XM3

* Kick cancellation. A copy of each latch input device, its channel on clkn, takes back the
* gate charge that the latch draws from pa and pb, and the capacitors absorb the rest.
XC3 clkn pa clkn vdd sg13_lv_pmos w=6u l=0.2u ng=3  $ same gate charge as XM3
XC4 clkn pb clkn vdd sg13_lv_pmos w=6u l=0.2u ng=3  $ as XC3
XFA pa vss cap_cmim w=5.8u l=5.8u  $ 50 fF, preamplifier time constant about 3 ns
XFB pb vss cap_cmim w=5.8u l=5.8u  $ as XFA

* regeneration
XM5 yp ym dp vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ two thirds of XM3
XM6 ym yp dm vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ as XM5
XM7 yp ym vss vss sg13_lv_nmos w=2u l=0.13u  $ restores the low side only
XM8 ym yp vss vss sg13_lv_nmos w=2u l=0.13u  $ as XM7

* discharge to vss in reset
XR4 yp clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ clears yp well inside 2.5 ns at ss_cold
XR5 ym clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ as XR4
XR6 dp clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ as XR4
XR7 dm clkn vss vss sg13_lv_nmos w=1u l=0.13u  $ as XR4

* Two equal inverters on each side. yp and ym hover near mid-rail before they split, where
* the SR latch's unequal, state-dependent input load moved the threshold by up to 40 mV.
XB1 sp yp vdd vss sg13g2_inv_1  $ smallest kit inverter
XB2 sm ym vdd vss sg13g2_inv_1  $ as XB1
XB3 rp sp vdd vss sg13g2_inv_1  $ as XB1
XB4 rm sm vdd vss sg13g2_inv_1  $ as XB1

* NOR SR latch, rp high sets q
XL1 lp1 rm vdd vdd sg13_lv_pmos w=2u l=0.13u  $ two in series, so twice XL3
XL2 q qb lp1 vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL3 q rm vss vss sg13_lv_nmos w=1u l=0.13u  $ drives one kit inverter
XL4 q qb vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL3

* qb side has en in its stack, so en low holds q low
XL5 lp2 rp vdd vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL6 qb q lp2 vdd sg13_lv_pmos w=2u l=0.13u  $ as XL1
XL7 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pulls qb up alone, only when en is low
XL8 qb rp ln2 vss sg13_lv_nmos w=1u l=0.13u  $ as XL3
XL9 qb q ln2 vss sg13_lv_nmos w=1u l=0.13u  $ as XL3
XL10 ln2 en vss vss sg13_lv_nmos w=1u l=0.13u  $ as XL3

.ends bagra_slice_p
