Sentank calibration, whole circuit
.include circuits/sentank_coil.spice
.include circuits/sentank_osc.spice
.include circuits/sentank_analog.spice
.include circuits/sentank_logic.spice
.include circuits/sentank_top.spice
.include benches/fixture.spice
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sentank_cal.vvp"] delay=100p)

* supply, bias and readout
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout

* 20 MHz clock rising at 25 ns + k 50 ns, 200 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50

* Calibration at cap code 15 from 60 ns, EN low at 580 ns, cap code 0 from 600 ns,
* and again from 720 ns. EN rises after the first clock edge, because the logic
* takes its reset from an event on EN or CLK.
ven en_s 0 pwl(0 0 60n 0 60.2n {vdd} 580n {vdd} 580.2n 0 720n 0 720.2n {vdd})
ren en_s en 50
vcap cap_s 0 pwl(0 {vdd} 600n {vdd} 600.2n 0)
rcap0 cap_s b0 1k
rcap1 cap_s b1 1k
rcap2 cap_s b2 1k
rcap3 cap_s b3 1k

xip outp outn iref vref en clk b0 b1 b2 b3 code0 code1 code2 code3 done low high vdd 0 sentank_top

* Trapezoidal integration keeps the tank free of numerical damping; at 5 ps it
* reads the frequency within 0.05% of a 2 ps Gear run, at 10 ps within 0.3%.
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(done) v(low) v(high) v(code0) v(code1) v(code2) v(code3) i(vsup)
tran 10p 1240n
let vd = v(outp) - v(outn)
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2

* first calibration (cap 15), then the second (cap 0)
foreach run 1 2
  if $run = 1
    let ten = 60.1n
    let tnext = 580n
    let capcode = 15
  else
    let ten = 720.1n
    let tnext = 1240n
    let capcode = 0
  end
  let tdone = -1
  meas tran tdone when v(done)=half rise=$run
  let wstart = tdone + 10n
  let wstop = wstart + 50n
  let vmax = -1
  let vmin = 1
  let isup = 1
  meas tran vmax max vd from=$&wstart to=$&wstop
  meas tran vmin min vd from=$&wstart to=$&wstop
  meas tran isup avg i(vsup) from=$&wstart to=$&wstop
  let code = 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
  let flags = 2*(v(low) gt half) + (v(high) gt half)
  meas tran codef find code at=$&wstart
  meas tran flagf find flags at=$&wstart
  if tdone > ten
    let freeze = (tdone - ten) * 1e9
    echo "cap code $&capcode: frozen tail code $&codef, flags (low, high) $&flagf"
    echo "freeze_ns = $&freeze"
    if wstop < tnext
      if vmax > 0
        let amp = (vmax - vmin) / 2
        let idd = -isup * 1e3
        echo "amp_v = $&amp"
        echo "idd_ma = $&idd"
      else
        echo "amplitude measure failed at cap code $&capcode"
      end
    else
      echo "done rose after the measurement window at cap code $&capcode"
    end
  else
    echo "done never rose at cap code $&capcode"
  end
end
.endc
.end
