* bagra_slice_array: ladder tail, 31 comparator slices and ladder top, in fixed order

.subckt bagra_slice_array vin vrefp clkp clkn en vwell q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

* ladder tail
Xtail tap0 vss bagra_ladder_tail

* PMOS-input slices
Xslice1 vin tap0 tap1 clkp clkn en vwell q1 vdd vss bagra_slice_p
Xslice2 vin tap1 tap2 clkp clkn en vwell q2 vdd vss bagra_slice_p
Xslice3 vin tap2 tap3 clkp clkn en vwell q3 vdd vss bagra_slice_p
Xslice4 vin tap3 tap4 clkp clkn en vwell q4 vdd vss bagra_slice_p
Xslice5 vin tap4 tap5 clkp clkn en vwell q5 vdd vss bagra_slice_p
Xslice6 vin tap5 tap6 clkp clkn en vwell q6 vdd vss bagra_slice_p
Xslice7 vin tap6 tap7 clkp clkn en vwell q7 vdd vss bagra_slice_p
Xslice8 vin tap7 tap8 clkp clkn en vwell q8 vdd vss bagra_slice_p
Xslice9 vin tap8 tap9 clkp clkn en vwell q9 vdd vss bagra_slice_p
Xslice10 vin tap9 tap10 clkp clkn en vwell q10 vdd vss bagra_slice_p
Xslice11 vin tap10 tap11 clkp clkn en vwell q11 vdd vss bagra_slice_p
Xslice12 vin tap11 tap12 clkp clkn en vwell q12 vdd vss bagra_slice_p
Xslice13 vin tap12 tap13 clkp clkn en vwell q13 vdd vss bagra_slice_p
Xslice14 vin tap13 tap14 clkp clkn en vwell q14 vdd vss bagra_slice_p
Xslice15 vin tap14 tap15 clkp clkn en vwell q15 vdd vss bagra_slice_p

* NMOS-input slices
Xslice16 vin tap15 tap16 clkp clkn en q16 vdd vss bagra_slice_n
Xslice17 vin tap16 tap17 clkp clkn en q17 vdd vss bagra_slice_n
Xslice18 vin tap17 tap18 clkp clkn en q18 vdd vss bagra_slice_n
Xslice19 vin tap18 tap19 clkp clkn en q19 vdd vss bagra_slice_n
Xslice20 vin tap19 tap20 clkp clkn en q20 vdd vss bagra_slice_n
Xslice21 vin tap20 tap21 clkp clkn en q21 vdd vss bagra_slice_n
Xslice22 vin tap21 tap22 clkp clkn en q22 vdd vss bagra_slice_n
Xslice23 vin tap22 tap23 clkp clkn en q23 vdd vss bagra_slice_n
Xslice24 vin tap23 tap24 clkp clkn en q24 vdd vss bagra_slice_n
Xslice25 vin tap24 tap25 clkp clkn en q25 vdd vss bagra_slice_n
Xslice26 vin tap25 tap26 clkp clkn en q26 vdd vss bagra_slice_n
Xslice27 vin tap26 tap27 clkp clkn en q27 vdd vss bagra_slice_n
Xslice28 vin tap27 tap28 clkp clkn en q28 vdd vss bagra_slice_n
Xslice29 vin tap28 tap29 clkp clkn en q29 vdd vss bagra_slice_n
Xslice30 vin tap29 tap30 clkp clkn en q30 vdd vss bagra_slice_n
Xslice31 vin tap30 tap31 clkp clkn en q31 vdd vss bagra_slice_n

* ladder top
Xtop tap31 vrefp bagra_ladder_top

.ends bagra_slice_array
