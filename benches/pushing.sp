Sentank supply pushing at the calibrated code
.include circuits/sentank_coil.spice
.include circuits/sentank_drivers_gates.spice
.include circuits/sentank_logic.spice
.include circuits/sentank_top_gates.spice
.include benches/fixture.spice
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sentank_cal.vvp"] delay=100p)

* supply at its corner value, 50 mV below from 535.1 ns and 50 mV above from 605.1 ns
vsup vsup 0 pwl(0 {vdd} 535.1n {vdd} 536.1n {vdd-0.05} 605.1n {vdd-0.05} 606.1n {vdd+0.05})
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout

* 20 MHz clock rising at 0.1 ns + k 50 ns, 200 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50

* calibration at cap code 0 from 35.2 ns
ven en_s 0 pwl(0 0 35.1n 0 35.3n {vdd})
ren en_s en 50
rcap0 b0 0 1k
rcap1 b1 0 1k
rcap2 b2 0 1k
rcap3 b3 0 1k

xip outp outn iref vref en clk b0 b1 b2 b3 code0 code1 code2 code3 done low high vdd 0 sentank_top_gates

* Trapezoidal integration keeps the tank free of numerical damping. At a fixed
* 10 ps step it runs the tank 0.49% slow (3.8517 GHz against 3.8699 GHz at 2 ps,
* capacitor code 0), so the printed frequency reads low by up to that much.
.options method=trap reltol=1e-3
.control
set num_threads=1

* Keep the truncation tolerance of 1 that ngspice sets for a circuit with XSPICE
* devices. The pushing figure depends on the step pattern. At ss_cold, with the
* bias mirror of commit 2030003, it read 43.6 MHz/V here, 39.1 MHz/V with the
* default tolerance of 7 (every step 10 ps) and 36.1 MHz/V at a fixed 5 ps step.
save v(vdd) v(outp) v(outn) v(done)
tran 10p 665.1n
let vd = v(outp) - v(outn)
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2

* frequency over 100 periods in each window, after the code froze
let tdone = -1
meas tran tdone when v(done)=half rise=1
if tdone > 35.2n
  if tdone < 490.1n
    let fnom = -1
    let flow = -1
    let fhigh = -1
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=495.1n
    meas tran t2 when vd=0 rise=101 td=495.1n
    if t2 > t1
      let fnom = 100 / (t2 - t1)
    end
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=560.1n
    meas tran t2 when vd=0 rise=101 td=560.1n
    if t2 > t1
      let flow = 100 / (t2 - t1)
    end
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 td=630.1n
    meas tran t2 when vd=0 rise=101 td=630.1n
    if t2 > t1
      let fhigh = 100 / (t2 - t1)
    end
    if fnom > 0
      if flow > 0
        if fhigh > 0
          let push = abs(fhigh - flow) / 0.1 / 1e6
          let fghz = fnom / 1e9
          echo "frequency $&fghz GHz at the corner supply"
          echo "mhz_per_v = $&push"
        else
          echo "frequency measure failed above the supply"
        end
      else
        echo "frequency measure failed below the supply"
      end
    else
      echo "frequency measure failed at the supply"
    end
  else
    echo "done rose too late for the pushing windows"
  end
else
  echo "done never rose"
end
.endc
.end
