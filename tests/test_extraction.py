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
