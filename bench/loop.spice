Amplifier loop stability
* Tian's probe: M. Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001.

.param cd=50f ileak=0
.param az=1 hold_a=0.3 hold_b=0.3

* With 1 GOhm holds the compare-phase operating point at ss_cold with 0.5 nA
* leakage fell back to a transient one. The comparator lies outside both
* loops, so 100 MOhm costs nothing here.
.param rhold=100meg

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias
Xbias vbp vbn vkt vbl vdda 0 bias

* sensor, leakage and injection capacitor
Cd in 0 {cd}
Ileak in 0 {ileak}
XCinj cal in cap_cmim w=2.66u l=2.66u
Rcal cal 0 1k

* amplifier chain with both probes
Xcsa in out_csa vbp vdda 0 csa
Vamp out_csa out DC 0 AC 0
Iamp 0 out_csa DC 0 AC 0
Xfeedback in out comp vbl vkt vdda 0 feedback
Vcomp comp in DC 0 AC 0
Icomp 0 comp DC 0 AC 0
Xfollower out sf vbn vdda 0 follower

* comparator load
.include bench/comparator_held.spice

* estimated wire loads between blocks
Xw_in in 0 cparasitic c=3f
Xw_out out 0 cparasitic c=2f
Xw_sf sf 0 cparasitic c=2f
Xw_vbp vbp 0 cparasitic c=3f
Xw_vbn vbn 0 cparasitic c=2f
Xw_vkt vkt 0 cparasitic c=1f
Xw_vbl vbl 0 cparasitic c=1f

.control
set num_threads=1

* find the zeroed voltages in the reset phase
echo "operating point in the reset phase"
op
set reset_plot = $curplot

* Keep the figures in the constant plot, because every analysis opens a new
* plot and hides the vectors of the one before.
setplot const
let zero_a = {$reset_plot}.v(xcomparator.a)
let zero_b = {$reset_plot}.v(xcomparator.b)
let out_dc_v = 0
let pm_amplifier_deg = 1000
let pm_compensation_deg = 1000
let amp_unity_mhz = 0
let comp_dc_gain = 0
let comp_peak_gain = 0
let amp_found = 1
let leak = 0
let probe = 0
let valid = 0

* hold the comparator in its compare phase
alterparam az = 0
alterparam hold_a = $&zero_a
alterparam hold_b = $&zero_b

repeat 2
  let ileak_now = leak * 0.5e-9
  alterparam ileak = $&ileak_now
  reset

  * check the compare-phase operating point
  echo "operating point at $&ileak_now A leakage"
  op
  let held = abs(v(xcomparator.a) - zero_a)
  if held gt 5m
    echo "note: the operating point left the comparator input off its zero, so no margin is judged"
    let pm_amplifier_deg = -1000
    let pm_compensation_deg = -1000
  end
  if leak eq 0
    let out_dc_v = v(out)
  end

  let probe = 0
  repeat 2

    * Drop the plots of the last loop, so that a failed analysis leaves no
    * old vectors behind to be measured.
    destroy all
    let valid = 0

    * inject a voltage, then a current, at one break
    if probe eq 0
      echo "amplifier loop"
      alter @vamp[acmag] = 1
      alter @iamp[acmag] = 0
      alter @vcomp[acmag] = 0
      alter @icomp[acmag] = 0
      ac dec 20 1 10g
      set voltage_plot = $curplot
      alter @vamp[acmag] = 0
      alter @iamp[acmag] = 1
      ac dec 20 1 10g
      let driven = {$voltage_plot}.v(out_csa)
      let load = {$voltage_plot}.v(out)
      let iprobe = i(vamp)
    else
      echo "compensation loop"
      alter @vamp[acmag] = 0
      alter @iamp[acmag] = 0
      alter @vcomp[acmag] = 1
      alter @icomp[acmag] = 0
      ac dec 20 1 10g
      set voltage_plot = $curplot
      alter @vcomp[acmag] = 0
      alter @icomp[acmag] = 1
      ac dec 20 1 10g
      let driven = {$voltage_plot}.v(comp)
      let load = {$voltage_plot}.v(in)
      let iprobe = i(vcomp)
    end

    * combine the voltage and current loop gains
    let tv = -driven / load
    let ti = (1 - iprobe) / iprobe
    let tloop = (tv * ti - 1) / (tv + ti + 2)

    * Unwrap the phase from the lowest frequency. A loop that is not negative
    * feedback there has no meaningful margin and is failed below.
    let gain_db = db(tloop)
    let margin = 180 + cph(tloop) * 180 / pi
    let low_real = real(tloop[0])
    let points = length(gain_db)
    let valid = points gt 100

    * find the worst margin over every unity crossing
    let pm = 1000
    let unity = 0
    let crossings = 0
    let k = 1
    let points_scan = 0
    if valid gt 0
      let points_scan = points
    end

    * Scan at most 400 points, more than the 201 of the sweep, so that an
    * invalid length can't run the loop on.
    repeat 400
      if k ge points_scan
        break
      end
      let a = gain_db[k - 1]
      let b = gain_db[k]
      if a * b le 0
        if a ne b
          let crossings = crossings + 1
          let frac = a / (a - b)
          let pm_k = margin[k - 1] + frac * (margin[k] - margin[k - 1])
          let f_k = 10 ^ (log10(frequency[k - 1]) + frac * (log10(frequency[k]) - log10(frequency[k - 1])))
          if pm_k lt pm
            let pm = pm_k
            let unity = real(f_k)
          end
        end
      end
      let k = k + 1
    end
    if valid eq 0
      echo "note: no loop gain was measured"
      let crossings = -1
      let pm = -1000
    else
      if low_real le 0
        echo "note: the loop gain is not negative feedback at the lowest frequency"
        let pm = -1000
      end
      echo "unity crossings: $&crossings, worst margin $&pm deg at $&unity Hz"
    end

    * keep the worse figure of the two leakages
    if probe eq 0
      if crossings eq 0
        let amp_found = 0
      end
      if pm lt pm_amplifier_deg
        let pm_amplifier_deg = pm
        let amp_unity_mhz = unity / 1e6
      end
    else
      let dc_gain = 1000
      let peak_gain = 1000
      if valid gt 0
        let dc_gain = mag(tloop[0])
        let peak_gain = maximum(mag(tloop[1, points - 1]))
        echo "loop gain $&dc_gain at the lowest frequency, peak $&peak_gain above it"
      end
      if crossings eq 0
        let pm = 180
      end
      if pm lt pm_compensation_deg
        let pm_compensation_deg = pm
      end
      if dc_gain gt comp_dc_gain
        let comp_dc_gain = dc_gain
      end
      if peak_gain gt comp_peak_gain
        let comp_peak_gain = peak_gain
      end
    end
    let probe = probe + 1
  end
  let leak = leak + 1
end

* report no margin if the amplifier loop never crossed unity
if amp_found eq 0
  echo "note: the amplifier loop gain never crossed unity"
  let pm_amplifier_deg = 0
end
echo "out_dc_v = $&out_dc_v"
echo "pm_amplifier_deg = $&pm_amplifier_deg"
echo "amp_unity_mhz = $&amp_unity_mhz"
echo "pm_compensation_deg = $&pm_compensation_deg"
echo "comp_dc_gain = $&comp_dc_gain"
echo "comp_peak_gain = $&comp_peak_gain"
.endc
.end
