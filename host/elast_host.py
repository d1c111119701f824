"""Host-side reader: turns an ELAST count into a rail voltage through the calibration table."""

import math
import re
import sys

TAP_VOLTS = (1.50, 1.65, 1.80, 1.95)
CLOCK_NS = 20.0

# ngspice's message when the d_cosim logic has passed a time step that ngspice then rejected.
# A run log that carries it comes from a failed run.
COSIM_BEHIND = "XSPICE time is behind vtime"

# Fraction of a ring period from enable to the first counted edge, for whole-count reads. The ring
# bench gives 0.32 to 0.37 over every corner, level and both temperature ends.
START_PHASE = 0.34

# Held ring states as read at the phase pins (phase0 to phase4), in the direction of rotation.
# State 0 begins with the counted edge (phase3 rising), and the ring preset leaves state 7.
STATE_CODES = (
    (0, 1, 0, 1, 1),
    (0, 1, 0, 1, 0),
    (1, 1, 0, 1, 0),
    (1, 0, 0, 1, 0),
    (1, 0, 1, 1, 0),
    (1, 0, 1, 0, 0),
    (1, 0, 1, 0, 1),
    (0, 0, 1, 0, 1),
    (0, 1, 1, 0, 1),
    (0, 1, 0, 0, 1),
)
PRESET_STATE = 7
COUNTED_PIN = 3

# State shares of a period and the start offset from the preset state to the first counted edge,
# timed at the count buffers' Schmitt outputs. Means of vring 1.50, 1.65, 1.80 and 1.95 V from the
# ring bench at tt and 27 C on the extracted ring core and count buffers (signoff sim with
# --at temp=27), in the commit that brought them in. No level's state middle lay more than 0.007
# of a period from these, and the offset ran from 0.330 to 0.361.
STATE_WEIGHTS = (0.0955, 0.1059, 0.1134, 0.0976, 0.0953, 0.0979, 0.1175, 0.0825, 0.0995, 0.0949)
START_OFFSET = 0.3460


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


def _pin_code(code):
    try:
        bits = tuple(code)
    except TypeError:
        raise ValueError(f"phase code {code!r} is not five pin levels") from None
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"phase code {code!r} is not five pin levels of 0 or 1")
    return tuple(int(bit) for bit in bits)


def _placed_codes():
    """Codes read with two adjacent stages out of order, each with its place k + 0.5.

    Between states k - 1 and k + 1 two pins switch in turn. When the later one reads as switched
    and the earlier one does not, the code has three equal neighbour pairs. We place it where the
    later pin switches, between k and k + 1, because the leading node sets when the ring moves on.
    """
    placed = {}
    for k in range(10):
        before, after = STATE_CODES[k - 1], STATE_CODES[(k + 1) % 10]
        middle = STATE_CODES[k]
        first = next(pin for pin in range(5) if before[pin] != middle[pin])
        code = list(after)
        code[first] = before[first]
        placed[tuple(code)] = k + 0.5
    return placed


_STATES = {code: float(k) for k, code in enumerate(STATE_CODES)}
_PLACED = _placed_codes()


def state_of(code):
    """State index k of a phase code, or k + 0.5 for a placed out-of-order code. Any other code raises."""
    bits = _pin_code(code)
    if bits in _STATES:
        return _STATES[bits]
    if bits in _PLACED:
        return _PLACED[bits]
    raise ValueError(f"phase code {''.join(map(str, bits))} is no ring state")


def _check_weights(weights, start_offset):
    if len(weights) != 10 or min(weights) <= 0 or abs(sum(weights) - 1) > 1e-3:
        raise ValueError(f"state weights {weights} are not ten shares of a period")
    if not 0 <= start_offset < 2:
        raise ValueError(f"start offset {start_offset} is not a fraction of a period")


