#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "host"))
import elast_host  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WINDOW_CYCLES = 64
WINDOW_NS = WINDOW_CYCLES * elast_host.CLOCK_NS
DROOP_DELAYS_NS = (0, 5, 10, 15)
DROOP_PULSES = 64
DROOP_PULSE_NS = 4.0
READ_LIMIT_MV = 25
DROOP_LIMIT_MV = 30


class InputError(Exception):
    pass


# Inputs
def read_columns(path, header):
    """Columns of a CSV file whose header must be exactly `header`, as lists of finite floats."""
    if not path.is_file():
        raise InputError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != list(header):
            raise InputError(f"{path}: header is not {','.join(header)}")
        columns = [[] for _ in header]
        for line_number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise InputError(f"{path}:{line_number}: {len(fields)} fields")
            for column, field in zip(columns, fields):
                try:
                    value = float(field)
                except ValueError:
                    raise InputError(f"{path}:{line_number}: '{field}' is not a number") from None
                if not math.isfinite(value):
                    raise InputError(f"{path}:{line_number}: '{field}' is not finite")
                column.append(value)
    if not columns[0]:
        raise InputError(f"{path}: no data")
    return columns


def model_folder(run, corner):
    return run / "elast" / "spec" / "model" / corner


def droop_points(log_path):
    """(delay, rail mean, read) in volts for each droop read of a droop bench log."""
    if not log_path.is_file():
        raise InputError(f"missing {log_path}")
    try:
        values = elast_host.figures(log_path.read_text())
    except ValueError as error:
        raise InputError(f"{log_path}: {error}") from None
    names = ["vref_v"] + [f"table{index}" for index in range(4)]
    names += [f"droop{delay}_{what}" for delay in DROOP_DELAYS_NS for what in ("count", "ref_v")]
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise InputError(f"{log_path}: missing {', '.join(missing)}")
    table = [values[f"table{index}"] for index in range(4)]
    points = []
    for delay in DROOP_DELAYS_NS:
        read = elast_host.read_voltage(elast_host.read_cycles(values, f"droop{delay}"), table, WINDOW_CYCLES,
                                       DROOP_PULSES, DROOP_PULSE_NS, values["vref_v"])
        points.append((delay, values[f"droop{delay}_ref_v"], read))
    return points


# Plots
def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9})
    return pyplot, *pyplot.subplots(figsize=(6, 4), dpi=100)


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)
    print(f"wrote {path}")


def count_vs_vring(run, out):
    data = {}
    for corner in CORNERS:
        folder = model_folder(run, corner)
        data[corner] = (read_columns(folder / "frequency.csv", ("vring_v", "frequency_mhz")),
                        read_columns(folder / "table.csv", ("tap_v", "count")))
    pyplot, fig, axes = figure()
    for corner, ((vring, frequency), (taps, counts)) in data.items():
        window_counts = [mhz * WINDOW_NS * 1e-3 for mhz in frequency]
        axes.plot(vring, window_counts, color=COLOURS[corner], label=f"{corner}, f x {WINDOW_NS:g} ns")
        axes.plot(taps, counts, "o", color=COLOURS[corner], label=f"{corner}, table")
    axes.set_xlabel("vring (V)")
    axes.set_ylabel(f"count in {WINDOW_CYCLES} cycles")
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, fontsize=8)
    save(pyplot, fig, out / "count_vs_vring.png")


def model_read_error(run, out):
    data = {corner: read_columns(model_folder(run, corner) / "read_error.csv",
                                 ("rail_v", "aperture_error_mv", "pulses_error_mv")) for corner in CORNERS}
    pyplot, fig, axes = figure()
    for corner, (rail, aperture, pulses) in data.items():
        axes.plot(rail, aperture, color=COLOURS[corner], label=f"{corner}, one aperture")
        axes.plot(rail, pulses, "--", color=COLOURS[corner], label=f"{corner}, {DROOP_PULSES} pulses")
    for limit in (-READ_LIMIT_MV, READ_LIMIT_MV):
        axes.axhline(limit, color="black", linewidth=0.8)
    largest = max(abs(error) for _, aperture, pulses in data.values() for error in aperture + pulses)
    span = 1.25 * max(largest, READ_LIMIT_MV)
    axes.set_ylim(-span, span)
    axes.set_xlim(1.50, 1.95)
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("read error (mV)")
    axes.grid(alpha=0.3)
    axes.legend(ncol=3, fontsize=7, loc="lower center")
    save(pyplot, fig, out / "model_read_error.png")


def droop_reads(run, out):
    points = droop_points(run / "elast" / "spec" / "droop" / "tt" / "run.log")
    pyplot, fig, axes = figure()
    means = [mean for _, mean, _ in points]
    low, high = min(means) - 0.05, max(means) + 0.05
    axes.plot([low, high], [low, high], color="black", linewidth=0.8, label="read = mean")
    axes.fill_between([low, high], [low - DROOP_LIMIT_MV / 1000, high - DROOP_LIMIT_MV / 1000],
                      [low + DROOP_LIMIT_MV / 1000, high + DROOP_LIMIT_MV / 1000],
                      color="grey", alpha=0.25, label=f"±{DROOP_LIMIT_MV} mV")
    for delay, mean, read in points:
        axes.plot(mean, read, "o", color="tab:blue")
        axes.annotate(f"{delay} ns, {1000 * (read - mean):+.1f} mV", (mean, read),
                      textcoords="offset points", xytext=(6, -10), fontsize=8)
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_xlabel("rail mean over the aperture (V)")
    axes.set_ylabel("read (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(pyplot, fig, out / "droop_reads.png")


PLOTS = {"count_vs_vring": count_vs_vring, "model_read_error": model_read_error, "droop_reads": droop_reads}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", nargs="?", default="build/signoff", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    options = parser.parse_args(arguments)
    failed = []
    for name in options.only:
        try:
            PLOTS[name](options.run_folder, options.out)
        except InputError as error:
            print(f"plots.py: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
