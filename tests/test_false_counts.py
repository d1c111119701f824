import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import false_counts  # noqa: E402

CASES = Path(__file__).parent / "cases"
TIMING = dict(start=60e-9, width=300e-12, guard=1e-9, period=20e-9, steps=5)


def steps_to_rows(events, rail=1.8, stop=170e-9):
    rows, level = [(0.0, 0.0, rail)], 0.0
    for time, new in events:
        rows += [(time - 10e-12, level, rail), (time + 10e-12, new, rail)]
        level = new
    return rows + [(stop, level, rail)]


def test_glitch_in_a_hold_is_one_false_count():
    rows = false_counts.read_wave((CASES / "threshold_wave_glitch.txt").read_text())
    assert false_counts.hold_counts(rows, **TIMING) == (5, 6, 1)


def test_single_early_toggle_is_no_false_count():
    rows = steps_to_rows([(60.2e-9, 1.8), (75e-9, 0), (80.2e-9, 1.8)])
    assert false_counts.hold_counts(rows, **TIMING) == (2, 1, 0)


def test_glitch_order_does_not_matter():
    rise_first = steps_to_rows([(65e-9, 1.8), (66e-9, 0), (85e-9, 1.8), (86e-9, 0), (87e-9, 1.8), (88e-9, 0)])
    fall_first = steps_to_rows([(60.2e-9, 1.8), (65e-9, 0), (66e-9, 1.8), (85e-9, 0), (86e-9, 1.8), (87e-9, 0), (88e-9, 1.8)])
    assert false_counts.hold_counts(rise_first, **TIMING) == (0, 6, 3)
    assert false_counts.hold_counts(fall_first, **TIMING) == (1, 6, 3)


def test_falling_edges_are_not_counted():
    rows = steps_to_rows([(60.2e-9, 0.0), (70e-9, 1.8), (80.2e-9, 0.0), (90e-9, 1.8), (100.2e-9, 0.0)])
    assert false_counts.hold_counts(rows, **TIMING)[0] == 0


def test_edges_outside_the_train_are_ignored():
    rows = steps_to_rows([(30e-9, 1.8), (40e-9, 0), (165e-9, 1.8), (168e-9, 0)])
    assert false_counts.hold_counts(rows, **TIMING) == (0, 0, 0)


def test_post_step_on_a_case(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "threshold_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "threshold_wave_glitch.txt", tmp_path / "threshold_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert false_counts.main() == 0
    assert "false_counts = 1" in capsys.readouterr().out.splitlines()


def test_garbled_wave_fails():
    with pytest.raises(ValueError):
        false_counts.read_wave((CASES / "threshold_wave_garbled.txt").read_text())


def test_missing_wave_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "threshold_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        false_counts.main()


def test_missing_timing_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("train_start = 6e-08\n")
    shutil.copy(CASES / "threshold_wave_glitch.txt", tmp_path / "threshold_wave.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert false_counts.main() != 0


def test_ring_that_never_ran_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "threshold_run.log", tmp_path / "run.log")
    (tmp_path / "threshold_wave.txt").write_text("0 0 0 1.8\n1e-7 0 1e-7 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert false_counts.main() != 0
