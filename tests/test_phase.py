import itertools
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "host"))
sys.path.insert(0, str(ROOT / "benches"))
import elast_host  # noqa: E402
import gating_phase  # noqa: E402

CASES = Path(__file__).parent / "cases"
# State weights and start offset of the ring bench run that the log cases in tests/cases were
# written against, so that their known answers hold whatever constants the host carries
CASE_WEIGHTS = (0.1081, 0.0958, 0.1246, 0.0834, 0.1087, 0.0838, 0.1286, 0.0744, 0.1087, 0.0839)
CASE_OFFSET = 0.3113


@pytest.fixture
def case_constants(monkeypatch):
    monkeypatch.setattr(elast_host, "STATE_WEIGHTS", CASE_WEIGHTS)
    monkeypatch.setattr(elast_host, "START_OFFSET", CASE_OFFSET)
RISING = tuple(0.05 + 0.1 * k / 9 for k in range(10))
RISING = tuple(weight / sum(RISING) for weight in RISING)
FALLING = tuple(reversed(RISING))


def equal_pairs(code):
    return sum(code[pin] == code[(pin + 1) % 5] for pin in range(5))


def held_ring(run_periods, weights=elast_host.STATE_WEIGHTS, offset=elast_host.START_OFFSET):
    """Count and held code of an ideal ring that ran run_periods from its preset state."""
    position = run_periods - offset
    count = int(position // 1) + 1 if position >= 0 else 0
    fraction = position % 1
    bounds = [sum(weights[:k + 1]) for k in range(10)]
    state = next(k for k, bound in enumerate(bounds) if fraction < bound)
    return count, elast_host.STATE_CODES[state], state


# Codes
def test_states_step_one_pin_at_a_time_from_the_preset():
    codes = elast_host.STATE_CODES
    assert codes[elast_host.PRESET_STATE] == (0, 0, 1, 0, 1)
    assert all(equal_pairs(code) == 1 for code in codes)
    assert len(set(codes)) == 10
    for k in range(10):
        changed = [pin for pin in range(5) if codes[k - 1][pin] != codes[k][pin]]
        assert len(changed) == 1
    assert codes[9][3] == 0 and codes[0][3] == 1


def test_every_five_bit_code_is_a_state_a_placed_code_or_an_error():
    states, placed, refused = [], [], []
    for code in itertools.product((0, 1), repeat=5):
        try:
            index = elast_host.state_of(code)
        except ValueError:
            refused.append(code)
            continue
        (states if index == int(index) else placed).append(code)
    assert len(states) == 10 and len(placed) == 10 and len(refused) == 12
    assert all(equal_pairs(code) == 3 for code in placed)
    assert all(equal_pairs(code) in (5, 3) for code in refused)


def test_out_of_order_code_is_placed_where_the_later_pin_switches():
    # between states 0 and 2 phase4 switches first and phase0 second; here phase0 reads early
    assert elast_host.state_of((1, 1, 0, 1, 1)) == 1.5
    assert elast_host.end_fraction((1, 1, 0, 1, 1), RISING) == pytest.approx(sum(RISING[:2]))


def test_placed_codes_across_the_counted_edge():
    # phase3 read early: counted, and the ring sits on the counted edge
    early = (0, 1, 1, 1, 1)
    assert elast_host.state_of(early) == 9.5
    assert elast_host.end_fraction(early, RISING) == pytest.approx(0.0, abs=1e-12)
    # phase3 read late: the counter has not seen the edge that the ring has passed
    late = (0, 1, 0, 0, 0)
    assert elast_host.state_of(late) == 0.5
    assert elast_host.end_fraction(late, RISING) == pytest.approx(1 + RISING[0])


@pytest.mark.parametrize("code", [(0, 0, 0, 0, 0), (1, 1, 1, 1, 1), (1, 0, 0, 0, 1), (0, 1, 0, 1), (0, 1, 0.5, 1, 1),
                                  (0, 1, 0, 1, 1, 0), "01011"])
def test_invalid_codes_raise(code):
    with pytest.raises(ValueError):
        elast_host.state_of(code)
    with pytest.raises(ValueError):
        elast_host.fine_cycles(40, code)


# Fine cycles
@pytest.mark.parametrize("run_periods", [0.12, 0.5, 1.0, 7.31, 20.05, 20.55, 63.93])
def test_fine_cycles_known_answer_on_the_ring_bench_codes(run_periods):
    count, code, state = held_ring(run_periods)
    cycles = elast_host.fine_cycles(count, code)
    assert abs(cycles - run_periods) <= elast_host.STATE_WEIGHTS[state] / 2 + 1e-9


def test_fine_cycles_exact_in_the_middle_of_a_state():
    weights, offset = elast_host.STATE_WEIGHTS, elast_host.START_OFFSET
    run_periods = 41 - 1 + offset + sum(weights[:3]) + weights[3] / 2
    count, code, state = held_ring(run_periods)
    assert (count, state) == (41, 3)
    assert elast_host.fine_cycles(count, code) == pytest.approx(run_periods, abs=1e-9)


def test_start_offset_enters_with_its_sign():
    code = elast_host.STATE_CODES[5]
    late = elast_host.fine_cycles(30, code, start_offset=0.45)
    early = elast_host.fine_cycles(30, code, start_offset=0.25)
    assert late - early == pytest.approx(0.2)


@pytest.mark.parametrize("weights", [RISING, FALLING])
def test_unequal_weights_in_both_orders(weights):
    for state, code in enumerate(elast_host.STATE_CODES):
        expected = 29 + 0.3 + sum(weights[:state]) + weights[state] / 2
        assert elast_host.fine_cycles(30, code, weights, 0.3) == pytest.approx(expected)
    code = elast_host.STATE_CODES[2]
    rising = elast_host.fine_cycles(30, code, RISING, 0.3)
    falling = elast_host.fine_cycles(30, code, FALLING, 0.3)
    assert falling - rising == pytest.approx(sum(FALLING[:2]) + FALLING[2] / 2 - sum(RISING[:2]) - RISING[2] / 2)
    assert falling > rising


def test_fine_and_whole_cycles_agree_on_average():
    weights = elast_host.STATE_WEIGHTS
    mean = sum(weight * elast_host.fine_cycles(50, code, weights, 0.34)
               for weight, code in zip(weights, elast_host.STATE_CODES))
    assert mean == pytest.approx(elast_host.whole_cycles(50, 0.34))


def test_bad_weights_are_refused():
    code = elast_host.STATE_CODES[0]
    with pytest.raises(ValueError):
        elast_host.fine_cycles(30, code, RISING[:9])
    with pytest.raises(ValueError):
        elast_host.fine_cycles(30, code, tuple(2 * weight for weight in RISING))
    with pytest.raises(ValueError):
        elast_host.fine_cycles(30, code, start_offset=-0.2)


# Post step of the read benches
def run_main(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return elast_host.main(["64", "static_error_mv:static:64:4"])


def test_read_with_phase_pins_is_fine(tmp_path, monkeypatch, capsys, case_constants):
    text = (CASES / "read_phase_run.log").read_text()
    assert run_main(tmp_path, monkeypatch, text) == 0
    fine = float(capsys.readouterr().out.split(" = ")[1])
    assert abs(fine) < 0.3
    whole_text = "\n".join(line for line in text.splitlines() if "_phase" not in line)
    assert run_main(tmp_path, monkeypatch, whole_text) == 0
    whole = float(capsys.readouterr().out.split(" = ")[1])
    one_count_mv = 1000 / (0.9 * 95)
    counts = elast_host.whole_cycles(95) - elast_host.fine_cycles(95, elast_host.STATE_CODES[6])
    assert abs(counts) > 0.1
    assert whole - fine == pytest.approx(counts * one_count_mv, abs=0.2)


def test_read_with_a_missing_phase_bit_fails(tmp_path, monkeypatch):
    text = (CASES / "read_phase_run.log").read_text().replace("static_phase2 = 1\n", "")
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, text)


def test_read_with_a_garbled_phase_bit_fails(tmp_path, monkeypatch):
    text = (CASES / "read_phase_run.log").read_text().replace("static_phase2 = 1", "static_phase2 = 1x")
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, text)


