* bagra_ladder_top: top ladder segment under vrefp, with end dummies

.subckt bagra_ladder_top tap31 vrefp

* segment tap31 to vrefp
XR1 tap31 lad1 0 rppd w=10u l=1u b=0  $ ladder unit, as in every slice
XR2 lad1 lad2 0 rppd w=10u l=1u b=0  $ ladder unit
XR3 lad2 vrefp 0 rppd w=10u l=1u b=0  $ ladder unit

* end dummies, both ends on vrefp
XRD1 vrefp vrefp 0 rppd w=10u l=1u b=0  $ same unit, so the last active one sees a neighbour
XRD2 vrefp vrefp 0 rppd w=10u l=1u b=0  $ as XRD1

.ends bagra_ladder_top
