import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import elast_model as model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
LEVELS = (1.45, 1.50, 1.60, 1.70, 1.80, 1.90, 1.95, 2.00)


def exponential_ring(f150_ghz=0.1, slope_per_v=1.5, phase=0.34):
    """A ring whose ln f is a straight line in V, which the model's interpolation reproduces exactly."""
    periods = [1 / (f150_ghz * math.exp(slope_per_v * (level - 1.50))) for level in LEVELS]
    return model.Ring(LEVELS, periods, [phase] * len(LEVELS))


def quiet_corner(ring, tap_means=(0, 0, 0, 0), tap_sigmas=(0, 0, 0, 0), pulse_error_ps=0.0, creep=0.0):
    return model.Corner(ring, tap_means, tap_sigmas, (1.50, 1.95), (pulse_error_ps, pulse_error_ps), creep,
                        (0.0, 0.0))


# Counts

def test_frequency_follows_the_ring_runs():
    ring = exponential_ring()
    assert ring.frequency_ghz(1.50) == pytest.approx(0.1, rel=1e-9)
    assert ring.frequency_ghz(1.95) == pytest.approx(0.1 * math.exp(1.5 * 0.45), rel=1e-6)
    assert ring.period_ns(1.50) == pytest.approx(10.0, rel=1e-9)


def test_preset_count_starts_a_start_phase_in():
    ring = exponential_ring(f150_ghz=0.2, phase=0.34)
    # 1280 ns at 5 ns: 256 periods, first edge 0.34 of a period in, so edges at 0.34 ... 255.34
    assert model.preset_count(ring, 1.50, 1280) == 256
    assert model.preset_count(ring, 1.50, 1280, extra=-0.7) == 255
    assert model.preset_count(ring, 1.50, 640) == 128


def test_free_running_counts_take_both_sides():
    ring = exponential_ring(f150_ghz=0.2)
    assert model.free_running_counts(ring, 1.50, 1280) == (256, 256)
    assert model.free_running_counts(ring, 1.50, 1282.5) == (256, 257)
    assert model.free_running_counts(ring, 1.50, 1280, spread=0.2) == (255, 257)


def test_pulse_train_time_adds_each_pulse_error():
    assert model.pulse_train_time_ns(0) == pytest.approx(256)
    assert model.pulse_train_time_ns(50) == pytest.approx(256 + 64 * 0.05)
    assert model.pulse_train_time_ns(-50) == pytest.approx(256 - 64 * 0.05)


# Error terms

def test_tap_extremes_cover_every_sign():
    extremes = model.tap_extremes([1, 0, 0, -1], [1, 2, 0, 0])
    assert len(extremes) == 16
    assert [4, 6, 0, -1] in extremes
    assert [-2, -6, 0, -1] in extremes
    assert min(row[1] for row in extremes) == -6


def test_stage_sigma_and_jitter_known_answers():
    # 1 mV of noise on a 1.5 V edge that takes 2 ns (period 10 ns): 1.333 ps a transition
    assert model.stage_sigma_ps(1e-3, 1.5, 10) == pytest.approx(1.3333, rel=1e-3)
    # 100 periods of 10 transitions at 1 ps each: 31.6 ps, 0.00316 of a 10 ns period
    assert model.jitter_counts(10, 1.0, 1000) == pytest.approx(math.sqrt(1000) / 1000 / 10, rel=1e-6)


def test_interpolate_is_flat_beyond_the_ends():
    assert model.interpolate([1.5, 1.95], [10, 40], 1.60) == pytest.approx(10 + 30 * 0.1 / 0.45)
    assert model.interpolate([1.5, 1.95], [10, 40], 1.40) == 10
    assert model.interpolate([1.5, 1.95], [10, 40], 2.00) == 40


# Reads

def test_quantization_alone_stays_within_a_count():
    corner = quiet_corner(exponential_ring())
    curve = model.error_curve(corner)
    assert len(curve) == 46 and curve[0][0] == 1.50 and curve[-1][0] == 1.95
    # a 64-pulse read at 1.50 V counts about 25: one count is about 4 %, 27 mV at 1.5 / V
    for volts, window, pulsed in curve:
        count = 256 * 0.1 * math.exp(1.5 * (volts - 1.5))
        assert abs(pulsed) <= 1000 * 1.05 / (count * 1.5)
        # the window counts five times more, with a table entry and the read each up to a count off
        assert abs(window) <= 1000 * 2.1 / (5 * count * 1.5)


def test_a_high_tap_reads_low():
    # a ring fast enough that quantization stays far below the 10 mV under test
    ring = exponential_ring(f150_ghz=10)
    plain = model.error_curve(quiet_corner(ring))
    high = model.error_curve(quiet_corner(ring, tap_means=(10, 10, 10, 10)))
    shift = [after[1] - before[1] for before, after in zip(plain, high)]
    assert sum(shift) / len(shift) == pytest.approx(-10, abs=0.3)


