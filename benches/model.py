#!/usr/bin/env python3
"""Sentank Verilog-A model against the transistors."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import bench  # noqa: E402
from sentank import coil  # noqa: E402
from sentank import model  # noqa: E402

CORE_LEVELS = ("circuits/sentank_coil.spice", "circuits/sentank_osc.spice", "benches/fixture.spice")
BANK_LEVELS = ("circuits/sentank_bank.spice", "benches/fixture.spice")
DAC_LEVELS = ("circuits/sentank_pair.spice", "circuits/sentank_dac.spice", "benches/fixture.spice")

TAIL_CODE = 8
COMPARED = (1, 2, 4, 8, 15)
BEADS = {"small": 0.001, "large": 0.01}

# Every core run takes the same fixed 10 ps step, so the trapezoidal rule
# slows each one by a known amount that is taken out again.
STEP = 10e-12
STOP = 61e-9
WINDOW = (30e-9, 60e-9)

WORKERS = 2
PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"model: {text}", flush=True)


def run(env, name, deck):
    say(f"running {name}")
    return bench.ngspice(env["SIGNOFF_DIR"], name, deck, 1800)


def ac_impedances(env, name, deck, f, codes):
    """Differential impedance (real, imaginary) at f for each value of the deck's cap parameter."""
    loop = f"""
.control
set num_threads=1
set numdgt=12
foreach code {" ".join(map(str, codes))}
  alterparam cap=$code
  reset
  ac lin 1 {f:.9g} {f:.9g}
  let z = v(outp) - v(outn)
  let {name}_real_$code = real(z)
  let {name}_imag_$code = imag(z)
  print {name}_real_$code {name}_imag_$code
  destroy all
end
.endc
.end
"""
    names = [f"{name}_{part}_{code}" for code in codes for part in ("real", "imag")]
    values = bench.figures(run(env, name, deck + loop), names)
    return {code: (values[f"{name}_real_{code}"], values[f"{name}_imag_{code}"]) for code in codes}


# Core in oscillation
def core_run(env, cap, bead=0.0):
    name = f"core_cap{cap}" if bead == 0 else f"core_cap{cap}_bead{bead:g}"
    data = Path(env["SIGNOFF_DIR"]) / f"{name}.txt"
    data.unlink(missing_ok=True)
    title = f"Sentank model: core at capacitor code {cap}, bead step {bead:g}"
    deck = bench.preamble(env, title, CORE_LEVELS) + bench.oscillator_deck(
        data.name, TAIL_CODE, cap, STEP, STOP, WINDOW[0], bead=bead)
    run(env, name, deck)
    if not data.is_file():
        raise RuntimeError(f"{name} wrote no waveform")
    return name, measure_core(name, data.read_text())


def measure_core(name, text):
    """Frequency, amplitude and tail current over the window of one core run."""
    try:
        measured = model.core_oscillation(text, STEP, WINDOW)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from None
    result = dict(measured, error_ppm=measured["error"] / measured["apparent"] * 1e6,
                  halves_ppm=abs(measured["drift_ppm"]))
    say(f"{name}: {result['f'] / 1e9:.6f} GHz ({result['apparent'] / 1e9:.6f} GHz as integrated), "
        f"amplitude {result['amp']:.4f} V, tail {result['itail'] * 1e3:.4f} mA, "
        f"standard error {result['error_ppm']:.2f} ppm, halves {result['halves_ppm']:.2f} ppm apart")
    return result


