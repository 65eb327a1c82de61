"""Figures of the cumulus rectifier from ngspice wrdata records."""

import argparse
import sys

import numpy as np

CYCLES = 10

STEADY_COLUMNS = (
    "time", "v_acp", "v_acn", "i_acp", "i_acn", "i_pgp", "i_pgn", "v_vout",
    "i_load", "v_vddc", "i_vddc", "i_bias", "v_ngp", "v_ngn",
)
STARTUP_COLUMNS = ("time", "v_vout", "v_vddc", "v_ngp", "v_ngn", "v_acp", "v_acn")

FORWARD_THRESHOLD = 0.02
DEAD_SHARE = 0.01
DEAD_CHARGE = 1e-12
AMPLITUDE_TOLERANCE = 0.01
SETTLE_TOLERANCE = 0.005
SETTLE_LIMIT = 5e-3
START_TOLERANCE = 1e-3

# Below the lowest sg13_hv NMOS threshold over the corners (0.44 V at ff, 85 C),
# so that every overlap in which both switches could conduct is counted.
GATE_THRESHOLD = 0.4


class MeasureError(Exception):
    pass


# record reading

def read_record(path, needed):
    try:
        with open(path) as handle:
            lines = handle.read().rstrip().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text record") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    doubled = [name for name in needed if names.count(name) > 1]
    if doubled:
        raise MeasureError(f"{path} has column {', '.join(doubled)} more than once")

    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} fields, the header has {len(names)}"
            )

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(
                        f"{path} line {number} column {name}: '{field}' is not a number"
                    ) from None
        raise MeasureError(f"{path} has a field that is not a number") from None

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + 2} column {names[column]} is {data[row, column]}")

    columns = {name: data[:, names.index(name)] for name in needed}
    step = np.diff(columns["time"])
    if np.any(step <= 0):
        row = int(np.flatnonzero(step <= 0)[0])
        raise MeasureError(f"{path} time does not increase at line {row + 3}")
    return columns


def check_span(time, tstop, period):
    if time[-1] < tstop - period / 2:
        raise MeasureError(
            f"record is truncated, it ends at {time[-1]:.6g} s and tstop is {tstop:.6g} s"
        )
    first = min(tstop, time[-1]) - CYCLES * period
    if time[0] > first + START_TOLERANCE * period:
        raise MeasureError(
            f"record starts at {time[0]:.6g} s and covers less than {CYCLES} cycles"
        )


# piecewise-linear waveform helpers

def sample(time, values, at):
    index = np.clip(np.searchsorted(time, at), 1, len(time) - 1)
    weight = np.clip((at - time[index - 1]) / (time[index] - time[index - 1]), 0.0, 1.0)
    return values[..., index - 1] * (1 - weight) + values[..., index] * weight


def clip(time, values, start, end):
    low = np.searchsorted(time, start, side="right")
    high = np.searchsorted(time, end, side="left")
    times = np.concatenate(([start], time[low:high], [end]))
    inner = values[..., low:high]
    first = np.expand_dims(sample(time, values, start), -1)
    last = np.expand_dims(sample(time, values, end), -1)
    return times, np.concatenate((first, inner, last), axis=-1)


def roll(time, values, start, end, pivot):
    """Span [start, end] rotated to begin at pivot.

    The span holds exactly ten periods, so the piece before pivot is moved past
    the end, where it completes the last cycle.
    """
    if pivot <= start:
        return clip(time, values, start, end)
    tail_time, tail = clip(time, values, pivot, end)
    head_time, head = clip(time, values, start, pivot)
    return (
        np.concatenate((tail_time, head_time + (end - start))),
        np.concatenate((tail, head), axis=-1),
    )


def integral(time, values):
    return np.sum((values[..., 1:] + values[..., :-1]) * np.diff(time), axis=-1) / 2


def average(time, values):
    return integral(time, values) / (time[-1] - time[0])


def positive_area(time, values):
    before, after = values[:-1], values[1:]
    high_before, high_after = np.maximum(before, 0), np.maximum(after, 0)
    mixed = before * after < 0
    spread = np.where(mixed, np.abs(before) + np.abs(after), 1.0)
    height = np.where(
        mixed, (high_before**2 + high_after**2) / spread, high_before + high_after
    )
    return float(np.sum(height * np.diff(time)) / 2)


def time_above(time, values):
    before, after = values[:-1], values[1:]
    mixed = before * after < 0
    spread = np.where(mixed, np.abs(before) + np.abs(after), 1.0)
    share = np.where(
        mixed, (np.maximum(before, 0) + np.maximum(after, 0)) / spread, before + after > 0
    )
    return float(np.sum(share * np.diff(time)))


def crossings(time, values, rising):
    below = values < 0
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def within(times, start, end):
    return times[(times >= start) & (times < end)]


