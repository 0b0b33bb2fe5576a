* bagra_ladder_tail: 40 ladder units from tap0 down to vss, with end dummies

.subckt bagra_ladder_tail tap0 vss

* 40 units in series
XR1 tap0 lad1 vss rppd w=10u l=1u b=0
XR2 lad1 lad2 vss rppd w=10u l=1u b=0
XR3 lad2 lad3 vss rppd w=10u l=1u b=0
XR4 lad3 lad4 vss rppd w=10u l=1u b=0
XR5 lad4 lad5 vss rppd w=10u l=1u b=0
XR6 lad5 lad6 vss rppd w=10u l=1u b=0
XR7 lad6 lad7 vss rppd w=10u l=1u b=0
XR8 lad7 lad8 vss rppd w=10u l=1u b=0
XR9 lad8 lad9 vss rppd w=10u l=1u b=0
XR10 lad9 lad10 vss rppd w=10u l=1u b=0
XR11 lad10 lad11 vss rppd w=10u l=1u b=0
XR12 lad11 lad12 vss rppd w=10u l=1u b=0
XR13 lad12 lad13 vss rppd w=10u l=1u b=0
XR14 lad13 lad14 vss rppd w=10u l=1u b=0
XR15 lad14 lad15 vss rppd w=10u l=1u b=0
XR16 lad15 lad16 vss rppd w=10u l=1u b=0
XR17 lad16 lad17 vss rppd w=10u l=1u b=0
XR18 lad17 lad18 vss rppd w=10u l=1u b=0
XR19 lad18 lad19 vss rppd w=10u l=1u b=0
XR20 lad19 lad20 vss rppd w=10u l=1u b=0
XR21 lad20 lad21 vss rppd w=10u l=1u b=0
XR22 lad21 lad22 vss rppd w=10u l=1u b=0
XR23 lad22 lad23 vss rppd w=10u l=1u b=0
XR24 lad23 lad24 vss rppd w=10u l=1u b=0
XR25 lad24 lad25 vss rppd w=10u l=1u b=0
XR26 lad25 lad26 vss rppd w=10u l=1u b=0
XR27 lad26 lad27 vss rppd w=10u l=1u b=0
XR28 lad27 lad28 vss rppd w=10u l=1u b=0
XR29 lad28 lad29 vss rppd w=10u l=1u b=0
XR30 lad29 lad30 vss rppd w=10u l=1u b=0
XR31 lad30 lad31 vss rppd w=10u l=1u b=0
XR32 lad31 lad32 vss rppd w=10u l=1u b=0
XR33 lad32 lad33 vss rppd w=10u l=1u b=0
XR34 lad33 lad34 vss rppd w=10u l=1u b=0
XR35 lad34 lad35 vss rppd w=10u l=1u b=0
XR36 lad35 lad36 vss rppd w=10u l=1u b=0
XR37 lad36 lad37 vss rppd w=10u l=1u b=0
XR38 lad37 lad38 vss rppd w=10u l=1u b=0
XR39 lad38 lad39 vss rppd w=10u l=1u b=0
XR40 lad39 vss vss rppd w=10u l=1u b=0

* end dummies, both ends on vss
XRD1 vss vss vss rppd w=10u l=1u b=0
XRD2 vss vss vss rppd w=10u l=1u b=0

.ends bagra_ladder_tail
