"""ELAST read model: a read is the ring's phase after the time it runs, read as count and held state."""

import math
import os
import sys
from itertools import product

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "host"))
import elast_host as host  # noqa: E402

CLOCK_NS = 20.0
WINDOW_CYCLES = 64
WINDOW_NS = WINDOW_CYCLES * CLOCK_NS
PULSES = 64
PULSE_NS = 4.0
STAGE_TRANSITIONS = 10  # five stages, two edges each, in one ring period
STATES = 10

# Phase pins in the order their held nodes switch (tap, hold4, hold0, hold1, hold2), so state 0
# starts as phase[3] rises, which is the edge the counter takes.
PIN_ORDER = (3, 4, 0, 1, 2)


class Ring:
    """f(V), the start phase and the ten state shares at one temperature, from short ring runs at
    several rail levels."""

    def __init__(self, levels, periods_ns, phases, shares):
        if len(levels) < 4 or not len(levels) == len(periods_ns) == len(phases) == len(shares):
            raise ValueError("a ring needs at least four levels, each with a period, a phase and state shares")
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise ValueError(f"ring levels are not increasing: {levels}")
        if min(periods_ns) <= 0:
            raise ValueError(f"ring periods must be positive: {periods_ns}")
        for level, row in zip(levels, shares):
            if len(row) != STATES or min(row) <= 0 or abs(sum(row) - 1) > 1e-6:
                raise ValueError(f"state shares at {level} V are not ten positive fractions of a period: {row}")
        self.levels = list(levels)
        self.log_frequency = [-math.log(period) for period in periods_ns]
        self.phases = list(phases)
        self.shares = [list(row) for row in shares]

    def frequency_ghz(self, volts):
        return math.exp(host.pchip(self.levels, self.log_frequency, volts))

    def period_ns(self, volts):
        return 1 / self.frequency_ghz(volts)

    def start_phase(self, volts):
        return interpolate(self.levels, self.phases, volts)

    def state_shares(self, volts):
        shares = [interpolate(self.levels, [row[state] for row in self.shares], volts) for state in range(STATES)]
        total = sum(shares)
        return [share / total for share in shares]

    def stop(self, volts, cycles):
        """Count and held state of a read whose ring has run `cycles` periods since the preset.

        The counter takes its first edge a start phase in, and each later one a period after that,
        so the fraction of a period since the last counted edge picks the held state."""
        run = cycles - self.start_phase(volts)
        count = math.floor(run) + 1
        fraction = run - (count - 1)
        state, edge = 0, 0.0
        for share in self.state_shares(volts)[:-1]:
            edge += share
            if fraction < edge:
                break
            state += 1
        return count, state


def interpolate(x, y, point):
    """Straight lines between points, held flat beyond the ends."""
    if point <= x[0]:
        return y[0]
    if point >= x[-1]:
        return y[-1]
    k = max(index for index in range(len(x) - 1) if x[index] <= point)
    return y[k] + (y[k + 1] - y[k]) * (point - x[k]) / (x[k + 1] - x[k])


def neighbours(x, y, point):
    """Values at the sampled points on either side of `point`, or the one it sits on."""
    for value_x, value_y in zip(x, y):
        if abs(point - value_x) < 1e-9:
            return [value_y]
    if point < x[0]:
        return [y[0]]
    if point > x[-1]:
        return [y[-1]]
    k = max(index for index in range(len(x) - 1) if x[index] <= point)
    return [y[k], y[k + 1]]


# Phase bits

def state_shares(crossings, after=0.0):
    """Ten state shares and codes of a running ring from its five phase bits.

    `crossings` holds (time, bit, rising) of the five bits. Every full period from a rise of phase[3]
    at or after `after` to the next must pass the other nine crossings in rotation order. The shares
    are the mean over those periods, and each code has phase[k] as bit k."""
    events = sorted(crossings)
    starts = [index for index, (time, pin, rising) in enumerate(events) if pin == 3 and rising and time >= after]
    if len(starts) < 2:
        raise ValueError("phase pins: fewer than one full period after a rise of phase[3]")
    levels = {}
    for _, pin, rising in events[:starts[0] + 1]:
        levels[pin] = rising
    if len(levels) != 5:
        raise ValueError(f"phase pins: only {sorted(levels)} switched before the first full period")
    totals, codes = [0.0] * STATES, None
    for first, last in zip(starts, starts[1:]):
        period = events[last][0] - events[first][0]
        inside = events[first:last + 1]
        pins = [pin for _, pin, _ in inside]
        if pins != list(PIN_ORDER) * 2 + [3]:
            raise ValueError(f"phase pins out of rotation order: {pins}")
        period_codes = []
        for index in range(STATES):
            _, pin, rising = inside[index]
            if levels[pin] == rising and index:
                raise ValueError(f"phase[{pin}] switched twice the same way")
            levels[pin] = rising
            period_codes.append(sum(1 << bit for bit, high in levels.items() if high))
            totals[index] += (inside[index + 1][0] - inside[index][0]) / period
        if codes is not None and period_codes != codes:
            raise ValueError(f"phase codes changed between periods: {codes} then {period_codes}")
        codes = period_codes
        _, pin, rising = inside[-1]
        levels[pin] = rising
    periods = len(starts) - 1
    return [total / periods for total in totals], codes


