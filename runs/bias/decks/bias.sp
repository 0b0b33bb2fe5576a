bias start-up with the tail lines' gate loads
.include $ROOT/benches/bench_drivers.inc
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_source vref_source 0 {vref}
rvref vref_source vref 1k
iibias vbench ibias {ibias}
xenable en vbench bench_step delay=20n
xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias
xrefbuf vref vrefp en nbias vdd 0 bagra_refbuf
xladder vrefp 0 0 rppd w=10u l=136u b=0
vnd nd 0 0.25
vpd pd 0 {vdd-0.3}
xnt0 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt1 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt2 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt3 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt4 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt5 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt6 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt7 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt8 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt9 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt10 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt11 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt12 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt13 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt14 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt15 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt16 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt17 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt18 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt19 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt20 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt21 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt22 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt23 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt24 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt25 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt26 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt27 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt28 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt29 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt30 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xnt31 nd ntail 0 0 sg13_lv_nmos w=4u l=0.5u
xpt0 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt1 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt2 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt3 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt4 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt5 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt6 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt7 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt8 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt9 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt10 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt11 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt12 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt13 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt14 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt15 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt16 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt17 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt18 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt19 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt20 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt21 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt22 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt23 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt24 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt25 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt26 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt27 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt28 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt29 pd ptail vdd vwell sg13_lv_pmos w=4u l=0.5u ng=2
.control
set num_threads=1
op
let n_op = v(ntail)
let p_op = v(vdd) - v(ptail)
let b_op = v(nbias)
tran 50p 200n
meas tran ten when v(en)={vdd/2} rise=1
meas tran nend avg v(ntail) from=180n to=200n
meas tran pend avg v(ptail) from=180n to=200n
let nb = nend*0.01
let pb = (v(vdd)[0] - pend)*0.01
let tn = ten
let tp = ten
let ts = ten
while ts < 175e-9
let te = ts + 5e-9
meas tran nm avg v(ntail) from=$&ts to=$&te
meas tran pm avg v(ptail) from=$&ts to=$&te
if abs(nm - nend) > nb
let tn = te
end
if abs(pm - pend) > pb
let tp = te
end
let ts = te
end
let ntail_ns = (tn - ten)*1e9
let ptail_ns = (tp - ten)*1e9
print ntail_ns ptail_ns
print op1.n_op op1.p_op op1.b_op nend pend
wrdata wave.txt v(ntail) v(ptail) v(nbias) v(pbias) v(en)
.endc
.end
