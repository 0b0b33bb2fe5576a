* bagra_inmux: input mux of bagra. sel low connects vin to out, sel high connects vforce.
* Two transmission gates, and the select buffer (two inverters of the cell's own devices).
* Each PMOS pass device sits in an n-well of its own. While its gate is on, the well is tied
* to out (the switched signal, so the device has no body effect); while its gate is off, the
* well is tied to vdd, so neither of its p+ junctions can forward-bias, whatever the idle pin
* or out does (0 V to vdd on the pins, 0.25 to 0.85 V on out).
*
* Nodes: selb = not sel, selp = sel again (buffered).
*   vin path (on when sel low):     NMOS gate selb, PMOS gate selp, well wa
*   vforce path (on when sel high): NMOS gate selp, PMOS gate selb, well wb
.subckt bagra_inmux vin vforce sel out vdd vss

* Select buffer. sel comes from the test-mode logic and changes rarely; each inverter drives
* about 80 fF of pass gates, so 1/2 um devices switch it in a few hundred ps.
XMI1N selb sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 80 fF of pass gates in a few hundred ps
XMI1P selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ twice the NMOS for equal edges
XMI2N selp selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMI1N
XMI2P selp selb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMI1P

* vin path. Pass devices sized at ss_cold, where both sit near threshold at mid-span and the
* largest resistance falls at 0.50 to 0.55 V. The first cut (24 um each) read 1645 Ohm there
* (limit 2 kOhm, 18% margin before layout resistance and mismatch). The PMOS carries the
* upper half and most of the midpoint, so it got the larger share of the added width:
* NMOS 28 um, PMOS 32 um read 1.25 kOhm at ss_cold. Minimum length for the most
* conductance per unit of capacitance on out.
XMAN vin selb out vss sg13_lv_nmos w=28u l=0.13u ng=8  $ 1.25 kOhm worst with XMAP at ss_cold
XMAP vin selp out wa sg13_lv_pmos w=32u l=0.13u ng=8  $ carries the upper half, so wider
* Well switches of the vin path. The transmission gate ties wa to out while the path is on;
* it carries only the well's junction current and charges its capacitance, so minimum
* width. The tie to vdd holds wa at vdd while the path is off; it sits in a vdd well of its
* own (its source is at vdd, so it cannot share wa, which goes down to 0.25 V), and its
* 0.5 um length keeps its off-state leakage into wa, which flows on into out, small at 125 C.
XMAWN wa selb out vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ well current only, minimum width
XMAWP wa selp out wa sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMAWN
XMAWT wa selb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  $ 0.5 um keeps its leakage into out small at 125 C

* vforce path, the mirror image (same sizes, so test mode sees the same resistance).
XMBN vforce selp out vss sg13_lv_nmos w=28u l=0.13u ng=8  $ as XMAN
XMBP vforce selb out wb sg13_lv_pmos w=32u l=0.13u ng=8  $ as XMAP
XMBWN wb selp out vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMAWN
XMBWP wb selb out wb sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMAWN
XMBWT wb selp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  $ as XMAWT

.ends bagra_inmux
