bagra bias: line settling at enable with the buffer's gates on a copy of nbias
.include $ROOT/benches/bench_drivers.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vbench vbench 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 1k
iibias vdd ibias {ibias}
xenable en vbench bench_step delay=20n

xbias ibias en nbias pbias vwell ntail ptail vdd 0 bagra_bias
* The buffer sees a buffered copy of nbias, so its gate charge never reaches the line.
* The copy's current is the charge that the buffer's tail and sink draw from nbias.
ebuffer nbias_copy 0 nbias 0 1
xrefbuf vref vrefp en nbias_copy vdd 0 bagra_refbuf
xladder vrefp 0 0 rppd w=10u l=136u b=0

* tail devices of 16 N and 15 P slices, drains held near their levels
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
xpt0 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt1 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt2 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt3 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt4 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt5 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt6 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt7 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt8 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt9 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt10 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt11 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt12 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt13 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt14 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt15 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt16 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt17 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt18 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt19 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt20 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt21 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt22 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt23 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt24 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt25 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt26 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt27 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt28 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2
xpt29 pd ptail vload vwell sg13_lv_pmos w=4u l=0.5u ng=2

.control
set num_threads=1
save i(ebuffer) v(vdd) v(xbias.nref) v(nbias) v(pbias) v(ntail) v(ptail) v(vwell) v(vrefp) v(en) i(vdd)
tran 20p 150n
* settling of the four lines after en: centred 5 ns mean against the mean of the last 20 ns
let supply = v(vdd)[0]
let halfsupply = supply/2
let tstop = time[length(time)-1]
let tfinal = tstop - 20e-9
meas tran ten when v(en)=$&halfsupply rise=1
meas tran idd_off avg i(vdd) from=8n to=18n
let idd_off_ua = -idd_off*1e6
meas tran idd_on avg i(vdd) from=$&tfinal to=$&tstop
let idd_on_ua = -idd_on*1e6
meas tran nbias_end avg v(nbias) from=$&tfinal to=$&tstop
meas tran pbias_end avg v(pbias) from=$&tfinal to=$&tstop
meas tran ntail_end avg v(ntail) from=$&tfinal to=$&tstop
meas tran ptail_end avg v(ptail) from=$&tfinal to=$&tstop
meas tran vwell_end avg v(vwell) from=$&tfinal to=$&tstop
meas tran vrefp_end avg v(vrefp) from=$&tfinal to=$&tstop
let pbias_vsg = supply - pbias_end
let ptail_vsg = supply - ptail_end

set ten_s = $&ten
set nbias_f = $&nbias_end
set pbias_f = $&pbias_end
set ntail_f = $&ntail_end
set ptail_f = $&ptail_end
set pbias_b = $&pbias_vsg
set ptail_b = $&ptail_vsg

* one-cycle means from the running integral on a uniform grid
linearize v(nbias) v(pbias) v(ntail) v(ptail)
let dt = time[1] - time[0]
let half = floor(2.5e-9/dt + 0.5)
let last = length(time) - 1
let tmid = time[half, last - half]
let nb = integ(v(nbias))
let pb = integ(v(pbias))
let nt = integ(v(ntail))
let pt = integ(v(ptail))
let span = 2*half*dt
let nbias_mean = (nb[2*half, last] - nb[0, last - 2*half])/span
let pbias_mean = (pb[2*half, last] - pb[0, last - 2*half])/span
let ntail_mean = (nt[2*half, last] - nt[0, last - 2*half])/span
let ptail_mean = (pt[2*half, last] - pt[0, last - 2*half])/span
let nbias_out = abs(nbias_mean - $nbias_f) gt 0.01*$nbias_f
let pbias_out = abs(pbias_mean - $pbias_f) gt 0.01*$pbias_b
let ntail_out = abs(ntail_mean - $ntail_f) gt 0.01*$ntail_f
let ptail_out = abs(ptail_mean - $ptail_f) gt 0.01*$ptail_b
let nbias_ns = (vecmax(nbias_out*tmid) - $ten_s)*1e9
let pbias_ns = (vecmax(pbias_out*tmid) - $ten_s)*1e9
let ntail_ns = (vecmax(ntail_out*tmid) - $ten_s)*1e9
let ptail_ns = (vecmax(ptail_out*tmid) - $ten_s)*1e9
print nbias_ns pbias_ns ntail_ns ptail_ns
setplot tran1
print nbias_end pbias_end ntail_end ptail_end vwell_end vrefp_end
print pbias_vsg ptail_vsg idd_off_ua idd_on_ua
wrdata settle_wave.txt v(xbias.nref) v(nbias) v(pbias) v(ntail) v(ptail) v(vrefp)

* Charge that the buffer's gates draw from nbias at enable and return as vrefp rises.
* The split at 50 ns (30 ns after en) suits ss_cold, where vrefp leaves ground later.
meas tran charge_start integ i(ebuffer) from=$ten_s to=50n
meas tran charge_rise integ i(ebuffer) from=50n to=150n
let drawn_fc = -charge_start*1e15
let returned_fc = charge_rise*1e15
print drawn_fc returned_fc
.endc
.end
