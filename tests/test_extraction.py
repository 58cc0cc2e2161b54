"""Tests of the finger merge of an extracted netlist."""

from pathlib import Path

import pytest

from sentank import extraction

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        parsed = extraction.parse_mos(line)
        if parsed:
            name, nodes, model, parameters = parsed
            found[name] = (nodes, {key: extraction.value(v) for key, v in parameters.items()
                                   if key not in ("pre_layout",)})
    return found


def test_fingers_merge_and_dummies_drop():
    text, (read, written, dropped) = extraction.merge(CASE.read_text())
    print(text)
    assert (read, written, dropped) == (5, 2, 1)
    merged = devices(text)
    nodes, values = merged["X0"]
    assert nodes == ["S", "G", "D", "VSS"] or nodes == ["D", "G", "S", "VSS"]
    assert values["w"] == pytest.approx(12e-6)
    assert values["ng"] == 3
    drain_area = values["ad"] if nodes[0] == "D" else values["as"]
    source_area = values["as"] if nodes[0] == "D" else values["ad"]
    assert drain_area == pytest.approx(3e-12)
    assert source_area == pytest.approx(6e-12)
    assert merged["X3"][1]["w"] == pytest.approx(4e-6)
    assert merged["X3"][1]["l"] == pytest.approx(0.5e-6)
    assert "X4" not in merged
    assert "X5 D S cap_cmim" in text and "Cw0 D VSS 1.5e-15" in text


def test_merge_keeps_both_orders_apart_from_other_gates():
    text = CASE.read_text().replace("X2 D G S VSS", "X2 D S G VSS")
    merged_text, (_, written, _) = extraction.merge(text)
    print(merged_text)
    assert written == 3


@pytest.mark.parametrize("bad", [
    "* no subcircuit\nX0 D G S VSS sg13_lv_nmos w=4u l=0.13u\n",
    ".subckt cell D\nX0 D G S VSS sg13_lv_nmos w=4u l=0.13u\n",
    ".subckt cell D\nX0 D G S sg13_lv_nmos w=4u l=0.13u\n.ends\n",
    ".subckt cell D\nX0 D G S VSS sg13_lv_nmos w=4u\n.ends\n",
    ".subckt cell D\nX0 D G S VSS sg13_lv_nmos w=four l=0.13u\n.ends\n",
    ".subckt cell D\nR0 D 0 1k\n.ends\n",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(extraction.ExtractionError) as error:
        extraction.merge(bad)
    print(f"rejected: {error.value}")


def test_missing_file_fails(tmp_path, capsys):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


FLOATING = """* two ladder units and a body that couples to nothing else
.subckt ladder TOP MID BOT VSS
X0 TOP MID VSS rhigh l=1.33u w=1u
X1 MID BOT VSS rhigh l=1.33u w=1u
X2 MID BOT VSS sg13_lv_nmos w=1u l=0.13u
X3 TOP VSS cap_cmim w=5u l=5u
Cw0 BODY0 VSS 2e-16
Cw1 BODY0 TOP 4e-17
Cw2 BODY0 MID 4e-17
Cw3 BODY0 BOT 1e-17
Cw4 LONE VSS 1e-16
Cw5 TOP VSS 1e-15
Rfloat0 BODY0 0 1e15
Rfloat1 LONE 0 1e15
.ends ladder
"""


def capacitance(text):
    total = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            key = tuple(sorted(words[1:3]))
            total[key] = total.get(key, 0.0) + float(words[3])
    return total


def test_resistor_bodies_fold_into_their_own_resistor():
    text, folded, dropped, farads = extraction.fold_floating(FLOATING)
    print(text)
    assert (folded, dropped) == (1, 1)
    assert farads == pytest.approx(1e-16)
    assert "BODY0" not in text and "LONE" not in text and "Rfloat" not in text
    caps = capacitance(text)
    # the body's 0.2 fF to VSS is split onto TOP and MID, its resistor's heads,
    # and not onto the capacitor from TOP to VSS, which it couples to more
    assert caps[("TOP", "VSS")] == pytest.approx(1e-15 + 1e-16)
    assert caps[("MID", "VSS")] == pytest.approx(1e-16)
    # its coupling to each head becomes half a capacitor between the heads
    assert caps[("MID", "TOP")] == pytest.approx(4e-17)
    assert caps[("BOT", "MID")] == pytest.approx(5e-18)
    assert caps[("BOT", "TOP")] == pytest.approx(5e-18)
    assert text.rstrip().endswith(".ends ladder")
