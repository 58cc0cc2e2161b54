Sentank tail DAC code step
.include circuits/sentank_pair.spice
.include circuits/sentank_dac.spice
.include benches/fixture.spice

* supply, bias, and the pair as the DAC's load with its drains at the supply
vsup vdd 0 {vdd}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd sentank_bias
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

.control
set num_threads=1
save i(vtank) v(iunit)
tran 50p 400n

* tail current 25 ns after the step against its value 300 ns after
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
.endc
.end
