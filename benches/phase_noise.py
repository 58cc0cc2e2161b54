#!/usr/bin/env python3
"""Sentank phase-noise estimate at capacitor code 0."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import bench  # noqa: E402
from sentank import phase_noise as pn  # noqa: E402

OFFSET = 1e6

LEVELS = ("circuits/sentank_coil.spice", "circuits/sentank_osc.spice",
          "circuits/sentank_pair.spice", "circuits/sentank_dac.spice",
          "circuits/sentank_analog.spice", "circuits/sentank_logic.spice",
          "circuits/sentank_top.spice", "benches/fixture.spice")


def preamble(env, title):
    return bench.preamble(env, title, LEVELS)


def run(env, name, deck):
    print(f"phase_noise: running {name}", flush=True)
    return bench.ngspice(env["SIGNOFF_DIR"], name, deck)


def calibration(env):
    # Copy the compiled logic beside the deck, because ngspice lowercases the
    # .model line and a path with capitals then names no file.
    logic = ROOT / "build" / "rtl" / "sentank_cal.vvp"
    if not logic.is_file():
        raise SystemExit(f"phase_noise: {logic} is not built (make rtl)")
    shutil.copyfile(logic, Path(env["SIGNOFF_DIR"]) / "sentank_cal.vvp")
    deck = preamble(env, "Sentank phase noise: calibration at cap code 0") + """
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["./sentank_cal.vvp"] delay=100p)
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout
vclk clk_s 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 60n 0 60.2n {vdd})
ren en_s en 50
rcap0 b0 0 1k
rcap1 b1 0 1k
rcap2 b2 0 1k
rcap3 b3 0 1k
xip outp outn iref vref en clk b0 b1 b2 b3 code0 code1 code2 code3 done low high vdd 0 sentank_top
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3)
tran 10p 580n
let vd = v(outp) - v(outn)
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
let tdone = -1
meas tran tdone when v(done)=half rise=1
if tdone > 60n
  let wstart = tdone + 10n
  let vmax = -1
  let vmin = 1
  let t1 = -1
  let t2 = -1
  meas tran vmax max vd from=$&wstart to=575n
  meas tran vmin min vd from=$&wstart to=575n
  meas tran t1 when vd=0 rise=1 td=$&wstart
  meas tran t2 when vd=0 rise=41 td=$&wstart
  let code = 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
  let codef = -1
  meas tran codef find code at=$&wstart
  if vmax > 0
    if t2 > t1
      let amp = (vmax - vmin) / 2
      let f0 = 40 / (t2 - t1)
      echo "cal_code = $&codef"
      echo "cal_amp = $&amp"
      echo "cal_f0 = $&f0"
    end
  end
end
.endc
.end
"""
    return bench.figures(run(env, "calibration", deck), ("cal_code", "cal_amp", "cal_f0"))


def code_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} c{bit}_s 0 {level}\nrcode{bit} c{bit}_s c{bit} 1k")
    return "\n".join(lines)


def tail_at_code(code):
    """Supply, bias and the DAC enabled at the given code, driving node tail."""
    return f"""vsup vdd 0 {{vdd}}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd sentank_bias
