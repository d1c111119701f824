import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_reports as reports  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


CLEAN_LOGS = {
    ("elast_flow", "ss_100C_1v60"): "flow_sta_slow.log",
    ("elast_flow", "ss_n40C_1v60"): "flow_sta_slow_cold.log",
    ("elast_flow", "ff_n40C_1v95"): "flow_sta_fast.log",
    ("elast_logic", "ss_100C_1v60"): "flow_sta_logic_slow.log",
    ("elast_logic", "ss_n40C_1v60"): "flow_sta_logic_slow_cold.log",
    ("elast_logic", "ff_n40C_1v95"): "flow_sta_logic_fast.log",
}

# Every worst comes from another log than in the clean set
REVERSED_LOGS = {
    ("elast_flow", "ss_100C_1v60"): "flow_sta_slow_reversed.log",
    ("elast_flow", "ss_n40C_1v60"): "flow_sta_slow_cold_reversed.log",
    ("elast_flow", "ff_n40C_1v95"): "flow_sta_fast_reversed.log",
    ("elast_logic", "ff_n40C_1v95"): "flow_sta_logic_fast_reversed.log",
}


def flow_build(tmp_path, logs=None, route="flow_route_metrics.json"):
    logs_dir = tmp_path / "logs" / reports.RUN_PATH
    logs_dir.mkdir(parents=True)
    shutil.copy(CASES / route, logs_dir / "5_2_route.json")
    for (design, liberty), case in {**CLEAN_LOGS, **(logs or {})}.items():
        shutil.copy(CASES / case, tmp_path / f"sta_{design}_{liberty}.log")
    return tmp_path


def test_known_slacks_of_each_corner(tmp_path):
    figures, checks = reports.flow_results(flow_build(tmp_path))
    # slow setup from the cold corner, slow and fast hold from elast_logic
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.782)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.358)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.653)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.150)
    assert checks == {
        "min_pulse_width": (pytest.approx(0.402), "elast_flow at ss_n40C_1v60"),
        "max_slew": (pytest.approx(0.350), "elast_logic at ss_n40C_1v60"),
        "max_capacitance": (pytest.approx(0.006), "elast_flow at ss_n40C_1v60"),
    }


def test_corners_stay_apart_with_the_order_reversed(tmp_path):
    figures, checks = reports.flow_results(flow_build(tmp_path, REVERSED_LOGS))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.702)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.127)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.203)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.406)
    assert checks == {
        "min_pulse_width": (pytest.approx(0.301), "elast_flow at ss_100C_1v60"),
        "max_slew": (pytest.approx(0.250), "elast_logic at ff_n40C_1v95"),
        "max_capacitance": (pytest.approx(0.004), "elast_flow at ff_n40C_1v95"),
    }


def test_worst_of_repeated_lines_in_either_order():
    # setup is worst in the second report, hold in the first
    setup, hold = reports.worst_slacks(case_text("flow_sta_repeated.log"), "slow")
    assert setup == pytest.approx(0.512)
    assert hold == pytest.approx(0.381)


def test_negative_slack_keeps_its_sign():
    text = case_text("flow_sta_slow.log").replace("worst slack max 0.866", "worst slack max -0.866")
    setup, _ = reports.worst_slacks(text, "ss_100C_1v60")
    assert setup == pytest.approx(-0.866)


def test_log_of_the_other_corner_fails():
    with pytest.raises(reports.ReportError, match="corner"):
        reports.worst_slacks(case_text("flow_sta_slow.log"), "ff_n40C_1v95")


def test_log_of_the_other_hot_or_cold_corner_fails(tmp_path):
    logs = {("elast_flow", "ss_n40C_1v60"): "flow_sta_slow.log"}
    with pytest.raises(reports.ReportError, match="corner"):
        reports.flow_figures(flow_build(tmp_path, logs))


def test_log_of_the_other_design_fails(tmp_path):
    logs = {("elast_flow", "ff_n40C_1v95"): "flow_sta_logic_fast.log"}
    with pytest.raises(reports.ReportError, match="not the report of elast_flow"):
        reports.flow_figures(flow_build(tmp_path, logs))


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
    build = flow_build(tmp_path)
    (build / "sta_elast_flow_ff_n40C_1v95.log").unlink()
    with pytest.raises(reports.ReportError, match="sta_elast_flow_ff_n40C_1v95.log"):
        reports.flow_figures(build)


