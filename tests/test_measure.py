"""Known-answer tests of caltaper.measure and the bench post scripts."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caltaper import measure
from caltaper.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
FLO = 1e9
PERIOD = 1 / FLO
PS = 1e-12
NS = 1e-9

GAP = 10 * PS
RISE = 40 * PS
FALL = 35 * PS


# synthetic waveforms

def trapezoid(grid, at, width, rise, fall, high=VDD):
    """Pulse crossing half of high at at and at + width, with 20 to 80% edges of rise and fall."""
    full_rise, full_fall = rise / 0.6, fall / 0.6
    corners = [at - full_rise / 2, at + full_rise / 2,
               at + width - full_fall / 2, at + width + full_fall / 2]
    return np.interp(grid, corners, [0, high, high, 0], left=0, right=0)


def gate_waves(grid, change=None, cycles=range(-1, 15)):
    gates = []
    for k in range(4):
        wave = np.zeros_like(grid)
        for j in cycles:
            pulse = dict(at=j * PERIOD + k * PERIOD / 4, width=PERIOD / 4 - GAP,
                         rise=RISE, fall=FALL)
            pulses = change(j, k, pulse) if change else [pulse]
            for each in pulses:
                wave += trapezoid(grid, **each)
        gates.append(wave)
    return gates


def square(grid, toggles, high, edge=20 * PS):
    wave = np.zeros_like(grid)
    for start, stop in zip(toggles[0::2], list(toggles[1::2]) + [grid[-1] + 1 * NS]):
        wave += trapezoid(grid, start, stop - start, edge, edge, 1.0)
    return wave * high


def differential(grid, toggles, offsets):
    """Complementary pair whose minus side crosses offsets after the plus side."""
    plus = square(grid, toggles, VDD)
    minus = VDD - square(grid, [t + o for t, o in zip(toggles, offsets)], VDD)
    return plus, minus


def window(start=-PERIOD / 8, stop=12 * PERIOD + PERIOD / 8 - PS):
    """1 ps grid holding both ends."""
    points = int(round((stop - start) / PS))
    return start + np.arange(points + 1) * PS


def pulses_columns(grid=None, change=None, gates=None, current=None,
                   i_offsets=None, q_offsets=None):
    grid = window() if grid is None else grid
    gates = gate_waves(grid, change) if gates is None else gates
    half = [n * PERIOD / 2 + 30 * PS for n in range(-2, 28)]
    i, ib = differential(grid, half, i_offsets or [PS] * len(half))
    q, qb = differential(grid, [t + PERIOD / 4 for t in half], q_offsets or [PS] * len(half))
    current = np.full_like(grid, -6e-3) if current is None else current
    return [grid, *gates, i, ib, q, qb, current]


def write_wrdata(path, names, columns):
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e")


# reading

def test_read_round_trip(tmp_path):
    grid = np.linspace(0, 1 * NS, 11)
    write_wrdata(tmp_path / "a.dat", ["time", "v(rf)"], [grid, 2 * grid])
    time, rf = measure.read_wrdata(tmp_path / "a.dat", measure.FILTER_COLUMNS)
    assert np.allclose(time, grid) and np.allclose(rf, 2 * grid)


def test_read_drops_repeated_time(tmp_path):
    grid = np.array([0, 1, 1, 2, 3, 4]) * PS
    write_wrdata(tmp_path / "a.dat", ["time", "v(rf)"], [grid, np.arange(6.0)])
    time, rf = measure.read_wrdata(tmp_path / "a.dat", measure.FILTER_COLUMNS)
    assert list(rf) == [0, 1, 3, 4, 5]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(rf)\n", "no data"),
    (" time v(rf) v(x)\n 0 1 2\n 1 1 2\n 2 1 2\n 3 1 2\n", "header has 3"),
    (" v(rf) time\n 0 1\n 1 1\n 2 1\n 3 1\n", "expected time"),
    (" time v(rf)\n 0 1\n 1 1\n 2 1 7\n 3 1\n", "unparsed"),
    (" time v(rf)\n 0 1\n 1 x\n 2 1\n 3 1\n", "unparsed"),
    (" time v(rf)\n 0 1\n 1 nan\n 2 1\n 3 1\n", "not finite"),
    (" time v(rf)\n 0 1\n 1 inf\n 2 1\n 3 1\n", "not finite"),
    (" time v(rf)\n 0 1\n 1 1\n", "data rows"),
    (" time v(rf)\n 0 1\n 2 1\n 1 1\n 3 1\n", "backwards"),
])
def test_read_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, measure.FILTER_COLUMNS)


def test_read_rejects_binary_file(tmp_path):
    (tmp_path / "bad.dat").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "bad.dat", measure.FILTER_COLUMNS)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.dat", measure.FILTER_COLUMNS)


@pytest.mark.parametrize("name, columns", [
    ("pulses_garbled.dat", measure.PULSES_COLUMNS),
    ("filter_three_columns.dat", measure.FILTER_COLUMNS),
    ("startup_truncated.dat", measure.STARTUP_COLUMNS),
])
def test_read_rejects_cases(name, columns):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, columns)


@pytest.mark.parametrize("text", [None, "", "abc", "nan", "-1", "0"])
def test_env_number_rejects(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FLO", text)
    with pytest.raises(MeasureError, match="SIGNOFF_FLO"):
        measure.env_number("SIGNOFF_FLO")


def test_signoff_file_needs_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.signoff_file("pulses.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    with pytest.raises(MeasureError, match="not a folder"):
        measure.signoff_file("pulses.dat")


# primitives

def test_crossings_interpolate_and_split_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.2, 1.0])
    assert np.allclose(measure.crossings(time, value, 0.6, measure.RISING), [0.6, 3.5])
    assert np.allclose(measure.crossings(time, value, 0.6, measure.FALLING), [1.4])
    assert np.allclose(measure.crossings(time, value, 0.6, measure.BOTH), [0.6, 1.4, 3.5])


# pulses: order

def test_order_healthy_is_zero():
    time, *gates = pulses_columns()[:5]
    assert measure.lo_cycles(time, FLO) == 12
    assert measure.order_errors(time, gates, VDD / 2, FLO) == 0


@pytest.mark.parametrize("start", [-0.01 * PS, 0.01 * PS, -0.3 * PS, 0.3 * PS, 37 * PS,
                                   125 * PS, 250 * PS, 401 * PS, 999 * PS])
def test_order_healthy_at_any_window_phase(start):
    grid = window(start, start + 12 * PERIOD)
    gates = gate_waves(grid)
    assert measure.order_errors(grid, gates, VDD / 2, FLO) == 0


@pytest.mark.parametrize("level", [0.0, VDD])
def test_order_dead_circuit_counts_every_cycle(level):
    grid = window()
    gates = [np.full_like(grid, level) for _ in range(4)]
    assert measure.order_errors(grid, gates, VDD / 2, FLO) == 12


def test_order_one_gate_missing_counts_every_cycle():
    grid = window()
    gates = gate_waves(grid, lambda j, k, p: [] if k == 2 else [p])
    assert measure.order_errors(grid, gates, VDD / 2, FLO) == 12


@pytest.mark.parametrize("gate", [1, 3])
def test_order_doubled_pulse(gate):
    def change(j, k, pulse):
        if (j, k) == (5, gate):
            short = dict(pulse, width=80 * PS)
            return [short, dict(short, at=pulse["at"] + 150 * PS)]
        return [pulse]
    grid = window()
    assert measure.order_errors(grid, gate_waves(grid, change), VDD / 2, FLO) == 1


def test_order_swapped_pulses():
    def change(j, k, pulse):
        if j == 7 and k in (1, 2):
            pulse["at"] += PERIOD / 4 if k == 1 else -PERIOD / 4
        return [pulse]
    grid = window()
    assert measure.order_errors(grid, gate_waves(grid, change), VDD / 2, FLO) == 1


def test_order_stuck_high_for_three_cycles():
    def change(j, k, pulse):
        if k == 3 and j == 4:
            pulse["width"] = 3 * PERIOD
        if k == 3 and j in (5, 6, 7):
            return []
        return [pulse]
    grid = window()
    assert measure.order_errors(grid, gate_waves(grid, change), VDD / 2, FLO) == 4


def test_order_stuck_high_to_the_end():
    def change(j, k, pulse):
        if k == 3 and j == 10:
            pulse["width"] = 5 * PERIOD
        if k == 3 and j > 10:
            return []
        return [pulse]
    grid = window()
    assert measure.order_errors(grid, gate_waves(grid, change), VDD / 2, FLO) == 2


def test_order_missing_pulse_near_end():
    grid = window()
    gates = gate_waves(grid, lambda j, k, p: [] if (j, k) == (11, 0) else [p])
    assert measure.order_errors(grid, gates, VDD / 2, FLO) == 1


# pulses: skew, gap, edges

def measured(change=None):
    time, *gates = pulses_columns(change=change)[:5]
    return measure.pulse_cycles(time, gates, VDD / 2)


@pytest.mark.parametrize("delays, expected", [
    ([0, 3, -2, 5], [3, -5, 7, -5]),
    ([5, -2, 3, 0], [-7, 5, -3, 5]),
])
def test_skew_signed(delays, expected):
    def change(j, k, pulse):
        pulse["at"] += delays[k] * PS
        return [pulse]
    cycles = measured(change)
    assert cycles.shape[0] == 12
    skew = measure.skews(cycles, FLO).mean(axis=0) / PS
    assert np.allclose(skew, expected, atol=1e-6)


@pytest.mark.parametrize("delays, expected", [
    ([0, 3, -2, 5], 7),
    ([5, -2, 3, 0], 7),
    ([0, 4, 4, 4], 4),
    ([0, -4, -4, -4], 4),
    ([0, 0, 0, 0], 0),
])
def test_skew_nominal_largest_absolute(delays, expected):
    # pairs [3, -5, 7, -5] and their reverse [-7, 5, -3, 5]; a lone late or early gate 0
    def change(j, k, pulse):
        pulse["at"] += delays[k] * PS
        return [pulse]
    skew = measure.skews(measured(change), FLO)
    assert measure.skew_nominal(skew) / PS == pytest.approx(expected, abs=1e-6)


def test_skew_nominal_needs_a_cycle():
    with pytest.raises(MeasureError, match="at least one"):
        measure.skew_nominal(np.zeros((0, 4)))


def test_skew_nominal_figure():
    def change(j, k, pulse):
        pulse["at"] += (0, 0, 6, 0)[k] * PS
        return [pulse]
    figures, problems = measure.pulses_figures(pulses_columns(change=change), VDD, FLO)
    assert problems == []
    assert figures["skew_nominal_ps"] == pytest.approx(6, abs=1e-6)
    assert figures["skew12_ps"] == pytest.approx(6, abs=1e-6)
    assert figures["skew23_ps"] == pytest.approx(-6, abs=1e-6)


@pytest.mark.parametrize("steps, expected", [
    ({1: (6, 2), 3: (0, -6)}, 6),
    ({1: (6, 6), 3: (0, -2)}, 6),
    ({2: (6, -4)}, 4),
    ({1: (6, 2), 2: (6, 4), 3: (6, 6)}, 6),
])
def test_skew_drift_picks_largest_pair(steps, expected):
    # steps: gate -> (first cycle of the shift, shift in ps)
    def change(j, k, pulse):
        if k in steps:
            first, shift = steps[k]
            if (first == 0 and j < 6) or (first == 6 and j >= 6):
                pulse["at"] += shift * PS
        return [pulse]
    skew = measure.skews(measured(change), FLO)
    assert measure.skew_drift(skew) / PS == pytest.approx(expected, abs=1e-6)


def test_skew_drift_zero_when_settled():
    skew = measure.skews(measured(), FLO)
    assert measure.skew_drift(skew) / PS == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("early, late", [((1, 1, 6), (10, 3, 3)), ((1, 1, 3), (10, 3, 6))])
def test_gap_min_picks_least(early, late):
    # (cycle, gate, widening in ps): the gap after that pulse shrinks by the widening
    def change(j, k, pulse):
        for cycle, gate, widen in (early, late):
            if (j, k) == (cycle, gate):
                pulse["width"] += widen * PS
        return [pulse]
    gaps = measure.gaps(measured(change)) / PS
    assert gaps.min() == pytest.approx(4, abs=1e-6)
    assert np.sort(gaps.ravel())[1] == pytest.approx(7, abs=1e-6)


@pytest.mark.parametrize("early, late", [((1, 1, 6), (10, 3, 3)), ((1, 1, 3), (10, 3, 6))])
def test_gap_min_figure(early, late):
    def change(j, k, pulse):
        for cycle, gate, widen in (early, late):
            if (j, k) == (cycle, gate):
                pulse["width"] += widen * PS
        return [pulse]
    figures, problems = measure.pulses_figures(pulses_columns(change=change), VDD, FLO)
    assert problems == [] and figures["gap_min_ps"] == pytest.approx(4, abs=1e-6)


def test_gap_negative_on_overlap():
    def change(j, k, pulse):
        if (j, k) == (6, 2):
            pulse["width"] += 15 * PS
        return [pulse]
    assert measure.gaps(measured(change)).min() / PS == pytest.approx(-5, abs=1e-6)


def test_gap_nominal():
    assert measure.gaps(measured()).min() / PS == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("first, second", [(48, 55), (55, 48)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slowest_edge_picks_largest(first, second, edge):
    def change(j, k, pulse):
        if (j, k) == (2, 0):
            pulse[edge] = first * PS
        if (j, k) == (9, 3):
            pulse[edge] = second * PS
        return [pulse]
    time, *gates = pulses_columns(change=change)[:5]
    rise = measure.slowest_edge(time, gates, VDD, measure.RISING) / PS
    fall = measure.slowest_edge(time, gates, VDD, measure.FALLING) / PS
    nominal = {"rise": RISE, "fall": FALL}
    other = "fall" if edge == "rise" else "rise"
    assert {"rise": rise, "fall": fall}[edge] == pytest.approx(55, abs=1e-6)
    assert {"rise": rise, "fall": fall}[other] == pytest.approx(nominal[other] / PS, abs=1e-6)


def test_edges_not_swapped():
    time, *gates = pulses_columns()[:5]
    rise = measure.slowest_edge(time, gates, VDD, measure.RISING)
    fall = measure.slowest_edge(time, gates, VDD, measure.FALLING)
    assert rise / PS == pytest.approx(40, abs=1e-6)
    assert fall / PS == pytest.approx(35, abs=1e-6)


def test_runt_pulse_fails():
    grid = window()
    gates = gate_waves(grid)
    gates[1] += trapezoid(grid, 5 * PERIOD + 0.6 * PERIOD, 50 * PS, RISE, FALL, high=0.7 * VDD)
    with pytest.raises(MeasureError, match="g1 rising edge .* 80%"):
        measure.slowest_edge(grid, gates, VDD, measure.RISING)


# pulses: power and latch

def test_power_whole_periods_and_sign():
    grid = window()
    ripple = 4e-3 * np.sin(2 * np.pi * FLO * grid + 0.3) + 2e-3 * np.cos(4 * np.pi * FLO * grid)
    delivered = measure.supply_power(grid, -6e-3 + ripple, VDD, FLO)
    absorbed = measure.supply_power(grid, 6e-3 + ripple, VDD, FLO)
    assert delivered * 1e3 == pytest.approx(7.2, abs=1e-4)
    assert absorbed * 1e3 == pytest.approx(-7.2, abs=1e-4)


@pytest.mark.parametrize("i_worst, q_worst, expected", [(-7, 3, 7), (3, -7, 7), (2, 5, 5)])
def test_latch_cross_picks_largest(i_worst, q_worst, expected):
    events = 30
    i_offsets = [PS] * events
    q_offsets = [PS] * events
    i_offsets[20] = i_worst * PS
    q_offsets[8] = q_worst * PS
    columns = pulses_columns(i_offsets=i_offsets, q_offsets=q_offsets)
    time, i, ib, q, qb = columns[0], *columns[5:9]
    worst = max(measure.latch_cross(time, i, ib, VDD / 2),
                measure.latch_cross(time, q, qb, VDD / 2))
    assert worst / PS == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("i_worst, q_worst", [(-7, 3), (3, -7)])
def test_latch_cross_figure(i_worst, q_worst):
    i_offsets = [PS] * 30
    q_offsets = [PS] * 30
    i_offsets[20] = i_worst * PS
    q_offsets[8] = q_worst * PS
    columns = pulses_columns(i_offsets=i_offsets, q_offsets=q_offsets)
    figures, problems = measure.pulses_figures(columns, VDD, FLO)
    assert problems == [] and figures["latch_cross_ps"] == pytest.approx(7, abs=1e-6)


def test_latch_cross_fails_on_stuck_complement():
    grid = window()
    plus = square(grid, [n * PERIOD / 2 for n in range(26)], VDD)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.latch_cross(grid, plus, np.zeros_like(grid), VDD / 2)


# pulses: all figures

def test_pulses_figures_healthy():
    figures, problems = measure.pulses_figures(pulses_columns(), VDD, FLO)
    assert problems == []
    assert figures["order_errors"] == 0
    assert figures["gap_min_ps"] == pytest.approx(10, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(7.2, abs=1e-6)
    assert figures["latch_cross_ps"] == pytest.approx(1, abs=1e-6)
    for pair in ("01", "12", "23", "30"):
        assert figures[f"skew{pair}_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["skew_nominal_ps"] == pytest.approx(0, abs=1e-6)


def test_pulses_figures_dead_circuit():
    grid = window()
    columns = pulses_columns(gates=[np.zeros_like(grid)] * 4)
    figures, problems = measure.pulses_figures(columns, VDD, FLO)
    assert figures["order_errors"] == 12
    assert "skew01_ps" not in figures and "rise_max_ps" not in figures
    assert problems


def test_pulses_figures_too_short():
    with pytest.raises(MeasureError, match="LO cycles"):
        measure.pulses_figures(pulses_columns(grid=window(0, 3.5 * PERIOD)), VDD, FLO)


# filter

FILTER_START = 30 * NS


def filter_grid(span=10 * NS, start=FILTER_START, seed=3):
    steps = np.random.default_rng(seed).uniform(2 * PS, 8 * PS, int(span / (2 * PS)) + 10)
    grid = start + np.concatenate(([0.0], np.cumsum(steps)))
    grid = grid[grid < start + span - PS]
    return np.append(grid, start + span)


def three_tones(grid, centre, below, above, flo=FLO):
    offset = measure.TONE_OFFSET
    return (0.05 + centre * np.cos(2 * np.pi * flo * grid + 0.4)
            + below * np.cos(2 * np.pi * (flo - offset) * grid + 1.1)
            + above * np.cos(2 * np.pi * (flo + offset) * grid - 0.7)
            + 0.01 * np.cos(2 * np.pi * 2 * flo * grid)
            + 0.004 * np.cos(2 * np.pi * 3 * flo * grid + 0.2))


def test_tone_voltage():
    assert measure.TONE_VOC == pytest.approx(0.0632456, rel=1e-6)


@pytest.mark.parametrize("flo", [0.4e9, 1.0e9])
def test_filter_shunt_25_ohm(flo):
    # 25 ohm across the 50 ohm load gives Voc/4 at every tone, half the unfiltered Voc/2
    grid = filter_grid()
    level = measure.TONE_VOC / 4
    figures, _ = measure.filter_figures([grid, three_tones(grid, level, level, level, flo)], flo)
    assert figures["centre_loss_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["centre_loss_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["rejection_below_db"] == pytest.approx(0, abs=0.01)
    assert figures["rejection_above_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("below, above, expected_below, expected_above", [
    (0.5, 0.25, 6.0206, 12.0412),
    (0.25, 0.5, 12.0412, 6.0206),
    (2.0, 1.0, -6.0206, 0.0),
])
def test_filter_rejection_signed(below, above, expected_below, expected_above):
    grid = filter_grid()
    centre = measure.TONE_VOC / 2 * 0.8
    figures, _ = measure.filter_figures(
        [grid, three_tones(grid, centre, below * centre, above * centre)], FLO)
    assert figures["centre_loss_db"] == pytest.approx(-20 * math.log10(0.8), abs=0.01)
    assert figures["rejection_below_db"] == pytest.approx(expected_below, abs=0.01)
    assert figures["rejection_above_db"] == pytest.approx(expected_above, abs=0.01)


def test_filter_first_point_after_start():
    # ngspice writes its first point one internal step after the .tran start
    grid = filter_grid(span=10 * NS - 8 * PS, start=FILTER_START + 8 * PS)
    level = measure.TONE_VOC / 4
    figures, _ = measure.filter_figures([grid, three_tones(grid, level, level / 2, level)], FLO)
    assert figures["centre_loss_db"] == pytest.approx(6.0206, abs=0.003)
    assert figures["rejection_below_db"] == pytest.approx(6.0206, abs=0.003)


def test_filter_centre_factor_of_two():
    grid = filter_grid()
    level = measure.TONE_VOC / 8
    figures, _ = measure.filter_figures([grid, three_tones(grid, level, level, level)], FLO)
    assert figures["centre_loss_db"] == pytest.approx(12.0412, abs=0.01)


@pytest.mark.parametrize("grid, message", [
    (filter_grid(span=10.3 * NS), "whole number"),
    (filter_grid(span=9.97 * NS), "whole number"),
    (filter_grid(start=20 * NS), "settling"),
    (np.linspace(FILTER_START, FILTER_START + 10 * NS, 101), "coarse"),
])
def test_filter_rejects_bad_window(grid, message):
    level = measure.TONE_VOC / 4
    with pytest.raises(MeasureError, match=message):
        measure.filter_figures([grid, three_tones(grid, level, level, level)], FLO)


def test_filter_rejects_missing_tone():
    grid = filter_grid()
    with pytest.raises(MeasureError, match="no tone"):
        measure.filter_figures([grid, three_tones(grid, 0.02, 0.0, 0.02)], FLO)


# startup

CLOCK = PERIOD / 2
RAMP = 20 * NS
RUN = 150 * NS


def startup_columns(active, en_fall=80 * NS, en_rise=100 * NS, flo=FLO, glitches=()):
    """active(j, c) says whether the divider toggles in the clock period starting at c."""
    clock_period = 0.5 / flo
    grid = np.arange(0, int(round(RUN / (5 * PS))) + 1) * 5 * PS
    supply = VDD * np.clip(grid / RAMP, 0, 1)
    edges = [clock_period / 4 + j * clock_period for j in range(int(RUN / clock_period) + 1)]
    clock = -0.6 + square(grid, [t for c in edges for t in (c, c + clock_period / 2)], 1.2,
                          edge=50 * PS)

    gate = np.ones_like(grid)
    if en_fall is not None:
        gate -= trapezoid(grid, en_fall, (en_rise or 2 * RUN) - en_fall, 30 * PS, 30 * PS, 1.0)
    en = supply * gate

    toggles_i = [c + 0.1 * clock_period for j, c in enumerate(edges) if active(j, c)]
    for moment in glitches:
        toggles_i += [moment, moment + 60 * PS]
    toggles_i.sort()
    toggles_q = [c + 0.7 * clock_period for j, c in enumerate(edges) if active(j, c)]
    state_i = square(grid, toggles_i, 1.0)
    state_q = square(grid, toggles_q, 1.0)
    return [grid, clock, en, supply * state_i, supply * (1 - state_i),
            supply * state_q, supply * (1 - state_q), supply]


def running(*spans):
    return lambda j, c: any(start <= c < stop for start, stop in spans)


@pytest.mark.parametrize("a_start, b_start, expected", [
    (12 * NS, 103 * NS, {"ready_ramp_ns": 12, "ready_en_ns": 3, "ready_ns": 12}),
    (45 * NS, 105 * NS, {"ready_ramp_ns": 45, "ready_en_ns": 5, "ready_ns": 45}),
    (12 * NS, 130 * NS, {"ready_ramp_ns": 12, "ready_en_ns": 30, "ready_ns": 30}),
])
def test_startup_ready(a_start, b_start, expected):
    columns = startup_columns(running((a_start, 80 * NS), (b_start, RUN)))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert value <= figures[name] <= value + 2 * CLOCK / NS


def test_startup_en_wiggle_on_ramp_ignored():
    columns = startup_columns(running((12 * NS, 80 * NS), (103 * NS, RUN)))
    time, en = columns[0], columns[2]
    wiggle = (time > 10.0 * NS) & (time < 10.2 * NS)
    en[wiggle] = np.where(time[wiggle] < 10.1 * NS, 0.52 * VDD, 0.48 * VDD)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert 12 <= figures["ready_ramp_ns"] <= 12 + 2 * CLOCK / NS
    assert 3 <= figures["ready_en_ns"] <= 3 + 2 * CLOCK / NS


def test_startup_single_segment():
    columns = startup_columns(running((33 * NS, RUN)), en_fall=None)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == [] and set(figures) == {"ready_ramp_ns", "ready_ns"}
    assert 33 <= figures["ready_ns"] <= 33 + 2 * CLOCK / NS


def test_startup_en_never_rises_again():
    columns = startup_columns(running((12 * NS, 80 * NS)), en_rise=None)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == [] and set(figures) == {"ready_ramp_ns", "ready_ns"}


def test_startup_glitch_delays_ready():
    columns = startup_columns(running((12 * NS, 80 * NS), (103 * NS, RUN)),
                              glitches=[50.2 * NS])
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert 50 <= figures["ready_ramp_ns"] <= 50 + 2 * CLOCK / NS
    assert figures["ready_ns"] == figures["ready_ramp_ns"]


@pytest.mark.parametrize("active, segment", [
    (lambda j, c: False, "segment A"),
    (lambda j, c: j % 2 == 0, "segment A"),
    (running((12 * NS, 80 * NS)), "segment B"),
    (running((12 * NS, 76 * NS), (103 * NS, RUN)), "segment A"),
    (running((76.5 * NS, 80 * NS), (103 * NS, RUN)), "segment A"),
    (running((12 * NS, 80 * NS), (146.5 * NS, RUN)), "segment B"),
])
def test_startup_not_ready_fails(active, segment):
    figures, problems = measure.startup_figures(startup_columns(active), VDD, FLO)
    assert any(segment in problem and "not ready" in problem for problem in problems)
    assert "ready_ns" not in figures


def test_startup_q_stuck_fails():
    columns = startup_columns(running((12 * NS, RUN)), en_fall=None)
    columns[5], columns[6] = columns[7] * 0, columns[7]
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems and "ready_ns" not in figures


def test_startup_rejects_wrong_clock():
    columns = startup_columns(running((12 * NS, RUN)), en_fall=None, flo=0.8e9)
    with pytest.raises(MeasureError, match="clksrc"):
        measure.startup_figures(columns, VDD, FLO)


def test_startup_rejects_low_supply():
    columns = startup_columns(running((12 * NS, RUN)), en_fall=None)
    columns[7] = columns[7] * 0.5
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        measure.startup_figures(columns, VDD, FLO)


# post scripts

def run_post(script, folder, args=(), **env):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
                        "SIGNOFF_FLO": str(FLO), "SIGNOFF_CORNER": "tt"})
    for key, value in env.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *args],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def pulses_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulses")
    grid = window(-PERIOD / 8, 6 * PERIOD + PERIOD / 8 - PS)
    write_wrdata(folder / "pulses.dat", measure.PULSES_COLUMNS, pulses_columns(grid=grid))
    return folder


def test_pulses_post(pulses_folder):
    result, figures = run_post("pulses_post.py", pulses_folder)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["order_errors", "skew01_ps", "skew12_ps", "skew23_ps",
                             "skew30_ps", "skew_nominal_ps", "skew_drift_ps", "gap_min_ps", "rise_max_ps",
                             "fall_max_ps", "power_mw", "latch_cross_ps"]
    assert figures["order_errors"] == 0
    assert figures["gap_min_ps"] == pytest.approx(10, abs=1e-3)
    assert figures["rise_max_ps"] == pytest.approx(40, abs=1e-3)
    assert figures["fall_max_ps"] == pytest.approx(35, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(7.2, abs=1e-3)


def test_pulses_post_dead_circuit(tmp_path):
    grid = window(-PERIOD / 8, 6 * PERIOD + PERIOD / 8 - PS)
    columns = pulses_columns(grid=grid, gates=[np.zeros_like(grid)] * 4)
    write_wrdata(tmp_path / "pulses.dat", measure.PULSES_COLUMNS, columns)
    result, figures = run_post("pulses_post.py", tmp_path)

    # the order errors are a figure, and the missing skew rows fail as not measured
    assert result.returncode == 0
    assert figures["order_errors"] == 6
    assert "skew01_ps" not in figures and "gap_min_ps" not in figures
    assert "error" in result.stderr


@pytest.mark.parametrize("env, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD"),
    ({"SIGNOFF_FLO": "1 GHz"}, "SIGNOFF_FLO"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
])
def test_pulses_post_bad_environment(pulses_folder, env, message):
    result, figures = run_post("pulses_post.py", pulses_folder, **env)
    assert result.returncode != 0 and figures == {}
    assert message in result.stderr


def test_pulses_post_missing_file(tmp_path):
    result, figures = run_post("pulses_post.py", tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "no such file" in result.stderr


def test_pulses_post_garbled_file(tmp_path):
    (tmp_path / "pulses.dat").write_text((CASES / "pulses_garbled.dat").read_text())
    result, figures = run_post("pulses_post.py", tmp_path)
    assert result.returncode != 0 and figures == {}


def test_filter_post(tmp_path):
    grid = filter_grid()
    level = measure.TONE_VOC / 4
    write_wrdata(tmp_path / "filter.dat", measure.FILTER_COLUMNS,
                 [grid, three_tones(grid, level, level / 2, level / 4)])
    result, figures = run_post("filter_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"centre_loss_db": 6.0206, "rejection_below_db": 6.0206,
                                     "rejection_above_db": 12.0412}, abs=0.01)


def test_filter_post_wrong_columns(tmp_path):
    (tmp_path / "filter.dat").write_text((CASES / "filter_three_columns.dat").read_text())
    result, figures = run_post("filter_post.py", tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "header has 3" in result.stderr


@pytest.mark.parametrize("name, args", [("startup.dat", ()), ("divstart.dat", ("divstart.dat",))])
def test_startup_post(tmp_path, name, args):
    columns = startup_columns(running((12 * NS, 80 * NS), (130 * NS, RUN)))
    write_wrdata(tmp_path / name, measure.STARTUP_COLUMNS, columns)
    result, figures = run_post("startup_post.py", tmp_path, args)
    assert result.returncode == 0, result.stderr
    assert 30 <= figures["ready_ns"] <= 31


def test_startup_post_truncated(tmp_path):
    (tmp_path / "startup.dat").write_text((CASES / "startup_truncated.dat").read_text())
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0 and figures == {}


def test_startup_post_not_ready(tmp_path):
    columns = startup_columns(lambda j, c: False)
    write_wrdata(tmp_path / "startup.dat", measure.STARTUP_COLUMNS, columns)
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0 and "ready_ns" not in figures
    assert "not ready" in result.stderr
