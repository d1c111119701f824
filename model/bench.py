"""Model bench: block runs at the corner in signoff's run folder, then the model's figures.

With the argument taps, only the ring runs that set the regulator copies' load and the copies
themselves run, and only the tap figures are printed. With the argument between, only the ring runs
and the 64-cycle apertures at levels between theirs run, and only the agreement there is printed."""

import os
import re
import statistics
import subprocess
import sys

import elast_model as model
from elast_model import host

MODEL_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL_DIR)

RING_LEVELS = (1.45, 1.50, 1.60, 1.70, 1.80, 1.90, 1.95, 2.00)
DRIFT_LEVELS = RING_LEVELS
PULSE_LEVELS = (1.50, 1.55, 1.60, 1.65, 1.72, 1.80, 1.87, 1.95)
JITTER_LEVELS = (1.50, 1.65, 1.80, 1.95)
AGREEMENT_LEVELS = (1.50, 1.80, 1.95)
BETWEEN_LEVELS = (1.55, 1.65, 1.85)
TRAINS = (4, 16)
CREEP_PULSES = 16
CREEP_LEVEL = 1.95
READ_TIME_LIMIT = "300u"
TAP_SAMPLES = 30
TAP_BATCH = 3
TAP_SEED = 101
EDGE = "100p"
PINS = 5
DRIFT_C = 40
TEMPERATURE_RANGE = (-40, 125)


class RunFailed(RuntimeError):
    pass


class Runner:
    """Writes each deck into the run folder with the corner's header and cells, and runs it."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, template, parameters, body="", temperature=None, readout="", seed=None):
        with open(os.path.join(MODEL_DIR, template)) as source:
            title, rest = source.read().split("\n", 1)
        rest = rest.replace("*> read-out\n", readout)
        # ngspice keeps the first seed it reads, so a deck's own seed goes ahead of the header's
        lines = [title] + ([f".option seed={seed}"] if seed is not None else []) + [
                 f".include {self.header}", f".include {self.netlist}",
                 f".include {os.path.join(ROOT, 'spice', 'regulator.spice')}",
                 f".include {os.path.join(ROOT, 'spice', 'ring_readout.spice')}",
                 f".include {os.path.join(MODEL_DIR, 'cases.spice')}"]
        if temperature is not None:
            lines.append(f".temp {temperature}")
        lines += [f".param {key}={value}" for key, value in parameters.items()]
        lines += [f".csparam {key}={key}" for key in parameters]
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as output:
            output.write("\n".join(lines) + "\n" + body + rest)
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], stdout=output, stderr=subprocess.STDOUT,
                                    cwd=self.folder, timeout=900)
        with open(log) as output:
            text = output.read()
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            raise RunFailed(f"{name}: exit {result.returncode}, {errors[:3]}")
        return host.figures(text)


def need(values, keys, name):
    try:
        return host.need(values, keys, name)
    except ValueError as failure:
        raise RunFailed(str(failure)) from None


def phase_readout():
    """Deck lines that print every crossing of the five phase bits after the ring starts.

    Each bit is taken at its buffer's Schmitt stage, which decides the held code, because the phase
    pins' own rise and fall delays reorder adjacent crossings (ss_cold, 1.80 V)."""
    lines = []
    for pin in range(PINS):
        node = f"v(xring.xring.xbuffer{pin}.schmitt)"
        for direction, step in (("rise", "high[1,$&last] - high[0,$&prev]"), ("fall", "high[0,$&prev] - high[1,$&last]")):
            lines += [f"let high = {node} gt ring_half",
                      f"let crossings = floor(mean((({step}) gt 0.5) * running) * length(running) + 0.5)",
                      "let number = 1",
                      "while number <= crossings",
                      "  let crossing = -1",
                      f"  meas tran crossing when {node}=$&ring_half {direction}=$&number td=29n",
                      f"  echo \"phase{pin}_{direction}$&number = $&crossing\"",
                      "  let number = number + 1",
                      "end"]
    return "\n".join(lines) + "\n"


def phase_crossings(values):
    """(time, pin, rising) of every phase pin crossing that a ring run printed."""
    crossings = []
    for pin in range(PINS):
        for direction in ("rise", "fall"):
            number = 1
            while f"phase{pin}_{direction}{number}" in values:
                crossings.append((values[f"phase{pin}_{direction}{number}"], pin, direction == "rise"))
                number += 1
    return crossings


