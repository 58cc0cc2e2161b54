# Command bench log tests

import pytest

from sentank import bench


def test_figures_picks_and_insists():
    print("reading figures from a log")
    log = "cal_code = 3\nnoise cal_amp = 1\ncal_amp = 0.61\n  cal_f0 = 3.9e9 \n"
    found = bench.figures(log, ("cal_code", "cal_amp", "cal_f0"))
    assert found == {"cal_code": 3.0, "cal_amp": 0.61, "cal_f0": 3.9e9}
    with pytest.raises(ValueError):
        bench.figures("cal_code = 3\n", ("cal_code", "cal_amp"))
    with pytest.raises(ValueError):
        bench.figures("cal_amp = nan\n", ("cal_amp",))


def test_figures_once():
    print("insisting on one line a figure")
    log = "failures = 0\nfailures = 1\nunknown_outputs = 0\n"
    assert bench.figures(log, ("failures",)) == {"failures": 1.0}
    with pytest.raises(ValueError, match="twice"):
        bench.figures(log, ("failures", "unknown_outputs"), once=True)
    with pytest.raises(ValueError):
        bench.figures("failures = 0\n", ("failures", "unknown_outputs"), once=True)


def test_run_fails_on_error_lines(tmp_path):
    print("running a tool that prints an error line")
    log = bench.run(["sh", "-c", "echo all fine"], tmp_path, "fine")
    assert "all fine" in log and (tmp_path / "fine.log").is_file()
    with pytest.raises(bench.BenchError, match="Error"):
        bench.run(["sh", "-c", "echo 'Error: no such model'"], tmp_path, "garbled")
    with pytest.raises(bench.BenchError, match="exit 3"):
        bench.run(["sh", "-c", "exit 3"], tmp_path, "failed")
    with pytest.raises(bench.BenchError, match="not set"):
        bench.environment(("SENTANK_NOT_SET_ANYWHERE",))
