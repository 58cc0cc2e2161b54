# Gate-level cells of the whole-circuit runs

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the kit cell behind each output of the logic wrapper
LOGIC_OUTPUT_CELL = "sg13g2_buf_2"


def subcircuits(text):
    """Subcircuits of a netlist as name -> (ports, element lines), lowercased."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            cells[name] = (ports, [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def read(*names):
    cells = {}
    for name in names:
        cells.update(subcircuits((CIRCUITS / name).read_text()))
    return cells


def instance(line):
    """An x line as (name, nets, cell, parameters)."""
    words = line.replace(" = ", "=").split()
    params = tuple(w for w in words if "=" in w)
    plain = [w for w in words if "=" not in w]
    return plain[0], tuple(plain[1:-1]), plain[-1], params


def flatten(cells, top, expand):
    """Instances of top with the cells in expand opened in place, prefix dropped."""
    result = []
    for line in cells[top][1]:
        if not line.startswith("x"):
            result.append(line)
            continue
        name, nets, cell, params = instance(line)
        if cell not in expand:
            result.append(line)
            continue
        ports, body = cells[cell]
        assert len(ports) == len(nets), f"{name} connects {len(nets)} nets to {cell}'s {len(ports)} ports"
        mapping = dict(zip(ports, nets))
        inner = {cell: (ports, body)}
        inner.update({k: v for k, v in cells.items() if k != cell})
        for sub in flatten(inner, cell, expand):
            words = sub.split()
            result.append(" ".join(mapping.get(w, w) for w in words))
    return result


def normalised(lines, rename):
    out = set()
    for line in lines:
        name, nets, cell, params = instance(line)
        out.add((name, nets, rename.get(cell, cell), params))
    return out


def test_flat_top_matches_the_hierarchy():
    print("comparing sentank_top_gates with sentank_top, sentank_analog and sentank_osc")
    cells = read("sentank_top.spice", "sentank_analog.spice", "sentank_osc.spice", "sentank_top_gates.spice")
    assert cells["sentank_top"][0] == cells["sentank_top_gates"][0]
    nested = flatten(cells, "sentank_top", {"sentank_analog", "sentank_osc"})
    flat = cells["sentank_top_gates"][1]
    want = normalised(nested, {"sentank_drivers": "sentank_drivers_gates"})
    have = normalised(flat, {})
    assert len(want) == len(nested) and len(have) == len(flat)
    assert have == want, f"missing {sorted(want - have)}, extra {sorted(have - want)}"


def test_flat_top_check_sees_a_crossed_net():
    print("crossing two nets of the flat top, which the comparison must see")
    cells = read("sentank_top.spice", "sentank_analog.spice", "sentank_osc.spice", "sentank_top_gates.spice")
    nested = flatten(cells, "sentank_top", {"sentank_analog", "sentank_osc"})
    want = normalised(nested, {"sentank_drivers": "sentank_drivers_gates"})
    crossed = [line.replace("vdet vth", "vth vdet") for line in cells["sentank_top_gates"][1]]
    assert crossed != cells["sentank_top_gates"][1]
    assert normalised(crossed, {}) != want
    with pytest.raises(AssertionError):
        flatten({"top": ([], ["x1 a b sub"]), "sub": (["p"], [])}, "top", {"sub"})


def test_ports_follow_the_transistor_cells():
    print("checking the gate-level drivers' ports against sentank_drivers")
    cells = read("sentank_drivers.spice", "sentank_drivers_gates.spice")
    assert cells["sentank_drivers"][0] == cells["sentank_drivers_gates"][0]


def drivers_of(body, net):
    """(type, w, l, ng) of every MOS whose drain is net."""
    found = []
    for line in body:
        if not line.startswith("x"):
            continue
        name, nets, cell, params = instance(line)
        if not cell.startswith("sg13_lv_") or nets[0] != net:
            continue
        values = dict(p.split("=") for p in params)
        found.append((cell, float(values["w"].rstrip("u").rstrip("n")) * (1e-3 if values["w"].endswith("n") else 1),
                      float(values["l"].rstrip("u").rstrip("n")) * (1e-3 if values["l"].endswith("n") else 1),
                      int(values.get("ng", "1"))))
    return sorted(found)


def test_drivers_of_reads_units():
    body = ["xa y a vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1", "xb y a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2",
            "xc z y vss vss sg13_lv_nmos w=1u l=0.13u"]
    assert drivers_of(body, "y") == [("sg13_lv_nmos", pytest.approx(0.74), pytest.approx(0.13), 1),
                                     ("sg13_lv_pmos", pytest.approx(2.24), pytest.approx(0.13), 2)]
    assert drivers_of(body, "q") == []


def kit_output_stage(kit, cell):
    ports, body = kit[cell]
    return drivers_of(body, ports[0])


def test_output_stages_match_the_kit_cells():
    print(f"reading the output stages of the kit cells from {KIT_CELLS}")
    kit = subcircuits(KIT_CELLS.read_text())
    cells = read("sentank_drivers.spice", "sentank_drivers_gates.spice", "sentank_logic.spice")
    gates = cells["sentank_drivers_gates"][1]
    checked = 0
    for line in cells["sentank_drivers"][1]:
        name, nets, cell, params = instance(line)
        want = kit_output_stage(kit, cell)
        assert len(want) == 2, f"{cell} has no single output stage"
        assert drivers_of(gates, nets[0]) == want, f"{nets[0]} is not driven as {cell} drives it"
        checked += 1
    want = kit_output_stage(kit, LOGIC_OUTPUT_CELL)
    for port in cells["sentank_logic"][0][3:10]:
        assert drivers_of(cells["sentank_logic"][1], port) == want, f"logic output {port}"
        checked += 1
    print(f"{checked} outputs checked")
    assert checked == 20


def models(body):
    found = {}
    for line in body:
        if line.startswith(".model"):
            words = line.replace("(", " ").split()
            found[words[1]] = (words[2], line)
    return found


DELAYS = {"adc_bridge": ("rise_delay", "fall_delay"), "d_inverter": ("rise_delay", "fall_delay"),
          "d_nand": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall")}


def default_delays(body):
    """Models of body that leave a delay at its default, or have no delay rule."""
    problems = []
    for name, (kind, line) in models(body).items():
        if kind not in DELAYS:
            problems.append(f"{name}: no delay rule for {kind}")
            continue
        problems += [f"{name} leaves {key} at its default" for key in DELAYS[kind]
                     if not re.search(rf"\b{key}\s*=", line)]
    return problems


def test_every_gate_and_bridge_sets_its_delays():
    print("checking that no XSPICE model falls back to its 1 ns default delays")
    cells = read("sentank_drivers_gates.spice", "sentank_logic.spice")
    counted = 0
    for cell in ("sentank_drivers_gates", "sentank_logic"):
        assert default_delays(cells[cell][1]) == []
        counted += len(models(cells[cell][1]))
    assert counted == 12
    garbled = [".model a d_inverter(rise_delay=10p)", ".model b d_and(rise_delay=1p fall_delay=1p)",
               ".model c dac_bridge(out_low=0 t_rise=50p t_fall=50p)"]
    assert default_delays(garbled) == ["a leaves fall_delay at its default", "b: no delay rule for d_and"]
