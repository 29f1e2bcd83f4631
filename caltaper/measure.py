"""Figures of the pulses, filter and startup benches, read from ngspice wrdata files."""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

PULSES_COLUMNS = ("time", "v(g0)", "v(g1)", "v(g2)", "v(g3)",
                  "v(i)", "v(ib)", "v(q)", "v(qb)", "i(vcore)")
FILTER_COLUMNS = ("time", "v(rf)")
STARTUP_COLUMNS = ("time", "v(clksrc)", "v(en)", "v(i)", "v(ib)",
                   "v(q)", "v(qb)", "v(vdd)")
STARTUP_DUTY_COLUMNS = STARTUP_COLUMNS + ("v(ck)", "v(ckb)")

RISING = 1
FALLING = -1
BOTH = 0

# pulses
MIN_CYCLES = 4
SAMPLES_PER_CYCLE = 16
PULSE_WIDTH_MAX = 0.375

# filter, -20 dBm available from 50 ohm is sqrt(8 * 50 * 10 uW) open circuit
TONE_OFFSET = 200e6
TONE_VOC = math.sqrt(8 * 50 * 10e-6)
FILTER_SETTLING = 30e-9

# ngspice writes its first point at the first internal step after the .tran
# start time, so the span falls short of whole periods by up to a step
WHOLE_PERIOD_TOLERANCE = 0.02
STEPS_PER_TONE_PERIOD = 16
AMPLITUDE_FLOOR = 1e-5

# startup
READY_PERIODS = 10
CLOCK_TOLERANCE = 0.01
SUPPLY_SETTLED = 0.95
DUTY_TOLERANCE = 0.2e-12
DUTY_TAIL = 15e-9

# known duty step
SOURCE_TOLERANCE = 0.05e-12
STEP_MIN = 0.5e-12
STEP_CYCLES = 3
STEP_SMOOTHING = 6
STEP_SKIP = 3e-9
STEP_WINDOW = 25e-9
STEP_RETURN_MIN = 0.1e-12


class MeasureError(Exception):
    pass


# environment and files

def env_number(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} = {text!r} must be a positive number")
    return value


def signoff_file(name):
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder) / name


def read_wrdata(path, columns, min_rows=4):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), taken by position."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not header:
        raise MeasureError(f"{path}: empty file or blank header")
    if len(header) != len(columns):
        raise MeasureError(f"{path}: header has {len(header)} names "
                           f"({' '.join(header)}), expected {len(columns)} "
                           f"({' '.join(columns)})")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, expected time")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unparsed data ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if data.shape[1] != len(columns):
        raise MeasureError(f"{path}: rows have {data.shape[1]} columns, "
                           f"expected {len(columns)}")
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: {columns[column]} is not finite "
                           f"on data row {row + 1}")
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path}: {data.shape[0]} data rows, "
                           f"at least {min_rows} needed")

    # ngspice can repeat a time point at a breakpoint, so keep the first copy
    step = np.diff(data[:, 0])
    if (step < 0).any():
        row = int(np.flatnonzero(step < 0)[0]) + 2
        raise MeasureError(f"{path}: time runs backwards at data row {row}")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path}: {data.shape[0]} distinct time points, "
                           f"at least {min_rows} needed")
    return [data[:, k] for k in range(data.shape[1])]


# waveform primitives

def crossings(time, value, level, direction):
    """Linearly interpolated times where value crosses level."""
    above = value >= level
    if direction == RISING:
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == FALLING:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(above[:-1] != above[1:])
    before, after = value[index], value[index + 1]
    start, stop = time[index], time[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def mean_over(time, value, start, stop):
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, value)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / 2
    return area / (stop - start)


def circular_phase(moments, origin, period):
    """Mean phase of events on a circle of one period, as a fraction in [0, 1)."""
    angle = 2 * np.pi * (np.asarray(moments) - origin) / period
    return (np.angle(np.exp(1j * angle).mean()) / (2 * np.pi)) % 1.0


def tone_amplitude(time, value, frequency, span):
    """Peak amplitude at one frequency over the last span of the record (single-bin DFT)."""
    points = max(8192, 2 * time.size)
    start = time[-1] - span
    grid = start + span * np.arange(points) / points

    # ngspice starts the record up to one step late, and interp holds the
    # first sample over that sliver so that the window stays whole periods
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return abs(2 * np.mean(samples * phasor))