def ring_runs(runner, temperature=None, tag="", levels=RING_LEVELS, guide=None):
    """Short runs at every ring level. Each run's stop follows the period of the level below it, or
    that of a guide ring at the same level with some margin."""
    periods, phases, shares, rails, currents = [], [], [], [], []
    codes = None
    previous_ns = None
    for level in levels:
        if guide is not None:
            stop_ns = 45 + 14 * 1.3 * guide.period_ns(level)
        else:
            stop_ns = 350 if previous_ns is None else 45 + 14 * previous_ns
        name = f"ring{tag}_{level:.2f}"
        values = runner.run(name, "ring.sp", {"level": level, "edge": EDGE, "stop": f"{stop_ns:.0f}n"},
                            temperature=temperature, readout=phase_readout())
        period, delay, enable, rail, current = need(
            values, ["period_ns", "output_delay_ns", "enable_s", "rail_v", "current_ua"], name)
        edges = need(values, [f"edge{index}_s" for index in (1, 2, 3, 4, 5, 6, 13)], name)
        periods.append(period)
        # The edge in flight when the ring stops is still counted, so a read counts from an
        # effective phase that is earlier than the first output edge by the output delay.
        phases.append(host.start_phase(enable, edges[:6]) - delay / period)
        try:
            level_shares, level_codes = model.state_shares(phase_crossings(values), after=edges[2] - period * 0.5e-9)
        except ValueError as failure:
            raise RunFailed(f"{name}: {failure}") from None
        if codes is not None and level_codes != codes:
            raise RunFailed(f"{name}: phase codes {level_codes} differ from {codes} at the levels before")
        codes = level_codes
        shares.append(level_shares)
        rails.append(rail)
        currents.append(current)
        previous_ns = period
    return model.Ring(levels, periods, phases, shares), codes, rails, currents


def window_counts(runner, levels=AGREEMENT_LEVELS):
    counts = []
    for level in levels:
        name = f"window_{level:.2f}"
        values = runner.run(name, "window.sp", {"level": level, "edge": EDGE, "window": f"{model.WINDOW_NS:g}n"})
        counts.append(need(values, ["count"], name)[0])
    return counts


def pulse_errors(runner, ring):
    """Per-pulse error and one-time offset at every pulse level.

    Each train runs on a ring of its own, all resuming at one time, and is read against a continuous
    run of its own ring time at the mean of the periods that follow the resumes, so a start or stop
    offset that comes once a train drops out of the slope."""
    resume_ns = 30 + max(TRAINS) * 20 + 10
    errors, offsets = [], []
    for level in PULSE_LEVELS:
        phases, periods = [], []
        for pulses in TRAINS:
            name = f"pulses_{level:.2f}_{pulses}"
            parameters = {"level": level, "edge": EDGE, "pulses": pulses, "resume": f"{resume_ns}n",
                          "run": f"{4.5 * ring.period_ns(level) + 2:.1f}n"}
            phase, period = need(runner.run(name, "pulses.sp", parameters), ["phase", "period_ns"], name)
            phases.append(phase)
            periods.append(period)
        name = f"pulses_{level:.2f}"
        period = statistics.mean(periods)
        differences = [phase - pulses * model.PULSE_NS / period for phase, pulses in zip(phases, TRAINS)]
        try:
            error, offset = model.pulse_slope(TRAINS, differences, period)
        except ValueError as failure:
            raise RunFailed(f"{name}: {failure}") from None
        errors.append(error)
        offsets.append(offset)
    return errors, offsets


def creep(runner):
    resume = 30 + CREEP_PULSES * 20 + 10
    values = runner.run("creep", "creep.sp", {"level": CREEP_LEVEL, "edge": EDGE, "pulses": CREEP_PULSES,
                                              "resume": f"{resume}n", "hold": READ_TIME_LIMIT})
    return need(values, ["creep_counts"], "creep")[0]


STAGE_LINE = re.compile(r"^(xs1_[np])\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+([^$]*)", re.M)


def stage_devices():
    """The inner ring stage as drawn in the ring core's schematic: (name, model, sizes) of both devices."""
    with open(os.path.join(ROOT, "spice", "ring_core.spice")) as source:
        found = {name: (device, sizes.strip()) for name, device, sizes in STAGE_LINE.findall(source.read())}
    if set(found) != {"xs1_n", "xs1_p"}:
        raise RunFailed(f"ring stage devices not found in the ring core schematic: {sorted(found)}")
    return found


