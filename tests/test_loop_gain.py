import cmath
import math
import re

import pytest
from deck_figures import figures_of
from loop_bench import CASES, bench_part, run_control

RING_LINE = re.compile(r"^running ring at tap (\d): (\S+) V, (\S+) A, (\S+) S$")


def ring_run(tmp_path, netlist):
    output = run_control(tmp_path, netlist, "tran 1n 1900n 0 1n",
                         bench_part("* running ring at each tap", "set ring_plot"),
                         "let measured = $ring_measured", "print measured")
    taps = {int(match.group(1)): tuple(float(value) for value in match.groups()[1:])
            for match in map(RING_LINE.match, output.splitlines()) if match}
    return figures_of(output)["measured"], taps


def ring_case(**values):
    text = (CASES / "loop_ring_load.cir").read_text()
    for name, value in values.items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
    return text


def test_ring_slope_at_every_tap(tmp_path):
    measured, taps = ring_run(tmp_path, ring_case())
    assert measured == 1
    for tap, volts in enumerate((1.50, 1.65, 1.80, 1.95)):
        rail, current, slope = taps[tap]
        assert rail == pytest.approx(volts, abs=1e-4)
        assert current == pytest.approx(-100e-6 * volts + 100e-6 * volts ** 2, rel=2e-3)
        assert slope == pytest.approx(-100e-6 + 200e-6 * volts, rel=2e-3)


def test_ring_current_missing_fails(tmp_path):
    netlist = ring_case().replace("vring_meter vcal vcal_ring 0", "vring_meter vcal other 0")
    measured, _ = ring_run(tmp_path, netlist)
    assert measured == 0


def test_ring_slope_below_its_chord_fails(tmp_path):
    measured, _ = ring_run(tmp_path, ring_case(b="400u", c="-100u"))
    assert measured == 0


# loop gain
GM, R1, C1, R2, C2, RIN = 1e-3, 1e6, 159e-12, 1e3, 159e-12, 1e6
RING_G = [0.5e-3, 1e-3, 2e-3, 4e-3]


def known_margin(tap, path_b, conductance, tap_step=0.3, path_step=0.5, flip=0):
    tap_term = 3 - tap if flip else tap
    path_term = 1 - path_b if flip else path_b
    c2 = C2 * (1 + tap_step * tap_term + path_step * path_term)

    def loop(frequency):
        omega = 2 * math.pi * frequency
        return GM * R1 / (1 + 1j * omega * R1 * C1) * (1 / R2) / (1 / R2 + conductance + 1 / RIN + 1j * omega * c2)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def loop_run(tmp_path, ring=RING_G, measured=1, **values):
    text = (CASES / "loop_gain.cir").read_text()
    for name, value in values.items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
    setup = ["op", "set ring_plot = $curplot", f"set ring_measured = {measured}",
             "let ring_g = vector(4)", "let ring_i = vector(4)", "let ring_v = vector(4)"]
    for tap, conductance in enumerate(ring):
        setup += [f"let ring_g[{tap}] = {conductance}", f"let ring_i[{tap}] = 1e-4", f"let ring_v[{tap}] = 1.5"]
    return figures_of(run_control(tmp_path, text, *setup, bench_part("* loop gain at every tap", "* transient figures")))


def test_idle_worst_at_the_top_tap_with_path_b_closed(tmp_path):
    figures = loop_run(tmp_path)
    assert figures["pm_idle_deg"] == pytest.approx(known_margin(3, 1, 0), abs=0.5)
    assert (figures["pm_idle_tap"], figures["pm_idle_condition"]) == (3, 1)
    running = [known_margin(tap, 1, RING_G[tap]) for tap in range(4)]
    assert figures["pm_running_deg"] == pytest.approx(min(running), abs=0.5)
    assert figures["pm_running_tap"] == running.index(min(running))
    assert figures["ring_conductance_us"] == pytest.approx(1e6 * RING_G[3])


def test_idle_worst_at_the_bottom_tap_with_path_b_open(tmp_path):
    ring = list(reversed(RING_G))
    figures = loop_run(tmp_path, ring=ring, flip=1)
    assert figures["pm_idle_deg"] == pytest.approx(known_margin(0, 0, 0, flip=1), abs=0.5)
    assert (figures["pm_idle_tap"], figures["pm_idle_condition"]) == (0, 0)
    running = [known_margin(tap, 1, ring[tap], flip=1) for tap in range(4)]
    assert figures["pm_running_deg"] == pytest.approx(min(running), abs=0.5)
    assert figures["pm_running_tap"] == running.index(min(running))


def test_margins_differ_between_cases(tmp_path):
    margins = {known_margin(tap, path_b, 0) for tap in range(4) for path_b in (0, 1)}
    assert max(margins) - min(margins) > 10


def test_tap_without_crossover_gives_no_figure(tmp_path):
    figures = loop_run(tmp_path, dead_tap=2)
    assert "pm_idle_deg" not in figures
    assert "pm_running_deg" not in figures


def test_unmeasured_ring_gives_no_running_figure(tmp_path):
    figures = loop_run(tmp_path, measured=0)
    assert figures["pm_idle_deg"] == pytest.approx(known_margin(3, 1, 0), abs=0.5)
    assert "pm_running_deg" not in figures
