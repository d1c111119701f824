"""Held codes of the pulsed ring and the host's fine count against the gating bench's resume."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "host"))
import elast_host  # noqa: E402

HOLDS = 128


def pin_code(values, prefix):
    return elast_host.need(values, [f"{prefix}_phase{pin}" for pin in range(5)])


def placed(code):
    try:
        return elast_host.state_of(code)
    except ValueError:
        return None


def hold_figures(values, holds=HOLDS):
    """Unplaced and out-of-order codes over every hold of the train."""
    unplaced = out_of_order = 0
    for hold in range(holds):
        index = placed(pin_code(values, f"hold{hold}"))
        if index is None:
            unplaced += 1
        elif index != int(index):
            out_of_order += 1
    return {"holds_read": holds, "unplaced_codes": unplaced, "out_of_order_codes": out_of_order}


def fine_count_error(values, ring):
    """Host's place of the held ring in counts, less the bench's: count + 1 - fraction left at resume.

    Both are taken from the counted edge, so the start offset plays no part. A code that the
    host cannot place raises.
    """
    count, fraction = elast_host.need(values, [f"resume_count_{ring}", f"resume_fraction_{ring}"])
    if not 0 < fraction <= 1.5:
        raise ValueError(f"{ring} ring resumed {fraction:.3f} of a cycle from its next edge")
    host = count + elast_host.end_fraction(pin_code(values, f"end_{ring}"))
    return host - (count + 1 - fraction)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    values = elast_host.read_log(folder)
    figures = hold_figures(values)
    figures["fine_count_error"] = fine_count_error(values, "pulsed")
    figures["fine_count_error_continuous"] = fine_count_error(values, "continuous")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
