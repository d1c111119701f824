"""Writes the calibration record (doc/calibration_records.md) from the runs of `make calibration-records`."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "host"))
import elast_host  # noqa: E402

BENCH = "calibration_records"
LEVELS = ("1v50", "1v55", "1v60", "1v65", "1v70", "1v75", "1v80", "1v85", "1v90", "1v95")
WINDOW_CYCLES = 64

# name, pulses, pulse width in ns
READS = (("pulsed", 64, 4.0), ("window", 1, 1280.0))


class RunFailure(Exception):
    pass


def rail_volts(level):
    return float(level.replace("v", "."))


def worst(errors):
    """The (level, error) with the largest magnitude, sign kept. The first wins a tie."""
    if not errors:
        raise ValueError("no errors to pick a worst from")
    return max(errors, key=lambda item: abs(item[1]))


def read_run(run_folder):
    """Table, vref and each read's count, read and error from one run's run.log. Raises RunFailure."""
    log = run_folder / "run.log"
    if not log.exists():
        raise RunFailure(f"no run.log in {run_folder}")
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if problems:
        raise RunFailure("the deck printed: " + "; ".join(problems[:5]))
    behind = text.count(elast_host.COSIM_BEHIND)
    if behind:
        times = [float(time) * 1e6 for time in re.findall(elast_host.COSIM_BEHIND + r":\s*XSPICE\s+([-+0-9.eE]+)", text)]
        shown = f" (at {', '.join(f'{time:.2f}' for time in times)} us)" if len(times) == behind else ""
        raise RunFailure(f"the logic's co-simulation fell behind ngspice {behind} times{shown}, so its state may be wrong")
    try:
        values = elast_host.figures(text)
    except ValueError as error:
        raise RunFailure(f"run.log is garbled: {error}") from None

    wanted = ["vref_v"] + [f"table{index}" for index in range(4)]
    wanted += [f"{kind}_{level}_{what}" for level in LEVELS for kind, _, _ in READS for what in ("count", "ref_v")]
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise RunFailure(f"run.log lacks {shown}")

    table = [values[f"table{index}"] for index in range(4)]
    result = {"table": table, "vref": values["vref_v"], "reads": {}}
    for kind, pulses, pulse_ns in READS:
        rows = []
        for level in LEVELS:
            count = values[f"{kind}_{level}_count"]
            reference = values[f"{kind}_{level}_ref_v"]
            try:
                cycles = elast_host.read_cycles(values, f"{kind}_{level}")
                volts = elast_host.read_voltage(cycles, table, WINDOW_CYCLES, pulses, pulse_ns, values["vref_v"])
            except ValueError as error:
                raise RunFailure(f"host reader refused {kind} read at {rail_volts(level):.2f} V: {error}") from None
            rows.append((level, count, volts, (volts - reference) * 1000))
        result["reads"][kind] = rows
    return result


def wall_minutes(run_folder):
    """Minutes from the run's command file to the last line of its log, from the file times."""
    start, end = run_folder / "run.log.cmd", run_folder / "run.log"
    if not (start.exists() and end.exists()):
        return None
    return (end.stat().st_mtime - start.stat().st_mtime) / 60


def views(run_folder):
    netlist = run_folder / "cells.spice"
    if not netlist.exists():
        return "no cells.spice, views unknown"
    text = netlist.read_text()
    drawn = [cell for cell in ("ring_core", "count_buffer") if f"* {cell}, extracted by Magic" in text]
    return ("extracted: " + ", ".join(drawn)) if drawn else "extracted: none"


def section(folder, corner, log_lines):
    lines = [f"## {corner}", ""]
    run_folder = folder / "spec" / BENCH / corner
    minutes = wall_minutes(run_folder)
    notes = [f"Cell views from the run's cells.spice ({views(run_folder)})."]
    if minutes is not None:
        notes.append(f"Wall time {minutes:.1f} min, from the run folder's file times.")
    lines += [" ".join(notes), ""]

    try:
        run = read_run(run_folder)
    except RunFailure as failure:
        printed = [line for line in log_lines if line.startswith(f"{BENCH} {corner}")
                   or re.search(rf"\b{corner}\b", line) and re.search(r"error|fail|time", line, re.I)]
        lines += [f"The run failed: {failure}", ""]
        if printed:
            lines += ["signoff printed:", "", "```", *printed[-10:], "```", ""]
        return lines, f"{corner}: {failure}"

    lines += ["| Tap | 1.50 V | 1.65 V | 1.80 V | 1.95 V |", "|---|---|---|---|---|",
              "| Count | " + " | ".join(f"{entry:.0f}" for entry in run["table"]) + " |", "",
              f"Mean vref over the reads: {run['vref']:.4f} V.", "",
              "| Rail (V) | Pulsed count | Pulsed read (V) | Pulsed error (mV) | Window count | Window read (V) | Window error (mV) |",
              "|---|---|---|---|---|---|---|"]
    pulsed, window = run["reads"]["pulsed"], run["reads"]["window"]
    for (level, p_count, p_volts, p_error), (_, w_count, w_volts, w_error) in zip(pulsed, window):
        lines.append(f"| {rail_volts(level):.2f} | {p_count:.0f} | {p_volts:.4f} | {p_error:+.1f} "
                     f"| {w_count:.0f} | {w_volts:.4f} | {w_error:+.1f} |")
    worst_pulsed = worst([(level, error) for level, _, _, error in pulsed])
    worst_window = worst([(level, error) for level, _, _, error in window])
    lines += ["", f"Worst pulsed read {worst_pulsed[1]:+.1f} mV at {rail_volts(worst_pulsed[0]):.2f} V, "
              f"worst one-aperture read {worst_window[1]:+.1f} mV at {rail_volts(worst_window[0]):.2f} V.", ""]
    return lines, None


def record(folder, log_path, corners, commit, command):
    log_lines = log_path.read_text(errors="replace").splitlines() if log_path.exists() else []
    lines = ["# Calibration records", "",
             f"Generated by `make calibration-records` (records/report.py) on commit {commit} with", "",
             f"    {command}", "",
             f"at the corners {', '.join(corners)}. Do not edit it by hand.", ""]
    if commit.endswith("-dirty"):
        lines += ["The suffix -dirty means that the work tree held changes not yet committed when it ran.", ""]
    lines += ["Each run simulates the whole circuit on transistors with the logic in d_cosim. The ring core and the count "
              "buffer are the extracted layout (capacitance only), and the other blocks are schematics with estimated wire "
              "loads. After reset and a 64-cycle calibration, vmon steps from 1.50 to 1.95 V in 50 mV steps, and every "
              "rail value is read twice: as 64 apertures of 4 ns every 20 ns (pulsed) and as one aperture of 1280 ns "
              "(window). The read is the host reader's (host/elast_host.py), and the error is the read minus the mean "
              "of vmon over the read.", ""]
    failures = []
    if not log_path.exists():
        failures.append(f"no signoff log at {log_path}")
    for corner in corners:
        body, failure = section(folder, corner, log_lines)
        lines += body
        if failure:
            failures.append(failure)
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None of the runs failed."]
    return "\n".join(lines) + "\n", failures


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("folder", type=Path, help="signoff sim output folder")
    parser.add_argument("log", type=Path, help="signoff sim's own log")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(arguments)
    text, failures = record(options.folder, options.log, options.corners, options.commit, options.command)
    sys.stdout.write(text)
    for failure in failures:
        print(f"calibration record: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
