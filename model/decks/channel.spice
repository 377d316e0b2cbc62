Model channel deck
.include @HEADER@
.include @NETLIST@

.param cd=50f ileak=0 vth=@VTH@ q=0
.param qe=1.602176634e-19 thit=0.5n

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* crossing clock, high for the reset phase
Vclk clk_src 0 PULSE({vddd} 0 12.45n 100p 100p 12.4n 25n)
Rclk clk_src clk 1k

* reset low for the first crossing
Vrst rst_src 0 PWL(0 0 20n 0 20.2n {vddd})
Rrst rst_src rst_n 1k

* threshold
Vvth vth_src 0 {vth}
Rvth vth_src vth 1k

* sensor, and a hit 1.5 ns into the second compare phase
Cd in 0 {cd}
Ileak in 0 {ileak}
Rcal cal 0 1k
Ihit in 0 PULSE(0 {q*qe/thit} 39n 0.2n 0.2n 0.3n 1)

Xdut in cal clk rst_n vth hit vdda vddd 0 pixel_channel

.control
set num_threads=1

* bisect the switching charge
let lo = @Q_LO@
let hi = @Q_HI@
repeat @STEPS@
  let mid = (lo + hi) / 2
  alterparam q = $&mid
  reset
  save hit
  tran 20p 52n 0 50p
  meas tran decided find v(hit) at=51n
  if decided gt @HALF@
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let switching = (lo + hi) / 2
echo "result switching = $&switching"
.endc
.end
