"""Fit of lambda, intrinsic rise time and threshold to simulated inverter edges."""

import math

import numpy as np

GRID_PS = 0.1
LEVELS = (0.2, 0.5, 0.8)


class FitError(Exception):
    pass


def read_waves(path, columns):
    """Read a wrdata file (a header line, then time and one column per vector),
    resampled onto a uniform grid in ps."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path} holds no waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise FitError(f"{path}: the first line must name the columns, starting with time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}, line {number}: not a number in {line.strip()[:60]!r}") from None
        if len(values) != len(names):
            raise FitError(f"{path}, line {number}: {len(values)} columns, expected {len(names)}")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a NaN or an infinite value")
    time_ps = data[:, 0] * 1e12
    if np.any(np.diff(time_ps) <= 0):
        raise FitError(f"{path}: time does not increase")
    grid = np.arange(time_ps[0], time_ps[-1], GRID_PS)
    waves = {name: np.interp(grid, time_ps, data[:, names.index(name)]) for name in columns}
    return grid, waves


def first_crossing(time, wave, level, start=0.0):
    """Time of the first upward crossing of level at or after start."""
    after = time >= start
    index = np.nonzero(after & (wave >= level))[0]
    index = index[index > 0]
    for k in index:
        if wave[k - 1] < level:
            return float(np.interp(level, wave[k - 1:k + 1], time[k - 1:k + 1]))
    return math.nan


def cumulative(time, values):
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def model_output(time, drive_in, lam, load, rise_int_ps, threshold, vdd):
    """One stage of the chain paper's equation 12, for a rising input and output."""
    gain = 0.8 * vdd / (rise_int_ps * (vdd - threshold)) * lam / (load + lam)
    return np.clip(gain * cumulative(time, np.maximum(0.0, drive_in - threshold)), 0.0, vdd)


class Edge:
    """One output edge, turned so that input and output both rise."""

    def __init__(self, time, vin, vout, vdd, load, output_rising):
        self.load = load
        if output_rising:
            rise_in, rise_out = vdd - vin, vout
        else:
            rise_in, rise_out = vin, vdd - vout
        start_out = np.nonzero(rise_out <= 0.1 * vdd)[0]
        if start_out.size == 0:
            raise FitError(f"load {load}: the output never starts from its low rail")
        middle = first_crossing(time, rise_out, 0.5 * vdd, time[start_out[0]])
        if not math.isfinite(middle):
            raise FitError(f"load {load}: the output never crosses half supply")
        quiet = np.nonzero((time < middle) & (rise_in <= 0.02 * vdd))[0]
        if quiet.size == 0:
            raise FitError(f"load {load}: the input is not at its rail before the edge")
        first = quiet[-1]
        top = np.nonzero((time > middle) & (rise_out >= 0.9 * vdd))[0]
        if top.size == 0:
            raise FitError(f"load {load}: the output never reaches 90% of supply")
        last = top[0] + 1
        self.time = time[first:last] - time[first]
        self.rise_in = rise_in[first:last]
        self.rise_out = rise_out[first:last]
        self.middle = middle
        self.vdd = vdd
        self.fit_points = (self.rise_out >= 0.2 * vdd) & (self.rise_out <= 0.8 * vdd)
        if np.count_nonzero(self.fit_points) < 10:
            raise FitError(f"load {load}: too few points on the edge to fit")
        self.levels = np.array([first_crossing(self.time, self.rise_out, level * vdd) for level in LEVELS])

    def drive(self, threshold):
        return cumulative(self.time, np.maximum(0.0, self.rise_in - threshold))

    def edge_ps(self, wave=None):
        wave = self.rise_out if wave is None else wave
        low = first_crossing(self.time, wave, 0.2 * self.vdd)
        high = first_crossing(self.time, wave, 0.8 * self.vdd)
        return high - low


def level_times(time, drive, gains, vdd):
    """Times at which gains * drive crosses each of LEVELS of vdd, one row per gain."""
    levels = np.array(LEVELS) * vdd
    return np.interp(levels[None, :] / np.asarray(gains)[:, None], drive, time, left=math.nan, right=math.nan)


def _misses(edges, drives, threshold, lams, rise_ints, vdd):
    """Per trial (lambda, t_r,int): the 50% time and 20 to 80% edge errors, in ps."""
    scale = 0.8 * vdd / (vdd - threshold)
    misses = []
    for edge, drive in zip(edges, drives):
        gains = scale * lams / (rise_ints * (edge.load + lams))
        times = level_times(edge.time, drive, gains, vdd)
        misses.append(times[:, 1] - edge.levels[1])
        misses.append((times[:, 2] - times[:, 0]) - (edge.levels[2] - edge.levels[0]))
    misses = np.array(misses).T
    return np.sqrt(np.mean(misses ** 2, axis=1))