def test_missing_cold_or_logic_report_fails(tmp_path):
    for log in ("sta_elast_flow_ss_n40C_1v60.log", "sta_elast_logic_ss_100C_1v60.log"):
        build = flow_build(tmp_path / log)
        (build / log).unlink()
        with pytest.raises(reports.ReportError, match=log):
            reports.flow_figures(build)


def test_clean_checks_give_their_worst_slacks():
    checks = reports.check_slacks(case_text("flow_sta_slow_cold.log"))
    assert checks == {
        "min_pulse_width": pytest.approx(0.402),
        "max_slew": pytest.approx(0.438),
        "max_capacitance": pytest.approx(0.006),
    }


def test_worst_check_line_in_either_order():
    # the worst pulse width is the second line of its section, the worst slew the first
    checks = reports.check_slacks(case_text("flow_sta_check_worst.log"))
    assert checks["min_pulse_width"] == pytest.approx(0.402)
    assert checks["max_slew"] == pytest.approx(0.438)


def test_violated_check_fails():
    with pytest.raises(reports.ReportError, match="max_slew violated at place63/X"):
        reports.check_slacks(case_text("flow_sta_check_violated.log"))


def test_negative_check_slack_marked_met_fails():
    text = case_text("flow_sta_slow_cold.log").replace(
        "0.014    0.008    0.006 (MET)", "0.008    0.014   -0.006 (MET)")
    with pytest.raises(reports.ReportError, match="max_capacitance violated"):
        reports.check_slacks(text)


def test_swapped_check_columns_fail():
    text = case_text("flow_sta_slow_cold.log").replace(
        "0.589    0.991    0.402 (MET)", "0.991    0.589    0.402 (MET)")
    with pytest.raises(reports.ReportError, match="margin of -0.402"):
        reports.check_slacks(text)


def test_garbled_check_fails():
    with pytest.raises(reports.ReportError, match="0.9-1"):
        reports.check_slacks(case_text("flow_sta_check_garbled.log"))


def test_unparsed_check_line_fails():
    text = case_text("flow_sta_slow_cold.log").replace("_409_/Y      ", "Warning: _409_/Y")
    with pytest.raises(reports.ReportError, match="unparsed line in max_capacitance"):
        reports.check_slacks(text)


def test_missing_check_section_fails():
    with pytest.raises(reports.ReportError, match="no max_capacitance section"):
        reports.check_slacks(case_text("flow_sta_check_missing.log"))


def test_empty_check_section_fails():
    text = case_text("flow_sta_slow_cold.log").replace(
        "place63/X                               1.496    1.058    0.438 (MET)\n", "")
    with pytest.raises(reports.ReportError, match="max_slew section checks no pin"):
        reports.check_slacks(text)


def test_repeated_or_unknown_check_section_fails():
    text = case_text("flow_sta_slow_cold.log")
    with pytest.raises(reports.ReportError, match="two max_slew sections"):
        reports.check_slacks(text.replace("check max_capacitance", "check max_slew"))
    with pytest.raises(reports.ReportError, match="unknown check section 'max_fanout'"):
        reports.check_slacks(text.replace("check max_capacitance", "check max_fanout"))


def test_violated_check_fails_the_figures(tmp_path):
    logs = {("elast_flow", "ss_n40C_1v60"): "flow_sta_check_violated.log"}
    with pytest.raises(reports.ReportError, match="max_slew violated"):
        reports.flow_figures(flow_build(tmp_path, logs))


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
    assert reports.main(["flow_reports.py", str(flow_build(tmp_path))]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == [
        "route_violations = 3",
        "antenna_violations = 1",
        "setup_slack_slow_ns = 0.782",
        "hold_slack_slow_ns = 0.358",
        "setup_slack_fast_ns = 1.653",
        "hold_slack_fast_ns = 0.150",
    ]
    assert "worst max_capacitance slack 0.006 pF (elast_flow at ss_n40C_1v60)" in output.err


def test_main_fails_on_a_bad_report(tmp_path, capsys):
    build = flow_build(tmp_path, {("elast_flow", "ff_n40C_1v95"): "flow_sta_unconstrained.log"})
    assert reports.main(["flow_reports.py", str(build)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_violated_check(tmp_path, capsys):
    build = flow_build(tmp_path, {("elast_flow", "ss_n40C_1v60"): "flow_sta_check_violated.log"})
    assert reports.main(["flow_reports.py", str(build)]) == 1
    assert capsys.readouterr().out == ""
