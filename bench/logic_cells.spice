Pixel logic on the kit cells

.param vdd=1.2 vddd=1.2
.include build/logic/pixel_logic.spice

* supply
Vddd vddd 0 {vddd}

* reset low at the operating point and again from 127 ns to 137 ns
Vrst rst_src 0 PWL(0 0 10n 0 10.1n {vddd} 127n {vddd} 127.1n 0 137n 0 137.1n {vddd})
Rrst rst_src rst_n 1k

* configuration clock, rising at 50 ns and every 50 ns after
Vclk clk_src 0 PULSE(0 {vddd} 50n 100p 100p 24.9n 50n)
Rclk clk_src cfg_clk 1k

* configuration input high from 30 ns to 180 ns, so the edges take 1, 1, 1, 0, 0
Vcfg cfg_src 0 PWL(0 0 30n 0 30.1n {vddd} 180n {vddd} 180.1n 0)
Rcfg cfg_src cfg_in 1k

* decision pulses around every check
Vhit hit_src 0 PWL(0 0 2n 0 2.1n {vddd} 8n {vddd} 8.1n 0
+ 55n 0 55.1n {vddd} 70n {vddd} 70.1n 0
+ 105n 0 105.1n {vddd} 120n {vddd} 120.1n 0
+ 130n 0 130.1n {vddd} 136n {vddd} 136.1n 0
+ 160n 0 160.1n {vddd} 170n {vddd} 170.1n 0
+ 210n 0 210.1n {vddd} 220n {vddd} 220.1n 0
+ 260n 0 260.1n {vddd} 270n {vddd} 270.1n 0)
Rhit hit_src hit 1k

* synthesised logic with wire loads
Xdut rst_n cfg_clk cfg_in cfg_out hit hit_out inject inject_n vddd 0 pixel_logic
Xw_cfg_out cfg_out 0 cparasitic c=5f
Xw_hit_out hit_out 0 cparasitic c=5f
Xw_inject inject 0 cparasitic c=2f
Xw_inject_n inject_n 0 cparasitic c=2f

.control
set num_threads=1
save hit_out cfg_out inject inject_n vddd
tran 20p 280n 0 100p

* Check every output at each time. Reset leaves the pixel unmasked with
* injection disabled, and two ones mask it and enable injection. After the
* second reset a 1 masks it alone, a 0 moves that 1 into the injection
* enable, and a last 0 clears both.
compose check_ns values 6 20 60 115 133 165 215 225 265
compose hit_out_high values 1 0 0 0 1 0 1 0 1
compose inject_high values 0 0 0 1 0 0 1 1 0
let errors = 0
meas tran supply find v(vddd) at=1n
let count = length(check_ns)
let k = 0
while k lt count
  let at_ns = check_ns[k]
  let at = at_ns * 1e-9
  let want_hit_out = hit_out_high[k] * supply
  let want_inject = inject_high[k] * supply
  let want_inject_n = supply - want_inject
  meas tran hit_out_v find v(hit_out) at=$&at
  meas tran cfg_out_v find v(cfg_out) at=$&at
  meas tran inject_v find v(inject) at=$&at
  meas tran inject_n_v find v(inject_n) at=$&at
  if abs(hit_out_v - want_hit_out) gt 0.1 * supply
    echo "error at $&at_ns ns: hit_out is $&hit_out_v V"
    let errors = errors + 1
  end
  if abs(cfg_out_v - want_inject) gt 0.1 * supply
    echo "error at $&at_ns ns: cfg_out is $&cfg_out_v V"
    let errors = errors + 1
  end
  if abs(inject_v - want_inject) gt 0.1 * supply
    echo "error at $&at_ns ns: inject is $&inject_v V"
    let errors = errors + 1
  end
  if abs(inject_n_v - want_inject_n) gt 0.1 * supply
    echo "error at $&at_ns ns: inject_n is $&inject_n_v V"
    let errors = errors + 1
  end
  echo "checked $&at_ns ns"
  let k = k + 1
end

* print the figures
echo "errors = $&errors"
.endc
.end
