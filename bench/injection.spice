Injection switch bench

.param vdd=1.2 vddd=1.2
.param qe=1.602176634e-19
.param level={1000 * qe / 11f}

* supplies
Vdda vdda 0 {vdd}

* calibration line with 1 ns edges from 1 kOhm, enabled and then disabled
Vcal cal_src 0 PWL(0 0 1n 0 2n {level} 8n {level} 9n 0 20n 0 21n 0.2 27n 0.2 28n 0 40n 0)
Rcal cal_src cal_line 1k

* enable from the logic supply, off from 14 ns to 34 ns
Ven enable_src 0 PWL(0 {vddd} 14n {vddd} 15n 0 34n 0 35n {vddd})
Ren enable_src enable 1k
Ven_n enable_n_src 0 PWL(0 0 14n 0 15n {vddd} 34n {vddd} 35n 0)
Ren_n enable_n_src enable_n 1k

Xinjection cal_line cal enable enable_n vdda 0 injection

* Cinj onto the CSA input, held at its operating point
XCinj cal held cap_cmim w=2.66u l=2.66u
Vhold hold 0 0.3
Vq hold held 0

* reference Cinj driven straight from the line's source
Rref cal_src ref 1k
XCref ref held_ref cap_cmim w=2.66u l=2.66u
Vq_ref hold held_ref 0

.control
set num_threads=1

* step by 1000 e worth, then by 0.2 V
foreach run 1 2
  if $run = 2
    alterparam level = 0.2
    reset
  end
  echo "transient with the cal step of run $run"
  save cal ref vq#branch vq_ref#branch
  tran 5p 41n 0 10p

  * integrate the charge into the held plates
  let q = integ(-vq#branch)
  let q_ref = integ(-vq_ref#branch)
  meas tran q_final find q at=7.5n
  meas tran q_ref_final find q_ref at=7.5n
  let charge_ratio = q_final / q_ref_final
  echo "charge_ratio = $&charge_ratio"

  * find the last time outside 1 % of the final charge
  let window = (time ge 1.5n) and (time le 7.5n)
  let outside = abs(q - q_final) gt (0.01 * abs(q_final))
  let settle_ns = (vecmax(time * outside * window) - 1.5n) * 1e9
  echo "settle_ns = $&settle_ns"

  * take the net charge of the enable edges and disabled steps from cal
  * The plate voltage times Cinj from the reference is used here, because
  * integrating the current through the 40 to 90 e glitch of each enable edge
  * leaves about 1 e of numerical residue.
  if $run = 2
    meas tran ref_final find v(ref) at=7.5n
    let cinj = q_ref_final / ref_final
    meas tran cal_enabled find v(cal) at=13.5n
    meas tran cal_off find v(cal) at=19.5n
    meas tran cal_step find v(cal) at=26.5n
    meas tran cal_back find v(cal) at=33.5n
    meas tran cal_on find v(cal) at=40.5n
    let off_edges_e = cinj * abs(cal_off - cal_enabled) / 1.602176634e-19
    let step_e = cinj * abs(cal_step - cal_off) / 1.602176634e-19
    let step_back_e = cinj * abs(cal_back - cal_step) / 1.602176634e-19
    let on_edges_e = cinj * abs(cal_on - cal_back) / 1.602176634e-19
    echo "disabled_e = $&off_edges_e"
    echo "disabled_e = $&step_e"
    echo "disabled_e = $&step_back_e"
    echo "disabled_e = $&on_edges_e"

    * report the largest excursions on the way, edges and disabled step apart
    meas tran q_before find q at=13.5n
    meas tran q_high max q from=14n to=41n
    meas tran q_low min q from=14n to=41n
    meas tran q_off_int find q at=19.5n
    meas tran q_step_high max q from=20n to=33n
    meas tran q_step_low min q from=20n to=33n
    let edge_peak_e = max(abs(q_high - q_before), abs(q_low - q_before)) / 1.602176634e-19
    let step_peak_e = max(abs(q_step_high - q_off_int), abs(q_step_low - q_off_int)) / 1.602176634e-19
    echo "edge_peak_e = $&edge_peak_e"
    echo "step_peak_e = $&step_peak_e"
  end
  destroy all
end
.endc
.end