def stage_noise(runner, periods):
    devices = stage_devices()
    body = []
    for level in JITTER_LEVELS:
        tag = f"{round(level * 100)}"
        nmos, pmos = devices["xs1_n"], devices["xs1_p"]
        body += [f"vrail_{tag} supply_{tag} 0 dc {level} ac 1",
                 f"xn_{tag} out_{tag} out_{tag} 0 0 {nmos[0]} {nmos[1]}",
                 f"xp_{tag} out_{tag} out_{tag} supply_{tag} supply_{tag} {pmos[0]} {pmos[1]}",
                 f"xload_n_{tag} load_{tag} out_{tag} 0 0 {nmos[0]} {nmos[1]}",
                 f"xload_p_{tag} load_{tag} out_{tag} supply_{tag} supply_{tag} {pmos[0]} {pmos[1]}"]
    values = runner.run("stage_noise", "stage_noise.sp", {}, body="\n".join(body) + "\n")
    sigmas = []
    for level, period in zip(JITTER_LEVELS, periods):
        noise_uv = need(values, [f"noise_uv_{round(level * 100)}"], "stage_noise")[0]
        sigmas.append(model.stage_sigma_ps(noise_uv * 1e-6, level, period))
    return sigmas


def tap_loads_ua(currents):
    """The running ring's mean current at each tap, from the ring runs at the same corner."""
    return [model.interpolate(list(RING_LEVELS), currents, volts) for volts in host.TAP_VOLTS]


