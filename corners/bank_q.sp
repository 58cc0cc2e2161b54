Sentank bank Q inside the extracted core
.include circuits/sentank_osc.spice
.include circuits/sentank_drivers.spice
.param cap=15

* tank nodes held at the supply, the tail off, IUNIT fed one unit
vsup vdd 0 {vdd}
rbp outp vdd 10meg
rbn outn vdd 10meg
iiu vdd iunit 10u
vcap0 b0_s 0 {vdd*(floor(cap/1)-2*floor(cap/2))}
vcap1 b1_s 0 {vdd*(floor(cap/2)-2*floor(cap/4))}
vcap2 b2_s 0 {vdd*(floor(cap/4)-2*floor(cap/8))}
vcap3 b3_s 0 {vdd*(floor(cap/8)-2*floor(cap/16))}
rcap0 b0_s b0 1k
rcap1 b1_s b1 1k
rcap2 b2_s b2 1k
rcap3 b3_s b3 1k
xosc outp outn iunit 0 0 0 0 0 b0 b1 b2 b3 vdd 0 sentank_osc

* differential test current into the tank nodes
iac outn outp dc 0 ac 1

.control
set num_threads=1
let w = 2 * pi * 3.2e9

* admittance at 3.2 GHz at every bit off, each bit alone and every bit on
foreach code 0 1 2 4 8 15
  alterparam cap=$code
  reset
  ac lin 1 3.2e9 3.2e9
  let zr = real(v(outp) - v(outn))
  let zi = imag(v(outp) - v(outn))
  let g = zr / (zr * zr + zi * zi)
  let b = -zi / (zr * zr + zi * zi)
  set g_$code = "$&g"
  set b_$code = "$&b"
end

* C and Q with every bit on and every bit off
let c0 = $b_0 / w * 1e15
let q0 = $b_0 / $g_0
let c15 = $b_15 / w * 1e15
let q15 = $b_15 / $g_15
echo "c_cap0_ff = $&c0"
echo "q_cap0 = $&q0"
echo "c_cap15_ff = $&c15"
echo "q_cap15 = $&q15"

* each bit's series resistance from the admittance it adds when it switches on
let dg = vector(4)
let db = vector(4)
let dg[0] = $g_1 - $g_0
let db[0] = $b_1 - $b_0
let dg[1] = $g_2 - $g_0
let db[1] = $b_2 - $b_0
let dg[2] = $g_4 - $g_0
let db[2] = $b_4 - $b_0
let dg[3] = $g_8 - $g_0
let db[3] = $b_8 - $b_0
let r = dg / (dg * dg + db * db)
let r0 = r[0]
echo "r_bit0_ohm = $&r0"
let r1 = r[1]
echo "r_bit1_ohm = $&r1"
let r2 = r[2]
echo "r_bit2_ohm = $&r2"
let r3 = r[3]
echo "r_bit3_ohm = $&r3"
.endc
.end