# cycles

def cycle_edges(time, difference, start, end, period, offset):
    """Cycle boundaries on the rolled axis that begins at the first one."""
    length = end - start
    rising = crossings(*clip(time, difference, start, end), rising=True)
    edges = np.sort((rising + offset - start) % length) + start

    kept = []
    for edge in edges:
        if not kept or edge - kept[-1] >= period / 2:
            kept.append(edge)
    if len(kept) > 1 and kept[0] + length - kept[-1] < period / 2:
        kept.pop()

    if len(kept) < CYCLES:
        return start + period * np.arange(CYCLES + 1)
    return np.append(kept, kept[0] + length)


def period_slices(time, values, start, period):
    for number in range(CYCLES):
        yield clip(time, values, start + number * period, start + (number + 1) * period)


def amplitude_of(time, difference, start, period):
    peaks = [np.max(np.abs(piece)) for _, piece in period_slices(time, difference, start, period)]
    return float(np.mean(peaks))


def cycle_means(time, values, start, period):
    return np.array([average(*piece) for piece in period_slices(time, values, start, period)])


def settling_of(time, vout, start, period):
    means = cycle_means(time, vout, start, period)
    return means[-1] - means[0]


def parallel(first, second):
    return first * second / (first + second)


def settled_output(means, period, tau):
    """Last cycle mean plus the distance still to go, and that distance.

    The output approaches its settled value with the known time constant tau,
    so the distance still to go is the slope of the cycle means times tau. We
    never fit tau to the ten cycles: their curvature is below the solver's
    accuracy, and the same record could then pass or fail.
    """
    centers = period * np.arange(len(means))
    slope = np.polyfit(centers, means, 1)[0]
    remaining = slope * tau
    return means[-1] + remaining, remaining


# switches

class Switch:
    def __init__(self, name, gate, terminal, current=None):
        self.name = name
        self.gate = gate
        self.terminal = terminal
        self.current = current
        self.missed = 0
        self.close = []
        self.forward = []
        self.early = []
        self.late = []
        self.opening = []


def open_current(cycle_time, current, rises, gate_falls, cycle_end):
    """Switch current at the gate's fall through VDDC/2, in percent of the cycle's peak.

    The opening cuts the current off, so we read it at the gate edge and not
    from the current's own fall, which only shows the switch turning off.
    """
    peak = np.max(current)
    if not len(rises) or peak <= 0:
        return None
    gate_off = within(gate_falls, rises[0], cycle_end)
    if not len(gate_off):
        return None
    return 100 * float(sample(cycle_time, current, gate_off[0])) / peak


def measure_switch(switch, record, start, end, period, offset):
    time = record["time"]
    difference = record["v_acp"] - record["v_acn"]
    edges = cycle_edges(time, difference, start, end, period, offset * period)

    conduction = switch.current is not None
    signals = [switch.gate - record["v_vddc"] / 2, switch.terminal]
    if conduction:
        signals.append(switch.current)
    rolled_time, rolled = roll(time, np.array(signals), start, end, edges[0])
    gate, terminal = rolled[0], rolled[1]

    gate_rises = crossings(rolled_time, gate, rising=True)
    gate_falls = crossings(rolled_time, gate, rising=False)
    terminal_falls = crossings(rolled_time, terminal, rising=False)

    if conduction:
        current = rolled[2]
        threshold = FORWARD_THRESHOLD * np.max(current)

    for cycle_start, cycle_end in zip(edges[:-1], edges[1:]):
        rises = within(gate_rises, cycle_start, cycle_end)
        switch.missed += abs(len(rises) - 1)
        falls = within(terminal_falls, cycle_start, cycle_end)
        if len(rises) and len(falls):
            switch.close.append(rises[0] - falls[0])

        if not conduction:
            continue
        cycle_time, cycle_current = clip(rolled_time, current, cycle_start, cycle_end)
        switch.forward.append(positive_area(cycle_time, cycle_current))
        switch.opening.append(open_current(cycle_time, cycle_current, rises, gate_falls, cycle_end))

        # reverse charge around the forward start
        if cycle_current[0] > threshold:
            forward_start = cycle_start
        else:
            starts = crossings(cycle_time, cycle_current - threshold, rising=True)
            forward_start = starts[0] if len(starts) else cycle_end
        switch.early.append(positive_area(*clip(cycle_time, -cycle_current, cycle_start, forward_start)))
        switch.late.append(positive_area(*clip(cycle_time, -cycle_current, forward_start, cycle_end)))


def switches_of(record, with_current):
    return (
        Switch("p", record["v_ngp"], record["v_acp"], record["i_pgp"] if with_current else None),
        Switch("n", record["v_ngn"], record["v_acn"], record["i_pgn"] if with_current else None),
    )


