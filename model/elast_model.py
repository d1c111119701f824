"""ELAST read model: a count is the ring's frequency at its rail times the time the ring runs."""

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


class Ring:
    """f(V) and the start phase at one temperature, from short ring runs at several rail levels."""

    def __init__(self, levels, periods_ns, phases):
        if len(levels) < 4 or len(levels) != len(periods_ns) or len(levels) != len(phases):
            raise ValueError("a ring needs at least four levels, each with a period and a phase")
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise ValueError(f"ring levels are not increasing: {levels}")
        if min(periods_ns) <= 0:
            raise ValueError(f"ring periods must be positive: {periods_ns}")
        self.levels = list(levels)
        self.log_frequency = [-math.log(period) for period in periods_ns]
        self.phases = list(phases)

    def frequency_ghz(self, volts):
        return math.exp(host.pchip(self.levels, self.log_frequency, volts))

    def period_ns(self, volts):
        return 1 / self.frequency_ghz(volts)

    def start_phase(self, volts):
        return interpolate(self.levels, self.phases, volts)


def interpolate(x, y, point):
    """Straight lines between points, held flat beyond the ends."""
    if point <= x[0]:
        return y[0]
    if point >= x[-1]:
        return y[-1]
    k = max(index for index in range(len(x) - 1) if x[index] <= point)
    return y[k] + (y[k + 1] - y[k]) * (point - x[k]) / (x[k + 1] - x[k])


# Counts

def free_running_counts(ring, volts, time_ns, spread=0.0):
    """Lowest and highest count of a window over a free-running ring, whose phase at the window's
    start is unknown. `spread` widens both ends (jitter)."""
    cycles = time_ns * ring.frequency_ghz(volts)
    return math.floor(cycles - spread), math.ceil(cycles + spread)


def preset_count(ring, volts, time_ns, extra=0.0):
    """Count of a read that starts from the ring preset: the first edge comes a start phase in,
    and `extra` counts of phase are gained or lost on the way (hold creep, jitter)."""
    return math.floor(time_ns * ring.frequency_ghz(volts) - ring.start_phase(volts) + extra) + 1


def pulse_train_time_ns(pulse_error_ps, pulses=PULSES, pulse_ns=PULSE_NS):
    """Time the ring runs over a train, each pulse stretched by its aperture error and vring recovery."""
    return pulses * (pulse_ns + pulse_error_ps / 1000)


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
                 stage_sigmas_ps, vref=1.2):
        if len(tap_means_mv) != 4 or len(tap_sigmas_mv) != 4:
            raise ValueError("four taps need a mean and a sigma each")
        if len(pulse_levels) != len(pulse_errors_ps) or len(pulse_levels) != len(stage_sigmas_ps):
            raise ValueError("each pulse level needs a pulse error and a stage sigma")
        self.ring = ring
        self.tap_means_mv = list(tap_means_mv)
        self.tap_sigmas_mv = list(tap_sigmas_mv)
        self.pulse_levels = list(pulse_levels)
        self.pulse_errors_ps = list(pulse_errors_ps)
        self.creep_counts = creep_counts
        self.stage_sigmas_ps = list(stage_sigmas_ps)
        self.vref = vref

    def tap_volts(self, tap_errors_mv):
        return [volts * self.vref / 1.2 + error / 1000 for volts, error in zip(host.TAP_VOLTS, tap_errors_mv)]

    def jitter(self, volts, time_ns):
        sigma_ps = interpolate(self.pulse_levels, self.stage_sigmas_ps, volts)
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

    def read_counts(self, ring, volts, pulsed):
        """Counts a read can give at a static rail: one 64-cycle aperture or a train of 4 ns pulses,
        read at once or after the read-time limit, with jitter at plus or minus three sigma."""
        if pulsed:
            time_ns = pulse_train_time_ns(interpolate(self.pulse_levels, self.pulse_errors_ps, volts))
        else:
            time_ns = WINDOW_NS
        spread = 3 * self.jitter(volts, time_ns)
        extras = {creep + jitter for creep in (0.0, self.creep_counts) for jitter in (-spread, spread)}
        return sorted({preset_count(ring, volts, time_ns, extra) for extra in extras})

    def worst_error_mv(self, volts, pulsed, tables, read_ring=None):
        """Largest read error at one rail over every table and read count, with its sign."""
        ring = read_ring or self.ring
        pulses, pulse_ns = (PULSES, PULSE_NS) if pulsed else (1, WINDOW_NS)
        worst = 0.0
        for count in self.read_counts(ring, volts, pulsed):
            for table in tables:
                error = (host.read_voltage(count, table, WINDOW_CYCLES, pulses, pulse_ns, self.vref) - volts) * 1000
                if abs(error) > abs(worst):
                    worst = error
        return worst

    def model_count(self, volts):
        """The model's 64-cycle count of one aperture from the preset."""
        return preset_count(self.ring, volts, WINDOW_NS)

    def expected_count(self, volts):
        """The same count before it is cut to whole cycles: what the model expects on average when the
        fraction of a cycle left at the end is not known to better than a few hundredths of a count."""
        return WINDOW_NS * self.ring.frequency_ghz(volts) - self.ring.start_phase(volts) + 0.5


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


def agreement_pct(model_counts, core_counts):
    """Largest difference of the model's counts from the core's, in percent of the core's."""
    if not model_counts or len(model_counts) != len(core_counts) or min(core_counts) <= 0:
        raise ValueError(f"counts to compare: {model_counts} against {core_counts}")
    return max(abs(model - core) / core * 100 for model, core in zip(model_counts, core_counts))
