Sentank comparator trip through the detector
.include benches/fixture.spice
.param fosc=3.5g

* supply, chip bias and the IP's bias mirror
vsup vdd 0 {vdd}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd 0 sentank_bias
rtail iunit 0 2k

* differential amplitude ramp from 0.52 V to 0.66 V between 100 ns and 1100 ns
venv env 0 pwl(0 0.52 100n 0.52 1100n 0.66)

* tank drive at the supply common mode, 100 Ohm each side
bsrcp srcp 0 v=v(vdd) + 0.5*v(env)*sin(2*pi*fosc*time)
bsrcn srcn 0 v=v(vdd) - 0.5*v(env)*sin(2*pi*fosc*time)
rsp srcp outp 100
rsn srcn outn 100

* 20 MHz clock falling at k 50 ns, 200 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50

xdet outp outn vref idet vdet vth vdd 0 sentank_detector
xcmp vdet vth clk cmp vdd 0 sentank_comparator
xload cmp_l cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(cmp) v(env) v(clk) v(vdd) v(xcmp.s)
tran 10p 1150n
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2

* first decision high, taken on the falling clock edge before CMP rose
let tcmp = -1
meas tran tcmp when v(cmp)=half rise=1 td=60n
if tcmp > 60n
  let tdec = floor(tcmp / 50n + 1e-6) * 50n
  let tprev = tdec - 50n
  let anow = -1
  let aprev = -1
  meas tran anow find v(env) at=$&tdec
  meas tran aprev find v(env) at=$&tprev
  if aprev > 0
    let trip = (anow + aprev) / 2
    let tdecns = tdec * 1e9
    echo "first high decision at $&tdecns ns"
    echo "trip_amp_v = $&trip"
  else
    echo "trip measure failed"
  end
else
  echo "comparator never tripped"
end

* decision time at the last falling edge
let tckf = -1
let tsr = -1
meas tran tckf when v(clk)=half fall=last
meas tran tsr when v(xcmp.s)=half rise=last
if tsr > tckf
  let tdecide = (tsr - tckf) * 1e9
  echo "decide_ns = $&tdecide"
end
.endc
.end
