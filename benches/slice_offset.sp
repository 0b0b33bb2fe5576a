* bagra slice offset, P kind at tap 15 and N kind at tap 16, threshold by bisection

* KLU solver: the same thresholds in every draw as with Sparse, in less time (runs/cpu/cycle_cost.md)
.option klu

.include $ROOT/benches/slice_pair.inc

.control
save v(q15) v(q16) v(vdd)
op
let supply = v(vdd)
setplot const
let vh = op1.supply / 2
let tap15 = 0.85 * 85 / 136
let tap16 = 0.85 * 88 / 136
let lop = tap15 - 0.12
let hip = tap15 + 0.12
let lon = tap16 - 0.12
let hin = tap16 + 0.12

* one evaluation from the settled input per step, both slices at once
* 12 halvings of 240 mV leave 0.06 mV
repeat 12
  let midp = (lop + hip) / 2
  let midn = (lon + hin) / 2
  alter @vinp[dc] = $&midp
  alter @vinn[dc] = $&midn
  tran 10p 3.5n 0 20p
  meas tran qp find v(q15) at=3.45n
  meas tran qn find v(q16) at=3.45n
  set carry = ( "$&qp" "$&qn" )
  setplot const
  if $carry[1] > vh
    let hip = midp
  else
    let lop = midp
  end
  if $carry[2] > vh
    let hin = midn
  else
    let lon = midn
  end
end

* a threshold at either end of the search range is no measurement
let offset_p_mv = ((lop + hip) / 2 - tap15) * 1000
let offset_n_mv = ((lon + hin) / 2 - tap16) * 1000
let edge = 119.5
if (abs(offset_p_mv) gt edge) or (abs(offset_n_mv) gt edge)
  echo offset_p_mv = out_of_range
  echo offset_n_mv = out_of_range
else
  print offset_p_mv offset_n_mv
end
rusage all
.endc

.end