# Switch N conducts while v_acp - v_acn is positive, so its gate rises right at the
# rising zero crossing. We put its cycle boundaries a quarter period earlier, and
# those of switch P a quarter period later, to keep every edge clear of a boundary.
OFFSETS = {"p": 0.25, "n": -0.25}


# reverse charge

def reverse_shares(switches):
    """Reverse over forward charge of every cycle of each switch, in percent.

    A cycle with almost no forward charge is a dead cycle, reported as None.
    """
    forward = np.concatenate([switch.forward for switch in switches])
    dead_limit = max(DEAD_CHARGE, DEAD_SHARE * float(np.mean(forward)))
    shares = {}
    for switch in switches:
        shares[switch.name] = [
            None if charge < dead_limit else 100 * (early + late) / charge
            for charge, early, late in zip(switch.forward, switch.early, switch.late)
        ]
    return shares


def live_values(switches, shares, attribute):
    return [
        value
        for switch in switches
        for value, share in zip(getattr(switch, attribute), shares[switch.name])
        if share is not None and value is not None
    ]


def worst_cycle(switches, shares):
    cycles = [
        (100.0 if share is None else share, switch, number)
        for switch in switches
        for number, share in enumerate(shares[switch.name])
    ]
    return max(cycles, key=lambda cycle: cycle[0])


# device stress and overlap

def device_stress(record, start, end):
    names = ("v_acp", "v_acn", "v_ngp", "v_ngn", "v_vout")
    _, signals = clip(record["time"], np.array([record[name] for name in names]), start, end)
    v_acp, v_acn, v_ngp, v_ngn, v_vout = signals

    switch_vds = max(np.max(v_acp), np.max(v_acn))
    switch_vgd = max(np.max(np.abs(v_ngp - v_acp)), np.max(np.abs(v_ngn - v_acn)))
    pair_vds = max(np.max(np.abs(v_vout - v_acp)), np.max(np.abs(v_vout - v_acn)))
    pair_vgd = np.max(np.abs(v_acn - v_acp))
    return [
        ("switch_vds_max_v", float(switch_vds)),
        ("switch_vgd_max_v", float(switch_vgd)),
        ("pair_vds_max_v", float(pair_vds)),
        ("pair_vgd_max_v", float(pair_vgd)),
        ("vds_max_v", float(max(switch_vds, pair_vds))),
        ("vgd_max_v", float(max(switch_vgd, pair_vgd))),
    ]


def both_on_time(record, start=None, end=None):
    time = record["time"]
    both = np.minimum(record["v_ngp"], record["v_ngn"]) - GATE_THRESHOLD
    if start is not None:
        time, both = clip(time, both, start, end)
    return time_above(time, both)


# steady state

