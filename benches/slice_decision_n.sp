* bagra_slice_n decision time at tap 16, alone, 4.7 mV either side of its threshold

* supplies
Vdd vdd 0 {vdd}

* Input through the 1 kOhm source with the gate load of the other slices, and taps 15
* and 16 through about the ladder's resistance at mid-span
Vin vsrc 0 pwl(0 0.55 1u 0.55)
Rsrc vsrc vin 1k
XCrest vin 0 cap_cmim w=30u l=30u
Vtaplo tlo 0 {vref * 85 / 136}
Rtaplo tlo tap_lo 1k
Vtaphi thi 0 {vref * 88 / 136}
Rtaphi thi tap_hi 1k

* tail bias: a copy of the bias block's reference diode on 10 uA
XNdiode nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u
Inbias vdd nbias 10u
Cnbias nbias 0 0.3p

* clock: complementary edges, each through two kit inverters
Vclk clks 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
Vclkb clkbs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.5n 0 3.55n {vdd})
Xc1 c1 clks vdd 0 sg13g2_inv_2
Xc2 clkp c1 vdd 0 sg13g2_inv_8
Xc3 c2 clkbs vdd 0 sg13g2_inv_2
Xc4 clkn c2 vdd 0 sg13g2_inv_8

* enable, low at power-up so q starts low
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xe1 e1 ens vdd 0 sg13g2_inv_1
Xe2 en e1 vdd 0 sg13g2_inv_1

* slice under test, loaded by one kit inverter
Xslice vin tap_lo tap_hi clkp clkn en nbias q vdd 0 bagra_slice_n
Xload qb q vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(q) v(clkp) v(vdd) v(tap_hi)
op
let supply = v(vdd)
let tap = v(tap_hi)
setplot const
let vh = op1.supply / 2
let vddv = op1.supply
let tapv = op1.tap
set vhs = "$&vh"
set vdds = "$&vddv"
let bad = 0

* evaluation edge at 1 ns; a second one at 31 ns after the input has settled
set wave1 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 )
set waveb1 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds )
set wave2 = ( 0 0 1n 0 1.05n $vdds 3.5n $vdds 3.55n 0 31n 0 31.05n $vdds 33.5n $vdds 33.55n 0 )
set waveb2 = ( 0 $vdds 1n $vdds 1.05n 0 3.5n 0 3.55n $vdds 31n $vdds 31.05n 0 33.5n 0 33.55n $vdds )

* threshold by bisection, one evaluation from the settled input
let lo = tapv - 0.03
let hi = tapv + 0.03
alter @vclk[pwl] = [ $wave1 ]
alter @vclkb[pwl] = [ $waveb1 ]
repeat 10
  let mid = (lo + hi) / 2
  alter @vin[pwl] = [ 0 $&mid 1u $&mid ]
  tran 10p 3.5n 0 20p
  meas tran qend find v(q) at=3.45n
  set carry = "$&qend"
  setplot const
  let qe = $carry
  if qe > vh
    let hi = mid
  else
    let lo = mid
  end
end
let thr = (lo + hi) / 2
let offset_mv = (thr - tapv) * 1000
echo "threshold $&thr V, $&offset_mv mV from the tap"
if abs(offset_mv) gt 29.5
  let bad = 1
end

* q rises at thr + 4.7 mV, then falls at thr - 4.7 mV after a held-off settle
let vup = thr + 0.0047
let vdn = thr - 0.0047
alter @vclk[pwl] = [ $wave2 ]
alter @vclkb[pwl] = [ $waveb2 ]
alter @vin[pwl] = [ 0 $&vup 4n $&vup 4.5n $&vdn 1u $&vdn ]
tran 10p 34n 0 50p

* the N slice evaluates while clkp is high
meas tran tclk1 when v(clkp)=$vhs rise=1
meas tran tclk2 when v(clkp)=$vhs rise=2
let tq1 = -1
let tq2 = -1
meas tran tq1 when v(q)=$vhs rise=1 from=1n to=3.5n
meas tran tq2 when v(q)=$vhs fall=1 from=31n to=33.5n
let tup = (tq1 - tclk1) * 1e9
let tdn = (tq2 - tclk2) * 1e9
let miss = (tq1 lt 0) or (tq2 lt 0)
set carry = ( "$&tup" "$&tdn" "$&miss" )
setplot const
let tup = $carry[1]
let tdn = $carry[2]
let miss = $carry[3]
echo "decision up $&tup ns, down $&tdn ns"
if miss
  let bad = 1
end

if bad > 0
  echo tdec_n_ns = unresolved
else
  let tdec_n_ns = tup
  if tdn > tup
    let tdec_n_ns = tdn
  end
  print tdec_n_ns
end
rusage all
.endc

.end
