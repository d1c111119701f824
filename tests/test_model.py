import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import elast_model as model  # noqa: E402
from elast_model import host  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
LEVELS = (1.45, 1.50, 1.60, 1.70, 1.80, 1.90, 1.95, 2.00)
EQUAL = [0.1] * 10
UNEQUAL = [0.06, 0.14, 0.08, 0.12, 0.07, 0.13, 0.09, 0.11, 0.1, 0.1]
START = 0.34


# The host's own phase read-out, with equal state weights and a start offset of the tests' own
@pytest.fixture(autouse=True)
def phase_host(monkeypatch):
    monkeypatch.setattr(host, "STATE_WEIGHTS", EQUAL)
    monkeypatch.setattr(host, "START_OFFSET", START)


def exponential_ring(f150_ghz=0.1, slope_per_v=1.5, phase=START, shares=EQUAL):
    """A ring whose ln f is a straight line in V, which the model's interpolation reproduces exactly."""
    periods = [1 / (f150_ghz * math.exp(slope_per_v * (level - 1.50))) for level in LEVELS]
    return model.Ring(LEVELS, periods, [phase] * len(LEVELS), [shares] * len(LEVELS))


def quiet_corner(ring, tap_means=(0, 0, 0, 0), tap_sigmas=(0, 0, 0, 0), pulse_error_ps=0.0, creep=0.0,
                 pulse_levels=(1.50, 1.95), pulse_errors=None):
    errors = pulse_errors or [pulse_error_ps] * len(pulse_levels)
    return model.Corner(ring, tap_means, tap_sigmas, pulse_levels, errors, creep, (1.50, 1.95), (0.0, 0.0))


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

@pytest.mark.parametrize("means, sigmas, worst", [((1, 2, 3, 4), (0, 0, 0, 1), 7.0),
                                                  ((-4, 3, 2, 1), (1, 0, 0, 0), 7.0),
                                                  ((0.5, 0, 0, 0), (0, 0, 2, 0), 6.0)])
def test_tap_figures_take_the_worst_tap_either_way(means, sigmas, worst):
    found = bench.tap_figures(means, sigmas)
    assert found["tap_error_mv"] == pytest.approx(worst)
    assert found["tap_mean_mv_150"] == means[0] and found["tap_sigma_mv_195"] == sigmas[3]