# pulses

def lo_cycles(time, flo):
    return int(math.floor((time[-1] - time[0]) * flo + 1e-6))


def gate_edges(time, gates, threshold):
    rises = [crossings(time, gate, threshold, RISING) for gate in gates]
    falls = [crossings(time, gate, threshold, FALLING) for gate in gates]
    return rises, falls


def merged_rises(rises):
    moments = np.concatenate(rises)
    labels = np.concatenate([np.full(edge.size, k) for k, edge in enumerate(rises)])
    order = np.argsort(moments, kind="stable")
    return moments[order], labels[order]


def next_fall(falls, moment):
    index = np.searchsorted(falls, moment, side="right")
    return falls[index] if index < falls.size else None


def order_errors(time, gates, threshold, flo):
    """LO cycles of the window whose four pulses are not each present once and in order."""
    period = 1.0 / flo
    quarter = period / 4
    count = lo_cycles(time, flo)
    rises, falls = gate_edges(time, gates, threshold)
    moments, labels = merged_rises(rises)
    if moments.size == 0:
        return count

    # cycle boundaries sit midway between rising edges
    offset = ((circular_phase(moments, time[0], quarter) + 0.5) % 1.0) * quarter
    width_max = PULSE_WIDTH_MAX * period

    def pulse_ok(moment, gate):
        fall = next_fall(falls[gate], moment)
        if fall is None:
            return time[-1] - moment < width_max
        return fall - moment <= width_max

    def errors_from(first):
        errors = 0
        for j in range(count):
            start = first + j * period
            inside = (moments >= start) & (moments < start + period)
            sequence = labels[inside]
            good = (sequence.size == 4
                    and all((sequence[i + 1] - sequence[i]) % 4 == 1 for i in range(3))
                    and all(pulse_ok(moment, gate)
                            for moment, gate in zip(moments[inside], sequence)))
            errors += not good
        return errors

    # Two framings fit the expected cycles in the window. Take the one with
    # fewer errors, because a rise that sits on the window edge is seen in
    # only one of them.
    first = time[0] + offset
    return min(errors_from(first), errors_from(first - quarter))


def pulse_cycles(time, gates, threshold):
    """Rows of r0 r1 r2 r3 r0_next f0 f1 f2 f3 for each clean g0 to g0 cycle."""
    rises, falls = gate_edges(time, gates, threshold)
    moments, labels = merged_rises(rises)
    rows = []
    for i in range(moments.size - 4):
        if list(labels[i:i + 5]) != [0, 1, 2, 3, 0]:
            continue
        ends = [next_fall(falls[k], moments[i + k]) for k in range(4)]
        if any(end is None for end in ends):
            continue
        rows.append(list(moments[i:i + 5]) + ends)
    return np.array(rows).reshape(-1, 9)


def skews(cycles, flo):
    """Skew of pairs 01, 12, 23 and 30 per cycle, against a quarter LO period."""
    return np.diff(cycles[:, 0:5], axis=1) - 0.25 / flo


def gaps(cycles):
    """Rising crossing of gate k+1 minus falling crossing of gate k, per cycle."""
    return cycles[:, 1:5] - cycles[:, 5:9]


def skew_nominal(skew):
    """Largest absolute mean skew over the four adjacent pairs."""
    if skew.shape[0] < 1:
        raise MeasureError("nominal skew needs at least one measured cycle")
    return float(np.max(np.abs(skew.mean(axis=0))))


def skew_drift(skew):
    half = skew.shape[0] // 2
    if half < 1:
        raise MeasureError("skew drift needs at least two measured cycles")
    change = skew[half:].mean(axis=0) - skew[:half].mean(axis=0)
    return float(np.max(np.abs(change)))


