import re
from pathlib import Path

import pytest
from deck_figures import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def control_block():
    text = (ROOT / "benches" / "late_vdda.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    # The whole-circuit save list names nets that the known-answer netlist does not have.
    return re.sub(r"^save .*?\n(\+.*\n)*", "", control, flags=re.M)


def run(tmp_path, netlist):
    return run_deck(tmp_path, netlist + "\n" + control_block() + "\n.end\n")


def known(window_open="0.74u"):
    return (CASES / "late_vdda_known.cir").read_text().replace("window_open=0.74u", f"window_open={window_open}")


def test_window_before_valid_vdda_is_flagged(tmp_path):
    figures = run(tmp_path, known("0.74u"))
    assert figures["cal_done_without_vdda"] == 1
    assert figures["start_after_vdda_ns"] == pytest.approx(-459, abs=2)


def test_window_after_valid_vdda_is_not_flagged(tmp_path):
    figures = run(tmp_path, known("1.4u"))
    assert figures["cal_done_without_vdda"] == 0
    assert figures["done_after_vdda_us"] == pytest.approx(4.3 - 0.88, abs=0.01)


def test_count_and_table_bits_in_order(tmp_path):
    figures = run(tmp_path, known("1.4u"))
    assert figures["static_count"] == 331
    assert [figures[f"table{index}"] for index in range(4)] == [50, 50, 50, 50]


def test_missing_window_gives_no_flag(tmp_path):
    figures = run(tmp_path, known().replace("vwindow window 0", "vwindow window_other 0"))
    assert "cal_done_without_vdda" not in figures
