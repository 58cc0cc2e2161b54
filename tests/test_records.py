# Sentank records parsing tests

import pytest

from sentank import records

PARAMETERS = """model: corner tt
model: parameter c0     1.1315e-12   from core_cap0
model: parameter g0     0.0026125   from core_cap0
model: parameter dc0    4.205e-14   from bank, times the layout factor from core_ac and bank
model: parameter dg0    2.378e-05   from bank
model: parameter dc1    8.411e-14   from bank, times the layout factor from core_ac and bank
model: parameter dg1    4.756e-05   from bank
model: parameter dc2    1.682e-13   from bank, times the layout factor from core_ac and bank
model: parameter dg2    9.512e-05   from bank
model: parameter dc3    3.364e-13   from bank, times the layout factor from core_ac and bank
model: parameter dg3    0.0001902   from bank
model: parameter l      1.49428e-09   from sentank.coil, winding and tank straps
model: parameter iunit  0.00021035   from dac
model: parameter base   10   from DAC base segment
model: parameter amax   2.4   from 2 VDD
model: parameter vlogic 0.6   from port threshold
"""

CORES = "\n".join(
    f"model: core_cap{cap}: {3.9 - 0.04 * cap:.6f} GHz (3.88 GHz as integrated), amplitude {0.95 - 0.01 * cap:.4f} V, "
    f"tail 3.7 mA, standard error 0.1 ppm, halves 1 ppm apart" for cap in (0, 1, 2, 4, 8, 15))


def test_parameters_known_answer():
    print("reading the model parameters")
    parameters, sources = records.model_parameters(PARAMETERS)
    assert parameters["c0"] == pytest.approx(1.1315e-12)
    assert parameters["dc3"] == pytest.approx(2 * parameters["dc2"], rel=1e-3)
    assert sources["iunit"] == "dac"


def test_parameters_missing_fails():
    print("dropping one parameter")
    text = "\n".join(line for line in PARAMETERS.splitlines() if "parameter g0" not in line)
    with pytest.raises(records.RecordError, match="g0"):
        records.model_parameters(text)


def test_parameters_garbled_fails():
    print("garbling one value")
    with pytest.raises(ValueError):
        records.model_parameters(PARAMETERS.replace("0.0026125", "nan"))


def test_transistor_points():
    print("reading the core runs")
    points = records.transistor_points(CORES)
    assert points[15] == (pytest.approx(3.3), pytest.approx(0.80))
    assert points[0][0] > points[15][0]


def test_transistor_points_incomplete_fails():
    print("dropping the code 8 run")
    text = "\n".join(line for line in CORES.splitlines() if "core_cap8" not in line)
    with pytest.raises(records.RecordError):
        records.transistor_points(text)


def test_sim_figures():
    print("reading signoff sim's figure line")
    output = "comparator tt: trip_amp_v=0.5935, decide_ns=0.371\nrow comparator_trip, met"
    assert records.sim_figures(output, "comparator", "tt") == {"trip_amp_v": 0.5935, "decide_ns": 0.371}
    with pytest.raises(records.RecordError):
        records.sim_figures(output, "comparator", "ff_hot")
    with pytest.raises(records.RecordError):
        records.sim_figures("comparator tt: trip_amp_v", "comparator", "tt")