# Counts

def free_running_counts(ring, volts, time_ns, spread=0.0):
    """Lowest and highest count of a window over a free-running ring, whose phase at the window's
    start is unknown. `spread` widens both ends (jitter)."""
    cycles = time_ns * ring.frequency_ghz(volts)
    return math.floor(cycles - spread), math.ceil(cycles + spread)


def preset_count(ring, volts, time_ns, extra=0.0):
    """Count of a read that starts from the ring preset: the first edge comes a start phase in,
    and `extra` counts of phase are gained or lost on the way (hold creep, jitter)."""
    return ring.stop(volts, time_ns * ring.frequency_ghz(volts) + extra)[0]


def expected_count(ring, volts, time_ns=WINDOW_NS):
    """A preset count before it is cut to whole cycles: what the model expects on average when the
    fraction of a cycle left at the end is not known to better than a few hundredths of a count."""
    return time_ns * ring.frequency_ghz(volts) - ring.start_phase(volts) + 0.5


def host_cycles(ring, volts, time_ns, extra=0.0):
    """Cycles that the host makes of a read's count and held state, with the state weights and start
    offset of its own, which come from tt."""
    count, state = ring.stop(volts, time_ns * ring.frequency_ghz(volts) + extra)
    return host.fine_cycles(count, host.STATE_CODES[state], weights=host.STATE_WEIGHTS,
                            start_offset=host.START_OFFSET)


def pulse_train_time_ns(pulse_error_ps, pulses=PULSES, pulse_ns=PULSE_NS):
    """Time the ring runs over a train, each pulse stretched by its aperture error and vring recovery."""
    return pulses * (pulse_ns + pulse_error_ps / 1000)


def pulse_slope(pulses, differences, period_ns):
    """Per-pulse error in ps, and the one-time offset in counts, from trains of two lengths.

    `differences` are each train's phase less that of a continuous run of the same ring time, in
    counts. Each pulse adds its error and the start and stop add one offset, so the slope between the
    two trains is the error alone."""
    (short, long), (short_difference, long_difference) = pulses, differences
    if long <= short or period_ns <= 0:
        raise ValueError(f"pulse trains of {pulses} pulses and a period of {period_ns} ns")
    slope = (long_difference - short_difference) / (long - short)
    return slope * period_ns * 1000, short_difference - slope * short


# Error terms

def tap_extremes(means_mv, sigmas_mv):
    """Each tap at its mean plus or minus three sigma, every combination of signs."""
    return [[mean + sign * 3 * sigma for mean, sigma, sign in zip(means_mv, sigmas_mv, signs)]
            for signs in product((-1, 1), repeat=len(means_mv))]


def jitter_counts(period_ns, stage_sigma_ps, time_ns):
    """Count sigma of a ring time from independent stage transitions, each with its own timing sigma."""
    transitions = STAGE_TRANSITIONS * time_ns / period_ns
    return stage_sigma_ps / 1000 * math.sqrt(transitions) / period_ns


def stage_sigma_ps(noise_v, rail_v, period_ns):
    """Timing sigma of one stage transition: the stage's noise voltage at its switching point over
    the slope of its edge, taken as the rail over two stage delays."""
    delay_ns = period_ns / STAGE_TRANSITIONS
    return noise_v / (rail_v / (2 * delay_ns)) * 1000


# Reads