def tap_statistics(runner, currents):
    """Mean and sigma of each tap over regulator copies that each draw their own mismatch.

    One operating point of every copy at once takes minutes, because gmin stepping slows with the
    size of the matrix, so the copies are split over decks of a few each, every deck with its own seed."""
    loads = tap_loads_ua(currents)
    errors = [[] for _ in host.TAP_VOLTS]
    for batch in range(TAP_SAMPLES // TAP_BATCH):
        body, readout, names = [], "", []
        for tap, load in enumerate(loads):
            selects = " ".join("select_high" if index == tap else "select_low" for index in range(4))
            for copy in range(TAP_BATCH):
                name = f"vcal_{tap}_{copy}"
                body.append(f"xcopy_{tap}_{copy} {name} vref_source vdda {selects} model_regulator"
                            f" load_current={load:.3f}u")
                readout += f"let value = v({name})\necho \"{name} = $&value\"\n"
                names.append((tap, name))
        values = runner.run(f"taps_{batch}", "taps.sp", {}, body="\n".join(body) + "\n", readout=readout,
                            seed=TAP_SEED + batch)
        for tap, name in names:
            errors[tap].append((need(values, [name], f"taps_{batch}")[0] - host.TAP_VOLTS[tap]) * 1000)
    return [statistics.mean(tap) for tap in errors], [statistics.stdev(tap) for tap in errors]


def drift_temperatures(temperature):
    return [other for other in (temperature + DRIFT_C, temperature - DRIFT_C)
            if TEMPERATURE_RANGE[0] <= other <= TEMPERATURE_RANGE[1]]


def write_csv(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as output:
        output.write(header + "\n")
        for row in rows:
            output.write(",".join(f"{value:.6g}" for value in row) + "\n")


class Measured:
    """Every block run's result at one corner."""

    def __init__(self, runner, temperature):
        self.ring, self.codes, self.rails, self.currents = ring_runs(runner)
        self.core_counts = window_counts(runner)
        self.pulse_errors_ps, self.pulse_offsets = pulse_errors(runner, self.ring)
        self.creep_counts = creep(runner)
        self.stage_sigmas = stage_noise(runner, [self.ring.period_ns(level) for level in JITTER_LEVELS])
        self.tap_means, self.tap_sigmas = tap_statistics(runner, self.currents)
        self.drift_rings = [ring_runs(runner, other, f"_{other:+.0f}C", DRIFT_LEVELS, self.ring)[0]
                            for other in drift_temperatures(temperature)]

    def corner(self):
        return model.Corner(self.ring, self.tap_means, self.tap_sigmas, PULSE_LEVELS, self.pulse_errors_ps,
                            self.creep_counts, JITTER_LEVELS, self.stage_sigmas)


def phase_interface():
    """The host's phase read-out, which every read goes through. Its codes must be the ring's."""
    missing = [name for name in ("STATE_CODES", "STATE_WEIGHTS", "START_OFFSET", "fine_cycles")
               if not hasattr(host, name)]
    if missing:
        raise RunFailed(f"the host has no phase read-out yet ({', '.join(missing)} missing)")


def tap_figures(tap_means, tap_sigmas):
    """The worst tap at its mean plus or minus 3 sigma, and each tap's mean and sigma."""
    found = {"tap_error_mv": max(abs(error) for errors in model.tap_extremes(tap_means, tap_sigmas)
                                 for error in errors)}
    for volts, mean, sigma in zip(host.TAP_VOLTS, tap_means, tap_sigmas):
        found[f"tap_mean_mv_{round(volts * 100)}"] = mean
        found[f"tap_sigma_mv_{round(volts * 100)}"] = sigma
    return found


def tap_run(runner):
    """The model's regulator copies alone, loaded by the ring current of ring runs at the corner.

    The same block runs as the whole model's, for the tap figures that a short run can show."""
    currents = ring_runs(runner)[3]
    return tap_figures(*tap_statistics(runner, currents))


def agreement_figures(ring, levels, core_counts):
    """The model's 64-cycle counts against the core's at the given levels, and the largest difference."""
    model_counts = [model.expected_count(ring, level) for level in levels]
    found = {"agreement_pct": model.agreement_pct(model_counts, core_counts)}
    for level, counted, modelled in zip(levels, core_counts, model_counts):
        found[f"core_count_{round(level * 100)}"] = counted
        found[f"model_count_{round(level * 100)}"] = modelled
        found[f"model_integer_count_{round(level * 100)}"] = model.preset_count(ring, level, model.WINDOW_NS)
    return found


def between_run(runner):
    """The model's counts at levels between its ring runs' own, where it interpolates, against the
    core's 64-cycle apertures there. The ring runs are the whole model's, so the counts are its own."""
    ring = ring_runs(runner)[0]
    return agreement_figures(ring, BETWEEN_LEVELS, window_counts(runner, BETWEEN_LEVELS))


PARTS = {"taps": tap_run, "between": between_run}


def figures(measured, folder=None):
    """The model's figures at one corner, and its curves in `folder` when one is given."""
    phase_interface()
    host_codes = [sum(bit << pin for pin, bit in enumerate(code)) for code in host.STATE_CODES]
    if host_codes != measured.codes:
        raise RunFailed(f"the ring's phase codes {measured.codes} are not the host's {host_codes}")
    ring = measured.ring
    corner = measured.corner()
    curve = model.error_curve(corner)
    static = model.worst_of(curve)
    drift = model.worst_of([row for other in measured.drift_rings for row in model.error_curve(corner, other)])
    agreement = agreement_figures(ring, AGREEMENT_LEVELS, measured.core_counts)

    if folder:
        write_csv(folder, "frequency.csv", "vring_v,frequency_mhz",
                  [(level, ring.frequency_ghz(level) * 1000) for level in RING_LEVELS])
        write_csv(folder, "table.csv", "tap_v,count",
                  [(volts, model.WINDOW_NS * ring.frequency_ghz(volts)) for volts in host.TAP_VOLTS])
        write_csv(folder, "read_error.csv", "rail_v,aperture_error_mv,pulses_error_mv", curve)

    found = {"static_error_mv": abs(static), "static_error_signed_mv": static,
             "static_error_window_mv": max(abs(row[1]) for row in curve),
             "static_error_pulses_mv": max(abs(row[2]) for row in curve),
             "drift_error_mv": abs(drift), "agreement_pct": agreement["agreement_pct"],
             "creep_counts": measured.creep_counts,
             "state_weight_error_pct": model.state_weight_error(ring, PULSE_LEVELS) * 100}
    found.update(agreement)
    for level, error in zip(PULSE_LEVELS, measured.pulse_errors_ps):
        found[f"pulse_error_ps_{round(level * 100)}"] = error
    for level, sigma in zip(JITTER_LEVELS, measured.stage_sigmas):
        found[f"stage_jitter_fs_{round(level * 100)}"] = sigma * 1000
    found.update(tap_figures(measured.tap_means, measured.tap_sigmas))
    for level, phase in zip(RING_LEVELS, ring.phases):
        found[f"start_phase_{round(level * 100)}"] = phase
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1

    part = sys.argv[1:]
    if part and (len(part) != 1 or part[0] not in PARTS):
        print(f"model: unknown part {' '.join(part)} (none for the whole model, taps or between)", file=sys.stderr)
        return 1
    try:
        found = PARTS[part[0]](runner) if part else figures(Measured(runner, temperature), folder)
    except (RunFailed, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