def steady(record, freq, amplitude, tstop, tau):
    period = 1 / freq
    time = record["time"]
    check_span(time, tstop, period)
    start, end = tstop - CYCLES * period, time[-1]
    span_start = end - CYCLES * period
    notes = []

    def mean(values):
        return float(average(*clip(time, values, start, end)))

    v_acp, v_acn = record["v_acp"], record["v_acn"]
    v_vout = record["v_vout"]

    # power
    pin = mean(v_acp * record["i_acp"] + v_acn * record["i_acn"])
    pout = mean(v_vout * record["i_load"])
    if pin <= 0:
        raise MeasureError(f"input power is {pin:.6g} W, not positive; check the current signs")
    control = mean(record["v_vddc"] * record["i_vddc"] + v_vout * record["i_bias"])

    # amplitude and settled output
    amplitude_v = amplitude_of(time, v_acp - v_acn, span_start, period)
    means = cycle_means(time, v_vout, span_start, period)
    drift = means[-1] - means[0]
    settled, remaining = settled_output(means, period, tau)
    vcr = settled / amplitude_v

    # switches, cycle by cycle
    switches = switches_of(record, with_current=True)
    for switch in switches:
        measure_switch(switch, record, span_start, end, period, OFFSETS[switch.name])
    shares = reverse_shares(switches)
    reverse_pct, worst, number = worst_cycle(switches, shares)

    figures = [
        ("pce_pct", 100 * pout / pin),
        ("vcr", vcr),
        ("amplitude_v", amplitude_v),
        ("vout_v", vcr * amplitude),
        ("drift_mv", 1e3 * drift),
        ("settle_mv", 1e3 * remaining),
        ("pin_mw", 1e3 * pin),
        ("pout_mw", 1e3 * pout),
        ("control_mw", 1e3 * control),
        ("reverse_pct", reverse_pct),
    ]
    if shares[worst.name][number] is None:
        dead = shares[worst.name].count(None)
        notes.append(
            f"switch {worst.name.upper()} carries almost no forward current in {dead} of {CYCLES} cycles, "
            "reverse split left out"
        )
    else:
        early, late = worst.early[number], worst.late[number]
        split = early + late
        figures.append(("reverse_early_pct", reverse_pct * early / split if split > 0 else 0.0))
        figures.append(("reverse_late_pct", reverse_pct * late / split if split > 0 else 0.0))
    figures.append(("missed_pulses", sum(switch.missed for switch in switches)))

    # closing and opening, with the dead cycles left out of the current figures
    close = [value for switch in switches for value in switch.close]
    if close:
        figures.append(("close_ns", 1e9 * float(np.mean(close))))
    else:
        notes.append("no cycle has the edges for close_ns, left out")
    opening = live_values(switches, shares, "opening")
    if opening:
        figures.append(("open_current_pct", min(opening)))
        figures.append(("open_current_best_pct", max(opening)))
    else:
        notes.append("no cycle has the edges for open_current_pct, left out")

    figures.append(("both_on_ns", 1e9 * both_on_time(record, start, end)))
    figures.extend(device_stress(record, start, end))

    # acceptance of the record
    problems = []
    if abs(amplitude_v - amplitude) > AMPLITUDE_TOLERANCE * amplitude:
        problems.append(
            f"amplitude is {amplitude_v:.6g} V, more than 1% from the requested {amplitude:.6g} V"
        )
    if abs(drift) > SETTLE_TOLERANCE * abs(means[-1]):
        problems.append(f"VOUT drifts {1e3 * drift:.6g} mV over the last {CYCLES} cycles, not settled")
    if abs(remaining) > SETTLE_LIMIT:
        problems.append(
            f"VOUT is still {1e3 * remaining:.6g} mV from its settled value, "
            f"more than {1e3 * SETTLE_LIMIT:.6g} mV, not settled"
        )

    # A switch that misses pulses is a circuit failure, and the bench cannot be
    # expected to settle a broken rectifier. Such a record still gives its
    # pulse figures, so that the function rows fail on them, and nothing else.
    missed = sum(switch.missed for switch in switches)
    if problems and missed == 0:
        raise MeasureError(problems[0])
    if problems:
        notes.extend(f"{problem}; only the pulse figures are given, {missed} pulses were missed"
                     for problem in problems)
        figures = [(name, value) for name, value in figures if name in ("missed_pulses", "both_on_ns")]
    return figures, notes


# start-up

def startup(record, freq, tstop):
    period = 1 / freq
    time = record["time"]
    check_span(time, tstop, period)
    start, end = tstop - CYCLES * period, time[-1]
    span_start = end - CYCLES * period
    v_vout = record["v_vout"]

    vfinal = float(average(*clip(time, v_vout, start, end)))
    if vfinal <= 0:
        raise MeasureError(f"final VOUT is {vfinal:.6g} V, the output never rose")
    settling = settling_of(time, v_vout, span_start, period)
    if abs(settling) > SETTLE_TOLERANCE * vfinal:
        raise MeasureError(
            f"VOUT moves {1e3 * settling:.6g} mV over the last {CYCLES} cycles, not settled"
        )

    # first pass through 90%
    level = 0.9 * vfinal
    index = int(np.argmax(v_vout >= level))
    if index == 0:
        t90 = time[0]
    else:
        before, after = v_vout[index - 1], v_vout[index]
        t90 = time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before)

    difference = record["v_acp"] - record["v_acn"]
    switches = switches_of(record, with_current=False)
    for switch in switches:
        measure_switch(switch, record, span_start, end, period, OFFSETS[switch.name])

    figures = [
        ("vfinal_v", vfinal),
        ("t90_us", 1e6 * t90),
        ("amplitude_v", amplitude_of(time, difference, span_start, period)),
        ("missed_pulses", sum(switch.missed for switch in switches)),
        ("both_on_ns", 1e9 * both_on_time(record)),
    ]
    return figures, []


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def build_parser():
    parser = Parser(prog="python3 -m cumulus.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("steady", "startup"):
        command = commands.add_parser(name)
        command.add_argument("record")
        command.add_argument("--freq", type=positive, required=True)
        command.add_argument("--tstop", type=positive, required=True)
        if name == "steady":
            command.add_argument("--amplitude", type=positive, required=True)
            command.add_argument("--rload", type=positive, required=True)
            command.add_argument("--cload", type=positive, required=True)
            command.add_argument("--rsource", type=positive, required=True)
    return parser


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        if args.command == "steady":
            record = read_record(args.record, STEADY_COLUMNS)
            tau = args.cload * parallel(args.rload, args.rsource)
            figures, notes = steady(record, args.freq, args.amplitude, args.tstop, tau)
        else:
            record = read_record(args.record, STARTUP_COLUMNS)
            figures, notes = startup(record, args.freq, args.tstop)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"measure: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
