* bagra_ladder_top: top ladder segment under vrefp, with end dummies

.subckt bagra_ladder_top tap31 vrefp

* segment tap31 to vrefp
XR1 tap31 lad1 0 rppd w=10u l=1u b=0
XR2 lad1 lad2 0 rppd w=10u l=1u b=0
XR3 lad2 vrefp 0 rppd w=10u l=1u b=0

* end dummies, both ends on vrefp
XRD1 vrefp vrefp 0 rppd w=10u l=1u b=0
XRD2 vrefp vrefp 0 rppd w=10u l=1u b=0

.ends bagra_ladder_top