def end_fraction(code, weights=None):
    """Part of a period from the last counted edge to the held state's estimated place.

    A whole state gets its middle. A placed code gets its boundary, and where that boundary
    lies across the counted edge the counter has or has not yet seen it, as the phase3 bit says.
    """
    weights = STATE_WEIGHTS if weights is None else weights
    _check_weights(weights, 0)
    index = state_of(code)
    k = int(index)
    if index == k:
        return sum(weights[:k]) + weights[k] / 2
    boundary = sum(weights[:k + 1])
    if k == 9:
        return boundary - 1
    if k == 0:
        return boundary + 1
    return boundary


def fine_cycles(count, code, weights=None, start_offset=None):
    """Ring cycles of a read from its count and held phase code.

    The ring starts from the preset state, start_offset of a period before its first counted edge,
    so a run of T periods holds count - 1 + start_offset + W(k) + w(k)/2 of them.
    """
    weights = STATE_WEIGHTS if weights is None else weights
    start_offset = START_OFFSET if start_offset is None else start_offset
    _check_weights(weights, start_offset)
    if count < 0:
        raise ValueError(f"negative count {count}")
    return count - 1 + start_offset + end_fraction(code, weights)


def whole_cycles(count, start_phase=START_PHASE):
    """Ring cycles of a read from its count alone: a run of T periods counts T - start_phase + 1/2 on average."""
    if count < 0:
        raise ValueError(f"negative count {count}")
    if not 0 <= start_phase < 2:
        raise ValueError(f"start phase {start_phase} is not a fraction of a period")
    return count + start_phase - 0.5


def read_voltage(cycles, table, window_cycles, pulses, pulse_ns, vref=1.2, clock_ns=CLOCK_NS):
    """Rail voltage of a read of `pulses` apertures of `pulse_ns` that ran `cycles` ring cycles.

    `cycles` comes from fine_cycles or whole_cycles. The table is taken over `window_cycles`
    periods of the host's clock, `clock_ns` (50 MHz unless given), free-running and unbiased.
    """
    if len(table) != len(TAP_VOLTS) or min(table) <= 0 or not cycles > 0 or not clock_ns > 0:
        raise ValueError(f"unusable table {table}, cycles {cycles} or clock period {clock_ns} ns")
    logs = [math.log(entry) for entry in table]
    if any(later <= earlier for earlier, later in zip(logs, logs[1:])):
        raise ValueError(f"calibration table is not increasing: {table}")
    scaled = cycles * window_cycles * clock_ns / (pulses * pulse_ns)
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


def read_cycles(values, name, phase=START_PHASE):
    """Cycles of read NAME: fine when the log holds NAME_phase0 to NAME_phase4, else whole."""
    count = values[f"{name}_count"]
    keys = [f"{name}_phase{pin}" for pin in range(5)]
    present = [key for key in keys if key in values]
    if not present:
        return whole_cycles(count, phase)
    if len(present) < 5:
        missing = sorted(set(keys) - set(present))
        raise ValueError(f"read {name} lacks {', '.join(missing)}")
    return fine_cycles(count, [values[key] for key in keys])


def errors_mv(values, window_cycles, reads, phase=START_PHASE):
    """Read errors in mV, read minus reference, for each (figure, name, pulses, pulse_ns).

    The deck prints table0 to table3, vref_v, and NAME_count and NAME_ref_v for each read, and
    NAME_phase0 to NAME_phase4 where it reads the phase pins.
    """
    table = [values[f"table{index}"] for index in range(4)]
    result = {}
    for figure, name, pulses, pulse_ns in reads:
        cycles = read_cycles(values, name, phase)
        volts = read_voltage(cycles, table, window_cycles, pulses, pulse_ns, values["vref_v"])
        result[figure] = (volts - values[f"{name}_ref_v"]) * 1000
    return result


def need(values, keys, source="run.log"):
    """The values of `keys` in order. Raises ValueError naming every key that is missing or not finite."""
    missing = [key for key in keys if key not in values or not math.isfinite(values[key])]
    if missing:
        raise ValueError(f"{source} lacks {', '.join(missing)}")
    return [values[key] for key in keys]