rdet idet 0 40k
ven en 0 {{vdd}}
{code_sources(code)}
xdrv en c0 c1 c2 c3 0 0 0 0 dacen dac0 dac1 dac2 dac3 bank0 bank1 bank2 bank3
+ bankb0 bankb1 bankb2 bankb3 vdd 0 sentank_drivers
xdac tail iunit dacen dac0 dac1 dac2 dac3 0 sentank_dac"""


def pair_noise(env, code, f0):
    deck = preamble(env, "Sentank phase noise: pair at its bias") + f"""
{tail_at_code(code)}
rsp vdd outp 1 noisy=0
rsn vdd outn 1 noisy=0
xpair outp outn tail 0 sentank_pair
vin gin 0 dc 0 ac 1
rin gin outp 1meg noisy=0
.control
set num_threads=1
op
let itail = (v(vdd) - v(outp) + v(vdd) - v(outn)) / 1
let vtail = v(tail)
echo "pair_itail = $&itail"
echo "pair_vtail = $&vtail"
noise v(outp,outn) vin lin 2 {f0:.6g} {1.001 * f0:.6g}
setplot noise1
let psd = onoise_spectrum[0]^2 / 2
echo "pair_psd = $&psd"
.endc
.end
"""
    return bench.figures(run(env, "pair_noise", deck), ("pair_itail", "pair_vtail", "pair_psd"))


def tail_noise(env, code, vtail, f0):
    deck = preamble(env, "Sentank phase noise: tail at its bias") + f"""
{tail_at_code(code)}
vhold hold 0 dc {vtail:.6g} ac 1
rsense hold tail 1 noisy=0
.control
set num_threads=1
noise v(tail) vhold lin 2 {OFFSET:.6g} {2 * f0:.6g}
setplot noise1
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "tail_psd_offset = $&low"
echo "tail_psd_2f0 = $&high"
.endc
.end
"""
    return bench.figures(run(env, "tail_noise", deck), ("tail_psd_offset", "tail_psd_2f0"))


def tail_share(env, code, f0):
    """Share of the DAC's noise current near 2 f0 that reaches the pair's sources."""
    deck = preamble(env, "Sentank phase noise: tail current into the pair") + f"""
{tail_at_code(code)}
rsp vdd outp 1
rsn vdd outn 1
xpair outp outn source 0 sentank_pair
rsense tail source 1
iinject 0 tail dc 0 ac 1
.control
set num_threads=1
ac lin 1 {2 * f0:.6g} {2 * f0:.6g}
let share = mag(v(tail) - v(source))^2
echo "tail_share = $&share"
.endc
.end
"""
    return bench.figures(run(env, "tail_share", deck), ("tail_share",))["tail_share"]


def tank(env, code, f0):
    data = Path(env["SIGNOFF_DIR"]) / "tank.txt"
    deck = preamble(env, "Sentank phase noise: tank at the frozen code") + f"""
vsup vdd 0 {{vdd}}
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout
{code_sources(code)}
ren en 0 1k
rcap0 b0 0 1k
rcap1 b1 0 1k
rcap2 b2 0 1k
rcap3 b3 0 1k
vclk clk 0 0
xip outp outn iref vref en clk b0 b1 b2 b3 c0 c1 c2 c3 cmp vdd 0 sentank_analog
iac outn outp dc 0 ac 1
.control
set num_threads=1
ac lin 401 {0.8 * f0:.6g} {1.2 * f0:.6g}
let z = v(outp) - v(outn)
wrdata tank.txt real(z) imag(z)
.endc
.end
"""
    run(env, "tank", deck)
    freqs, reals, imags = [], [], []
    for line in data.read_text().splitlines():
        fields = [float(x) for x in line.split()]
        if len(fields) != 4:
            raise SystemExit(f"phase_noise: unreadable tank line {line!r}")
        freqs.append(fields[0])
        reals.append(fields[1])
        imags.append(fields[3])
    return pn.resonance(freqs, reals, imags)


def main():
    env = bench.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"))
    temp = float(env["SIGNOFF_TEMP"])

    # calibrate, then take the pair and tail noise at the frozen code
    cal = calibration(env)
    code = int(round(cal["cal_code"]))
    f0 = cal["cal_f0"]
    print(f"phase_noise: frozen code {code}, amplitude {cal['cal_amp']:.4f} V, f0 {f0 / 1e9:.4f} GHz")
    pair = pair_noise(env, code, f0)
    tail = tail_noise(env, code, pair["pair_vtail"], f0)
    share = tail_share(env, code, f0)

    # loaded Q from the tank alone, scaled to the Rp seen in oscillation
    f_r, rp_ac, q_ac = tank(env, code, f0)
    rp = pn.tank_rp(cal["cal_amp"], pair["pair_itail"])
    q = q_ac * min(1.0, rp / rp_ac)
    print(f"phase_noise: tank alone {f_r / 1e9:.4f} GHz, Rp {rp_ac:.1f} Ohm, Q {q_ac:.2f}; "
          f"in oscillation Rp {rp:.1f} Ohm, Q {q:.2f}")

    parts = pn.noise_parts(rp, temp, pair["pair_psd"], tail["tail_psd_2f0"] * share)
    factor = sum(parts.values())
    estimate = pn.leeson_dbc(f0, OFFSET, q, cal["cal_amp"], rp, factor, temp)
    print(f"phase_noise: tail noise {tail['tail_psd_offset']:.3g} A2/Hz at the offset (amplitude only, "
          f"not counted) and {tail['tail_psd_2f0']:.3g} A2/Hz at 2 f0, of which {share:.3f} "
          f"reaches the pair")
    print(f"phase_noise: noise factor {factor:.2f} from .noise of the pair and tail (an estimate), "
          f"tail counted with 16/(9 pi^2) of its density at 2 f0")
    for name, value in parts.items():
        print(f"noise_factor_{name} = {value:.4f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError) as error:
        sys.exit(f"phase_noise: {error}")
