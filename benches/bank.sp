Sentank capacitor bank alone
.include circuits/sentank_bank.spice
.include benches/fixture.spice
.param cap=0

* supply, and the tank nodes held at the supply through 10 MOhm
vsup vdd 0 {vdd}
rbp outp vdd 10meg
rbn outn vdd 10meg

* capacitor code through 1 kOhm
vcap0 b0_s 0 {vdd*(floor(cap/1)-2*floor(cap/2))}
vcap1 b1_s 0 {vdd*(floor(cap/2)-2*floor(cap/4))}
vcap2 b2_s 0 {vdd*(floor(cap/4)-2*floor(cap/8))}
vcap3 b3_s 0 {vdd*(floor(cap/8)-2*floor(cap/16))}
rcap0 b0_s b0 1k
rcap1 b1_s b1 1k
rcap2 b2_s b2 1k
rcap3 b3_s b3 1k

* differential test current into the bank, and one unit on its own
iac outn outp dc 0 ac 1
xdrv 0 0 0 0 0 b0 b1 b2 b3 dacen dac0 dac1 dac2 dac3 bank0 bank1 bank2 bank3
+ bankb0 bankb1 bankb2 bankb3 vdd 0 sentank_drivers
xbank outp outn bank0 bank1 bank2 bank3 bankb0 bankb1 bankb2 bankb3 0 sentank_bank
vsw sw 0 {vdd*(cap>0)}
vswb swb 0 {vdd*(cap<1)}
rup up vdd 10meg
run un vdd 10meg
iunit un up dc 0 ac 1
xunit up un sw swb 0 sentank_bank_unit

.control
set num_threads=1
let w1 = 2*pi*3.1e9
let w2 = 2*pi*3.5e9
let qlow = 1e9
set qlow = 1e9

* every bit off, each bit alone and every bit on: C at 3.5 GHz, Q at 3.1 GHz
foreach code 0 1 2 4 8 15
  alterparam cap=$code
  reset
  ac lin 1 3.5e9 3.5e9
  let z = v(outp) - v(outn)
  let zu = v(up) - v(un)
  let cnow = -1 / (w2 * imag(z)) * 1e15
  let unow = -1 / (w2 * imag(zu)) * 1e15
  set c_$code = "$&cnow"
  set u_$code = "$&unow"
  ac lin 1 3.1e9 3.1e9
  let z = v(outp) - v(outn)
  let qnow = -imag(z) / real(z)
  if $code > 0
    if qnow < qlow
      let qlow = qnow
    end
  end
  set qlow = "$&qlow"
end

* totals, the unit and each bit's on and off capacitance
echo "c_min_ff = $c_0"
echo "c_max_ff = $c_15"
echo "c_unit_on_ff = $u_15"
echo "c_unit_off_ff = $u_0"
let step0 = $c_1 - $c_0
let step1 = $c_2 - $c_0
let step2 = $c_4 - $c_0
let step3 = $c_8 - $c_0
let off0 = $u_0
let off1 = 2 * $u_0
let off2 = 4 * $u_0
let off3 = 8 * $u_0
let on0 = off0 + step0
let on1 = off1 + step1
let on2 = off2 + step2
let on3 = off3 + step3
echo "bit 0: on $&on0 fF, off $&off0 fF, step $&step0 fF"
echo "bit 1: on $&on1 fF, off $&off1 fF, step $&step1 fF"
echo "bit 2: on $&on2 fF, off $&off2 fF, step $&step2 fF"
echo "bit 3: on $&on3 fF, off $&off3 fF, step $&step3 fF"
echo "c_lsb_ff = $&step0"
echo "q_min = $qlow"
.endc
.end
