"""Host-side reader: turns an ELAST count into a rail voltage through the calibration table."""

import math
import re
import sys

TAP_VOLTS = (1.50, 1.65, 1.80, 1.95)
CLOCK_NS = 20.0


def pchip_slopes(x, y):
    """Fritsch-Carlson slopes of a monotone cubic through (x, y), x strictly increasing."""
    count = len(x)
    secants = [(y[k + 1] - y[k]) / (x[k + 1] - x[k]) for k in range(count - 1)]
    slopes = [0.0] * count
    slopes[0], slopes[-1] = secants[0], secants[-1]
    for k in range(1, count - 1):
        left, right = secants[k - 1], secants[k]
        if left * right <= 0:
            continue
        left_width, right_width = x[k] - x[k - 1], x[k + 1] - x[k]
        left_weight = 2 * right_width + left_width
        right_weight = right_width + 2 * left_width
        slopes[k] = (left_weight + right_weight) / (left_weight / left + right_weight / right)
    return slopes


def pchip(x, y, point):
    """Monotone cubic interpolation, extended by straight lines beyond the end points."""
    slopes = pchip_slopes(x, y)
    if point <= x[0]:
        return y[0] + slopes[0] * (point - x[0])
    if point >= x[-1]:
        return y[-1] + slopes[-1] * (point - x[-1])
    k = max(index for index in range(len(x) - 1) if x[index] <= point)
    width = x[k + 1] - x[k]
    t = (point - x[k]) / width
    h00 = 2 * t**3 - 3 * t**2 + 1
    h10 = t**3 - 2 * t**2 + t
    h01 = -2 * t**3 + 3 * t**2
    h11 = t**3 - t**2
    return h00 * y[k] + h10 * width * slopes[k] + h01 * y[k + 1] + h11 * width * slopes[k + 1]


def read_voltage(count, table, window_cycles, pulses, pulse_ns, vref=1.2):
    """Rail voltage of a read of `pulses` apertures of `pulse_ns`, against a table taken over `window_cycles` clocks.

    The ring starts each read from a known phase, so the count is short by half a count on average.
    """
    if len(table) != len(TAP_VOLTS) or min(table) <= 0 or count < 0:
        raise ValueError(f"unusable table {table} or count {count}")
    logs = [math.log(entry) for entry in table]
    if any(later <= earlier for earlier, later in zip(logs, logs[1:])):
        raise ValueError(f"calibration table is not increasing: {table}")
    scaled = (count + 0.5) * window_cycles * CLOCK_NS / (pulses * pulse_ns)
    taps = [volts * vref / 1.2 for volts in TAP_VOLTS]
    return pchip(logs, taps, math.log(scaled))


# A meas line may carry its interval after the value ("from= ... to= ...").
_LINE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)(\s+(from|to|at)=.*)?\s*$", re.I)


def figures(text):
    """The 'name = number' lines of an ngspice log, last value of each name. A garbled value raises."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"unparsed value in line: {line.strip()}") from None
    return found


def errors_mv(values, window_cycles, reads):
    """Read errors in mV, read minus reference, for each (figure, name, pulses, pulse_ns).

    The deck prints table0 to table3, vref_v, and NAME_count and NAME_ref_v for each read.
    """
    table = [values[f"table{index}"] for index in range(4)]
    result = {}
    for figure, name, pulses, pulse_ns in reads:
        volts = read_voltage(values[f"{name}_count"], table, window_cycles, pulses, pulse_ns, values["vref_v"])
        result[figure] = (volts - values[f"{name}_ref_v"]) * 1000
    return result


def main(arguments):
    """Post step of a bench: WINDOW_CYCLES then FIGURE:NAME:PULSES:PULSE_NS for each read.

    Reads run.log in the run folder and prints each figure.
    """
    import os
    folder = os.environ.get("SIGNOFF_DIR", ".")
    window_cycles = int(arguments[0])
    reads = [(figure, name, int(pulses), float(width)) for figure, name, pulses, width in (spec.split(":") for spec in arguments[1:])]
    with open(os.path.join(folder, "run.log")) as log:
        values = figures(log.read())
    wanted = ["vref_v"] + [f"table{index}" for index in range(4)] + [f"{name}_{what}" for _, name, _, _ in reads for what in ("count", "ref_v")]
    missing = [key for key in wanted
               if key not in values or not math.isfinite(values[key])]
    if missing:
        print(f"missing from run.log: {', '.join(missing)}", file=sys.stderr)
        return 1
    for figure, error in errors_mv(values, window_cycles, reads).items():
        print(f"{figure} = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
