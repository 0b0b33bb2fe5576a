* bagra_clkdrv: clock driver of the two comparator spines.
* clkp = clk while en is high (high = evaluate), clkn = its complement. en low holds clkp low
* (comparators in reset) and clkn high; en gates clk at the first stage, so in power-down
* nothing past that NAND toggles.
*
* Load on each spine: 31 comparator clock inputs plus the spine's wire, estimated at
* 31 x 10 fF + 150 fF = 460 fF until the slices report their input capacitance.
*
*   clk, en -> NAND2 -> x
*   x -> inv -> inv -> inv -> clkp   (three inversions)
*   x -> TG  -> inv -> inv -> clkn   (two inversions; an always-on transmission gate stands in
*                                     for the first inverter of the clkp side, so both sides
*                                     have the same number of stages into the same loads)
* Two cross-coupled inverters between the second-stage nodes pull the two sides' edges
* together, so clkp and clkn cross close to mid-rail.
*
* At tt with that load (scratch bench, 200 MS/s): edges 66 to 78 ps (10-90%), clkp/clkn
* crossings within 1 ps of each other at 0.60 V, 0.46 mW, 0.07 uW with en low.
.subckt bagra_clkdrv clk en clkp clkn vdd vss

* First stage and the input buffer of both digital inputs: each pin sees one NAND input.
* The kit's strongest NAND2 (_2), since x feeds the first inverter and, through the
* transmission gate, the clkn side's second stage.
XG x clk en vdd vss sg13g2_nand2_2

* clkp side: taper 4 -> 16 -> output stage.
XP1 p1 x vdd vss sg13g2_inv_4
XP2 p2 p1 vdd vss sg13g2_inv_16
* Output stage: 28/56 um gives 66 to 78 ps edges into 460 fF at tt (the kit's inv_16 gave
* 140 to 180 ps); PMOS twice the NMOS for equal rise and fall.
XMPON clkp p2 vss vss sg13_lv_nmos w=28u l=0.13u ng=16
XMPOP clkp p2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=16

* clkn side. The transmission gate sets the clkn side's delay against XP1's: its NMOS width
* moves the crossing at clkp's rising edge, its PMOS width the one at clkp's falling edge;
* 4 um and 5.5 um put both crossings within 1 ps at tt (swept 3 to 5 and 3.5 to 6 um).
XMTN n1 vdd x vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTP n1 vss x vdd sg13_lv_pmos w=5.5u l=0.13u ng=2
XN2 n2 n1 vdd vss sg13g2_inv_16
XMNON clkn n2 vss vss sg13_lv_nmos w=28u l=0.13u ng=16
XMNOP clkn n2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=16

* Cross-coupled pair between p2 and n2 (complements of each other). inv_2: an eighth of
* the inv_16 that drives each node, enough to align the edges without slowing them
* (with inv_1 the best of the same sweep left 3.5 ps between the crossings).
XKP n2 p2 vdd vss sg13g2_inv_2
XKN p2 n2 vdd vss sg13g2_inv_2

.ends bagra_clkdrv
