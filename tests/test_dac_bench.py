"""Tests of the dac bench's measures on circuits with known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def control_block():
    text = (ROOT / "benches" / "dac.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def known_circuit(rload=1000.0, gain=2.0, step="1m", powerup="100u*(1-exp(-time/10u))"):
    """Ideal stand-ins for the bench's nodes, each with a closed-form answer."""
    return f"""Known answers for the dac bench
vq tailq 0 0.6
vhold hold 0 dc 0.6 ac 1
rsense hold tailn 1 noisy=0
rload tailn 0 {rload}
iprobe 0 irefn dc 0 ac 0
rin irefn 0 1 noisy=0
gref 0 tailn irefn 0 {gain}
vsup vdd 0 1.2
vtank vdd tank 0
btail tank 0 i = 3m + (time > 100n ? {step} * (1 - exp(-(time - 100n) / 10n)) : 0)
riunit iunit 0 1k
vp iunitp 0 1
vunitp iunitp iunitd 0
bunit iunitd 0 i = {powerup}
{control_block()}
.end
"""


def run(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_noise_gain_step_and_powerup(tmp_path):
    print("running the dac bench's measures on ideal stand-ins")
    figures, _ = run(tmp_path, known_circuit())
    parallel = 1000.0 / 1001.0
    noise_pa = math.sqrt(4 * BOLTZMANN * 300.15 / 1000.0) * parallel * 1e12
    assert figures["tail_noise_pa"] == pytest.approx(noise_pa, rel=1e-3)
    assert figures["iref_noise_pa"] == pytest.approx(noise_pa / (2.0 * parallel), rel=1e-3)
    early = 1e-3 * (1 - math.exp(-2.5))
    assert figures["settle_err_pct"] == pytest.approx((1e-3 - early) / 4e-3 * 100, rel=1e-3)
    assert figures["powerup_us"] == pytest.approx(10 * math.log(100), abs=0.2)


def test_powerup_from_above_and_a_larger_gain(tmp_path):
    print("settling from above, IREF gain of 8")
    figures, _ = run(tmp_path, known_circuit(gain=8.0, powerup="100u*(1+exp(-time/20u))"))
    parallel = 1000.0 / 1001.0
    noise_pa = math.sqrt(4 * BOLTZMANN * 300.15 / 1000.0) * parallel * 1e12
    assert figures["iref_noise_pa"] == pytest.approx(noise_pa / (8.0 * parallel), rel=1e-3)
    assert figures["powerup_us"] == pytest.approx(20 * math.log(100), abs=0.2)


def test_no_figure_from_a_current_still_moving(tmp_path):
    print("a unit current that has not settled by the end of the run")
    figures, log = run(tmp_path, known_circuit(powerup="100u*(1-exp(-time/200u))"))
    assert "powerup_us" not in figures
    assert "still drifting" in log


def test_no_figure_from_a_dead_tail(tmp_path):
    print("a tail current that never flows")
    figures, log = run(tmp_path, known_circuit(step="-4m").replace("i = 3m +", "i = -1m +"))
    assert "settle_err_pct" not in figures
    assert "tail current measure failed" in log
