import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "host"))
import elast_host  # noqa: E402

CASES = Path(__file__).parent / "cases"


def edge_train(enable, phase, period, count=7, first_late=0.0):
    edges = [enable + (phase + k) * period for k in range(count)]
    edges[0] += first_late * period
    return edges


@pytest.mark.parametrize("phase", [0.12, 0.31, 0.5, 0.74, 1.05])
def test_known_phase_is_recovered(phase):
    edges = edge_train(20.1e-9, phase, 4.36e-9)
    assert elast_host.start_phase(20.1e-9, edges) == pytest.approx(phase, abs=0.02)


def test_slow_first_cycle_reads_the_steady_train():
    edges = edge_train(20e-9, 0.45, 6.4e-9, first_late=-0.15)
    assert elast_host.start_phase(20e-9, edges) == pytest.approx(0.45, abs=0.02)


def test_phase_is_not_taken_on_a_later_edge():
    early = elast_host.start_phase(0.0, edge_train(0.0, 0.2, 5e-9))
    late = elast_host.start_phase(0.0, edge_train(0.0, 0.7, 5e-9))
    assert late - early == pytest.approx(0.5, abs=0.02)


def test_swapped_edges_fail():
    edges = edge_train(0.0, 0.3, 5e-9)
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(ValueError):
        elast_host.start_phase(0.0, edges)


def test_enable_after_first_edge_fails():
    edges = edge_train(10e-9, 0.3, 5e-9)
    with pytest.raises(ValueError):
        elast_host.start_phase(edges[0] + 0.1e-9, edges)


def test_falling_edges_mixed_in_fail():
    rising = edge_train(0.0, 0.3, 5e-9, count=4)
    mixed = sorted(rising + [edge + 1.8e-9 for edge in rising])
    with pytest.raises(ValueError):
        elast_host.start_phase(0.0, mixed)


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        elast_host.start_phase(0.0, edge_train(0.0, 0.3, 5e-9, count=3))


def test_post_step_prints_each_level(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "start_phase_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert elast_host.main(["phase", "150", "195"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["start_phase_150"]) == pytest.approx(0.40, abs=0.02)
    assert float(printed["start_phase_195"]) == pytest.approx(0.60, abs=0.02)


def test_post_step_fails_on_missing_level(tmp_path, monkeypatch):
    shutil.copy(CASES / "start_phase_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert elast_host.main(["phase", "150", "165"]) != 0


def test_post_step_fails_on_garbled_value(tmp_path, monkeypatch):
    shutil.copy(CASES / "start_phase_garbled.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        elast_host.main(["phase", "150", "195"])
