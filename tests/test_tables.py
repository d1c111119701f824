import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "tables"

spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    for name in ("readme.md", "datasheet.md"):
        shutil.copy(CASES / "target.md", tmp_path / name)
    return tmp_path


def generate(work, configs=("elast", "ring_core")):
    return tables.main([str(work / "run"), "--run", "test run of 1234abc", "--root", str(CASES),
                        "--configs", *configs,
                        "--readme", str(work / "readme.md"), "--datasheet", str(work / "datasheet.md")])


def table_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows.setdefault(cells[0], []).append(cells[1:])
    return rows


def row(path, start):
    found = [cells for about, entries in table_rows(path).items() if about.startswith(start) for cells in entries]
    assert len(found) == 1, start
    return found[0]


# Known rows
def test_known_rows(work):
    assert generate(work) == 0
    sheet = work / "datasheet.md"
    assert row(sheet, "Main function at typical") == [
        "within ±25 mV", "-4.02 mV", "tt", "met", "extracted ring core and count buffer, other blocks schematic"]
    assert row(sheet, "Per-pulse aperture error") == [
        "within ±12 ps", "-56.32 ps", "ss_cold",
        "missed, open (`elast:spec:gating_pulse_error_1v95` in the pending list)", "extracted ring core and count buffer"]
    assert row(sheet, "Regulator phase margin")[1:] == ["59.1 deg", "tt", "met", "schematic"]
    assert row(sheet, "Self-checking logic")[1:] == ["0 checks", "no corner", "met", "RTL"]
    assert row(sheet, "Static read error after")[1:] == [
        "", "", "not measured, open (`elast:spec:static_read_error` in the pending list)", "model"]
    assert row(sheet, "Static read error, stretch")[3] == "not measured, stretch"
    assert row(sheet, "128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count "
                      "difference, extracted")[1:] == ["1.48 counts", "ss_cold", "met", "extracted ring core and count buffer"]


def test_hand_text_kept_and_run_named(work):
    assert generate(work) == 0
    text = (work / "readme.md").read_text()
    assert text.startswith("# Target\n\nHand-written text above.\n")
    assert text.endswith("<!-- End of generated table -->\n\nHand-written text below.\n")
    assert "from the test run of 1234abc" in text
    assert generate(work) == 0
    assert (work / "readme.md").read_text() == text


# Worst in both orders
@pytest.mark.parametrize("values", ["run/elast/spec/values.csv", "values_reversed.csv"])
def test_worst_in_both_orders(work, values):
    shutil.copy(CASES / values, work / "run" / "elast" / "spec" / "values.csv")
    assert generate(work) == 0
    sheet = work / "datasheet.md"
    assert row(sheet, "128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count "
                      "difference (ring")[1:3] == ["1.478 counts", "ss_cold"]
    assert row(sheet, "Regulator phase margin")[1:3] == ["59.1 deg", "tt"]
    assert row(sheet, "Per-pulse aperture error")[1:3] == ["-56.32 ps", "ss_cold"]


@pytest.mark.parametrize("low, high, first, second, worst", [
    (None, 3, 1.2, 1.5, 1.5),
    (50, None, 62.0, 59.0, 59.0),
    (-12, 12, 26.0, -56.0, -56.0),
    (-12, 12, 10.0, -5.0, 10.0),
])
def test_pick_worst_either_order(low, high, first, second, worst):
    entries = [{"value": first, "where": "a"}, {"value": second, "where": "b"}]
    assert tables.pick_worst(entries, low, high)["value"] == worst
    assert tables.pick_worst(entries[::-1], low, high)["value"] == worst


# Missing or garbled input
@pytest.mark.parametrize("case, target", [
    ("table_garbled.md", "table.md"),
    ("values_garbled.csv", "values.csv"),
    ("values_swapped_sign.csv", "values.csv"),
    (None, "table.md"),
    (None, "values.csv"),
])
def test_bad_input_fails_and_writes_nothing(work, case, target):
    path = work / "run" / "elast" / "spec" / target
    if case:
        shutil.copy(CASES / case, path)
    else:
        path.unlink()
    before = (work / "datasheet.md").read_text()
    assert generate(work) != 0
    assert (work / "datasheet.md").read_text() == before
    assert (work / "readme.md").read_text() == before
    assert sorted(item.name for item in work.iterdir()) == ["datasheet.md", "readme.md", "run"]


def test_missing_cells_netlist_fails(work):
    (work / "run" / "elast" / "spec" / "droop" / "tt" / "cells.spice").unlink()
    assert generate(work) != 0


def test_missing_markers_fail(work):
    (work / "readme.md").write_text("# No markers\n")
    assert generate(work) != 0
    assert (work / "datasheet.md").read_text() == (CASES / "target.md").read_text()


@pytest.mark.parametrize("bench, label", [("model", "model"), ("model_taps", "model"), ("model_between", "model"),
                                          ("flow", "flow")])
def test_command_benches_are_labelled_by_what_they_are(bench, label):
    assert tables.source(bench, {}, {}, None, True) == label
