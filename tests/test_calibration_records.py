import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import report  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_folder(root, corner, case=None):
    folder = root / "spec" / report.BENCH / corner
    folder.mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, folder / "run.log")
    return folder


def errors(run, kind):
    return {level: error for level, _, _, error in run["reads"][kind]}


def test_planted_errors_come_back_with_their_sign(tmp_path):
    run = report.read_run(run_folder(tmp_path, "tt", "calibration_records_run.log"))
    pulsed, window = errors(run, "pulsed"), errors(run, "window")
    assert pulsed["1v60"] == pytest.approx(12.0, abs=0.1)
    assert pulsed["1v85"] == pytest.approx(-20.0, abs=0.1)
    assert window["1v55"] == pytest.approx(20.0, abs=0.1)
    assert window["1v90"] == pytest.approx(-12.0, abs=0.1)
    for level in ("1v50", "1v70", "1v95"):
        assert pulsed[level] == pytest.approx(0.0, abs=0.1)
        assert window[level] == pytest.approx(0.0, abs=0.1)


def test_reads_in_volts(tmp_path):
    run = report.read_run(run_folder(tmp_path, "tt", "calibration_records_run.log"))
    reads = {level: volts for level, _, volts, _ in run["reads"]["window"]}
    assert reads["1v50"] == pytest.approx(1.50, abs=0.1e-3)
    assert reads["1v95"] == pytest.approx(1.95, abs=0.1e-3)


@pytest.mark.parametrize("errors, expected", [
    ([("a", 12.0), ("b", -20.0)], ("b", -20.0)),
    ([("a", -20.0), ("b", 12.0)], ("a", -20.0)),
    ([("a", 20.0), ("b", -12.0)], ("a", 20.0)),
    ([("a", -12.0), ("b", 20.0)], ("b", 20.0)),
])
def test_worst_keeps_the_largest_magnitude(errors, expected):
    assert report.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        report.worst([])


def test_record_lists_worst_of_each_read(tmp_path):
    run_folder(tmp_path, "tt", "calibration_records_run.log")
    (tmp_path / "sim.log").write_text("")
    text, failures = report.record(tmp_path, tmp_path / "sim.log", ["tt"], "abc1234", "signoff sim ...")
    assert failures == []
    assert "Worst pulsed read -20.0 mV at 1.85 V, worst one-aperture read +20.0 mV at 1.55 V" in text
    assert "| 1.60 | 88 | 1.6000 | +12.0 |" in text
    assert "commit abc1234" in text and "-dirty" not in text


def test_dirty_tree_is_named(tmp_path):
    text, _ = report.record(tmp_path, tmp_path / "sim.log", ["tt"], "abc1234-dirty", "signoff sim ...")
    assert "commit abc1234-dirty" in text
    assert "not yet committed" in text


@pytest.mark.parametrize("case, reason", [
    (None, "no run.log"),
    ("calibration_records_garbled.log", "garbled"),
])
def test_bad_run_log_is_a_failure(tmp_path, case, reason):
    run_folder(tmp_path, "ss_cold", case)
    (tmp_path / "sim.log").write_text("")
    text, failures = report.record(tmp_path, tmp_path / "sim.log", ["ss_cold"], "abc1234", "signoff sim ...")
    assert len(failures) == 1 and reason in failures[0]
    assert "Worst" not in text
    assert "- ss_cold: " in text


def test_missing_figure_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, "tt")
    text = (CASES / "calibration_records_run.log").read_text().replace("table2", "tableX")
    (folder / "run.log").write_text(text)
    with pytest.raises(report.RunFailure, match="table2"):
        report.read_run(folder)


def test_error_printed_by_the_deck_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, "tt")
    text = (CASES / "calibration_records_run.log").read_text() + "Error: no rail reference for window_1v95\n"
    (folder / "run.log").write_text(text)
    with pytest.raises(report.RunFailure, match="window_1v95"):
        report.read_run(folder)


def test_main_fails_when_any_corner_fails(tmp_path, capsys):
    run_folder(tmp_path, "tt", "calibration_records_run.log")
    run_folder(tmp_path, "ss_cold", "calibration_records_garbled.log")
    (tmp_path / "sim.log").write_text("calibration_records ff_hot: ngspice exited with 1\n")
    status = report.main(["--commit", "abc1234", "--command", "signoff sim ...",
                          str(tmp_path), str(tmp_path / "sim.log"), *CORNERS])
    output = capsys.readouterr().out
    assert status == 1
    assert "## tt" in output and "## ss_cold" in output and "## ff_hot" in output
    assert "- ss_cold: run.log is garbled" in output
    assert "- ff_hot: no run.log" in output
    assert "calibration_records ff_hot: ngspice exited with 1" in output


def test_cosimulation_behind_fails_the_run(tmp_path):
    folder = run_folder(tmp_path, "tt", "calibration_records_behind.log")
    with pytest.raises(report.RunFailure, match=r"fell behind ngspice 2 times \(at 6\.08, 7\.38 us\)"):
        report.read_run(folder)
