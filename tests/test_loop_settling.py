import pytest
from deck_figures import figures_of
from loop_bench import CASES, bench_part, run_control


def run(tmp_path, netlist):
    return figures_of(run_control(
        tmp_path, netlist,
        "tran 1n 2490n 0 50p",
        "let restart_vcal = 0",
        "meas tran restart_vcal find v(vcal) at=1850n",
        'set restart_vcal = "$&restart_vcal"',
        bench_part("* settling to 2 mV", "* loop gain at every tap"),
        bench_part("* the reset must come on a settled", "end"),
    ))


def known(start_end="300n", restart_end="2330n"):
    text = (CASES / "loop_settling.cir").read_text()
    return text.replace(".param start_end=300n restart_end=2330n", f".param start_end={start_end} restart_end={restart_end}")


def test_restart_is_the_worst(tmp_path):
    figures = run(tmp_path, known())
    assert figures["settle_restart_ns"] == pytest.approx(439, abs=1)
    assert figures["settle_ns"] == pytest.approx(439, abs=1)


def test_start_is_the_worst(tmp_path):
    figures = run(tmp_path, known(start_end="500n", restart_end="2000n"))
    assert figures["settle_restart_ns"] == pytest.approx(109, abs=1)
    assert figures["settle_ns"] == pytest.approx(449, abs=1)


def test_unsettled_restart_gives_no_figure(tmp_path):
    figures = run(tmp_path, known(restart_end="2450n"))
    assert "settle_ns" not in figures


def test_reset_below_the_top_tap_gives_no_figure(tmp_path):
    netlist = known().replace("vcal_source vcal 0 1.95\n", "vcal_source vcal 0 1.2\n")
    figures = run(tmp_path, netlist)
    assert "settle_ns" not in figures


def test_missing_filtered_vcal_gives_no_figure(tmp_path):
    netlist = known().replace("vcal_filtered_source vcal_filtered", "vcal_filtered_source vcal_other")
    figures = run(tmp_path, netlist)
    assert "settle_ns" not in figures
