quick refbuf start-up: bias and buffer with the bare ladder
.include $ROOT/benches/bench_drivers.inc

.subckt refbuf_enable out vbench delay=20n
vstep raw 0 dc {vdd} pulse(0 {vdd} {delay} 200p 200p 1 2)
xstage1 mid raw vbench 0 sg13g2_inv_2
xstage2 out mid vbench 0 sg13g2_inv_2
.ends refbuf_enable

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 1k
iibias vdd ibias {ibias}
xenable en vbench refbuf_enable delay=20n
xbias ibias en nbias pbias vwell vdd 0 bagra_bias
xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf
xwire_vrefp vrefp 0 cparasitic c=80f
xlad0 vrefp n1 0 rppd w=10u l=1u b=0
xlad1 n1 n2 0 rppd w=10u l=1u b=0
xlad2 n2 n3 0 rppd w=10u l=1u b=0
xlad3 n3 n4 0 rppd w=10u l=1u b=0
xlad4 n4 n5 0 rppd w=10u l=1u b=0
xlad5 n5 n6 0 rppd w=10u l=1u b=0
xlad6 n6 n7 0 rppd w=10u l=1u b=0
xlad7 n7 n8 0 rppd w=10u l=1u b=0
xlad8 n8 n9 0 rppd w=10u l=1u b=0
xlad9 n9 n10 0 rppd w=10u l=1u b=0
xlad10 n10 n11 0 rppd w=10u l=1u b=0
xlad11 n11 n12 0 rppd w=10u l=1u b=0
xlad12 n12 n13 0 rppd w=10u l=1u b=0
xlad13 n13 n14 0 rppd w=10u l=1u b=0
xlad14 n14 n15 0 rppd w=10u l=1u b=0
xlad15 n15 n16 0 rppd w=10u l=1u b=0
xlad16 n16 n17 0 rppd w=10u l=1u b=0
xlad17 n17 n18 0 rppd w=10u l=1u b=0
xlad18 n18 n19 0 rppd w=10u l=1u b=0
xlad19 n19 n20 0 rppd w=10u l=1u b=0
xlad20 n20 n21 0 rppd w=10u l=1u b=0
xlad21 n21 n22 0 rppd w=10u l=1u b=0
xlad22 n22 n23 0 rppd w=10u l=1u b=0
xlad23 n23 n24 0 rppd w=10u l=1u b=0
xlad24 n24 n25 0 rppd w=10u l=1u b=0
xlad25 n25 n26 0 rppd w=10u l=1u b=0
xlad26 n26 n27 0 rppd w=10u l=1u b=0
xlad27 n27 n28 0 rppd w=10u l=1u b=0
xlad28 n28 n29 0 rppd w=10u l=1u b=0
xlad29 n29 n30 0 rppd w=10u l=1u b=0
xlad30 n30 n31 0 rppd w=10u l=1u b=0
xlad31 n31 n32 0 rppd w=10u l=1u b=0
xlad32 n32 n33 0 rppd w=10u l=1u b=0
xlad33 n33 n34 0 rppd w=10u l=1u b=0
xlad34 n34 n35 0 rppd w=10u l=1u b=0
xlad35 n35 n36 0 rppd w=10u l=1u b=0
xlad36 n36 n37 0 rppd w=10u l=1u b=0
xlad37 n37 n38 0 rppd w=10u l=1u b=0
xlad38 n38 n39 0 rppd w=10u l=1u b=0
xlad39 n39 n40 0 rppd w=10u l=1u b=0
xlad40 n40 n41 0 rppd w=10u l=1u b=0
xlad41 n41 n42 0 rppd w=10u l=1u b=0
xlad42 n42 n43 0 rppd w=10u l=1u b=0
xlad43 n43 n44 0 rppd w=10u l=1u b=0
xlad44 n44 n45 0 rppd w=10u l=1u b=0
xlad45 n45 n46 0 rppd w=10u l=1u b=0
xlad46 n46 n47 0 rppd w=10u l=1u b=0
xlad47 n47 n48 0 rppd w=10u l=1u b=0
xlad48 n48 n49 0 rppd w=10u l=1u b=0
xlad49 n49 n50 0 rppd w=10u l=1u b=0
xlad50 n50 n51 0 rppd w=10u l=1u b=0
xlad51 n51 n52 0 rppd w=10u l=1u b=0
xlad52 n52 n53 0 rppd w=10u l=1u b=0
xlad53 n53 n54 0 rppd w=10u l=1u b=0
xlad54 n54 n55 0 rppd w=10u l=1u b=0
xlad55 n55 n56 0 rppd w=10u l=1u b=0
xlad56 n56 n57 0 rppd w=10u l=1u b=0
xlad57 n57 n58 0 rppd w=10u l=1u b=0
xlad58 n58 n59 0 rppd w=10u l=1u b=0
xlad59 n59 n60 0 rppd w=10u l=1u b=0
xlad60 n60 n61 0 rppd w=10u l=1u b=0
xlad61 n61 n62 0 rppd w=10u l=1u b=0
xlad62 n62 n63 0 rppd w=10u l=1u b=0
xlad63 n63 n64 0 rppd w=10u l=1u b=0
xlad64 n64 n65 0 rppd w=10u l=1u b=0
xlad65 n65 n66 0 rppd w=10u l=1u b=0
xlad66 n66 n67 0 rppd w=10u l=1u b=0
xlad67 n67 n68 0 rppd w=10u l=1u b=0
xlad68 n68 n69 0 rppd w=10u l=1u b=0
xlad69 n69 n70 0 rppd w=10u l=1u b=0
xlad70 n70 n71 0 rppd w=10u l=1u b=0
xlad71 n71 n72 0 rppd w=10u l=1u b=0
xlad72 n72 n73 0 rppd w=10u l=1u b=0
xlad73 n73 n74 0 rppd w=10u l=1u b=0
xlad74 n74 n75 0 rppd w=10u l=1u b=0
xlad75 n75 n76 0 rppd w=10u l=1u b=0
xlad76 n76 n77 0 rppd w=10u l=1u b=0
xlad77 n77 n78 0 rppd w=10u l=1u b=0
xlad78 n78 n79 0 rppd w=10u l=1u b=0
xlad79 n79 n80 0 rppd w=10u l=1u b=0
xlad80 n80 n81 0 rppd w=10u l=1u b=0
xlad81 n81 n82 0 rppd w=10u l=1u b=0
xlad82 n82 n83 0 rppd w=10u l=1u b=0
xlad83 n83 n84 0 rppd w=10u l=1u b=0
xlad84 n84 n85 0 rppd w=10u l=1u b=0
xlad85 n85 n86 0 rppd w=10u l=1u b=0
xlad86 n86 n87 0 rppd w=10u l=1u b=0
xlad87 n87 n88 0 rppd w=10u l=1u b=0
xlad88 n88 n89 0 rppd w=10u l=1u b=0
xlad89 n89 n90 0 rppd w=10u l=1u b=0
xlad90 n90 n91 0 rppd w=10u l=1u b=0
xlad91 n91 n92 0 rppd w=10u l=1u b=0
xlad92 n92 n93 0 rppd w=10u l=1u b=0
xlad93 n93 n94 0 rppd w=10u l=1u b=0
xlad94 n94 n95 0 rppd w=10u l=1u b=0
xlad95 n95 n96 0 rppd w=10u l=1u b=0
xlad96 n96 n97 0 rppd w=10u l=1u b=0
xlad97 n97 n98 0 rppd w=10u l=1u b=0
xlad98 n98 n99 0 rppd w=10u l=1u b=0
xlad99 n99 n100 0 rppd w=10u l=1u b=0
xlad100 n100 n101 0 rppd w=10u l=1u b=0
xlad101 n101 n102 0 rppd w=10u l=1u b=0
xlad102 n102 n103 0 rppd w=10u l=1u b=0
xlad103 n103 n104 0 rppd w=10u l=1u b=0
xlad104 n104 n105 0 rppd w=10u l=1u b=0
xlad105 n105 n106 0 rppd w=10u l=1u b=0
xlad106 n106 n107 0 rppd w=10u l=1u b=0
xlad107 n107 n108 0 rppd w=10u l=1u b=0
xlad108 n108 n109 0 rppd w=10u l=1u b=0
xlad109 n109 n110 0 rppd w=10u l=1u b=0
xlad110 n110 n111 0 rppd w=10u l=1u b=0
xlad111 n111 n112 0 rppd w=10u l=1u b=0
xlad112 n112 n113 0 rppd w=10u l=1u b=0
xlad113 n113 n114 0 rppd w=10u l=1u b=0
xlad114 n114 n115 0 rppd w=10u l=1u b=0
xlad115 n115 n116 0 rppd w=10u l=1u b=0
xlad116 n116 n117 0 rppd w=10u l=1u b=0
xlad117 n117 n118 0 rppd w=10u l=1u b=0
xlad118 n118 n119 0 rppd w=10u l=1u b=0
xlad119 n119 n120 0 rppd w=10u l=1u b=0
xlad120 n120 n121 0 rppd w=10u l=1u b=0
xlad121 n121 n122 0 rppd w=10u l=1u b=0
xlad122 n122 n123 0 rppd w=10u l=1u b=0
xlad123 n123 n124 0 rppd w=10u l=1u b=0
xlad124 n124 n125 0 rppd w=10u l=1u b=0
xlad125 n125 n126 0 rppd w=10u l=1u b=0
xlad126 n126 n127 0 rppd w=10u l=1u b=0
xlad127 n127 n128 0 rppd w=10u l=1u b=0
xlad128 n128 n129 0 rppd w=10u l=1u b=0
xlad129 n129 n130 0 rppd w=10u l=1u b=0
xlad130 n130 n131 0 rppd w=10u l=1u b=0
xlad131 n131 n132 0 rppd w=10u l=1u b=0
xlad132 n132 n133 0 rppd w=10u l=1u b=0
xlad133 n133 n134 0 rppd w=10u l=1u b=0
xlad134 n134 n135 0 rppd w=10u l=1u b=0
xlad135 n135 0 0 rppd w=10u l=1u b=0

.control
set num_threads=1
op
let vrefp_op = v(vrefp)
let supply = v(vdd)
let low = vrefp_op - 9.375e-3
let high = vrefp_op + 9.375e-3
save v(vrefp) v(en) v(nbias) v(xrefbuf.x) v(xrefbuf.tail) i(vdd)
tran 20p 200n
let vop = op1.vrefp_op
let lowv = op1.low
let highv = op1.high
let half = op1.supply/2
meas tran vrefp_end avg v(vrefp) from=180n to=200n
meas tran ten when v(en)=$&half rise=1
meas tran tlow when v(vrefp)=$&lowv cross=last
let tsettle = tlow
if vecmax(v(vrefp)) > highv
  meas tran thigh when v(vrefp)=$&highv cross=last
  if thigh > tlow
    let tsettle = thigh
  end
end
let startup_ns = (tsettle - ten)*1e9
print startup_ns
meas tran vrefp_peak max v(vrefp) from=$&ten to=200n
let overshoot_mv = (vrefp_peak - vrefp_end)*1e3
print overshoot_mv
wrdata quick_wave.txt v(vrefp) v(nbias) v(xrefbuf.x) v(xrefbuf.tail)
.endc
.end
