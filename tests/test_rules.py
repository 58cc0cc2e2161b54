"""LU.b and wide-metal spacing tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from sentank import rules

CASES = Path(__file__).resolve().parent / "cases" / "rule_cases.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Violations and worst distance in um, None where no tie is left to measure to
LATCHUP = {
    "lu_tie_19": (0, 19.0),
    "lu_tie_21": (1, 21.0),
    "lu_diagonal": (1, 21.213),
    "lu_two_areas": (1, 30.0),
    "lu_strip_two_ties": (0, 19.0),
    "lu_strip_one_tie": (1, 31.0),
    "lu_tie_in_nwell": (1, None),
    "lu_tie_uncontacted": (1, None),
    "lu_nwell_nplus": (0, 10.0),
    "lu_pplus_far": (0, 10.0),
}

# Violations, worst space and its required value in um, None where no space
# beside a wide line lies within twice its required value
SPACING = {
    "metal1_inside": (1, 0.21, 0.22),
    "metal1_outside": (0, 0.23, 0.22),
    **{f"metal2_inside_{side}": (1, 0.23, 0.24) for side in ("right", "left", "above", "below")},
    **{f"metal2_outside_{side}": (0, 0.25, 0.24) for side in ("right", "left", "above", "below")},
    **{f"metal{level}_inside": (1, 0.23, 0.24) for level in (3, 4, 5)},
    **{f"metal{level}_outside": (0, 0.25, 0.24) for level in (3, 4, 5)},
    "topmetal2_inside": (1, 4.9, 5.0),
    "topmetal2_outside": (0, 5.1, 5.0),
    "metal1_width_below": (0, None, None),
    "metal2_width_at": (0, None, None),
    "metal2_run_below": (0, None, None),
    "metal2_run_above": (1, 0.22, 0.24),
    "topmetal2_width_below": (0, None, None),
    "topmetal2_run_below": (0, None, None),
    "topmetal1_not_checked": (0, None, None),
    "metal1_wide10_inside": (1, 0.55, 0.6),
    "metal1_wide10_outside": (0, 0.65, 0.6),
    "metal3_wide10_at": (0, None, None),
    "metal4_wide10_inside": (1, 0.55, 0.6),
    "metal1_wide10_both_rules": (1, 0.2, 0.6),
    "metal2_both_wide": (1, 0.23, 0.24),
    "metal2_two_gaps": (2, 0.23, 0.24),
    "metal2_corner_gaps": (2, 0.23, 0.24),
    "metal2_pad_short": (0, None, None),
    "metal2_pad_long": (1, 0.22, 0.24),
}

FAILING = ("missing", "garbled", "truncated", "empty", "two_tops")

# Violations and worst ratio of current to capacity for a 5.2 mA TAIL net
CURRENT = {
    "current_narrow": (1, 5.2 / 5.0),
    "current_wide": (0, 5.2 / 5.4),
    "current_feeds": (0, 5.2 / 5.4),
    "current_few_cuts": (1, 5.2 / 4.8),
    "current_enough_cuts": (0, 5.2 / 5.4),
}
CURRENT_FAILING = ("current_unlabelled", "current_label_off_metal")
TAIL = (rules.Branch("TAIL", "Metal2", 5.2),)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(CASES), str(folder)], check=True)
    return folder


def command(*arguments):
    result = subprocess.run([sys.executable, "-m", "sentank.rules", *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, dict(FIGURE.findall(result.stdout))


# Case files
def test_every_case_is_judged(cases):
    written = {path.stem for path in cases.glob("*.gds")}
    expected = set(LATCHUP) | set(SPACING) | set(CURRENT) | set(CURRENT_FAILING) | set(FAILING) - {"missing"}
    assert written == expected


# LU.b
@pytest.mark.parametrize("name", sorted(LATCHUP))
def test_latchup(cases, name):
    violations, worst = LATCHUP[name]
    figures = rules.measure(cases / f"{name}.gds")
    print(f"{name}: {figures}")

    assert figures["lu_b_violations"] == violations
    if worst is None:
        assert "lu_b_worst_um" not in figures
    else:
        assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)
    assert figures["metal_spacing_violations"] == 0


# Wide-metal spacing
@pytest.mark.parametrize("name", sorted(SPACING))
def test_spacing(cases, name):
    violations, worst, required = SPACING[name]
    figures = rules.measure(cases / f"{name}.gds")
    print(f"{name}: {figures}")

    assert figures["metal_spacing_violations"] == violations
    if worst is None:
        assert "metal_spacing_worst_um" not in figures
    else:
        assert figures["metal_spacing_worst_um"] == pytest.approx(worst, abs=0.001)
        assert figures["metal_spacing_required_um"] == pytest.approx(required, abs=0.001)
    assert figures["lu_b_violations"] == 0


# Current density
@pytest.mark.parametrize("name", sorted(CURRENT))
def test_current_density(cases, name):
    violations, ratio = CURRENT[name]
    figures = rules.measure_current(cases / f"{name}.gds", name, TAIL)
    print(f"{name}: {figures}")

    assert figures["current_density_violations"] == violations
    assert figures["current_density_worst_ratio"] == pytest.approx(ratio, abs=0.002)


@pytest.mark.parametrize("name", CURRENT_FAILING)
def test_current_density_needs_its_label(cases, name):
    with pytest.raises(rules.RuleError):
        rules.measure_current(cases / f"{name}.gds", name, TAIL)


def test_current_density_holds_the_core_nets():
    names = [branch.label for branch in rules.CORE_BRANCHES]
    print(f"core nets: {names}")
    assert names == ["TAIL", "MB", "M3", "M2", "M1", "M0", "VSS"]
    assert rules.CORE_BRANCHES[0].current_ma == pytest.approx(25 * 0.208)


# Command line
def test_command_prints_figures(cases):
    status, figures = command(cases / "lu_tie_21.gds", "--cell", "lu_tie_21")
    assert status == 0
    assert figures == {"lu_b_violations": "1", "lu_b_worst_um": "21.0", "metal_spacing_violations": "0"}


@pytest.mark.parametrize("name", FAILING)
def test_command_fails_on_bad_file(cases, name):
    status, figures = command(cases / f"{name}.gds")
    assert status != 0
    assert figures == {}


def test_command_fails_on_missing_cell(cases):
    status, figures = command(cases / "lu_tie_19.gds", "--cell", "sentank_core")
    assert status != 0
    assert figures == {}


# Port labels against the netlist
def test_subcircuit_ports_joins_continuations():
    text = "* core\n.SUBCKT sentank_core OUTP OUTN\n+ VSS m=1\nx1 a b c\n.ends\n"
    ports = rules.subcircuit_ports(text, "sentank_core")
    print(f"ports: {ports}")
    assert ports == ["OUTP", "OUTN", "VSS"]
    with pytest.raises(rules.RuleError):
        rules.subcircuit_ports(text, "sentank_pair")
