"""Model report: the static error term by term, the tap statistics against the taps rows, and the
model's counts against a calibration record, all from the logs that model bench runs left."""

import argparse
import csv
import os
import sys
from collections import defaultdict

import bench
import elast_model as model
from elast_model import host

CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD_RAILS = [round(1.50 + 0.05 * step, 2) for step in range(10)]


class Replay(bench.Runner):
    """Reads each deck's log where a model bench run left it, and simulates nothing."""

    def run(self, name, template, parameters, body="", temperature=None, readout="", seed=None):
        path = os.path.join(self.folder, f"{name}.log")
        if not os.path.exists(path):
            raise bench.RunFailed(f"{path} is missing")
        with open(path) as log:
            text = log.read()
        if any(line.lower().startswith("error") for line in text.splitlines()):
            raise bench.RunFailed(f"{path} holds an error")
        return host.figures(text)


class Logged:
    """One corner's block results as a model bench run left them."""

    def __init__(self, folder):
        runner = Replay(folder, "", "")
        self.ring, self.codes, _, currents = bench.ring_runs(runner)
        self.pulse_errors, self.pulse_offsets = bench.pulse_errors(runner, self.ring)
        creep = bench.creep(runner)
        sigmas = bench.stage_noise(runner, [self.ring.period_ns(level) for level in bench.JITTER_LEVELS])
        tap_means, tap_sigmas = bench.tap_statistics(runner, currents)
        self.tap_loads_ua = bench.tap_loads_ua(currents)
        self.corner = model.Corner(self.ring, tap_means, tap_sigmas, bench.PULSE_LEVELS, self.pulse_errors, creep,
                                   bench.JITTER_LEVELS, sigmas)


def with_terms(corner, **terms):
    values = dict(tap_means_mv=corner.tap_means_mv, tap_sigmas_mv=corner.tap_sigmas_mv,
                  pulse_errors_ps=corner.pulse_errors_ps, creep_counts=corner.creep_counts,
                  stage_sigmas_ps=corner.stage_sigmas_ps)
    values.update(terms)
    return model.Corner(corner.ring, values["tap_means_mv"], values["tap_sigmas_mv"], corner.pulse_levels,
                        values["pulse_errors_ps"], values["creep_counts"], corner.jitter_levels,
                        values["stage_sigmas_ps"])


def worst(curve, column):
    row = max(curve, key=lambda row: abs(row[column]))
    return f"{row[column]:+.1f} at {row[0]:.2f} V"