def edge_durations(time, value, vdd, direction, name="signal"):
    """20 to 80% rise or 80 to 20% fall of every complete edge in the window."""
    low, high = 0.2 * vdd, 0.8 * vdd
    begin_level, end_level = (low, high) if direction == RISING else (high, low)
    middles = crossings(time, value, vdd / 2, direction)
    opposite = crossings(time, value, vdd / 2, -direction)
    begins = crossings(time, value, begin_level, direction)
    ends = crossings(time, value, end_level, direction)
    kind = "rising" if direction == RISING else "falling"

    durations = []
    for middle in middles:
        earlier = opposite[opposite < middle]
        later = opposite[opposite > middle]
        previous = earlier[-1] if earlier.size else -np.inf
        following = later[0] if later.size else np.inf
        begin = begins[(begins <= middle) & (begins > previous)]
        end = ends[(ends >= middle) & (ends < following)]

        # an edge cut by the window edge is skipped, a runt is an error
        if begin.size == 0:
            if earlier.size == 0:
                continue
            raise MeasureError(f"{name} {kind} edge at {middle * 1e9:.4f} ns "
                               f"does not start from the {begin_level / vdd:.0%} level")
        if end.size == 0:
            if later.size == 0:
                continue
            raise MeasureError(f"{name} {kind} edge at {middle * 1e9:.4f} ns "
                               f"does not reach the {end_level / vdd:.0%} level")
        durations.append(end[0] - begin[-1])
    return np.array(durations)


def slowest_edge(time, gates, vdd, direction):
    kind = "rising" if direction == RISING else "falling"
    worst = None
    for k, gate in enumerate(gates):
        durations = edge_durations(time, gate, vdd, direction, f"g{k}")
        if durations.size:
            worst = max(worst or 0.0, float(durations.max()))
    if worst is None:
        raise MeasureError(f"no complete {kind} edge on any gate")
    return worst


def supply_power(time, current, vdd, flo):
    """Power over whole LO periods, where a delivering source reads a negative current."""
    count = lo_cycles(time, flo)
    if count < 1:
        raise MeasureError("window shorter than one LO period")
    return -vdd * mean_over(time, current, time[0], time[0] + count / flo)


def latch_cross(time, plus, minus, threshold, name="latch"):
    """Largest time from a crossing of one output to the opposite one of its complement."""
    start, stop = time[0], time[-1]
    plus_rise = crossings(time, plus, threshold, RISING)
    plus_fall = crossings(time, plus, threshold, FALLING)
    minus_rise = crossings(time, minus, threshold, RISING)
    minus_fall = crossings(time, minus, threshold, FALLING)
    if plus_rise.size + plus_fall.size + minus_rise.size + minus_fall.size == 0:
        raise MeasureError(f"{name} outputs never switch")

    worst = None
    for mine, partner in ((plus_rise, minus_fall), (plus_fall, minus_rise),
                          (minus_rise, plus_fall), (minus_fall, plus_rise)):
        for moment in mine:
            if partner.size == 0:
                raise MeasureError(f"{name} output switches at {moment * 1e9:.4f} ns "
                                   f"and its complement never crosses the other way")
            distance = float(np.min(np.abs(partner - moment)))

            # the partner may lie outside the window
            if distance > moment - start or distance > stop - moment:
                continue
            worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise MeasureError(f"{name} has no switching event inside the window")
    return worst


def pulses_figures(columns, vdd, flo):
    time = columns[0]
    gates = columns[1:5]
    i, ib, q, qb = columns[5:9]
    current = columns[9]
    threshold = vdd / 2

    count = lo_cycles(time, flo)
    if count < MIN_CYCLES:
        raise MeasureError(f"window of {(time[-1] - time[0]) * 1e9:.4f} ns holds "
                           f"{count} LO cycles, at least {MIN_CYCLES} needed")
    if time.size < SAMPLES_PER_CYCLE * count:
        raise MeasureError(f"{time.size} time points for {count} LO cycles, "
                           f"at least {SAMPLES_PER_CYCLE} a cycle needed")

    figures = {"order_errors": order_errors(time, gates, threshold, flo)}
    problems = []

    cycles = pulse_cycles(time, gates, threshold)
    if cycles.shape[0] < MIN_CYCLES:
        problems.append(f"{cycles.shape[0]} clean g0 to g3 cycles, at least "
                        f"{MIN_CYCLES} needed for skew and gap")
    else:
        skew = skews(cycles, flo)
        mean = skew.mean(axis=0)
        for k, pair in enumerate(("01", "12", "23", "30")):
            figures[f"skew{pair}_ps"] = mean[k] * 1e12
        figures["skew_nominal_ps"] = skew_nominal(skew) * 1e12
        figures["skew_drift_ps"] = skew_drift(skew) * 1e12
        figures["gap_min_ps"] = float(gaps(cycles).min()) * 1e12

    for name, direction in (("rise_max_ps", RISING), ("fall_max_ps", FALLING)):
        try:
            figures[name] = slowest_edge(time, gates, vdd, direction) * 1e12
        except MeasureError as error:
            problems.append(str(error))

    figures["power_mw"] = supply_power(time, current, vdd, flo) * 1e3

    try:
        figures["latch_cross_ps"] = max(
            latch_cross(time, i, ib, threshold, "i/ib"),
            latch_cross(time, q, qb, threshold, "q/qb")) * 1e12
    except MeasureError as error:
        problems.append(str(error))
    return figures, problems


