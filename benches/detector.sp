Sentank detector bench

.param atrip=0.59 fosc=3.5g

* supply and bias
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 0.75
rref vrefsrc vref 2k
ibias 0 ibias 10u
rbias vdd ibias 20meg

* amplitude steps
* The tank starts at rest with the bias up, as at the enable edge, then steps
* to 0.9, 1.0, 1.1 and 0.99 of the trip target.
venv env 0 pwl(0 0 1n 0 1.2n {0.9*atrip} 200n {0.9*atrip} 200.2n {atrip} 240n {atrip}
+ 240.2n {1.1*atrip} 280n {1.1*atrip} 280.2n {0.99*atrip} 330n {0.99*atrip})

* tank drive at the supply common mode, 100 Ohm each side
bsrcp srcp 0 v=v(vdd) + 0.5*v(env)*sin(2*pi*fosc*time)
bsrcn srcn 0 v=v(vdd) - 0.5*v(env)*sin(2*pi*fosc*time)
vacp srcp drvp dc 0 ac 0.5
vacn srcn drvn dc 0 ac 0.5 180
rsp drvp outp 100
rsn drvn outn 100

xdet outp outn vref ibias vdet vth vdd 0 sentank_detector

* comparator input load
cldet vdet 0 10f
clth vth 0 10f

* difference filtered over 1 ns to remove the carrier ripple
bdiff diff 0 v=v(vdet)-v(vth)
rfilt diff diffs 1k
cfilt diffs 0 1p

.control
set num_threads=1
option method=gear reltol=1e-4

* rest point
op
let vdet_rest = v(vdet)
let vth_rest = v(vth)
echo "vdet_rest_v = $&vdet_rest"
echo "vth_rest_v = $&vth_rest"

* tank load at the carrier
ac lin 1 3.5g 3.5g
let ydiff = (v(drvp)-v(outp))/100/(v(outp)-v(outn))
let cload = imag(ydiff)/(2*pi*3.5e9)*1e15
let rload = 1/real(ydiff)/1e3
echo "cload_ff = $&cload"
echo "rload_kohm = $&rload"

* start and amplitude steps
save v(outp) v(outn) v(vdet) v(vth) v(diffs) i(vdd)
tran 5p 330n 0 5p
let vpin = v(outp)-v(outn)
let diff = v(diffs)

* average the last 10 ns of each plateau
let d1 = 1
let d2 = 1
let d3 = 1
let d4 = 1
meas tran d1 avg diff from=190n to=200n
meas tran d2 avg diff from=230n to=240n
meas tran d3 avg diff from=270n to=280n
meas tran d4 avg diff from=320n to=330n
let a1 = -1
let a2 = -1
let a3 = -1
meas tran a1 rms vpin from=190n to=200n
meas tran a2 rms vpin from=230n to=240n
meas tran a3 rms vpin from=270n to=280n
let a1 = sqrt(2)*a1
let a2 = sqrt(2)*a2
let a3 = sqrt(2)*a3
echo "plateau amplitude (V) and vdet - vth (V):"
echo "  $&a1 $&d1"
echo "  $&a2 $&d2"
echo "  $&a3 $&d3"

* interpolate the crossing between plateaus
if a1 > 0 and a2 > 0 and a3 > 0 and abs(d1) < 1 and abs(d2) < 1 and abs(d3) < 1
  if d1 < 0 and d2 >= 0
    let trip = a1 + (a2-a1)*(0-d1)/(d2-d1)
    echo "trip_amp_v = $&trip"
  end
  if d2 < 0 and d3 >= 0
    let trip = a2 + (a3-a2)*(0-d2)/(d3-d2)
    echo "trip_amp_v = $&trip"
  end
  if d1 >= 0 or d3 < 0
    echo "trip point outside the stepped range"
  end
  let slope = (d3-d1)/(a3-a1)
  echo "diff_per_amp = $&slope"
end

* supply current and vdet near the trip
let idd = 1
meas tran idd avg i(vdd) from=230n to=240n
if idd < 0
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
let vdet_trip = -1
meas tran vdet_trip avg v(vdet) from=230n to=240n
if vdet_trip > 0
  echo "vdet_trip_v = $&vdet_trip"
end

* settle to within 1 mV of each plateau end
let tol = 1m
if abs(d1) < 1
  let err = abs(diff - d1)
  let tstart = -1
  meas tran tstart when err=tol fall=last from=1n to=200n
  if tstart > 0
    let start_ns = (tstart-1n)*1e9
    echo "settle_start_ns = $&start_ns"
  end
end
if abs(d3) < 1
  let err = abs(diff - d3)
  let tup = -1
  meas tran tup when err=tol fall=last from=240n to=280n
  if tup > 0
    let up_ns = (tup-240n)*1e9
    echo "settle_up_ns = $&up_ns"
  end
end
if abs(d4) < 1
  let err = abs(diff - d4)
  let tdown = -1
  meas tran tdown when err=tol fall=last from=280n to=330n
  if tdown > 0
    let down_ns = (tdown-280n)*1e9
    echo "settle_down_ns = $&down_ns"
  end
end
.endc
.end
