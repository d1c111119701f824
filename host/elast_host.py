"""Host-side reader: turns an ELAST count into a rail voltage through the calibration table."""

import math
import re
import sys

TAP_VOLTS = (1.50, 1.65, 1.80, 1.95)
CLOCK_NS = 20.0

# Fraction of a ring period from enable to the first counted edge. The ring bench gives 0.32 to
# 0.37 over every corner, level and both temperature ends.
START_PHASE = 0.34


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


def read_voltage(count, table, window_cycles, pulses, pulse_ns, vref=1.2, start_phase=START_PHASE):
    """Rail voltage of a read of `pulses` apertures of `pulse_ns`, against a table taken over `window_cycles` clocks.

    A read starts from the preset phase, so its first counted edge comes `start_phase` of a period in,
    and a ring time T counts T/P - start_phase + 1/2 on average. The table is free-running and unbiased.
    """
    if len(table) != len(TAP_VOLTS) or min(table) <= 0 or count < 0:
        raise ValueError(f"unusable table {table} or count {count}")
    if not 0 <= start_phase < 2:
        raise ValueError(f"start phase {start_phase} is not a fraction of a period")
    logs = [math.log(entry) for entry in table]
    if any(later <= earlier for earlier, later in zip(logs, logs[1:])):
        raise ValueError(f"calibration table is not increasing: {table}")
    scaled = (count + start_phase - 0.5) * window_cycles * CLOCK_NS / (pulses * pulse_ns)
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


def start_phase(enable_s, edges_s):
    """Fraction of a period from enable's 50 % point to the first counted edge.

    `edges_s` are the first rising edges at the count buffer output, at least four. The period and
    the phase come from a straight line through the second and later edges, because the first cycle
    after the preset is a little longer than the rest and only the steady train sets the count.
    """
    edges = [float(edge) for edge in edges_s]
    if len(edges) < 4 or not all(math.isfinite(edge) for edge in edges + [enable_s]):
        raise ValueError(f"start phase needs enable and four edges, got {enable_s}, {edges}")
    steps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if min(steps) <= 0:
        raise ValueError(f"edges are not in order: {edges}")
    if edges[0] <= enable_s:
        raise ValueError(f"first edge {edges[0]} does not follow enable {enable_s}")
    steady = edges[1:]
    index = range(len(steady))
    mean_index = sum(index) / len(steady)
    mean_edge = sum(steady) / len(steady)
    period = (sum((k - mean_index) * (edge - mean_edge) for k, edge in zip(index, steady))
              / sum((k - mean_index) ** 2 for k in index))
    if any(abs(step - period) > 0.05 * period for step in steps[1:]) or abs(steps[0] - period) > 0.5 * period:
        raise ValueError(f"edges are not one steady train: {edges}")
    first = mean_edge - period * (mean_index + 1)
    phase = (first - enable_s) / period
    if not 0 <= phase < 1.5:
        raise ValueError(f"start phase {phase:.3f} is outside the first period and a half")
    return phase


def errors_mv(values, window_cycles, reads, phase=START_PHASE):
    """Read errors in mV, read minus reference, for each (figure, name, pulses, pulse_ns).

    The deck prints table0 to table3, vref_v, and NAME_count and NAME_ref_v for each read.
    """
    table = [values[f"table{index}"] for index in range(4)]
    result = {}
    for figure, name, pulses, pulse_ns in reads:
        volts = read_voltage(values[f"{name}_count"], table, window_cycles, pulses, pulse_ns, values["vref_v"], phase)
        result[figure] = (volts - values[f"{name}_ref_v"]) * 1000
    return result


def read_log(folder):
    import os
    with open(os.path.join(folder, "run.log")) as log:
        return figures(log.read())


def phase_main(levels, folder):
    """Post step of the ring bench: start_phase_LEVEL from start_enable_LEVEL and start_edgeK_LEVEL."""
    values = read_log(folder)
    phases = {}
    for level in levels:
        enable_key = f"start_enable_{level}"
        edges = []
        while f"start_edge{len(edges) + 1}_{level}" in values:
            edges.append(values[f"start_edge{len(edges) + 1}_{level}"])
        if enable_key not in values or len(edges) < 4:
            print(f"missing from run.log: start edges of level {level}", file=sys.stderr)
            return 1
        phases[level] = start_phase(values[enable_key], edges)
    for level, phase in phases.items():
        print(f"start_phase_{level} = {phase:.4f}")
    return 0


def main(arguments):
    """Post step of a bench. Either WINDOW_CYCLES, FIGURE:NAME:PULSES:PULSE_NS for each read and an
    optional start_phase=FRACTION, or 'phase' and the ring bench's levels.

    Reads run.log in the run folder and prints each figure.
    """
    import os
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments and arguments[0] == "phase":
        return phase_main(arguments[1:], folder)
    phase = START_PHASE
    specs = []
    for argument in arguments[1:]:
        if argument.startswith("start_phase="):
            phase = float(argument.split("=", 1)[1])
        else:
            specs.append(argument)
    window_cycles = int(arguments[0])
    reads = [(figure, name, int(pulses), float(width)) for figure, name, pulses, width in (spec.split(":") for spec in specs)]
    values = read_log(folder)
    wanted = ["vref_v"] + [f"table{index}" for index in range(4)] + [f"{name}_{what}" for _, name, _, _ in reads for what in ("count", "ref_v")]
    missing = [key for key in wanted
               if key not in values or not math.isfinite(values[key])]
    if missing:
        print(f"missing from run.log: {', '.join(missing)}", file=sys.stderr)
        return 1
    for figure, error in errors_mv(values, window_cycles, reads, phase).items():
        print(f"{figure} = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