class Corner:
    """Everything the model takes from one corner's block runs."""

    def __init__(self, ring, tap_means_mv, tap_sigmas_mv, pulse_levels, pulse_errors_ps, creep_counts,
                 jitter_levels, stage_sigmas_ps, vref=1.2):
        if len(tap_means_mv) != 4 or len(tap_sigmas_mv) != 4:
            raise ValueError("four taps need a mean and a sigma each")
        if len(pulse_levels) != len(pulse_errors_ps) or len(jitter_levels) != len(stage_sigmas_ps):
            raise ValueError("each pulse level needs a pulse error and each jitter level a stage sigma")
        self.ring = ring
        self.tap_means_mv = list(tap_means_mv)
        self.tap_sigmas_mv = list(tap_sigmas_mv)
        self.pulse_levels = list(pulse_levels)
        self.pulse_errors_ps = list(pulse_errors_ps)
        self.creep_counts = creep_counts
        self.jitter_levels = list(jitter_levels)
        self.stage_sigmas_ps = list(stage_sigmas_ps)
        self.vref = vref

    def tap_volts(self, tap_errors_mv):
        return [volts * self.vref / 1.2 + error / 1000 for volts, error in zip(host.TAP_VOLTS, tap_errors_mv)]

    def jitter(self, volts, time_ns):
        sigma_ps = interpolate(self.jitter_levels, self.stage_sigmas_ps, volts)
        return jitter_counts(self.ring.period_ns(volts), sigma_ps, time_ns)

    def tables(self):
        """Every table the calibration can store: taps at their extremes, each entry either count."""
        tables = []
        for tap_errors in tap_extremes(self.tap_means_mv, self.tap_sigmas_mv):
            choices = []
            for volts in self.tap_volts(tap_errors):
                spread = 3 * self.jitter(volts, WINDOW_NS)
                choices.append(sorted(set(free_running_counts(self.ring, volts, WINDOW_NS, spread))))
            tables.extend(list(table) for table in product(*choices))
        return tables

    def read_times_ns(self, volts, pulsed):
        """Ring time of one 64-cycle aperture, or of a train with the per-pulse error of either sampled
        level around the rail, because the error is not smooth in the rail."""
        if not pulsed:
            return [WINDOW_NS]
        return [pulse_train_time_ns(error) for error in neighbours(self.pulse_levels, self.pulse_errors_ps, volts)]

    def read_cycles(self, ring, volts, pulsed):
        """Host cycles a read can give at a static rail, read at once or after the read-time limit, with
        jitter at plus or minus three sigma."""
        found = set()
        for time_ns in self.read_times_ns(volts, pulsed):
            spread = 3 * self.jitter(volts, time_ns)
            for creep, jitter in product((0.0, self.creep_counts), (-spread, spread)):
                found.add(host_cycles(ring, volts, time_ns, creep + jitter))
        return sorted(found)

    def worst_error_mv(self, volts, pulsed, tables, read_ring=None):
        """Largest read error at one rail over every table and read, with its sign."""
        ring = read_ring or self.ring
        pulses, pulse_ns = (PULSES, PULSE_NS) if pulsed else (1, WINDOW_NS)
        worst = 0.0
        for cycles in self.read_cycles(ring, volts, pulsed):
            for table in tables:
                error = (host.read_voltage(cycles, table, WINDOW_CYCLES, pulses, pulse_ns, self.vref) - volts) * 1000
                if abs(error) > abs(worst):
                    worst = error
        return worst


def rails(low=1.50, high=1.95, step=0.01):
    count = round((high - low) / step)
    return [round(low + index * step, 4) for index in range(count + 1)]


def error_curve(corner, read_ring=None):
    """(rail, worst error of a 64-cycle aperture, worst error of a 64-pulse train) from 1.50 to 1.95 V."""
    tables = corner.tables()
    return [(volts, corner.worst_error_mv(volts, False, tables, read_ring),
             corner.worst_error_mv(volts, True, tables, read_ring)) for volts in rails()]


def worst_of(curve):
    """Worst error of a curve, with its sign, over both read kinds."""
    worst = 0.0
    for _, window, pulsed in curve:
        for error in (window, pulsed):
            if abs(error) > abs(worst):
                worst = error
    return worst


def state_weight_error(ring, levels):
    """Largest difference, in fractions of a period, between the ring's state shares and the host's
    fixed weights over the given levels."""
    return max(abs(share - weight) for volts in levels
               for share, weight in zip(ring.state_shares(volts), host.STATE_WEIGHTS))


def agreement_pct(model_counts, core_counts):
    """Largest difference of the model's counts from the core's, in percent of the core's."""
    if not model_counts or len(model_counts) != len(core_counts) or min(core_counts) <= 0:
        raise ValueError(f"counts to compare: {model_counts} against {core_counts}")
    return max(abs(model - core) / core * 100 for model, core in zip(model_counts, core_counts))