def test_a_long_pulse_reads_high():
    ring = exponential_ring(f150_ghz=10)
    plain = model.error_curve(quiet_corner(ring))
    long = model.error_curve(quiet_corner(ring, pulse_error_ps=40))
    # 40 ps on 4 ns is 1 % more time, about 6.7 mV at 1.5 / V
    shift = [after[2] - before[2] for before, after in zip(plain, long)]
    assert sum(shift) / len(shift) == pytest.approx(1000 * math.log(1.01) / 1.5, abs=0.3)
    assert all(after[1] == before[1] for before, after in zip(plain, long))


def test_worst_of_keeps_the_sign_in_either_order():
    assert model.worst_of([(1.5, 3.0, -7.0), (1.6, 5.0, 2.0)]) == -7.0
    assert model.worst_of([(1.6, 5.0, 2.0), (1.5, 3.0, -7.0)]) == -7.0
    assert model.worst_of([(1.5, -3.0, 8.0), (1.6, 5.0, -7.5)]) == 8.0
    assert model.worst_of([(1.6, 5.0, -7.5), (1.5, -3.0, 8.0)]) == 8.0


def test_agreement_takes_the_largest_difference_in_either_order():
    assert model.agreement_pct([101, 198], [100, 200]) == pytest.approx(1.0)
    assert model.agreement_pct([198, 101], [200, 100]) == pytest.approx(1.0)
    assert model.agreement_pct([100, 202], [100, 200]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.agreement_pct([], [])
    with pytest.raises(ValueError):
        model.agreement_pct([100], [0])


def test_ring_refuses_unusable_runs():
    with pytest.raises(ValueError):
        model.Ring(LEVELS[:3], [5, 4, 3], [0.3] * 3)
    with pytest.raises(ValueError):
        model.Ring(LEVELS, [5] * 7 + [0], [0.3] * 8)
    with pytest.raises(ValueError):
        model.Ring(tuple(reversed(LEVELS)), [5] * 8, [0.3] * 8)


# Simulation output

def test_missing_figure_fails():
    with pytest.raises(bench.RunFailed):
        bench.need({"period_ns": 5.0}, ["period_ns", "enable_s"], "ring")
    with pytest.raises(bench.RunFailed):
        bench.need({"period_ns": float("nan")}, ["period_ns"], "ring")


def fake_runner(tmp_path, monkeypatch, log_name):
    """A runner whose ngspice prints a log from tests/cases/model."""
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {os.path.join(CASES, log_name)}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return bench.Runner(str(tmp_path), str(header), str(header))


def test_good_log_is_read(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "window_good.log")
    assert bench.window_counts(runner) == [145.0, 145.0, 145.0]


def test_garbled_log_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "window_garbled.log")
    with pytest.raises(ValueError):
        bench.window_counts(runner)


def test_log_with_an_error_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "window_error.log")
    with pytest.raises(bench.RunFailed):
        bench.window_counts(runner)


def test_log_without_the_count_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "window_empty.log")
    with pytest.raises(bench.RunFailed):
        bench.window_counts(runner)


def test_stage_devices_come_from_the_schematic():
    devices = bench.stage_devices()
    assert devices["xs1_n"][0] == "sky130_fd_pr__nfet_01v8"
    assert "w=0.5" in devices["xs1_n"][1] and "l=0.45" in devices["xs1_n"][1]
    assert devices["xs1_p"][0].startswith("sky130_fd_pr__pfet_01v8")


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# Report from a model run's logs

import model_report as report  # noqa: E402


def test_report_without_logs_fails(tmp_path, capsys):
    assert report.main([str(tmp_path), "--run", "no run"]) == 1
    assert "missing" in capsys.readouterr().err


def test_taps_rows_take_mean_and_sigma_from_both_ends(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'tap_1v50,"tt, 3sigma of 20 samples",-1.0,mV,schematic\n'
                      'tap_1v50,"tt, 3sigma of 20 samples",5.0,mV,schematic\n'
                      'tap_1v95,"ss_cold, 3sigma of 20 samples",4.0,mV,schematic\n'
                      'tap_1v95,"ss_cold, 3sigma of 20 samples",-8.0,mV,schematic\n')
    rows = report.tap_rows(str(values))
    assert rows[("tap_1v50", "tt")] == pytest.approx((2.0, 1.0))
    assert rows[("tap_1v95", "ss_cold")] == pytest.approx((-2.0, 2.0))


def test_taps_row_with_one_end_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'tap_1v50,"tt, 3sigma of 20 samples",-1.0,mV,schematic\n')
    with pytest.raises(ValueError):
        report.tap_rows(str(values))
