import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "plots"
DROOP_LOG = CASES / "elast" / "spec" / "droop" / "tt" / "run.log"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# The droop bench's post step printed these errors for the same log (clean-clone sign-off of 40d2d05).
def test_droop_points_known_answer():
    points = plots.droop_points(DROOP_LOG)
    assert [delay for delay, _, _ in points] == [0, 5, 10, 15]
    errors = [1000 * (read - mean) for _, mean, read in points]
    assert errors == pytest.approx([0.291, 2.505, 0.125, -2.271], abs=0.002)
    assert points[0][1] == pytest.approx(1.76845)


@pytest.mark.parametrize("log", ["droop_missing_table.log", "droop_garbled.log", "no_such.log"])
def test_droop_bad_log_fails(log):
    with pytest.raises(plots.InputError):
        plots.droop_points(CASES / log)


def test_columns_known_answer():
    vring, frequency = plots.read_columns(CASES / "elast" / "spec" / "model" / "tt" / "frequency.csv",
                                          ("vring_v", "frequency_mhz"))
    assert vring[1] == 1.50 and frequency[1] == 110.0
    assert len(vring) == len(frequency) == 11


@pytest.mark.parametrize("name, header", [
    ("frequency_garbled.csv", ("vring_v", "frequency_mhz")),
    ("elast/spec/model/tt/frequency.csv", ("rail_v", "frequency_mhz")),
    ("no_such.csv", ("vring_v", "frequency_mhz")),
])
def test_bad_columns_fail(name, header):
    with pytest.raises(plots.InputError):
        plots.read_columns(CASES / name, header)


def test_missing_model_run_fails(tmp_path):
    assert plots.main([str(tmp_path), "--out", str(tmp_path), "--only", "count_vs_vring", "model_read_error"]) == 1
    assert list(tmp_path.iterdir()) == []
