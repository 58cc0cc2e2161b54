#!/usr/bin/env python3
"""Sentank phase-noise estimate at the calibrated tail code."""

import math
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import bench  # noqa: E402
from sentank import model  # noqa: E402
from sentank import phase_noise as pn  # noqa: E402

OFFSET = 1e6

# Every current step run takes the same fixed 10 ps step, so the trapezoidal
# rule slows both by the same known amount, which is taken out again.
STEP = 10e-12
STOP = 61e-9
WINDOW = (30e-9, 60e-9)

# IREF of the chip bias fixture and the step applied either way
IREF = 20e-6
IREF_STEP = 0.025

LEVELS = ("circuits/sentank_coil.spice", "circuits/sentank_osc.spice",
          "circuits/sentank_pair.spice", "circuits/sentank_dac.spice",
          "circuits/sentank_analog.spice", "circuits/sentank_logic.spice",
          "circuits/sentank_drivers_gates.spice", "circuits/sentank_top_gates.spice",
          "benches/fixture.spice")


def preamble(env, title):
    return bench.preamble(env, title, LEVELS)


def run(env, name, deck):
    print(f"phase_noise: running {name}", flush=True)
    return bench.ngspice(env["SIGNOFF_DIR"], name, deck)


def calibration(env, cap):
    # Copy the compiled logic beside the deck, because ngspice lowercases the
    # .model line and a path with capitals then names no file.
    logic = ROOT / "build" / "rtl" / "sentank_cal.vvp"
    if not logic.is_file():
        raise SystemExit(f"phase_noise: {logic} is not built (make rtl)")
    shutil.copyfile(logic, Path(env["SIGNOFF_DIR"]) / "sentank_cal.vvp")
    deck = preamble(env, f"Sentank phase noise: calibration at capacitor code {cap}") + """
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["./sentank_cal.vvp"] delay=100p)
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 35.1n 0 35.3n {vdd})
ren en_s en 50
""" + bench.bit_sources("cap", cap, "b") + """
xip outp outn iref vref en clk b0 b1 b2 b3 code0 code1 code2 code3 done low high vdd 0 sentank_top_gates
.options method=trap reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3)
tran 10p 555.1n
let vd = v(outp) - v(outn)
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
let tdone = -1
meas tran tdone when v(done)=half rise=1
if tdone > 35.2n
  let wstart = tdone + 10n
  let vmax = -1
  let vmin = 1
  let t1 = -1
  let t2 = -1
  meas tran vmax max vd from=$&wstart to=550.1n
  meas tran vmin min vd from=$&wstart to=550.1n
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


def tail_at_code(code):
    """Supply, bias and the DAC enabled at the given code, driving node tail."""
    return f"""vsup vdd 0 {{vdd}}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd 0 sentank_bias
rdet idet 0 40k
ven en 0 {{vdd}}
{bench.bit_sources("code", code, "c")}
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
let gm = @n.xpair.xm1.nsg13_lv_nmos[gm]
let sid = @n.xpair.xm1.nsg13_lv_nmos[sid]
echo "pair_itail = $&itail"
echo "pair_vtail = $&vtail"
echo "pair_gm = $&gm"
echo "pair_sid_model = $&sid"
noise v(outp,outn) vin lin 2 {f0:.6g} {1.001 * f0:.6g}
setplot noise1
let psd = onoise_spectrum[0]^2 / 2
echo "pair_psd = $&psd"
.endc
.end
"""
    return bench.figures(run(env, "pair_noise", deck),
                         ("pair_itail", "pair_vtail", "pair_gm", "pair_sid_model", "pair_psd"))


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


def tank(env, code, cap, f0):
    """Resonance and loss of the tank with the tail off, at the frozen codes."""
    data = Path(env["SIGNOFF_DIR"]) / "tank.txt"
    data.unlink(missing_ok=True)
    deck = preamble(env, "Sentank phase noise: tank at the frozen code") + f"""
vsup vdd 0 {{vdd}}
xchip iref vref 0 sentank_chip_bias
xread outp outn vdd 0 sentank_readout
{bench.bit_sources("code", code, "c")}
ren en 0 1k
{bench.bit_sources("cap", cap, "b")}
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
    if not data.is_file():
        raise bench.BenchError("the tank run wrote no sweep")
    freqs, reals, imags = [], [], []
    for line in data.read_text().splitlines():
        fields = [float(x) for x in line.split()]
        if len(fields) != 4 or fields[0] != fields[2]:
            raise bench.BenchError(f"unreadable tank line {line!r}")
        freqs.append(fields[0])
        reals.append(fields[1])
        imags.append(fields[3])
    return freqs, reals, imags


def current_run(env, code, cap, sign):
    """Frequency, amplitude and tail current of the analog section with IREF stepped."""
    name = "iref_down" if sign < 0 else "iref_up"
    data = Path(env["SIGNOFF_DIR"]) / f"{name}.txt"
    data.unlink(missing_ok=True)
    extra = sign * IREF_STEP * IREF
    deck = preamble(env, f"Sentank phase noise: analog section with IREF {extra * 1e6:+.3g} uA")
    deck += bench.oscillator_deck(data.name, code, cap, STEP, STOP, WINDOW[0], iref_step=extra)
    run(env, name, deck)
    if not data.is_file():
        raise bench.BenchError(f"{name} wrote no waveform")
    try:
        result = model.core_oscillation(data.read_text(), STEP, WINDOW)
    except ValueError as error:
        raise bench.BenchError(f"{name}: {error}") from None
    print(f"phase_noise: {name}: {result['f'] / 1e9:.6f} GHz (standard error "
          f"{result['error'] / result['f'] * 1e6:.2f} ppm, second half {result['drift_ppm']:+.2f} ppm "
          f"from the first), amplitude {result['amp']:.4f} V, tail {result['itail'] * 1e3:.4f} mA", flush=True)
    return result