def test_read_with_an_unplaceable_code_fails(tmp_path, monkeypatch):
    text = (CASES / "read_phase_run.log").read_text().replace("static_phase1 = 0", "static_phase1 = 1")
    text = text.replace("static_phase3 = 0", "static_phase3 = 1")
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, text)


# Post step of the ring bench
def ring_log(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_ring_states_in_both_orders_of_weights(tmp_path, monkeypatch, capsys):
    ring_log(tmp_path, monkeypatch, (CASES / "start_phase_run.log").read_text())
    assert elast_host.main(["phase", "150", "195"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    measured = (0.0715, 0.1309, 0.0899, 0.1204, 0.0719, 0.1206, 0.0954, 0.1069, 0.0721, 0.1204)
    for k, code in enumerate(elast_host.STATE_CODES):
        assert printed[f"state{k}_code_150"] == elast_host.code_text(code)
        assert float(printed[f"state{k}_share_150"]) == pytest.approx(measured[k], abs=2e-4)
        assert float(printed[f"state{k}_share_195"]) == pytest.approx(measured[9 - k], abs=2e-4)
    assert float(printed["start_offset_150"]) == pytest.approx(0.27, abs=0.005)
    assert float(printed["start_offset_195"]) == pytest.approx(0.22, abs=0.005)


def swap_values(text, first, second):
    lines = text.splitlines()
    index = {line.split(" = ")[0]: number for number, line in enumerate(lines) if " = " in line}
    a, b = index[first], index[second]
    value_a, value_b = lines[a].split(" = ")[1], lines[b].split(" = ")[1]
    lines[a], lines[b] = f"{first} = {value_b}", f"{second} = {value_a}"
    return "\n".join(lines) + "\n"


def test_ring_edges_out_of_order_fail(tmp_path, monkeypatch):
    # phase4 falls just after the counted edge and phase0 rises next; swap them in the third period
    text = swap_values((CASES / "start_phase_run.log").read_text(), "schmitt4_fall3_150", "schmitt0_rise3_150")
    ring_log(tmp_path, monkeypatch, text)
    with pytest.raises(ValueError):
        elast_host.main(["phase", "150", "195"])


def test_ring_missing_edge_fails(tmp_path, monkeypatch):
    text = (CASES / "start_phase_run.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("schmitt2_rise4_195")) + "\n"
    ring_log(tmp_path, monkeypatch, text)
    with pytest.raises(ValueError):
        elast_host.main(["phase", "150", "195"])


def test_ring_wrong_preset_fails(tmp_path, monkeypatch):
    text = (CASES / "start_phase_run.log").read_text().replace("preset_phase1_150 = 0", "preset_phase1_150 = 1")
    ring_log(tmp_path, monkeypatch, text)
    with pytest.raises(ValueError):
        elast_host.main(["phase", "150", "195"])


# Post step of the gating bench
def gating_run(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gating_phase.main() == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_gating_counts_unplaced_codes_and_fine_error(tmp_path, monkeypatch, capsys, case_constants):
    printed = gating_run(tmp_path, monkeypatch, capsys, (CASES / "gating_phase_run.log").read_text())
    assert printed["holds_read"] == 128
    assert printed["unplaced_codes"] == 1
    assert printed["out_of_order_codes"] == 2
    assert printed["fine_count_error"] == pytest.approx(0.03, abs=1e-4)
    assert printed["fine_count_error_continuous"] == pytest.approx(-0.02, abs=1e-4)


def test_gating_pin_between_the_rails_is_unplaced(tmp_path, monkeypatch, capsys):
    text = (CASES / "gating_phase_run.log").read_text().replace("hold9_phase2 = 1", "hold9_phase2 = 0.47")
    assert "hold9_phase2 = 0.47" in text
    printed = gating_run(tmp_path, monkeypatch, capsys, text)
    assert printed["unplaced_codes"] == 2


def gating_fails(tmp_path, monkeypatch, *replacements):
    text = (CASES / "gating_phase_run.log").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        gating_phase.main()


def test_gating_missing_hold_bit_fails(tmp_path, monkeypatch):
    gating_fails(tmp_path, monkeypatch, ("hold100_phase4", "hold100_phaseX"))


def test_gating_garbled_log_fails(tmp_path, monkeypatch):
    gating_fails(tmp_path, monkeypatch, ("resume_fraction_pulsed = ", "resume_fraction_pulsed = 0.x"))


def test_gating_unplaceable_end_code_fails(tmp_path, monkeypatch):
    gating_fails(tmp_path, monkeypatch, ("end_pulsed_phase1 = 0", "end_pulsed_phase1 = 1"),
                 ("end_pulsed_phase4 = 0", "end_pulsed_phase4 = 1"))
