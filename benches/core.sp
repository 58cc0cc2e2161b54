Sentank tank loss from the core in oscillation
.include circuits/sentank_coil.spice
.include circuits/sentank_osc.spice
.include circuits/sentank_drivers.spice
.include circuits/sentank_bias.spice
.include circuits/sentank_detector.spice
.include benches/fixture.spice
.param cap=0

* supply through an ammeter at the coil's centre tap, which carries the tail current
vsup vdd 0 {vdd}
vct vdd ct 0
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout

* enable at 2 ns, tail code 1000, capacitor code through 1 kOhm
ven en_s 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_s en 50
vcode3 c3_s 0 {vdd}
rcode3 c3_s c3 1k
rcode2 c2 0 1k
rcode1 c1 0 1k
rcode0 c0 0 1k
vcap b_s 0 {vdd*(cap>0)}
rcap0 b_s b0 1k
rcap1 b_s b1 1k
rcap2 b_s b2 1k
rcap3 b_s b3 1k

* the whole load of the tank: coil, oscillator, detector and readout
xcoil outp outn ct sentank_coil
xosc outp outn iunit en c0 c1 c2 c3 b0 b1 b2 b3 vdd 0 sentank_osc
xbias iref iunit idet vdd 0 sentank_bias
xdet outp outn vref idet vdet vth vdd 0 sentank_detector
cvdet vdet 0 20f
cvth vth 0 20f

* Trapezoidal integration keeps the tank free of numerical damping.
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) i(vct)

* effective parallel resistance Rp = pi A / (2 Itail), every bit off and every bit on
foreach code 0 15
  alterparam cap=$code
  reset
  tran 10p 80n
  let vd = v(outp) - v(outn)
  let vmax = -1
  let vmin = 1
  let itail = -1
  meas tran vmax max vd from=60n to=80n
  meas tran vmin min vd from=60n to=80n
  meas tran itail avg i(vct) from=60n to=80n
  if vmax > 0.05
    if itail > 0
      let amp = (vmax - vmin) / 2
      let rp = pi * amp / (2 * itail)
      let ima = itail * 1e3
      echo "cap code $code: amplitude $&amp V at $&ima mA"
      if $code = 0
        echo "rp_cap0_ohm = $&rp"
      else
        echo "rp_cap15_ohm = $&rp"
      end
    else
      echo "tail current measure failed at cap code $code"
    end
  else
    echo "no oscillation at cap code $code"
  end
end
.endc
.end
