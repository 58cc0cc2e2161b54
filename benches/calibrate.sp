Sentank calibration, whole circuit
.include circuits/sentank_coil.spice
.include circuits/sentank_drivers_gates.spice
.include circuits/sentank_logic.spice
.include circuits/sentank_top_gates.spice
.include benches/fixture.spice
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sentank_cal.vvp"] delay=100p)

* supply, bias and readout
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout

* 20 MHz clock rising at 0.1 ns + k 50 ns, 200 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50

* Calibration at cap code 15 from 35.2 ns, EN low at 555.2 ns, cap code 0 from
* 575.2 ns, and again from 695.2 ns. EN rises after the first rising clock
* edge, because the logic takes its reset from a clock edge with EN low.
ven en_s 0 pwl(0 0 35.1n 0 35.3n {vdd} 555.1n {vdd} 555.3n 0 695.1n 0 695.3n {vdd})
ren en_s en 50
vcap cap_s 0 pwl(0 {vdd} 575.1n {vdd} 575.3n 0)
rcap0 cap_s b0 1k
rcap1 cap_s b1 1k
rcap2 cap_s b2 1k
rcap3 cap_s b3 1k

xip outp outn iref vref en clk b0 b1 b2 b3 code0 code1 code2 code3 done low high vdd 0 sentank_top_gates

* Trapezoidal integration keeps the tank free of numerical damping. At a fixed
* 10 ps step it runs the tank 0.49% slow (3.8517 GHz against 3.8699 GHz at 2 ps,
* capacitor code 0), and at 20 ps about four times that. No figure here reads
* the frequency, and against 10 ps the 20 ps step moved the amplitudes by 2 to
* 5 mV and every other figure by less.
.options method=trap reltol=1e-3
.control
set num_threads=1

* Hold the truncation tolerance at its default of 7. Ngspice lowers it to 1 for
* a circuit with XSPICE devices, which rejected a sixth of the time points at a
* 10 ps step.
set xtrtol=7
save v(vdd) v(outp) v(outn) v(done) v(low) v(high) v(code0) v(code1) v(code2) v(code3) i(vsup)
tran 20p 1215.1n
let vd = v(outp) - v(outn)
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2

* supply current with EN low, well after the tail turned off
let isleep = 1
meas tran isleep avg i(vsup) from=640n to=690n
if isleep < 0
  let iddoff = -isleep * 1e3
  echo "idd_off_ma = $&iddoff"
else
  echo "EN-low current measure failed"
end

* first calibration (cap 15), then the second (cap 0)
foreach run 1 2
  if $run = 1
    let ten = 35.2n
    let tnext = 555.1n
    let capcode = 15
  else
    let ten = 695.2n
    let tnext = 1215.1n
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
  let lowbit = v(low) gt half
  let highbit = v(high) gt half
  let codef = -1
  let lowflag = -1
  let highflag = -1
  let isearch = 1
  meas tran codef find code at=$&wstart
  meas tran lowflag find lowbit at=$&wstart
  meas tran highflag find highbit at=$&wstart
  if tdone > ten
    meas tran isearch avg i(vsup) from=$&ten to=$&tdone
    let freeze = (tdone - ten) * 1e9
    echo "cap code $&capcode: frozen tail code $&codef"
    echo "freeze_ns = $&freeze"
    if lowflag > -1
      if highflag > -1
        echo "low_flag = $&lowflag"
        echo "high_flag = $&highflag"
      else
        echo "HIGH measure failed at cap code $&capcode"
      end
    else
      echo "LOW measure failed at cap code $&capcode"
    end
    if isearch < 0
      let idds = -isearch * 1e3
      echo "idd_search_ma = $&idds"
    else
      echo "search current measure failed at cap code $&capcode"
    end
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