def terms_table(corners):
    zero = [0.0] * 4
    no_pulse = [0.0] * len(bench.PULSE_LEVELS)
    no_jitter = [0.0] * len(bench.JITTER_LEVELS)
    cases = [("the model", {}),
             ("no per-pulse error", {"pulse_errors_ps": no_pulse}),
             ("taps at their means, no sigma", {"tap_sigmas_mv": zero}),
             ("no hold creep", {"creep_counts": 0.0}),
             ("no jitter", {"stage_sigmas_ps": no_jitter}),
             ("quantization, state weights and curvature alone",
              {"pulse_errors_ps": no_pulse, "tap_sigmas_mv": zero, "tap_means_mv": zero, "creep_counts": 0.0,
               "stage_sigmas_ps": no_jitter})]
    lines = ["| Case | " + " | ".join(f"{name}, one aperture | {name}, 64 pulses" for name in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for label, terms in cases:
        cells = []
        for corner in corners.values():
            curve = model.error_curve(with_terms(corner, **terms))
            cells += [worst(curve, 1), worst(curve, 2)]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def parameters_table(logged):
    corners = {name: entry.corner for name, entry in logged.items()}
    lines = ["| Parameter | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    for level in (1.50, 1.80, 1.95):
        row(f"ring frequency at {level:.2f} V (MHz)", [f"{c.ring.frequency_ghz(level) * 1000:.1f}" for c in corners.values()])
    for level in (1.50, 1.95):
        row(f"effective start phase at {level:.2f} V", [f"{c.ring.start_phase(level):.3f}" for c in corners.values()])
    short, long = bench.TRAINS
    for index, level in enumerate(bench.PULSE_LEVELS):
        row(f"per-pulse error at {level:.2f} V, {short} and {long} pulses (ps)",
            [f"{c.pulse_errors_ps[index]:+.1f}" for c in corners.values()])
    for index, level in enumerate(bench.PULSE_LEVELS):
        row(f"one-time offset of a train at {level:.2f} V, start phase included (counts)",
            [f"{entry.pulse_offsets[index]:+.4f}" for entry in logged.values()])
    row("hold creep over 300 us at 1.95 V (counts)", [f"{c.creep_counts:+.4f}" for c in corners.values()])
    for index, level in enumerate(bench.JITTER_LEVELS):
        row(f"stage timing sigma at {level:.2f} V, estimate (fs)", [f"{c.stage_sigmas_ps[index] * 1000:.0f}" for c in corners.values()])
    row("jitter of a 64-pulse read at 1.50 V, 3 sigma, estimate (counts)",
        [f"{3 * c.jitter(1.50, model.pulse_train_time_ns(0)):.4f}" for c in corners.values()])
    return lines


def states_table(logged):
    names = list(logged)
    lines = ["| State | Host weight | " + " | ".join(f"{name}, {level:.2f} V" for name in names for level in (1.50, 1.95))
             + " |", "|---|---|" + "---|" * (2 * len(names))]
    for state in range(model.STATES):
        cells = [f"{logged[name].ring.state_shares(level)[state]:.4f}" for name in names for level in (1.50, 1.95)]
        lines.append(f"| {state} | {host.STATE_WEIGHTS[state]:.4f} | " + " | ".join(cells) + " |")
    return lines


def tap_rows(values_csv):
    """Mean and sigma of each taps row at each corner, from a sign-off run's values.csv, where a 3sigma
    row leaves its two ends, mean minus and plus three sigma."""
    ends = defaultdict(list)
    with open(values_csv) as source:
        for entry in csv.DictReader(source):
            if entry["row"].startswith("tap_1v") and "3sigma" in entry["where"]:
                ends[(entry["row"], entry["where"].split(",")[0])].append(float(entry["value"]))
    found = {}
    for key, pair in ends.items():
        if len(pair) != 2:
            raise ValueError(f"{key} has {len(pair)} values, not the two ends of mean +- 3 sigma")
        found[key] = ((pair[0] + pair[1]) / 2, abs(pair[1] - pair[0]) / 6)
    return found


def taps_table(logged, values_csv):
    rows = tap_rows(values_csv) if values_csv else {}
    lines = ["| Tap | Corner | Load (uA) | Model mean (mV) | Model sigma (mV) | Taps row mean (mV) | Taps row sigma (mV) |",
             "|---|---|---|---|---|---|---|"]
    for index, volts in enumerate(host.TAP_VOLTS):
        for name, entry in logged.items():
            corner = entry.corner
            key = (f"tap_1v{round(volts * 100) - 100:02d}", name)
            row_mean, row_sigma = (f"{rows[key][0]:+.2f}", f"{rows[key][1]:.2f}") if key in rows else ("", "")
            lines.append(f"| {volts:.2f} V | {name} | {entry.tap_loads_ua[index]:.1f} | {corner.tap_means_mv[index]:+.2f} | "
                         f"{corner.tap_sigmas_mv[index]:.2f} | {row_mean} | {row_sigma} |")
    return lines


def records_table(corners, records_folder):
    lines = ["| Corner | Rail (V) | Model, 64 pulses | Record, 64 pulses | Model, one aperture | Record, one aperture |",
             "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        log = os.path.join(records_folder, name, "run.log")
        with open(log) as source:
            text = source.read()
        if host.COSIM_BEHIND in text:
            lines.append(f"| {name} | the record's run failed: its co-simulation fell behind ngspice | | | | |")
            continue
        values = host.figures(text)
        for volts in RECORD_RAILS:
            tag = f"{round(volts * 100) - 100:02d}"
            pulsed = model.preset_count(corner.ring, volts, model.pulse_train_time_ns(
                model.interpolate(corner.pulse_levels, corner.pulse_errors_ps, volts)))
            window = model.preset_count(corner.ring, volts, model.WINDOW_NS)
            recorded = bench.need(values, [f"pulsed_1v{tag}_count", f"window_1v{tag}_count"], log)
            lines.append(f"| {name} | {volts:.2f} | {pulsed} | {recorded[0]:.0f} | {window} | {recorded[1]:.0f} |")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_folder", help="a model bench's folder with one run folder a corner")
    parser.add_argument("--run", required=True, help="the run that left the logs, named in the report")
    parser.add_argument("--values", help="values.csv of a sign-off run, for the taps rows")
    parser.add_argument("--records", help="the calibration records' run folder, with one run folder a corner")
    options = parser.parse_args(arguments)
    try:
        logged = {name: Logged(os.path.join(options.model_folder, name)) for name in CORNERS}
        corners = {name: entry.corner for name, entry in logged.items()}
        sections = ["# Read model report", "",
                    f"Generated by model/model_report.py from the model bench's logs of the {options.run}. "
                    "Do not edit it by hand. Every figure comes from the model, which takes its parameters from "
                    "block runs at the corner on the ring core and count buffers of that run's cell netlists, with "
                    "the regulator as schematics. Jitter is an estimate from .noise.", "",
                    "## Parameters", ""] + parameters_table(logged)
        sections += ["", "## Static error by term",
                     "", "Worst read error from 1.50 to 1.95 V in 10 mV steps, in mV, with one term taken out at a time.",
                     ""] + terms_table(corners)
        sections += ["", "## State weights", "",
                     "Share of a period in each held state from the ring runs, with each phase bit taken at its "
                     "count buffer's Schmitt stage, against the host's fixed weights from tt. The host reads every "
                     "corner and level with those weights, so the difference is part of the read error.", ""] + states_table(logged)
        sections += ["", "## Taps", "", "The model's taps are 30 regulator copies at their operating point, each "
                     "with its own mismatch draw, loaded by a current sink at the running ring's mean current from "
                     "the same run. The taps rows run the regulator with the ring itself, 20 samples."
                     + ("" if options.values else " No sign-off run was given, so the taps rows are left empty."),
                     ""] + taps_table(logged, options.values)
        if options.records:
            sections += ["", "## Against the calibration record", "",
                         "Counts of the model's nominal reads (taps at their means, read at once, no jitter) "
                         "against the counts of the record's transistor runs at the same rails.", ""]
            sections += records_table(corners, options.records)
    except (bench.RunFailed, ValueError, OSError) as failure:
        print(f"model report: {failure}", file=sys.stderr)
        return 1
    print("\n".join(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
