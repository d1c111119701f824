import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_reports as reports  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


def flow_build(tmp_path, slow, fast, route="flow_route_metrics.json"):
    logs = tmp_path / "logs" / reports.RUN_PATH
    logs.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    return tmp_path


def test_known_slacks_of_each_corner(tmp_path):
    build = flow_build(tmp_path, "flow_sta_slow.log", "flow_sta_fast.log")
    figures = reports.flow_figures(build)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.866)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.381)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.653)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.189)


def test_corners_stay_apart_with_the_order_reversed(tmp_path):
    build = flow_build(tmp_path, "flow_sta_slow_reversed.log", "flow_sta_fast_reversed.log")
    figures = reports.flow_figures(build)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.702)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.127)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.541)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.406)


def test_worst_of_repeated_lines_in_either_order():
    # setup is worst in the second report, hold in the first
    setup, hold = reports.worst_slacks(case_text("flow_sta_repeated.log"), "slow")
    assert setup == pytest.approx(0.512)
    assert hold == pytest.approx(0.381)


def test_negative_slack_keeps_its_sign():
    text = case_text("flow_sta_slow.log").replace("worst slack max 0.866", "worst slack max -0.866")
    setup, _ = reports.worst_slacks(text, "slow")
    assert setup == pytest.approx(-0.866)


def test_log_of_the_other_corner_fails():
    with pytest.raises(reports.ReportError, match="corner"):
        reports.worst_slacks(case_text("flow_sta_slow.log"), "fast")


def test_unconstrained_report_fails():
    with pytest.raises(reports.ReportError, match="unconstrained"):
        reports.worst_slacks(case_text("flow_sta_unconstrained.log"), "fast")


def test_infinite_slack_fails():
    text = case_text("flow_sta_unconstrained.log").replace("No paths found.\n", "")
    with pytest.raises(reports.ReportError, match="INF"):
        reports.worst_slacks(text, "fast")


def test_check_setup_warning_fails():
    with pytest.raises(reports.ReportError, match="unconstrained endpoint"):
        reports.worst_slacks(case_text("flow_sta_check_setup.log"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="0.8-6"):
        reports.worst_slacks(case_text("flow_sta_garbled.log"), "slow")


def test_truncated_report_fails():
    with pytest.raises(reports.ReportError, match="no worst slack max"):
        reports.worst_slacks(case_text("flow_sta_truncated.log"), "slow")


def test_missing_report_fails(tmp_path):
    build = flow_build(tmp_path, "flow_sta_slow.log", "flow_sta_fast.log")
    (build / "sta_fast.log").unlink()
    with pytest.raises(reports.ReportError, match="sta_fast.log"):
        reports.flow_figures(build)


def test_known_route_and_antenna_counts():
    path = CASES / "flow_route_metrics.json"
    assert reports.route_violations(path) == 3
    # the final check_antennas is the second of the two written
    assert reports.antenna_violations(path) == 1


def test_truncated_route_metrics_fail():
    with pytest.raises(reports.ReportError, match="not JSON"):
        reports.route_violations(CASES / "flow_route_truncated.json")


def test_route_metrics_without_counts_fail():
    path = CASES / "flow_route_skipped.json"
    with pytest.raises(reports.ReportError, match="drc_errors"):
        reports.route_violations(path)
    with pytest.raises(reports.ReportError, match="violating__nets"):
        reports.antenna_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.route_violations(tmp_path / "5_2_route.json")


def test_main_prints_the_six_figures(tmp_path, capsys):
    build = flow_build(tmp_path, "flow_sta_slow.log", "flow_sta_fast.log")
    assert reports.main(["flow_reports.py", str(build)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 3",
        "antenna_violations = 1",
        "setup_slack_slow_ns = 0.866",
        "hold_slack_slow_ns = 0.381",
        "setup_slack_fast_ns = 1.653",
        "hold_slack_fast_ns = 0.189",
    ]


def test_main_fails_on_a_bad_report(tmp_path, capsys):
    build = flow_build(tmp_path, "flow_sta_slow.log", "flow_sta_unconstrained.log")
    assert reports.main(["flow_reports.py", str(build)]) == 1
    assert capsys.readouterr().out == ""