def capacitor_code():
    """Capacitor code from SIGNOFF_CAP_CODE, which `--at cap_code=15` sets, or 0."""
    # SIGNOFF_CAP is taken: it names the corner's capacitor models.
    text = os.environ.get("SIGNOFF_CAP_CODE", "0")
    try:
        return pn.capacitor_code(text)
    except ValueError as error:
        raise bench.BenchError(f"SIGNOFF_CAP_CODE: {error}") from None


def main():
    env = bench.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"))
    temp = float(env["SIGNOFF_TEMP"])
    cap = capacitor_code()
    print(f"phase_noise: capacitor code {cap}, offset {OFFSET / 1e6:g} MHz", flush=True)

    # calibrate and freeze the tail code
    cal = calibration(env, cap)
    code = int(round(cal["cal_code"]))
    print(f"phase_noise: frozen tail code {code}, amplitude {cal['cal_amp']:.4f} V, "
          f"f0 {cal['cal_f0'] / 1e9:.4f} GHz in the calibration", flush=True)

    # step IREF either way at the frozen codes
    low = current_run(env, code, cap, -1)
    high = current_run(env, code, cap, +1)
    slope = pn.current_slope(low["f"], high["f"], low["itail"], high["itail"])
    slope_error = math.hypot(low["error"], high["error"]) / (high["itail"] - low["itail"])
    f0 = (low["f"] + high["f"]) / 2
    amplitude = (low["amp"] + high["amp"]) / 2
    current = (low["itail"] + high["itail"]) / 2
    print(f"phase_noise: K = {slope / 1e9:+.4f} MHz/mA (standard error {slope_error / 1e9:.4f}) from "
          f"{(high['itail'] - low['itail']) * 1e3:.4f} mA and {(high['f'] - low['f']) / 1e6:+.4f} MHz; "
          f"mid-point {f0 / 1e9:.6f} GHz, {amplitude:.4f} V, {current * 1e3:.4f} mA", flush=True)

    # take the pair's and the tail's noise at their bias
    pair = pair_noise(env, code, f0)
    gamma = pn.pair_gamma(pair["pair_psd"], pair["pair_gm"], temp)
    gamma_model = pn.pair_gamma(pair["pair_sid_model"], pair["pair_gm"], temp)
    tail = tail_noise(env, code, pair["pair_vtail"], f0)
    share = tail_share(env, code, f0)
    print(f"phase_noise: pair gm {pair['pair_gm'] * 1e3:.3f} mS, gamma {gamma:.4f} from .noise "
          f"({gamma_model:.4f} from the model's sid); tail {tail['tail_psd_offset']:.4g} A2/Hz at "
          f"{OFFSET / 1e6:g} MHz and {tail['tail_psd_2f0']:.4g} A2/Hz at 2 f0, "
          f"{share:.4f} of it reaching the pair", flush=True)

    # take the tank's loss from its own admittance at f0
    freqs, reals, imags = tank(env, code, cap, f0)
    f_r, rp_peak, q_ac = pn.resonance(freqs, reals, imags)
    conductance = pn.conductance_at(freqs, reals, imags, f0)
    inductance = pn.coil_inductance()
    capacitance = pn.tank_capacitance(f0, inductance)
    print(f"phase_noise: tank with the tail off peaks at {f_r / 1e9:.4f} GHz, {rp_peak:.1f} Ohm, Q {q_ac:.2f}; "
          f"at f0 Rp {1 / conductance:.1f} Ohm; in oscillation 2 I / (pi A) gives "
          f"{pn.tank_rp(amplitude, current):.1f} Ohm", flush=True)
    print(f"phase_noise: L {inductance * 1e9:.5f} nH from the coil model, C {capacitance * 1e12:.4f} pF "
          f"from L and f0", flush=True)

    # sum the four parts
    parts = pn.estimate(f0=f0, inductance=inductance, amplitude=amplitude, tail_current=current,
                        tank_conductance=conductance, gamma=gamma, tail_2f0=tail["tail_psd_2f0"],
                        tail_share=share, slope=slope, tail_offset=tail["tail_psd_offset"],
                        temp_c=temp, offset=OFFSET)
    tail_pa = math.sqrt(tail["tail_psd_offset"]) * 1e12
    print(f"phase_noise: parts in dBc/Hz at {OFFSET / 1e6:g} MHz: " + ", ".join(
        f"{name} {parts[name]:.2f}" for name in ("tank", "pair", "tail_2f0", "tail_offset")), flush=True)
    print(f"gamma = {gamma:.4f}")
    print(f"tank_c_pf = {capacitance * 1e12:.5f}")
    print(f"tank_rp_ohm = {1 / conductance:.2f}")
    print(f"f0_ghz = {f0 / 1e9:.6f}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"itail_ma = {current * 1e3:.5f}")
    print(f"tail_code = {code}")
    print(f"cap_code = {cap}")
    print(f"k_mhz_per_ma = {slope / 1e9:.4f}")
    print(f"tail_noise_pa = {tail_pa:.3f}")
    for name in ("tank", "pair", "tail_2f0", "tail_offset"):
        print(f"pn_{name}_dbc = {parts[name]:.2f}")
    print(f"pn_1mhz_dbc = {parts['total']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError) as error:
        sys.exit(f"phase_noise: {error}")