def bench_part(monkeypatch, folder, header, netlist, part):
    """signoff's environment for the model bench at 27 C, and the part as its argument."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(sys, "argv", ["bench.py", part])


def test_model_bench_refuses_an_unknown_part(monkeypatch, tmp_path, capsys):
    bench_part(monkeypatch, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tap")
    assert bench.main() == 1
    assert "unknown part" in capsys.readouterr().err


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

def test_quantization_alone_stays_within_half_a_state():
    corner = quiet_corner(exponential_ring())
    curve = model.error_curve(corner)
    assert len(curve) == 46 and curve[0][0] == 1.50 and curve[-1][0] == 1.95
    # a 64-pulse read at 1.50 V runs about 25.6 cycles and reads within half a state (0.05 cycles),
    # 1.3 mV at 1.5 / V; the table's whole counts of 128 to 250 add up to a count more each
    for volts, window, pulsed in curve:
        cycles = 256 * 0.1 * math.exp(1.5 * (volts - 1.5))
        table_mv = 1000 / (5 * cycles * 1.5)
        assert abs(pulsed) <= 1000 * 0.051 / (cycles * 1.5) + table_mv * 1.05
        assert abs(window) <= 1000 * 0.051 / (5 * cycles * 1.5) + table_mv * 1.05


def test_stop_places_the_phase_in_its_state():
    ring = exponential_ring(phase=0.3, shares=UNEQUAL)
    # 10.42 cycles from the preset: 10.12 past the first counted edge, so count 11, and 0.12 lies in
    # state 1, which runs from 0.06 to 0.20
    assert ring.stop(1.50, 10.42) == (11, 1)
    assert ring.stop(1.50, 10.35) == (11, 0)
    assert ring.stop(1.50, 10.29) == (10, 9)
    assert ring.stop(1.50, 0.31) == (1, 0)


def test_read_cycles_follow_the_host_weights(monkeypatch):
    ring = exponential_ring(f150_ghz=0.1, shares=UNEQUAL)
    # 1280 ns at 10 ns is 128 cycles: 127.66 past the first edge, so count 128 with 0.66 in state 6
    # (0.60 to 0.69); with the host's equal weights that reads 128 + 0.65 - 0.66 = 127.99
    assert model.host_cycles(ring, 1.50, 1280) == pytest.approx(127.99, abs=1e-9)
    # with the ring's own weights the host reads the middle of state 6 instead
    monkeypatch.setattr(host, "STATE_WEIGHTS", UNEQUAL)
    assert model.host_cycles(ring, 1.50, 1280) == pytest.approx(128 + 0.60 + 0.045 - 0.66, abs=1e-9)


def worst_phase_error(ring):
    """Largest host cycles less true cycles over stops every thousandth of a period (10 ns period)."""
    return max(abs(model.host_cycles(ring, 1.50, (128 + step / 1000) * 10) - (128 + step / 1000))
               for step in range(1000))


def test_state_weight_spread_is_a_read_error():
    # equal states read within half a state; the unequal ring's state 1 runs from 0.06 to 0.20 of a
    # period, which the host's equal weights read as 0.15, so a stop at 0.06 reads 0.09 high
    assert worst_phase_error(exponential_ring()) == pytest.approx(0.05, abs=0.002)
    assert worst_phase_error(exponential_ring(shares=UNEQUAL)) == pytest.approx(0.09, abs=0.002)
    assert model.state_weight_error(exponential_ring(shares=UNEQUAL), (1.50, 1.95)) == pytest.approx(0.04)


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


def test_a_read_between_levels_takes_the_worse_neighbour_in_either_order():
    ring = exponential_ring(f150_ghz=10)
    levels = (1.50, 1.70, 1.95)
    low_first = model.error_curve(quiet_corner(ring, pulse_levels=levels, pulse_errors=[40.0, 0.0, 0.0]))
    high_first = model.error_curve(quiet_corner(ring, pulse_levels=levels, pulse_errors=[0.0, 40.0, 0.0]))
    reading = {volts: pulsed for volts, _, pulsed in low_first}
    other = {volts: pulsed for volts, _, pulsed in high_first}
    long_mv = 1000 * math.log(1.01) / 1.5
    # between 1.50 and 1.70 V the 40 ps side wins whichever level holds it
    assert reading[1.60] == pytest.approx(long_mv, abs=0.3)
    assert other[1.60] == pytest.approx(long_mv, abs=0.3)
    # above 1.70 V only the second order has 40 ps on a neighbour
    assert abs(reading[1.80]) < 0.3
    assert other[1.80] == pytest.approx(long_mv, abs=0.3)
    # on a sampled level only its own error counts
    assert abs(reading[1.70]) < 0.3


def test_neighbours_of_a_point():
    assert model.neighbours([1.5, 1.7, 1.95], [1, 2, 3], 1.6) == [1, 2]
    assert model.neighbours([1.5, 1.7, 1.95], [1, 2, 3], 1.7) == [2]
    assert model.neighbours([1.5, 1.7, 1.95], [1, 2, 3], 1.4) == [1]
    assert model.neighbours([1.5, 1.7, 1.95], [1, 2, 3], 2.0) == [3]


def test_pulse_slope_cancels_a_one_time_offset():
    # 30 ps a pulse at a 5 ns period is 0.006 counts a pulse; a train of n pulses against its window
    # holds n - 1 of them, and a one-time offset of 0.2 counts, which 12 pulses divided by 11 would
    # have turned into 30 + 0.2 * 5000 / 11 = 121 ps
    for offset in (0.2, -0.2, 0.0):
        differences = [3 * 0.006 + offset, 15 * 0.006 + offset]
        error, found = model.pulse_slope((4, 16), differences, 5.0)
        assert error == pytest.approx(30.0, abs=1e-9)
        assert found == pytest.approx(offset - 0.006, abs=1e-12)
    # a negative error keeps its sign, and the trains may come in either order of length only as
    # (short, long)
    assert model.pulse_slope((4, 16), [-0.018, -0.09], 5.0)[0] == pytest.approx(-30.0)
    with pytest.raises(ValueError):
        model.pulse_slope((16, 4), [0.09, 0.018], 5.0)
    with pytest.raises(ValueError):
        model.pulse_slope((4, 16), [0.0, 0.1], 0.0)


def test_creep_reads_in_its_own_direction():
    ring = exponential_ring(f150_ghz=10)
    gained = model.error_curve(quiet_corner(ring, creep=0.5))
    lost = model.error_curve(quiet_corner(ring, creep=-0.5))
    plain = model.error_curve(quiet_corner(ring))
    # half a count more on a 64-pulse read of 2560 cycles at 1.50 V is about +0.13 mV, and less reads low
    assert gained[0][2] > plain[0][2] + 0.1
    assert lost[0][2] < plain[0][2] - 0.1


def test_drift_takes_the_worst_of_both_temperatures():
    ring = exponential_ring(f150_ghz=10)
    corner = quiet_corner(ring)
    warm = exponential_ring(f150_ghz=10 * 1.02)
    cold = exponential_ring(f150_ghz=10 / 1.03)
    curves = [model.error_curve(corner, other) for other in (warm, cold)]
    # a ring 2 % fast reads about +13 mV, one 3 % slow about -20 mV: the worst is the cold one, negative
    assert model.worst_of(curves[0]) == pytest.approx(1000 * math.log(1.02) / 1.5, abs=0.5)
    assert model.worst_of(curves[1]) == pytest.approx(-1000 * math.log(1.03) / 1.5, abs=0.5)
    assert model.worst_of(curves[0] + curves[1]) == model.worst_of(curves[1])
    assert model.worst_of(curves[1] + curves[0]) == model.worst_of(curves[1])


def test_drift_goes_both_ways_within_the_temperature_range():
    assert bench.drift_temperatures(27) == [67, -13]
    assert bench.drift_temperatures(-40) == [0]
    assert bench.drift_temperatures(125) == [85]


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
        model.Ring(LEVELS[:3], [5, 4, 3], [0.3] * 3, [EQUAL] * 3)
    with pytest.raises(ValueError):
        model.Ring(LEVELS, [5] * 7 + [0], [0.3] * 8, [EQUAL] * 8)
    with pytest.raises(ValueError):
        model.Ring(tuple(reversed(LEVELS)), [5] * 8, [0.3] * 8, [EQUAL] * 8)
    with pytest.raises(ValueError):
        model.Ring(LEVELS, [5] * 8, [0.3] * 8, [EQUAL] * 7 + [[0.1] * 9])
    with pytest.raises(ValueError):
        model.Ring(LEVELS, [5] * 8, [0.3] * 8, [EQUAL] * 7 + [[0.2] + [0.1] * 9])


# Simulation output

def test_missing_figure_fails():
    with pytest.raises(bench.RunFailed):
        bench.need({"period_ns": 5.0}, ["period_ns", "enable_s"], "ring")
    with pytest.raises(bench.RunFailed):
        bench.need({"period_ns": float("nan")}, ["period_ns"], "ring")


def script_runner(tmp_path, monkeypatch, body):
    """A runner whose ngspice is a shell script with the given body, which gets the deck as $2."""
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return bench.Runner(str(tmp_path), str(header), str(header))


def fake_runner(tmp_path, monkeypatch, log_name):
    """A runner whose ngspice prints a log from tests/cases/model."""
    return script_runner(tmp_path, monkeypatch, f"cat {os.path.join(CASES, log_name)}")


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


def train_runner(tmp_path, monkeypatch, short_log, long_log):
    """A runner whose ngspice prints one log for the 4-pulse train's runs and another for the 16's."""
    return script_runner(tmp_path, monkeypatch, f"case \"$2\" in\n"
                         f"  *_4.sp) cat {os.path.join(CASES, short_log)};;\n"
                         f"  *_16.sp) cat {os.path.join(CASES, long_log)};;\n"
                         f"  *) echo \"error: no log for $2\";;\nesac")


def test_pulse_logs_give_the_slope(tmp_path, monkeypatch):
    # trains of 4 and 16 pulses at 5 ns: 3.2 and 12.8 cycles of ring time, each 0.006 counts (30 ps)
    # a pulse after the first and a one-time offset of 0.2 counts
    runner = train_runner(tmp_path, monkeypatch, "pulses_good_4.log", "pulses_good_16.log")
    errors, offsets = bench.pulse_errors(runner, exponential_ring())
    assert len(errors) == len(bench.PULSE_LEVELS)
    assert errors[0] == pytest.approx(30.0, abs=1e-6)
    assert offsets[0] == pytest.approx(0.194, abs=1e-9)


@pytest.mark.parametrize("short_log, long_log", [("pulses_period_4.9_4.log", "pulses_period_5.1_16.log"),
                                                 ("pulses_period_5.1_4.log", "pulses_period_4.9_16.log")])
def test_pulse_trains_share_their_mean_period(tmp_path, monkeypatch, short_log, long_log):
    # periods of 4.9 and 5.1 ns after the two resumes, either way round, read as 5 ns: the same
    # 30 ps as above, where the short train's period alone would give a negative slope and the
    # long train's alone about 110 ps
    runner = train_runner(tmp_path, monkeypatch, short_log, long_log)
    errors, _ = bench.pulse_errors(runner, exponential_ring())
    assert errors[0] == pytest.approx(30.0, abs=1e-6)


def test_garbled_pulse_log_fails(tmp_path, monkeypatch):
    runner = train_runner(tmp_path, monkeypatch, "pulses_good_4.log", "pulses_garbled_16.log")
    with pytest.raises(ValueError):
        bench.pulse_errors(runner, exponential_ring())


def test_pulse_log_without_the_period_fails(tmp_path, monkeypatch):
    runner = train_runner(tmp_path, monkeypatch, "pulses_no_period_4.log", "pulses_no_period_16.log")
    with pytest.raises(bench.RunFailed):
        bench.pulse_errors(runner, exponential_ring())


def between_runner(tmp_path, monkeypatch, windows, ring_log="ring_5ns.log"):
    """A runner whose ngspice prints one ring log at every ring level and the given window log at each
    level between them; a level left out of `windows` prints nothing."""
    cases = "".join(f"  *window_{level:.2f}.sp) cat {os.path.join(CASES, log)};;\n" for level, log in windows.items())
    return script_runner(tmp_path, monkeypatch, f"case \"$2\" in\n"
                         f"  *ring_*.sp) cat {os.path.join(CASES, ring_log)};;\n{cases}"
                         f"  *) ;;\nesac")


def between_part(runner, monkeypatch):
    """The bench's environment and arguments for the part between, in the runner's folder."""
    bench_part(monkeypatch, runner.folder, runner.header, runner.netlist, "between")


def test_between_levels_lie_between_the_ring_levels():
    for level in bench.BETWEEN_LEVELS:
        assert min(bench.RING_LEVELS) < level < max(bench.RING_LEVELS)
        assert all(abs(level - ring_level) > 0.01 for ring_level in bench.RING_LEVELS)


@pytest.mark.parametrize("low, high", [("window_254.log", "window_258.log"), ("window_258.log", "window_254.log")])
def test_between_takes_the_worst_level_in_either_order(tmp_path, monkeypatch, low, high):
    # a 5 ns ring whose first counted edge comes 0.34 of a period after enable, less 0.2 ns of output
    # delay: 1280 / 5 - 0.30 + 0.5 = 256.2 counts at every level, 0.866 % above 254 and 0.698 % below 258
    runner = between_runner(tmp_path, monkeypatch, {1.55: low, 1.65: "window_256.log", 1.85: high})
    found = bench.between_run(runner)
    assert found["agreement_pct"] == pytest.approx(2.2 / 254 * 100, abs=1e-6)
    assert found["model_count_165"] == pytest.approx(256.2, abs=1e-9)
    assert found["model_integer_count_185"] == 256
    assert found["core_count_155"] == (254 if low == "window_254.log" else 258)
    assert found["core_count_165"] == 256
    assert found["core_count_185"] == (258 if low == "window_254.log" else 254)


def test_between_part_prints_its_figures(tmp_path, monkeypatch, capsys):
    runner = between_runner(tmp_path, monkeypatch, {1.55: "window_256.log", 1.65: "window_256.log",
                                                    1.85: "window_258.log"})
    between_part(runner, monkeypatch)
    assert bench.main() == 0
    printed = host.figures(capsys.readouterr().out)
    assert printed["agreement_pct"] == pytest.approx(1.8 / 258 * 100, abs=1e-4)
    assert printed["core_count_185"] == 258 and printed["model_count_155"] == pytest.approx(256.2, abs=1e-4)
    assert sorted(name for name in os.listdir(runner.folder) if name.startswith("window")) == [
        f"window_{level:.2f}.{kind}" for level in (1.55, 1.65, 1.85) for kind in ("log", "sp")]


@pytest.mark.parametrize("windows, ring_log, failure", [
    ({1.55: "window_256.log", 1.85: "window_256.log"}, "ring_5ns.log", bench.RunFailed),
    ({1.55: "window_256.log", 1.65: "window_256.log", 1.85: "window_empty.log"}, "ring_5ns.log", bench.RunFailed),
    ({1.55: "window_256.log", 1.65: "window_garbled.log", 1.85: "window_256.log"}, "ring_5ns.log", ValueError),
    ({1.55: "window_256.log", 1.65: "window_256.log", 1.85: "window_256.log"}, "ring_no_phase.log", bench.RunFailed)])
def test_between_with_a_missing_or_garbled_run_fails(tmp_path, monkeypatch, capsys, windows, ring_log, failure):
    runner = between_runner(tmp_path, monkeypatch, windows, ring_log)
    with pytest.raises(failure):
        bench.between_run(runner)
    between_part(runner, monkeypatch)
    assert bench.main() == 1
    assert "agreement_pct" not in capsys.readouterr().out


def pin_crossings(shares, periods=3, period=10.0, start=0.0):
    """Crossings of the five phase pins of a ring whose states have the given shares."""
    crossings, time, rising = [], start, {3: True, 4: False, 0: True, 1: False, 2: True}
    for _ in range(periods):
        for index in range(10):
            pin = model.PIN_ORDER[index % 5]
            crossings.append((time, pin, rising[pin]))
            rising[pin] = not rising[pin]
            time += shares[index] * period
    return crossings


def test_state_shares_from_the_phase_pins():
    shares, codes = model.state_shares(pin_crossings(UNEQUAL), after=5.0)
    assert shares == pytest.approx(UNEQUAL, abs=1e-12)
    assert len(set(codes)) == 10 and codes[0] & 8
    # the mean over periods of two different rings sits between them
    mixed = pin_crossings(EQUAL, periods=2) + pin_crossings(UNEQUAL, periods=2, start=20.0)
    shares, _ = model.state_shares(mixed, after=5.0)
    assert shares[1] == pytest.approx((0.1 + 0.14) / 2, abs=1e-12)


def test_phase_pins_out_of_order_fail():
    crossings = pin_crossings(EQUAL)
    time, pin, rising = crossings[13]
    crossings[13] = (time, 2 if pin != 2 else 1, rising)
    with pytest.raises(ValueError):
        model.state_shares(crossings, after=5.0)
    with pytest.raises(ValueError):
        model.state_shares(pin_crossings(EQUAL)[:12], after=5.0)


def test_bench_refuses_a_host_without_the_phase_read_out(monkeypatch):
    monkeypatch.delattr(host, "fine_cycles")
    with pytest.raises(bench.RunFailed):
        bench.phase_interface()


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


def test_record_run_that_fell_behind_is_not_compared(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    behind = os.path.join(os.path.dirname(__file__), "cases", "calibration_records_behind.log")
    run.joinpath("run.log").write_text(open(behind).read())
    lines = report.records_table({"tt": None}, str(tmp_path))
    assert lines[2:] == ["| tt | the record's run failed: its co-simulation fell behind ngspice | | | | |"]