def read_log(folder):
    import os
    with open(os.path.join(folder, "run.log")) as log:
        return figures(log.read())


def code_text(code):
    return "".join(str(int(bit)) for bit in code)


def ring_states(values, level, first_edge=2, last_edge=7):
    """States of the running ring at one level from the ring bench's edges at the buffers' Schmitt
    outputs, which have the polarity of the phase pins.

    Returns the codes in the order they came from the counted edge first_edge to last_edge, each
    state's share of that time, and the start offset. Raises on a preset code, state or order
    other than STATE_CODES.
    """
    def value(key):
        return need(values, [key])[0]

    preset = tuple(int(value(f"preset_phase{pin}_{level}")) for pin in range(5))
    if preset != STATE_CODES[PRESET_STATE]:
        raise ValueError(f"preset code {code_text(preset)} at level {level} is not state {PRESET_STATE}")

    edges = []
    for pin in range(5):
        for kind, new_level in (("rise", 1), ("fall", 0)):
            index = 1
            while f"schmitt{pin}_{kind}{index}_{level}" in values:
                edges.append((value(f"schmitt{pin}_{kind}{index}_{level}"), pin, new_level))
                index += 1
    counted = sorted(time for time, pin, new_level in edges if pin == COUNTED_PIN and new_level == 1)
    if len(counted) < last_edge:
        raise ValueError(f"level {level} has {len(counted)} counted edges, {last_edge} needed")
    start, end = counted[first_edge - 1], counted[last_edge - 1]

    code = []
    for pin in range(5):
        before = [(time, new_level) for time, edge_pin, new_level in edges if edge_pin == pin and time <= start]
        if not before:
            raise ValueError(f"phase{pin} has no edge before the window at level {level}")
        code.append(max(before)[1])
    inside = sorted((time, pin, new_level) for time, pin, new_level in edges if start < time <= end)
    periods = last_edge - first_edge
    if len(inside) != 10 * periods:
        raise ValueError(f"level {level}: {len(inside)} pin edges in {periods} periods, {10 * periods} expected")

    order = [tuple(code)]
    shares = [0.0] * 10
    previous = start
    for step, (time, pin, new_level) in enumerate(inside):
        state = step % 10
        if tuple(code) != STATE_CODES[state] or code[pin] == new_level:
            raise ValueError(f"level {level}: code {code_text(code)} at {time:.4e} s is out of order")
        shares[state] += (time - previous) / (end - start)
        code[pin] = new_level
        previous = time
        if step < 9:
            order.append(tuple(code))
    if tuple(code) != STATE_CODES[0]:
        raise ValueError(f"level {level}: the window does not end on state 0")

    offset = start_phase(value(f"start_enable_{level}"), counted[:last_edge])
    return order, shares, offset


def phase_main(levels, folder):
    """Post step of the ring bench: start phase, state codes, state shares and start offset at each level."""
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
    states = {level: ring_states(values, level) for level in levels}
    for level, phase in phases.items():
        print(f"start_phase_{level} = {phase:.4f}")
    for level in levels:
        order, shares, offset = states[level]
        for k, (code, share) in enumerate(zip(order, shares)):
            print(f"state{k}_code_{level} = {code_text(code)}")
            print(f"state{k}_share_{level} = {share:.4f}")
        print(f"start_offset_{level} = {offset:.4f}")
    return 0


def main(arguments):
    """Post step of a bench. Either WINDOW_CYCLES, FIGURE:NAME:PULSES:PULSE_NS for each read and an
    optional start_phase=FRACTION for whole-count reads, or 'phase' and the ring bench's levels.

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
    try:
        need(values, wanted)
    except ValueError as failure:
        print(failure, file=sys.stderr)
        return 1
    for figure, error in errors_mv(values, window_cycles, reads, phase).items():
        print(f"{figure} = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
