import math
import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "host"))
import elast_host  # noqa: E402

CASES = Path(__file__).parent / "cases"


def exponential_table(per_volt=0.9, at_1v50=400.0):
    return [at_1v50 * math.exp(per_volt * (volts - 1.5)) for volts in elast_host.TAP_VOLTS]


def pulsed_count(volts, per_volt=0.9, at_1v50=400.0, pulses=64, pulse_ns=4.0, window_cycles=64, phase=None):
    if phase is None:
        phase = elast_host.START_PHASE
    rate = at_1v50 * math.exp(per_volt * (volts - 1.5)) / (window_cycles * elast_host.CLOCK_NS)
    return rate * pulses * pulse_ns - phase + 0.5


def whole(count, phase=elast_host.START_PHASE):
    return elast_host.whole_cycles(count, phase)


@pytest.mark.parametrize("clock_ns", [20.0, 25.0, 10.0])
def test_clock_period_sets_the_table_window(clock_ns):
    # a table taken over 64 periods of a 40 MHz or 100 MHz clock holds 1.25 or 0.5 times the
    # counts of a 50 MHz one; read with its own period the rail comes back, and read as 50 MHz
    # a 40 MHz table puts 1.70 V about 250 mV low
    table = [entry * clock_ns / 20.0 for entry in exponential_table()]
    count = whole(pulsed_count(1.70))
    volts = elast_host.read_voltage(count, table, 64, 64, 4.0, clock_ns=clock_ns)
    assert volts == pytest.approx(1.70, abs=0.005)
    if clock_ns == 25.0:
        assert elast_host.read_voltage(count, table, 64, 64, 4.0) < 1.50


def test_clock_period_must_be_positive():
    with pytest.raises(ValueError):
        elast_host.read_voltage(100.0, exponential_table(), 64, 64, 4.0, clock_ns=0.0)


def test_static_read_known_answer():
    volts = elast_host.read_voltage(whole(pulsed_count(1.70)), exponential_table(), 64, 64, 4.0)
    assert volts == pytest.approx(1.70, abs=0.5e-3)


@pytest.mark.parametrize("phase", [0.2, 0.85])
def test_start_phase_other_than_assumed(phase):
    count = pulsed_count(1.70, phase=phase)
    volts = elast_host.read_voltage(whole(count, phase), exponential_table(), 64, 64, 4.0)
    assert volts == pytest.approx(1.70, abs=0.5e-3)


def test_wrong_start_phase_moves_the_read_by_its_counts():
    count = pulsed_count(1.70, phase=0.8)
    right = elast_host.read_voltage(whole(count, 0.8), exponential_table(), 64, 64, 4.0)
    wrong = elast_host.read_voltage(whole(count, 0.2), exponential_table(), 64, 64, 4.0)
    one_count_v = 1 / (0.9 * (count + 0.3))
    assert right - wrong == pytest.approx(0.6 * one_count_v, rel=0.05)


def test_start_phase_out_of_range_is_refused():
    with pytest.raises(ValueError):
        elast_host.whole_cycles(90, start_phase=-0.1)


def test_pulse_count_scaling_is_not_off_by_two():
    volts = elast_host.read_voltage(whole(pulsed_count(1.70, pulses=32)), exponential_table(), 64, 64, 4.0)
    assert volts < 1.0


def test_sixteen_cycle_table():
    table = [entry * 16 / 64 for entry in exponential_table()]
    volts = elast_host.read_voltage(whole(pulsed_count(1.62)), table, 16, 64, 4.0)
    assert volts == pytest.approx(1.62, abs=0.5e-3)


def test_error_sign_is_read_minus_reference():
    values = {"vref_v": 1.2, "static_count": pulsed_count(1.72), "static_ref_v": 1.70}
    values.update({f"table{index}": entry for index, entry in enumerate(exponential_table())})
    errors = elast_host.errors_mv(values, 64, [("static_error_mv", "static", 64, 4.0)])
    assert errors["static_error_mv"] == pytest.approx(20.0, abs=0.5)


def test_interpolation_passes_through_taps_and_is_monotone():
    logs = [math.log(entry) for entry in (400, 470, 520, 600)]
    taps = list(elast_host.TAP_VOLTS)
    for log_count, volts in zip(logs, taps):
        assert elast_host.pchip(logs, taps, log_count) == pytest.approx(volts)
    points = [logs[0] + (logs[-1] - logs[0]) * step / 200 for step in range(201)]
    read = [elast_host.pchip(logs, taps, point) for point in points]
    assert all(later >= earlier for earlier, later in zip(read, read[1:]))


def test_falling_table_is_refused():
    with pytest.raises(ValueError):
        elast_host.read_voltage(90, [600, 520, 470, 400], 64, 64, 4.0)


def test_post_step_on_a_run_log(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "read_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert elast_host.main(["64", "static_error_mv:static:64:4", "start_phase=1.0"]) == 0
    printed = capsys.readouterr().out.strip()
    name, value = printed.split(" = ")
    assert name == "static_error_mv" and abs(float(value)) < 0.5


def test_post_step_takes_the_default_phase(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "read_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert elast_host.main(["64", "static_error_mv:static:64:4"]) == 0
    error = float(capsys.readouterr().out.strip().split(" = ")[1])
    one_count_mv = 1000 / (0.9 * 95.3)
    assert error == pytest.approx((elast_host.START_PHASE - 1.0) * one_count_mv, abs=0.5)


def test_post_step_fails_on_missing_entry(tmp_path, monkeypatch):
    text = (CASES / "read_run.log").read_text().replace("table2", "tableX")
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert elast_host.main(["64", "static_error_mv:static:64:4"]) != 0


def test_post_step_fails_on_garbled_value(tmp_path, monkeypatch):
    shutil.copy(CASES / "read_garbled.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        elast_host.main(["64", "static_error_mv:static:64:4"])


def test_post_step_fails_without_run_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        elast_host.main(["64", "static_error_mv:static:64:4"])
