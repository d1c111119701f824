"""False counts of the count buffer while the ring is held, from the threshold bench's waveform."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "host"))
from elast_host import read_log  # noqa: E402

TIMING = ("train_start", "aperture_width", "hold_guard", "aperture_period", "aperture_steps")


def read_wave(text):
    """Time, output and logic rail from wrdata columns (t out t vccd). A short or garbled line raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"line {number}: expected 4 columns, got {len(fields)}")
        time, out, _, rail = (float(field) for field in fields)
        if not all(math.isfinite(value) for value in (time, out, rail)):
            raise ValueError(f"line {number}: value is not finite")
        rows.append((time, out, rail))
    if len(rows) < 2:
        raise ValueError("waveform has fewer than two points")
    return rows


def hold_counts(rows, start, width, guard, period, steps):
    """Counted rising edges while the ring runs, and toggles and false counts while it is held.

    A hold runs from guard after an aperture's end to the next aperture. The first toggle in a
    hold can be the early edge of a cycle that the next aperture would have finished, so only
    toggles beyond it count: every second one is a rising edge that the counter sees twice.
    """
    counted = 0
    toggles = [0] * steps
    for (time_before, out_before, rail_before), (time, out, rail) in zip(rows, rows[1:]):
        high_before = out_before > rail_before / 2
        high = out > rail / 2
        if high == high_before:
            continue
        since = time - start
        window = math.floor(since / period)
        if since <= 0 or window >= steps:
            continue
        if since - window * period > width + guard:
            toggles[window] += 1
        elif high:
            counted += 1
    return counted, sum(toggles), sum(count // 2 for count in toggles)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_log(folder)
    missing = [name for name in TIMING if name not in values]
    if missing:
        print(f"missing from run.log: {', '.join(missing)}", file=sys.stderr)
        return 1
    rows = read_wave((folder / "threshold_wave.txt").read_text())
    start, width, guard, period, steps = (values[name] for name in TIMING)
    counted, toggles, false = hold_counts(rows, start, width, guard, period, int(steps))
    if counted < 3:
        print(f"the held phase did not step through the threshold ({counted} counted edges)", file=sys.stderr)
        return 1
    print(f"counted_edges = {counted}")
    print(f"hold_toggles = {toggles}")
    print(f"false_counts = {false}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