# filter

def filter_figures(columns, flo):
    time, rf = columns
    span = time[-1] - time[0]
    if flo <= TONE_OFFSET:
        raise MeasureError(f"flo = {flo:g} Hz must lie above the {TONE_OFFSET:g} Hz tone offset")
    if time[0] < FILTER_SETTLING * (1 - 1e-6):
        raise MeasureError(f"window starts at {time[0] * 1e9:.4f} ns, before "
                           f"{FILTER_SETTLING * 1e9:g} ns of settling")

    tones = {"below": flo - TONE_OFFSET, "centre": flo, "above": flo + TONE_OFFSET}
    for frequency in tones.values():
        periods = span * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE:
            raise MeasureError(f"window of {span * 1e9:.4f} ns holds {periods:.4f} "
                               f"periods at {frequency / 1e6:g} MHz, not a whole number")
    whole = round(span * flo) / flo

    step_max = 1.0 / (STEPS_PER_TONE_PERIOD * tones["above"])
    largest = float(np.diff(time).max())
    if largest > step_max:
        raise MeasureError(f"time step of {largest * 1e12:.1f} ps is too coarse for the "
                           f"{tones['above'] / 1e6:g} MHz tone, at most "
                           f"{step_max * 1e12:.1f} ps allowed")

    amplitude = {}
    for name, frequency in tones.items():
        amplitude[name] = tone_amplitude(time, rf, frequency, whole)
        if amplitude[name] < AMPLITUDE_FLOOR:
            raise MeasureError(f"no tone at {frequency / 1e6:g} MHz on v(rf) "
                               f"({amplitude[name]:.3g} V)")

    centre = amplitude["centre"]
    return {
        "centre_loss_db": -20 * math.log10(centre / (TONE_VOC / 2)),
        "rejection_below_db": 20 * math.log10(centre / amplitude["below"]),
        "rejection_above_db": 20 * math.log10(centre / amplitude["above"]),
    }, []


# startup

def toggle_windows(clock_rises, toggles_i, toggles_q, start, stop):
    """Clock periods of a segment, shifted off the divider's toggle instants."""
    edges = clock_rises[(clock_rises >= start) & (clock_rises <= stop)]
    if edges.size < READY_PERIODS + 2:
        return None
    period = float(np.median(np.diff(edges)))

    # Move the period boundaries to the middle of the larger gap between the
    # i and q toggle phases, because a toggle that sits on a clock crossing
    # would fall in either period by timestep noise.
    tail = edges[-READY_PERIODS - 1]
    recent_i = toggles_i[(toggles_i >= tail) & (toggles_i < stop)]
    recent_q = toggles_q[(toggles_q >= tail) & (toggles_q < stop)]
    shift = 0.0
    if recent_i.size and recent_q.size:
        phase_i = circular_phase(recent_i, edges[0], period)
        phase_q = circular_phase(recent_q, edges[0], period)
        arc = (phase_q - phase_i) % 1.0
        middle = phase_i + arc / 2 if arc >= 0.5 else phase_q + (1 - arc) / 2
        shift = (middle % 1.0) * period

    begins = edges[:-1] + shift
    ends = edges[1:] + shift
    keep = ends <= stop
    return begins[keep], ends[keep]


