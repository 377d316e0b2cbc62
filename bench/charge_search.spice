* Switching charge search
* Takes q_lo, q_hi and q_steps, and leaves q_found in electrons, with q_edge = 1
* when the search ran into a bracket end.
.control
let lo = q_lo
let hi = q_hi
let step = 0
repeat 16
  if step ge q_steps
    break
  end
  let mid = (lo + hi) / 2
  alterparam q1 = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt 0.5
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  destroy
end
let q_found = (lo + hi) / 2
let q_edge = 0
let q_resolution = (q_hi - q_lo) / 2 ^ q_steps
if q_found lt q_lo + q_resolution
  let q_edge = 1
end
if q_found gt q_hi - q_resolution
  let q_edge = 1
end
alterparam q1 = 0
.endc
