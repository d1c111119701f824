import re
from pathlib import Path

import pytest
from deck_figures import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CODES = [(0, 1, 1, 0), (0, 1, 1, 1), (1, 0, 1, 0), (1, 1, 0, 0), (1, 1, 0, 1), (1, 1, 1, 0)]


def control_block():
    text = (ROOT / "benches" / "power_sequence.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, netlist):
    return run_deck(tmp_path, netlist + "\n" + control_block() + "\n.end\n")


def known(overrides=None):
    text = (CASES / "power_sequence_known.cir").read_text()
    for name, value in (overrides or {}).items():
        text = re.sub(rf"\b{name}=[^ \n]+", f"{name}={value}", text, count=1)
    return text


def expected(terms, base, all_cases=True):
    values = []
    for vdda_on, vccd_on, vmon_on, measuring in CODES:
        if not all_cases and vdda_on:
            continue
        total = base + terms[0] * vdda_on + terms[1] * vccd_on + terms[2] * vmon_on + terms[3] * measuring
        values.append(abs(total) * 1e6)
    return max(values)


def test_known_answers(tmp_path):
    figures = run(tmp_path, known())
    assert figures["vmon_current_ua"] == pytest.approx(expected((1e-6, 2e-6, 3e-6, -20e-6), 0), rel=1e-3)
    assert figures["vmon_current_ua"] == pytest.approx(17, rel=1e-3)
    # vdda is judged only while it is held at 0, so the 70 uA of the powered cases stays out
    assert figures["vdda_current_ua"] == pytest.approx(7.25, rel=1e-3)
    assert figures["shifters_on_without_vccd"] == 2
    assert figures["vring_min_v"] == pytest.approx(-0.05, abs=1e-4)
    assert figures["vring_peak_v"] == pytest.approx(1.8, abs=1e-4)


def test_worst_taken_in_either_order(tmp_path):
    early = run(tmp_path, known({"vmon_measuring": "0", "vmon_vdda": "-1u"}))
    assert early["vmon_current_ua"] == pytest.approx(5, rel=1e-3)
    late = run(tmp_path, known({"vmon_measuring": "0", "vmon_vdda": "9u"}))
    assert late["vmon_current_ua"] == pytest.approx(14, rel=1e-3)


def test_missing_shifter_output_gives_no_figures(tmp_path):
    netlist = known().replace("vtap3 tap3 0 0\n", "")
    figures = run(tmp_path, netlist)
    assert "shifters_on_without_vccd" not in figures
    assert "vmon_current_ua" not in figures


def test_missing_pin_meter_gives_no_figures(tmp_path):
    netlist = known().replace("vmon_meter vmon_node 0 0\n", "").replace("imon 0 vmon_node {vmon_a}\n", "")
    figures = run(tmp_path, netlist)
    assert "vmon_current_ua" not in figures