def ready_time(clock_rises, toggles_i, toggles_q, start, stop, segment):
    """Start of the first clock period from which every later one has one i and one q toggle."""
    windows = toggle_windows(clock_rises, toggles_i, toggles_q, start, stop)
    where = f"segment {segment} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns)"
    if windows is None or windows[0].size < READY_PERIODS:
        raise MeasureError(f"{where} holds fewer than {READY_PERIODS} whole clock periods")
    begins, ends = windows

    def counts(toggles):
        return (np.searchsorted(toggles, ends, side="left")
                - np.searchsorted(toggles, begins, side="left"))

    clean = (counts(toggles_i) == 1) & (counts(toggles_q) == 1)
    unclean = np.flatnonzero(~clean)
    first = int(unclean[-1]) + 1 if unclean.size else 0
    settled = begins.size - first
    if settled < READY_PERIODS:
        raise MeasureError(f"{where}: the divider is not ready, {settled} clean clock "
                           f"periods before the segment ends, {READY_PERIODS} needed")
    return float(begins[first])


def startup_columns(path):
    """Columns of a startup file: with v(ck) and v(ckb) where its header has them."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except (OSError, UnicodeDecodeError):
        return STARTUP_COLUMNS
    return STARTUP_DUTY_COLUMNS if len(header) == len(STARTUP_DUTY_COLUMNS) else STARTUP_COLUMNS


def duty_errors(time, ck, ckb, period):
    """High time of ck against ckb less half a clock period, for each cycle by its rising crossing.

    The latches switch where ck and ckb cross, so the duty is taken from the
    zero crossings of ck - ckb rather than from ck at half supply.
    """
    difference = ck - ckb
    rises = crossings(time, difference, 0.0, RISING)
    falls = crossings(time, difference, 0.0, FALLING)
    index = np.searchsorted(falls, rises, side="right")
    whole = index < falls.size
    rises, index = rises[whole], index[whole]
    return rises, falls[index] - rises - period / 2


def duty_settle(moments, errors, start, stop, segment):
    """First cycle after which every duty lies within DUTY_TOLERANCE of the segment's settled duty.

    The settled duty is the mean over the last DUTY_TAIL of the segment, and
    the segment fails unless its duty has settled before that tail begins.
    """
    where = f"segment {segment} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns)"
    inside = (moments >= start) & (moments < stop)
    moments, errors = moments[inside], errors[inside]
    tail = moments >= stop - DUTY_TAIL
    if tail.sum() < READY_PERIODS:
        raise MeasureError(f"{where} holds fewer than {READY_PERIODS} ck cycles in its "
                           f"last {DUTY_TAIL * 1e9:g} ns")
    settled = float(errors[tail].mean())
    outside = np.flatnonzero(np.abs(errors - settled) > DUTY_TOLERANCE)
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= moments.size or moments[first] >= stop - DUTY_TAIL:
        raise MeasureError(f"{where}: the ck duty has not settled within "
                           f"{DUTY_TOLERANCE * 1e12:g} ps before its last {DUTY_TAIL * 1e9:g} ns")
    return float(moments[first]), settled


def startup_figures(columns, vdd, flo):
    if len(columns) not in (len(STARTUP_COLUMNS), len(STARTUP_DUTY_COLUMNS)):
        raise MeasureError(f"{len(columns)} columns, expected {len(STARTUP_COLUMNS)} "
                           f"or {len(STARTUP_DUTY_COLUMNS)} with v(ck) and v(ckb)")
    time, clock, en, i, ib, q, qb, supply = columns[:len(STARTUP_COLUMNS)]
    if abs(time[0]) > 1e-12:
        raise MeasureError(f"run starts at {time[0] * 1e9:.4f} ns, expected t = 0")
    if supply[-1] < SUPPLY_SETTLED * vdd:
        raise MeasureError(f"v(vdd) ends at {supply[-1]:.4f} V, below "
                           f"{SUPPLY_SETTLED:.0%} of SIGNOFF_VDD = {vdd:g} V")

    clock_rises = crossings(time, clock, 0.0, RISING)
    if clock_rises.size < READY_PERIODS + 2:
        raise MeasureError(f"{clock_rises.size} rising crossings of v(clksrc), "
                           f"at least {READY_PERIODS + 2} needed")
    period = float(np.median(np.diff(clock_rises)))
    if abs(period * 2 * flo - 1) > CLOCK_TOLERANCE:
        raise MeasureError(f"v(clksrc) period is {period * 1e12:.2f} ps, expected "
                           f"{0.5e12 / flo:.2f} ps at 2 x flo")

    # Segments are split by en. Only an en fall on a settled supply counts,
    # because en follows the ramp and can wiggle across half supply on it.
    threshold = vdd / 2
    stop_a = time[-1]
    start_b = None
    settled = time[np.argmax(supply >= SUPPLY_SETTLED * vdd)]
    en_falls = crossings(time, en, threshold, FALLING)
    en_falls = en_falls[en_falls > settled]
    if en_falls.size:
        stop_a = float(en_falls[0])
        en_rises = crossings(time, en, threshold, RISING)
        en_rises = en_rises[en_rises > stop_a]
        if en_rises.size:
            start_b = float(en_rises[0])

    toggles_i = crossings(time, i - ib, 0.0, BOTH)
    toggles_q = crossings(time, q - qb, 0.0, BOTH)
    figures, problems = {}, []
    try:
        figures["ready_ramp_ns"] = ready_time(
            clock_rises, toggles_i, toggles_q, 0.0, stop_a, "A") * 1e9
    except MeasureError as error:
        problems.append(str(error))
    if start_b is not None:
        try:
            figures["ready_en_ns"] = (ready_time(
                clock_rises, toggles_i, toggles_q, start_b, time[-1], "B") - start_b) * 1e9
        except MeasureError as error:
            problems.append(str(error))
    if not problems:
        figures["ready_ns"] = max(figures.values())

    # duty timed like ready_ns, from the start of the ramp and from en rising
    if len(columns) == len(STARTUP_DUTY_COLUMNS):
        moments, errors = duty_errors(time, *columns[len(STARTUP_COLUMNS):], period)
        try:
            step = source_step(time, clock)
        except MeasureError as error:
            problems.append(str(error))
            step = None
        if step is not None and (start_b is None or step[0] <= start_b):
            problems.append(f"the duty step at {step[0] * 1e9:.3f} ns comes before en rises")
            step = None

        settle, levels = {}, {}
        # The last ck cycle before en falls is cut short by the receiver's
        # shutdown, so segment A's duty ends one clock period before en falls.
        stop_duty_a = stop_a - period if en_falls.size else stop_a
        stop_duty_b = step[0] if step is not None else time[-1]
        segments = [("A", 0.0, stop_duty_a)] + ([("B", start_b, stop_duty_b)] if start_b is not None else [])
        for segment, start, stop in segments:
            try:
                moment, settled = duty_settle(moments, errors, start, stop, segment)
            except MeasureError as error:
                problems.append(str(error))
                continue
            settle[segment] = (moment - start) * 1e9
            levels[segment] = settled
            figures["duty_ps"] = settled * 1e12
        if len(settle) == len(segments):
            figures["duty_settled_ramp_ns"] = settle["A"]
            if "B" in settle:
                figures["duty_settled_en_ns"] = settle["B"]
            figures["duty_settled_ns"] = max(settle.values())

        # known duty step after the en segment has settled
        if step is not None and "B" in levels:
            try:
                jump, size, overshoot, residual = step_return(
                    moments, errors, step[0], time[-1], levels["B"])
            except MeasureError as error:
                problems.append(str(error))
            else:
                figures["step_source_ps"] = step[1] * 1e12
                figures["step_jump_ps"] = jump * 1e12
                figures["step_return_ps"] = size * 1e12
                figures["step_residual_ps"] = residual * 1e12
                figures["step_overshoot_pct"] = overshoot * 100
                if overshoot < 1:
                    figures["step_margin_deg"] = implied_margin(overshoot)
                else:
                    problems.append(f"the return overshoots by {overshoot:.0%}, so it "
                                    f"implies no second-order margin")
    return figures, problems


# known duty step

def source_step(time, clock):
    """Start and size of the one change in the high time of v(clksrc), or None where it has none.

    The start is the rising crossing of the first longer (or shorter) cycle.
    """
    rises = crossings(time, clock, 0.0, RISING)
    falls = crossings(time, clock, 0.0, FALLING)
    index = np.searchsorted(falls, rises, side="right")
    whole = index < falls.size
    rises, high = rises[whole], falls[index[whole]] - rises[whole]
    change = np.flatnonzero(np.abs(np.diff(high)) > SOURCE_TOLERANCE)
    if change.size == 0:
        return None
    first = int(change[0]) + 1
    size = float(high[first] - high[first - 1])
    if change.size > 1:
        moments = ", ".join(f"{rises[k + 1] * 1e9:.3f}" for k in change[:4])
        raise MeasureError(f"the high time of v(clksrc) changes {change.size} times "
                           f"(at {moments} ns), expected one step")
    if abs(size) < STEP_MIN:
        raise MeasureError(f"the v(clksrc) step of {size * 1e12:+.3f} ps is below "
                           f"{STEP_MIN * 1e12:g} ps")
    return float(rises[first]), size


def step_return(moments, errors, start, stop, before):
    """The ck duty's jump at a source step, the loop's return and its overshoot.

    The receiver's own self-bias answers a source step within a few ns and
    leaves a smaller duty change, often of the other sign, which the loop then
    removes. So the loop's return is the largest excursion of the running mean
    from the duty settled before the step (the loop integrates, so it settles
    there again) once STEP_SKIP has passed, and the overshoot is the largest
    excursion beyond it on the other side, after that peak, over its size.
    """
    where = f"the return from the duty step at {start * 1e9:.3f} ns"
    inside = (moments >= start) & (moments < stop)
    moments, errors = moments[inside], errors[inside]
    if moments.size < STEP_CYCLES + STEP_SMOOTHING or moments[-1] - start < STEP_WINDOW:
        span = (moments[-1] - start) * 1e9 if moments.size else 0.0
        raise MeasureError(f"{where} holds {moments.size} ck cycles over {span:.3f} ns, "
                           f"at least {STEP_WINDOW * 1e9:g} ns needed")
    first = errors[:STEP_CYCLES] - before
    jump = float(first[np.argmax(np.abs(first))])

    running = np.convolve(errors, np.ones(STEP_SMOOTHING) / STEP_SMOOTHING, mode="valid") - before
    middle = moments[STEP_SMOOTHING // 2:][:running.size]
    later = np.flatnonzero(middle >= start + STEP_SKIP)
    if later.size < 2:
        raise MeasureError(f"{where} ends within {STEP_SKIP * 1e9:g} ns")
    running = running[later]
    peak = int(np.argmax(np.abs(running)))
    size = float(running[peak])
    if abs(size) < STEP_RETURN_MIN:
        raise MeasureError(f"{where} moves the duty by {size * 1e12:+.3f} ps at most, "
                           f"below {STEP_RETURN_MIN * 1e12:g} ps")
    beyond = -math.copysign(1.0, size) * running[peak:]
    overshoot = max(float(beyond.max()), 0.0) / abs(size)

    tail = moments >= stop - DUTY_TAIL
    residual = float(errors[tail].mean()) - before
    return jump, size, overshoot, residual


def implied_margin(overshoot):
    """Phase margin in degrees of the second-order loop whose step response overshoots by this fraction.

    No overshoot means a damping of one or more, so it gives the margin at a
    damping of one (76.3 degrees) as a lower bound.
    """
    if not math.isfinite(overshoot) or not 0 <= overshoot < 1:
        raise MeasureError(f"overshoot {overshoot!r} must lie in [0, 1)")
    if overshoot == 0:
        zeta = 1.0
    else:
        logarithm = math.log(overshoot)
        zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# post scripts

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    text = f"{float(value):.4f}"
    if float(text) == 0:
        text = f"{0.0:.4f}"
    return f"{name} = {text}"


def post(bench, compute, partial=False):
    """Print the figures from compute() and its problems, and return the exit status.

    With partial, a run that gave some figures exits 0 even with problems, so
    that a dead circuit's order errors reach their row. The figures it could
    not give are missing, and their rows fail as not measured.
    """
    try:
        figures, problems = compute()
    except MeasureError as error:
        figures, problems = {}, [str(error)]
    for name, value in figures.items():
        print(format_figure(name, value))
    sys.stdout.flush()
    for problem in problems:
        print(f"{bench}: error: {problem}", file=sys.stderr)
    if problems and not (partial and figures):
        return 1
    return 0
