* Threshold voltage search
* Takes qsearch, vth_lo and vth_hi, and leaves vth_found, with vth_edge = 1 when
* the search ran into a bracket end.
.control
let lo = vth_lo
let hi = vth_hi
alterparam q1 = $&qsearch
repeat 9
  let mid = (lo + hi) / 2
  alterparam vth = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt 0.5
    let lo = mid
  else
    let hi = mid
  end
  destroy
end
let vth_found = (lo + hi) / 2
let vth_edge = 0
if vth_found lt vth_lo + (vth_hi - vth_lo) / 256
  let vth_edge = 1
end
if vth_found gt vth_hi - (vth_hi - vth_lo) / 256
  let vth_edge = 1
end
alterparam q1 = 0
alterparam vth = $&vth_found
.endc