# Bank alone and DAC alone
def bank_run(env, f):
    deck = bench.preamble(env, "Sentank model: bank alone, each bit on its own and every bit on",
                          BANK_LEVELS) + f"""
.param cap=0
vsup vdd 0 {{vdd}}
rbp outp vdd 10meg
rbn outn vdd 10meg
vcap0 b0_s 0 {{vdd*(floor(cap/1)-2*floor(cap/2))}}
vcap1 b1_s 0 {{vdd*(floor(cap/2)-2*floor(cap/4))}}
vcap2 b2_s 0 {{vdd*(floor(cap/4)-2*floor(cap/8))}}
vcap3 b3_s 0 {{vdd*(floor(cap/8)-2*floor(cap/16))}}
rcap0 b0_s b0 1k
rcap1 b1_s b1 1k
rcap2 b2_s b2 1k
rcap3 b3_s b3 1k
iac outn outp dc 0 ac 1
xdrv 0 0 0 0 0 b0 b1 b2 b3 dacen dac0 dac1 dac2 dac3 bank0 bank1 bank2 bank3
+ bankb0 bankb1 bankb2 bankb3 vdd 0 sentank_drivers
xbank outp outn bank0 bank1 bank2 bank3 bankb0 bankb1 bankb2 bankb3 0 sentank_bank
"""
    return ac_impedances(env, "bank", deck, f, (0, 1, 2, 4, 8, 15))


def dac_run(env):
    deck = bench.preamble(env, "Sentank model: tail DAC at code 1000", DAC_LEVELS) + f"""
vsup vdd 0 {{vdd}}
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd 0 sentank_bias
rdet idet 0 40k
vtank vdd tank 0
xpair tank tank tail 0 sentank_pair
ven en_s 0 {{vdd}}
ren en_s en 1k
{bench.bit_sources("code", TAIL_CODE, "c")}
xdrv en c0 c1 c2 c3 0 0 0 0 dacen dac0 dac1 dac2 dac3 bank0 bank1 bank2 bank3
+ bankb0 bankb1 bankb2 bankb3 vdd 0 sentank_drivers
xdac tail iunit dacen dac0 dac1 dac2 dac3 0 sentank_dac
.control
set num_threads=1
save i(vtank)
tran 50p 150n
let itail = -1
meas tran itail avg i(vtank) from=100n to=150n
if itail > 0
  echo "dac_itail = $&itail"
end
.endc
.end
"""
    return bench.figures(run(env, "dac", deck), ("dac_itail",))["dac_itail"]


# Drawn core with the tail off
def core_ac_run(env, f):
    """Drawn core with the tail off at every bit off and every bit on."""
    deck = bench.preamble(env, "Sentank model: drawn core with the tail off, every bit off and on",
                          CORE_LEVELS) + f"""
.param cap=0
vsup vdd 0 {{vdd}}
rbp outp vdd 10meg
rbn outn vdd 10meg
xchip iref vref 0 sentank_chip_bias
xbias iref iunit idet vdd 0 sentank_bias
rdet idet 0 40k
ren en 0 1k
{bench.bit_sources("code", TAIL_CODE, "c")}
vcap b_s 0 {{vdd*(cap>0)}}
rcap0 b_s b0 1k
rcap1 b_s b1 1k
rcap2 b_s b2 1k
rcap3 b_s b3 1k
iac outn outp dc 0 ac 1
xosc outp outn iunit en c0 c1 c2 c3 b0 b1 b2 b3 vdd 0 sentank_osc
"""
    return ac_impedances(env, "core_ac", deck, f, (0, 15))


# Verilog-A model
def model_run(env, name, parameters, cases):
    """Frequency (Hz) and amplitude of the compiled model at each named case (tail code, cap code, bead)."""
    deck = model.operating_point_deck(env["SIGNOFF_HEADER"], list(cases.values()), parameters)
    outputs = model.operating_points(run(env, name, deck), len(cases))
    return {case: (f * 1e9, amp) for case, (f, amp) in zip(cases, outputs)}


