Sentank start-up from enable
.include circuits/sentank_coil.spice
.include circuits/sentank_osc.spice
.include circuits/sentank_analog.spice
.include benches/fixture.spice
.param cap=0

* supply, bias and readout
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout

* enable at 20 ns and a 20 MHz clock, 200 ps edges through 50 Ohm
ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_s en 50
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50

* tail code 1000 and the capacitor code, through 1 kOhm
vcode3 c3_s 0 {vdd}
rcode3 c3_s c3 1k
rcode2 c2 0 1k
rcode1 c1 0 1k
rcode0 c0 0 1k
vcap0 b0_s 0 {vdd*(floor(cap/1)-2*floor(cap/2))}
vcap1 b1_s 0 {vdd*(floor(cap/2)-2*floor(cap/4))}
vcap2 b2_s 0 {vdd*(floor(cap/4)-2*floor(cap/8))}
vcap3 b3_s 0 {vdd*(floor(cap/8)-2*floor(cap/16))}
rcap0 b0_s b0 1k
rcap1 b1_s b1 1k
rcap2 b2_s b2 1k
rcap3 b3_s b3 1k

xip outp outn iref vref en clk b0 b1 b2 b3 c0 c1 c2 c3 cmp vdd 0 sentank_analog

* Trapezoidal integration keeps the tank free of numerical damping.
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn)
foreach code 0 15
  alterparam cap=$code
  reset
  tran 10p 250n
  let vd = v(outp) - v(outn)

  * final amplitude over the last 50 ns, then the first rise through 90% of it
  let afin = -1
  let tcross = -1
  meas tran afin max vd from=200n to=250n
  let a90 = 0.9 * afin
  meas tran tcross when vd=a90 rise=1
  if afin > 0.05
    if tcross > 20.1n
      let t90 = (tcross - 20.1n) * 1e9
      echo "cap code $code final amplitude $&afin V"
      echo "t90_ns = $&t90"
    else
      echo "t90 measure failed at cap code $code"
    end
  else
    echo "no oscillation at cap code $code"
  end
end
.endc
.end
