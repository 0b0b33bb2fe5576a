* Slice pair bench: P slice at tap 15 and N slice at tap 16, each fed through its own
* 1 kOhm source and input mux, with the bias block, the real ladder and kit-cell clocks

* supplies and reference
Vdd vdd 0 {vdd}
Vref vrefp 0 {vref}

* each slice has its own input path: 1 kOhm source, input mux, gate load of the rest of the array
Vinp srcp 0 0.531
Rsrcp srcp inp 1k
Vinn srcn 0 0.55
Rsrcn srcn inn 1k
Vforce fsrc 0 0.803
Rforce fsrc vforce 1k
Vsel sel 0 0
Xmuxp inp vforce sel vinp vdd 0 bagra_inmux
Xmuxn inn vforce sel vinn vdd 0 bagra_inmux
XCrestp vinp 0 cap_cmim w=30u l=30u
XCrestn vinn 0 cap_cmim w=30u l=30u

* Bias lines from the bias block, which stays enabled while the slices' en pulses, so the
* tails conduct from the operating point on
Ibias vdd ibias {ibias}
Xbiasen biasen 0 vdd 0 sg13g2_inv_1
Xbias ibias biasen nbias pbias vwell ntail ptail vdd 0 bagra_bias

* clock: complementary edges, each through two kit inverters
Vclk clks 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
Vclkb clkbs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.5n 0 3.55n {vdd})
Xc1 c1 clks vdd 0 sg13g2_inv_2
Xc2 clkp c1 vdd 0 sg13g2_inv_4
Xc3 c2 clkbs vdd 0 sg13g2_inv_2
Xc4 clkn c2 vdd 0 sg13g2_inv_4

* enable, low at power-up so q starts low
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xe1 e1 ens vdd 0 sg13g2_inv_1
Xe2 en e1 vdd 0 sg13g2_inv_1

