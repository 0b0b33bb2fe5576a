* bagra_clkdrv: clock driver of the two comparator spines, gated by en at its first gate

* clkp follows clk while en is high (high is evaluation) and clkn is its complement. With en
* low clkp is held low and clkn high, so the comparators sit in reset and nothing past the
* NAND toggles. The clkn side replaces the first inverter with an always-on transmission
* gate, so both sides have the same number of stages into the same loads, and a pair of
* cross-coupled inverters pulls the two sides' edges together at mid-rail.
* The sizes were set for 460 fF a spine. The P slices' charge-cancelling devices now add
* about 0.6 pF to clkn, and every bench with the whole array carries it.
.subckt bagra_clkdrv clk en clkp clkn vdd vss

* gate and input stage
XG x clk en vdd vss sg13g2_nand2_2  $ strongest kit NAND2, drives XP1 and the transmission gate

* clkp side
XP1 p1 x vdd vss sg13g2_inv_4  $ taper of four into XP2
XP2 p2 p1 vdd vss sg13g2_inv_16  $ taper of about four into the output stage
XMPON clkp p2 vss vss sg13_lv_nmos w=28u l=0.13u ng=16  $ 66 to 78 ps edges into 460 fF at tt
XMPOP clkp p2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=16  $ twice the NMOS for equal rise and fall

* clkn side
XMTN n1 vdd x vss sg13_lv_nmos w=4u l=0.13u ng=2  $ sets the crossing at clkp's rising edge within 1 ps at tt
XMTP n1 vss x vdd sg13_lv_pmos w=5.5u l=0.13u ng=2  $ sets the crossing at clkp's falling edge within 1 ps at tt
XN2 n2 n1 vdd vss sg13g2_inv_16  $ as XP2
XMNON clkn n2 vss vss sg13_lv_nmos w=28u l=0.13u ng=16  $ as XMPON
XMNOP clkn n2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=16  $ as XMPOP

* edge alignment
XKP n2 p2 vdd vss sg13g2_inv_2  $ an eighth of the inv_16 on each node, aligns without slowing
XKN p2 n2 vdd vss sg13g2_inv_2  $ as XKP

.ends bagra_clkdrv