def _fit_at(edges, threshold, vdd):
    drives = [edge.drive(threshold) for edge in edges]
    if any(drive[-1] <= 0 for drive in drives):
        return None
    lam_range, rise_range = (0.05, 5.0), (0.5, 200.0)
    for _ in range(4):
        lams, rise_ints = np.meshgrid(np.geomspace(*lam_range, 60), np.geomspace(*rise_range, 60))
        lams, rise_ints = lams.ravel(), rise_ints.ravel()
        rms = _misses(edges, drives, threshold, lams, rise_ints, vdd)
        if not np.any(np.isfinite(rms)):
            return None
        k = int(np.nanargmin(rms))
        lam_step = (lam_range[1] / lam_range[0]) ** (2 / 59)
        rise_step = (rise_range[1] / rise_range[0]) ** (2 / 59)
        lam_range = (lams[k] / lam_step, lams[k] * lam_step)
        rise_range = (rise_ints[k] / rise_step, rise_ints[k] * rise_step)
    return {"lambda": float(lams[k]), "rise_int_ps": float(rise_ints[k]),
            "threshold_v": threshold, "rms_ps": float(rms[k])}


def fit_edges(edges, vdd):
    """Fit of lambda, t_r,int and V_T to the 50% time and the 20 to 80% edge of
    each edge into several loads, by grid search.

    Times are fitted rather than the waveform because the real edge slows near
    the rail as the driver leaves saturation, which equation 12 cannot follow.
    What the sizer needs from the model is the edge and the stage delay."""
    if len({edge.load for edge in edges}) < 2:
        raise FitError("the fit needs edges into at least two different loads")
    best = None
    lowest, highest = 0.04, 0.9 * vdd
    for grid in (np.arange(lowest, highest, 0.02), None):
        if grid is None:
            grid = np.arange(best["threshold_v"] - 0.02, best["threshold_v"] + 0.02, 0.002)
        for threshold in grid:
            result = _fit_at(edges, float(threshold), vdd)
            if result and (best is None or result["rms_ps"] < best["rms_ps"]):
                best = result
        if best is None:
            raise FitError("no threshold gives a positive lambda and rise time")
    if not lowest + 0.02 < best["threshold_v"] < highest - 0.04:
        raise FitError(f"the fitted threshold {best['threshold_v']:.3f} V sits at the end of its range")
    errors = []
    for edge in edges:
        model = model_output(edge.time, edge.rise_in, best["lambda"], edge.load,
                             best["rise_int_ps"], best["threshold_v"], vdd)
        errors.append(abs(edge.edge_ps(model) / edge.edge_ps() - 1))
    best["edge_error_max"] = float(max(errors))
    return best


def equivalent_load(edge, fit):
    """Load, in unit inputs, that gives the fitted model the same 20 to 80%
    edge as this one. A linear load such as a switch gate draws its charge
    inside the edge, while an inverter input draws part of it (the Miller
    share) later, so the two differ for the same charge."""
    target = edge.edge_ps()

    def model_edge(load):
        wave = model_output(edge.time, edge.rise_in, fit["lambda"], load, fit["rise_int_ps"],
                            fit["threshold_v"], edge.vdd)
        return edge.edge_ps(wave)

    low, high = 0.0, 1.0
    while model_edge(high) < target:
        high *= 2
        if high > 1000:
            raise FitError("no load in the model gives an edge this slow")
    if model_edge(low) > target:
        raise FitError("the edge is faster than the model's unloaded inverter")
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if model_edge(middle) < target else (low, middle)
    return 0.5 * (low + high)


def input_charge(time, current, middle, half_period):
    """Charge in C through an ammeter within half a period around an edge."""
    window = (time >= middle - 0.5 * half_period) & (time <= middle + 0.5 * half_period)
    if np.count_nonzero(window) < 10:
        raise FitError("the ammeter window around the edge is empty")
    return float(cumulative(time[window] * 1e-12, current[window])[-1])


def stage_delay(time, vin, vout, vdd, output_rising):
    level = 0.5 * vdd
    if output_rising:
        out = first_crossing(time, vout, level)
        before = time < out
        falls = np.nonzero(before[1:] & (vin[:-1] > level) & (vin[1:] <= level))[0]
        if not math.isfinite(out) or falls.size == 0:
            raise FitError("no rising output edge after a falling input")
        k = falls[-1]
        start = float(np.interp(level, vin[k:k + 2][::-1], time[k:k + 2][::-1]))
    else:
        out = first_crossing(time, vdd - vout, level)
        before = time < out
        rises = np.nonzero(before[1:] & (vin[:-1] < level) & (vin[1:] >= level))[0]
        if not math.isfinite(out) or rises.size == 0:
            raise FitError("no falling output edge after a rising input")
        k = rises[-1]
        start = float(np.interp(level, vin[k:k + 2], time[k:k + 2]))
    return out - start