* ladder: tail and top cells, the 14 slices' segments on each side as kit units
Xtail tap0 0 bagra_ladder_tail
XRb1 tap0 b1 0 rppd w=10u l=1u b=0
XRb2 b1 b2 0 rppd w=10u l=1u b=0
XRb3 b2 b3 0 rppd w=10u l=1u b=0
XRb4 b3 b4 0 rppd w=10u l=1u b=0
XRb5 b4 b5 0 rppd w=10u l=1u b=0
XRb6 b5 b6 0 rppd w=10u l=1u b=0
XRb7 b6 b7 0 rppd w=10u l=1u b=0
XRb8 b7 b8 0 rppd w=10u l=1u b=0
XRb9 b8 b9 0 rppd w=10u l=1u b=0
XRb10 b9 b10 0 rppd w=10u l=1u b=0
XRb11 b10 b11 0 rppd w=10u l=1u b=0
XRb12 b11 b12 0 rppd w=10u l=1u b=0
XRb13 b12 b13 0 rppd w=10u l=1u b=0
XRb14 b13 b14 0 rppd w=10u l=1u b=0
XRb15 b14 b15 0 rppd w=10u l=1u b=0
XRb16 b15 b16 0 rppd w=10u l=1u b=0
XRb17 b16 b17 0 rppd w=10u l=1u b=0
XRb18 b17 b18 0 rppd w=10u l=1u b=0
XRb19 b18 b19 0 rppd w=10u l=1u b=0
XRb20 b19 b20 0 rppd w=10u l=1u b=0
XRb21 b20 b21 0 rppd w=10u l=1u b=0
XRb22 b21 b22 0 rppd w=10u l=1u b=0
XRb23 b22 b23 0 rppd w=10u l=1u b=0
XRb24 b23 b24 0 rppd w=10u l=1u b=0
XRb25 b24 b25 0 rppd w=10u l=1u b=0
XRb26 b25 b26 0 rppd w=10u l=1u b=0
XRb27 b26 b27 0 rppd w=10u l=1u b=0
XRb28 b27 b28 0 rppd w=10u l=1u b=0
XRb29 b28 b29 0 rppd w=10u l=1u b=0
XRb30 b29 b30 0 rppd w=10u l=1u b=0
XRb31 b30 b31 0 rppd w=10u l=1u b=0
XRb32 b31 b32 0 rppd w=10u l=1u b=0
XRb33 b32 b33 0 rppd w=10u l=1u b=0
XRb34 b33 b34 0 rppd w=10u l=1u b=0
XRb35 b34 b35 0 rppd w=10u l=1u b=0
XRb36 b35 b36 0 rppd w=10u l=1u b=0
XRb37 b36 b37 0 rppd w=10u l=1u b=0
XRb38 b37 b38 0 rppd w=10u l=1u b=0
XRb39 b38 b39 0 rppd w=10u l=1u b=0
XRb40 b39 b40 0 rppd w=10u l=1u b=0
XRb41 b40 b41 0 rppd w=10u l=1u b=0
XRb42 b41 tap14 0 rppd w=10u l=1u b=0
XRt1 tap16 t1 0 rppd w=10u l=1u b=0
XRt2 t1 t2 0 rppd w=10u l=1u b=0
XRt3 t2 t3 0 rppd w=10u l=1u b=0
XRt4 t3 t4 0 rppd w=10u l=1u b=0
XRt5 t4 t5 0 rppd w=10u l=1u b=0
XRt6 t5 t6 0 rppd w=10u l=1u b=0
XRt7 t6 t7 0 rppd w=10u l=1u b=0
XRt8 t7 t8 0 rppd w=10u l=1u b=0
XRt9 t8 t9 0 rppd w=10u l=1u b=0
XRt10 t9 t10 0 rppd w=10u l=1u b=0
XRt11 t10 t11 0 rppd w=10u l=1u b=0
XRt12 t11 t12 0 rppd w=10u l=1u b=0
XRt13 t12 t13 0 rppd w=10u l=1u b=0
XRt14 t13 t14 0 rppd w=10u l=1u b=0
XRt15 t14 t15 0 rppd w=10u l=1u b=0
XRt16 t15 t16 0 rppd w=10u l=1u b=0
XRt17 t16 t17 0 rppd w=10u l=1u b=0
XRt18 t17 t18 0 rppd w=10u l=1u b=0
XRt19 t18 t19 0 rppd w=10u l=1u b=0
XRt20 t19 t20 0 rppd w=10u l=1u b=0
XRt21 t20 t21 0 rppd w=10u l=1u b=0
XRt22 t21 t22 0 rppd w=10u l=1u b=0
XRt23 t22 t23 0 rppd w=10u l=1u b=0
XRt24 t23 t24 0 rppd w=10u l=1u b=0
XRt25 t24 t25 0 rppd w=10u l=1u b=0
XRt26 t25 t26 0 rppd w=10u l=1u b=0
XRt27 t26 t27 0 rppd w=10u l=1u b=0
XRt28 t27 t28 0 rppd w=10u l=1u b=0
XRt29 t28 t29 0 rppd w=10u l=1u b=0
XRt30 t29 t30 0 rppd w=10u l=1u b=0
XRt31 t30 t31 0 rppd w=10u l=1u b=0
XRt32 t31 t32 0 rppd w=10u l=1u b=0
XRt33 t32 t33 0 rppd w=10u l=1u b=0
XRt34 t33 t34 0 rppd w=10u l=1u b=0
XRt35 t34 t35 0 rppd w=10u l=1u b=0
XRt36 t35 t36 0 rppd w=10u l=1u b=0
XRt37 t36 t37 0 rppd w=10u l=1u b=0
XRt38 t37 t38 0 rppd w=10u l=1u b=0
XRt39 t38 t39 0 rppd w=10u l=1u b=0
XRt40 t39 t40 0 rppd w=10u l=1u b=0
XRt41 t40 t41 0 rppd w=10u l=1u b=0
XRt42 t41 t42 0 rppd w=10u l=1u b=0
XRt43 t42 t43 0 rppd w=10u l=1u b=0
XRt44 t43 t44 0 rppd w=10u l=1u b=0
XRt45 t44 tap31 0 rppd w=10u l=1u b=0
Xtop tap31 vrefp bagra_ladder_top

* slices under test, the ladder segment of slice 17 stands in as three units above tap 16
Xslice15 vinp tap14 tap15 clkp clkn en ptail vwell q15 vdd 0 bagra_slice_p
Xslice16 vinn tap15 tap16 clkp clkn en ntail q16 vdd 0 bagra_slice_n
Xload15 qb15 q15 vdd 0 sg13g2_inv_1
Xload16 qb16 q16 vdd 0 sg13g2_inv_1