def main():
    env = bench.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                             "SIGNOFF_VDD"))
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    with_bead = corner == "tt"
    say(f"corner {corner}, tail code {TAIL_CODE:04b}, capacitor codes 0 (fit) and "
        f"{', '.join(map(str, COMPARED))} (compared)" + (", bead steps at code 0" if with_bead else ""))

    # take the coil inductance from the coil model
    inductance = coil.derate(coil.lumped_coil(coil.PRODUCT_GEOMETRY, straps=coil.PRODUCT_STRAPS)
                             ).differential_inductance

    # run the transistors, two ngspice at a time
    def fitting_point():
        fit = core_run(env, 0)
        f = fit[1]["f"]
        return fit, bank_run(env, f), core_ac_run(env, f)

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        fit_job = pool.submit(fitting_point)
        dac_job = pool.submit(dac_run, env)
        core_jobs = [pool.submit(core_run, env, cap) for cap in COMPARED]
        bead_jobs = {size: pool.submit(core_run, env, 0, bead)
                     for size, bead in BEADS.items()} if with_bead else {}
        (_, fit), bank, core_ac = fit_job.result()
        itail_dac = dac_job.result()
        cores = dict(job.result() for job in core_jobs)
        beads = {size: job.result()[1] for size, job in bead_jobs.items()}
    finally:
        # Drop the queued runs on a failure, so that it is reported without waiting for them.
        pool.shutdown(wait=True, cancel_futures=True)

    # derive the parameters
    f0 = fit["f"]
    unit = itail_dac / (10 + TAIL_CODE)
    bank_steps = model.bit_steps(bank, f0)
    factor = (model.capacitance_step(core_ac[0], core_ac[15], f0)
              / model.capacitance_step(bank[0], bank[15], f0))
    parameters = {"c0": model.tank_capacitance(f0, inductance),
                  "g0": model.tank_conductance(fit["itail"], fit["amp"])}
    for bit, (dg, dc) in enumerate(bank_steps):
        parameters[f"dc{bit}"] = dc * factor
        parameters[f"dg{bit}"] = dg
    parameters.update({"l": inductance, "iunit": unit, "base": 10, "amax": 2 * vdd, "vlogic": 0.6})

    say("capacitor code 0 is the fitting point: C0 and G0 come from the core in oscillation, "
        "because an AC run with the tail off misses the pair's channel capacitance and output conductance")
    say(f"core_cap0 gives C0 = 1 / ((2 pi f)^2 L) and G0 = 2 I / (pi A) from f {f0 / 1e9:.6f} GHz, "
        f"A {fit['amp']:.4f} V and I {fit['itail'] * 1e3:.4f} mA")
    say(f"bank run: each bit on alone against every bit off, AC at {f0 / 1e9:.6f} GHz, the bank and its drivers alone")
    say(f"core_ac run: the drawn core's bank gives {factor:.4f} times the bank's capacitance step from "
        f"every bit off to every bit on, AC at {f0 / 1e9:.6f} GHz with the tail off")
    say("each dC is the bank's own step times that layout factor; every bit is on in both runs, "
        "so bits crossed inside the core leave the factor and the model unchanged")
    say(f"dac run: tail current {itail_dac * 1e3:.4f} mA at code {TAIL_CODE:04b}, "
        f"divided by {10 + TAIL_CODE} units")
    say(f"amax: supply-limited swing 2 VDD ({2 * vdd:g} V), because each tank node swings about VDD "
        f"and can't fall below ground")
    sources = {"c0": "core_cap0", "g0": "core_cap0", "l": "sentank.coil, winding and tank straps",
               "iunit": "dac", "base": "DAC base segment", "amax": "2 VDD", "vlogic": "port threshold"}
    for bit in range(4):
        sources[f"dc{bit}"] = "bank, times the layout factor from core_ac and bank"
        sources[f"dg{bit}"] = "bank"
    for key, value in parameters.items():
        say(f"parameter {key:6s} {value:.6g}   from {sources[key]}")
    print(f"c0_ff = {parameters['c0'] * 1e15:.4f}")
    print(f"g0_ms = {parameters['g0'] * 1e3:.5f}")
    print(f"layout_factor = {factor:.5f}")
    for bit in range(4):
        print(f"dc{bit}_ff = {parameters[f'dc{bit}'] * 1e15:.4f}")
        print(f"dg{bit}_us = {parameters[f'dg{bit}'] * 1e6:.4f}")
    print(f"l_nh = {inductance * 1e9:.5f}")
    print(f"iunit_ua = {unit * 1e6:.4f}")
    print(f"amax_v = {2 * vdd:.4f}")

    # run the model at the compared codes, the fitting point and the largest amplitude
    cases = {f"cap{cap}": (TAIL_CODE, cap, 0.0) for cap in (0,) + COMPARED}
    cases["tail15"] = (15, 0, 0.0)
    if with_bead:
        cases.update({f"bead_{size}": (TAIL_CODE, 0, bead) for size, bead in BEADS.items()})
    predicted = model_run(env, "model", parameters, cases)
    if predicted["tail15"][1] >= parameters["amax"] * (1 - 1e-9):
        raise RuntimeError("amax clamps the amplitude at tail code 1111")
    say(f"largest model amplitude, tail code 1111 at capacitor code 0: {predicted['tail15'][1]:.4f} V, "
        f"under amax")

    # rerun it with the bank's own steps, for the record
    unscaled = dict(parameters)
    unscaled.update({f"dc{bit}": dc for bit, (_, dc) in enumerate(bank_steps)})
    plain = model_run(env, "model_bank_alone", unscaled,
                      {f"cap{cap}": (TAIL_CODE, cap, 0.0) for cap in COMPARED})

    # compare the model with the transistors
    f_fit, a_fit = predicted["cap0"]
    say(f"cap code 0 (fit, not counted): model {f_fit / 1e9:.6f} GHz, transistors {f0 / 1e9:.6f} GHz; "
        f"model {a_fit:.4f} V, transistors {fit['amp']:.4f} V")
    model_freq = {cap: predicted[f"cap{cap}"][0] for cap in COMPARED}
    model_amp = {cap: predicted[f"cap{cap}"][1] for cap in COMPARED}
    plain_freq = {cap: plain[f"cap{cap}"][0] for cap in COMPARED}
    tr_freq = {cap: cores[f"core_cap{cap}"]["f"] for cap in COMPARED}
    tr_amp = {cap: cores[f"core_cap{cap}"]["amp"] for cap in COMPARED}
    for cap in COMPARED:
        say(f"cap code {cap}: model {model_freq[cap] / 1e9:.6f} GHz, transistors {tr_freq[cap] / 1e9:.6f} GHz "
            f"({model.relative_error_pct(model_freq[cap], tr_freq[cap]):.3f}%, "
            f"{model.relative_error_pct(plain_freq[cap], tr_freq[cap]):.3f}% with the bank's own steps); "
            f"model {model_amp[cap]:.4f} V, transistors {tr_amp[cap]:.4f} V "
            f"({model.relative_error_pct(model_amp[cap], tr_amp[cap]):.2f}%)")
    print(f"freq_error_pct = {model.worst_error_pct(model_freq, tr_freq):.4f}")
    print(f"freq_error_bank_alone_pct = {model.worst_error_pct(plain_freq, tr_freq):.4f}")
    print(f"amp_error_pct = {model.worst_error_pct(model_amp, tr_amp):.4f}")

    # compare the bead shifts at typical
    if with_bead:
        model_shift, tr_shift = {}, {}
        for size, bead in BEADS.items():
            model_shift[size] = (predicted[f"bead_{size}"][0] / f_fit - 1) * 1e6
            tr_shift[size] = (beads[size]["f"] / f0 - 1) * 1e6
            spread = (fit["error_ppm"] ** 2 + beads[size]["error_ppm"] ** 2) ** 0.5
            say(f"bead step {bead * 100:g}% of L: model {model_shift[size]:.2f} ppm, "
                f"transistors {tr_shift[size]:.2f} ppm ({tr_shift[size] * f0 * 1e-12:.4f} MHz), "
                f"transistor shift known to {spread:.2f} ppm "
                f"({spread / abs(tr_shift[size]) * 100:.3f}% of itself)")
            print(f"shift_{size}_model_ppm = {model_shift[size]:.3f}")
            print(f"shift_{size}_transistors_ppm = {tr_shift[size]:.3f}")
        print(f"bead_error_pct = {model.worst_error_pct(model_shift, tr_shift):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, RuntimeError, ValueError) as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
