Sentank tail DAC code step, tail noise and bias start-up
.include circuits/sentank_pair.spice
.include circuits/sentank_dac.spice
.include benches/fixture.spice

* supply, bias, and the pair as the DAC's load with its drains at the supply
vsup vdd 0 {vdd}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd 0 sentank_bias
rdet idet 0 40k
vtank vdd tank 0
xpair tank tank tail 0 sentank_pair

* EN from the start, code 1000 stepping to 1100 at 100 ns, 200 ps edges through 1 kOhm
ven en_s 0 {vdd}
ren en_s en 1k
vcode3 c3_s 0 {vdd}
rcode3 c3_s c3 1k
vcode2 c2_s 0 pwl(0 0 100n 0 100.2n {vdd})
rcode2 c2_s c2 1k
rcode1 c1 0 1k
rcode0 c0 0 1k
xdrv en c0 c1 c2 c3 0 0 0 0 dacen dac0 dac1 dac2 dac3 bank0 bank1 bank2 bank3
+ bankb0 bankb1 bankb2 bankb3 vdd 0 sentank_drivers
xdac tail iunit dacen dac0 dac1 dac2 dac3 0 sentank_dac

* load a copy of the chain at tail code 0 with the pair, for the tail's voltage
xchipq irefq vrefq 0 sentank_chip_bias
xbiasq irefq iunitq idetq vdd 0 sentank_bias
rdetq idetq 0 40k
xdacq tailq iunitq vdd 0 0 0 0 0 sentank_dac
xpairq vdd vdd tailq 0 sentank_pair

* hold a second copy's tail at that voltage through a noiseless 1 Ohm sense
* iprobe drives IREF only in the gain run.
xchipn irefn vrefn 0 sentank_chip_bias
xbiasn irefn iunitn idetn vdd 0 sentank_bias
rdetn idetn 0 40k
xdacn tailn iunitn vdd 0 0 0 0 0 sentank_dac
vhold hold 0 dc 0.6 ac 1
rsense hold tailn 1 noisy=0
iprobe 0 irefn dc 0 ac 0

* ramp a third copy's supply and IREF together over 1 us, the DAC's segments off
vsupp vddp 0 pwl(0 0 1u {vdd})
irefp irefp 0 pwl(0 0 1u 20u)
rrefp irefp 0 1meg
xbiasp irefp iunitp idetp vddp 0 sentank_bias
rdetp idetp 0 40k
vunitp iunitp iunitd 0
xdacp vddp iunitd 0 0 0 0 0 0 sentank_dac

.control
set num_threads=1

* set the held tail to the loaded one's voltage
op
let vtail = v(tailq)
set loaded = $&vtail
alter vhold dc = $loaded
op
let offset = abs(v(hold) - $loaded)
let itail = -i(vhold)
echo "tail at code 0: $loaded V, $&itail A"
set held = 0
if offset < 1e-6
  set held = 1
end

* take the tail noise current at 1 MHz through the sense
noise v(tailn) vhold lin 1 1e6 1e6
let pa = onoise_spectrum * 1e12
set noise = $&pa
if $held = 1
  echo "tail_noise_pa = $noise"
else
  echo "tail hold failed"
end

* find the IREF noise at 1 MHz whose part of the tail noise equals the rest
alter vhold acmag = 0
alter iprobe acmag = 1
ac lin 1 1e6 1e6
let gain = mag(v(tailn))
if gain > 0
  let tolerated = $noise / gain
  echo "iref to tail gain at 1 MHz $&gain"
  echo "iref_noise_pa = $&tolerated"
else
  echo "iref gain measure failed"
end

* compare the tail current 25 ns after the step with its value 300 ns after
save i(vtank) v(iunit)
tran 50p 400n
let itail = i(vtank)
let ibefore = 0
let iearly = 0
let ifinal = 0
meas tran ibefore find itail at=95n
meas tran iearly find itail at=125n
meas tran ifinal find itail at=400n
if ifinal > 0
  let err = abs(iearly - ifinal) / ifinal * 100
  let ratio = ifinal / ibefore
  let ima = ifinal * 1e3
  echo "tail current $&ima mA at code 1100, ratio to code 1000 $&ratio"
  echo "settle_err_pct = $&err"
else
  echo "tail current measure failed"
end

* time the bias from power-up until IUNIT stays within 1% of its final value
* The filter's pole sits near 12 kHz at tt and lower at ss_cold, where the
* mirror's gates add to the MIM, so the run is 600 us long at a coarse step.
save i(vunitp)
tran 200n 600u
let iup = i(vunitp)
let iup_late = 0
let iup_final = 0
meas tran iup_late find iup at=500u
meas tran iup_final find iup at=600u
if iup_final > 0
  let drift = abs(iup_late - iup_final) / iup_final
  if drift < 1e-4
    let outside = abs(iup - iup_final) gt 0.01 * iup_final
    let tlast = vecmax(outside * time)
    let tus = tlast * 1e6
    let iua = iup_final * 1e6
    echo "unit current $&iua uA"
    echo "powerup_us = $&tus"
  else
    echo "unit current still drifting at 500 us"
  end
else
  echo "unit current measure failed"
end
.endc
.end
