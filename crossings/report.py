"""Writes a record of signoff sim runs (crossings, phase sweep) from the tables they leave, one section a run."""

import sys
from pathlib import Path

PROBLEMS = ("error:", "not finished", "failed", "exited with", "missing from", "no value", "crash", "could not")


def section(folder, corner):
    lines = [f"## {corner}", ""]
    table = folder / corner / "spec" / "table.md"
    log = folder / f"{corner}.log"
    log_lines = log.read_text().splitlines() if log.exists() else [f"no log at {log}"]
    values = folder / corner / "spec" / "values.csv"
    if table.exists():
        lines += table.read_text().strip().splitlines()
        if values.exists():
            lines += ["", "Each run:", "", "| Row | Run | Value | Unit | View |", "|---|---|---|---|---|"]
            for row in values.read_text().strip().splitlines()[1:]:
                lines.append("| " + " | ".join(row.split(",")) + " |")
    else:
        lines.append("No table was written. The end of the run's log:")
        lines += ["", "```", *log_lines[-15:], "```"]
    netlists = sorted((folder / corner / "spec").glob("*/*/cells.spice"))
    drawn = sum("ring_core, extracted by Magic" in netlist.read_text() for netlist in netlists)
    lines += ["", f"{drawn} of {len(netlists)} runs simulated the extracted ring core (read from each run's cells.spice)."]
    problems = [line for line in log_lines if any(word in line.lower() for word in PROBLEMS)]
    if problems:
        lines += ["", "Problems printed by the run:", "", "```", *problems, "```"]
    return lines, table.exists()


def main(arguments):
    title, target, folder, corners = arguments[0], arguments[1], Path(arguments[2]), arguments[3:]
    intro = (f"Written by `make {target}` (crossings/report.py) from its own runs. "
             "Each section lists every row that its benches reached, met or not. The status and view columns are signoff's, "
             "which names every view of this configuration schematic, so each section counts the runs whose cell netlists held "
             "the extracted ring core.")
    sections, complete = [], True
    for corner in corners:
        body, found = section(folder, corner)
        sections += body + [""]
        complete &= found
    if any("Per-pulse aperture error" in line for line in sections):
        intro += (" A run that sets its own rail level judges both per-pulse rows at that level, so read each "
                  "per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).")
    lines = [f"# {title}", "", intro, "", *sections]
    print("\n".join(lines).rstrip())
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
