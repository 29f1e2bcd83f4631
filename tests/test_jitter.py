"""Known-answer tests of caltaper.jitter and the jitter bench's failure paths."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caltaper import jitter, measure
from caltaper.measure import FALLING, RISING, MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
PS = 1e-12
FS = 1e-15
STAGE_NAMES = ["hold", "level", "rms"]


def ramps(grid, edges, start_high=False):
    """Piecewise-linear wave: each edge is (start, duration), alternating direction."""
    times, values = [grid[0]], [VDD if start_high else 0.0]
    level = values[0]
    for start, duration in edges:
        times += [start, start + duration]
        values += [level, VDD - level]
        level = VDD - level
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


GRID = np.arange(0, 1000 * PS, 1 * PS)


# arithmetic

def test_sigma_known_answer():
    # 1 mV over 10 V/ns is 100 fs
    assert jitter.stage_sigma(1e-3, 10 / 1e-9) == pytest.approx(100 * FS, rel=1e-12)


@pytest.mark.parametrize("rms, slope", [(0, 1e10), (-1e-3, 1e10), (1e-3, 0),
                                        (1e-3, -1e10), (math.nan, 1e10), (1e-3, math.inf)])
def test_sigma_rejects(rms, slope):
    with pytest.raises(MeasureError):
        jitter.stage_sigma(rms, slope)


@pytest.mark.parametrize("values, expected", [([3, 4], 5), ([4, 3], 5), ([1, 2, 2], 3),
                                              ([2, 2, 1], 3), ([7], 7), ([0, 5], 5)])
def test_root_sum_square(values, expected):
    assert jitter.root_sum_square(values) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values", [[], [3, math.nan], [math.inf], [3, -4]])
def test_root_sum_square_rejects(values):
    with pytest.raises(MeasureError):
        jitter.root_sum_square(values)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_path_figures(order):
    names = ["small", "large"]
    rms = [3e-3, 4e-3]
    slopes = [10e9, 10e9]
    pick = list(order)
    figures = jitter.path_figures([names[k] for k in pick], [rms[k] for k in pick],
                                  [slopes[k] for k in pick])
    assert figures["stage_small_fs"] == pytest.approx(300, rel=1e-9)
    assert figures["stage_large_fs"] == pytest.approx(400, rel=1e-9)
    assert figures["stochastic_fs"] == pytest.approx(500, rel=1e-9)


def test_path_figures_rejects_mismatched_lists():
    with pytest.raises(MeasureError):
        jitter.path_figures(["a", "b"], [1e-3], [1e10, 1e10])


def test_thermal_density_known_answer():
    # 1 kohm at 27 C: sqrt(4 k 300.15 K 1000 ohm) = 4.0714 nV/sqrt(Hz)
    assert jitter.thermal_density(1e3, 27) == pytest.approx(4.0714e-9, rel=1e-4)
    assert jitter.thermal_density(4e3, 27) == pytest.approx(2 * 4.0714e-9, rel=1e-4)
    assert jitter.thermal_density(1e3, -40) == pytest.approx(
        4.0714e-9 * math.sqrt(233.15 / 300.15), rel=1e-4)


@pytest.mark.parametrize("resistance, temp", [(0, 27), (-1, 27), (math.nan, 27), (1e3, -300)])
def test_thermal_density_rejects(resistance, temp):
    with pytest.raises(MeasureError):
        jitter.thermal_density(resistance, temp)


# edges

@pytest.mark.parametrize("direction, start_high", [(RISING, False), (FALLING, True)])
def test_edge_slope_of_a_ramp(direction, start_high):
    # 1.2 V in 120 ps is 10 V/ns, crossing half supply at 460 ps
    wave = ramps(GRID, [(400 * PS, 120 * PS)], start_high)
    moment, slope = jitter.edge_at(GRID, wave, VDD / 2, direction, 450 * PS, 100 * PS, VDD)
    assert moment == pytest.approx(460 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(10e9, rel=1e-6)


def test_edge_slope_off_centre_level():
    # the chord sits around the level, 10% of the swing either side
    wave = np.interp(GRID, [0, 300 * PS, 400 * PS, 500 * PS, GRID[-1]], [0, 0, 0.4, VDD, VDD])
    _, slow = jitter.edge_at(GRID, wave, 0.2, RISING, 350 * PS, 100 * PS, VDD)
    _, fast = jitter.edge_at(GRID, wave, 0.8, RISING, 450 * PS, 100 * PS, VDD)
    assert slow == pytest.approx(4e9, rel=1e-6)
    assert fast == pytest.approx(8e9, rel=1e-6)


@pytest.mark.parametrize("near, expected", [(250 * PS, 5e9), (700 * PS, 20e9)])
def test_edge_picks_nearest(near, expected):
    # rising at 200 ps (5 V/ns) and 700 ps (20 V/ns), falling at 500 ps between
    wave = ramps(GRID, [(80 * PS, 240 * PS), (480 * PS, 40 * PS), (670 * PS, 60 * PS)])
    _, slope = jitter.edge_at(GRID, wave, VDD / 2, RISING, near, 600 * PS, VDD)
    assert slope == pytest.approx(expected, rel=1e-6)


def test_edge_direction_is_kept():
    wave = ramps(GRID, [(80 * PS, 240 * PS), (480 * PS, 40 * PS), (670 * PS, 60 * PS)])
    moment, slope = jitter.edge_at(GRID, wave, VDD / 2, FALLING, 700 * PS, 300 * PS, VDD)
    assert moment == pytest.approx(500 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(30e9, rel=1e-6)


def test_edge_outside_window_fails():
    wave = ramps(GRID, [(400 * PS, 120 * PS)])
    with pytest.raises(MeasureError, match="no rising crossing"):
        jitter.edge_at(GRID, wave, VDD / 2, RISING, 800 * PS, 100 * PS, VDD)


def test_runt_edge_fails():
    # reaches 0.65 V only, short of the 0.72 V end of the chord
    wave = np.interp(GRID, [0, 400 * PS, 500 * PS, 600 * PS, GRID[-1]], [0, 0, 0.65, 0, 0])
    with pytest.raises(MeasureError, match="does not span"):
        jitter.edge_at(GRID, wave, VDD / 2, RISING, 450 * PS, 100 * PS, VDD)


def test_runt_before_full_edge_fails():
    # the runt's chord would end on the full edge that follows it
    wave = np.interp(GRID, [0, 300 * PS, 400 * PS, 450 * PS, 550 * PS, GRID[-1]],
                     [0, 0, 0.65, 0.3, VDD, VDD])
    with pytest.raises(MeasureError, match="one stroke"):
        jitter.edge_at(GRID, wave, VDD / 2, RISING, 370 * PS, 50 * PS, VDD)


def test_edge_rejects_bad_direction():
    wave = ramps(GRID, [(400 * PS, 120 * PS)])
    with pytest.raises(MeasureError):
        jitter.edge_at(GRID, wave, VDD / 2, measure.BOTH, 450 * PS, 100 * PS, VDD)


def test_trace_path_follows_the_last_edge():
    # first stage falls at 160 ps (10 V/ns) and 730 ps (20 V/ns), second
    # rises at 180 ps (20 V/ns) and 770 ps (30 V/ns)
    first = ramps(GRID, [(100 * PS, 120 * PS), (500 * PS, 60 * PS), (700 * PS, 60 * PS)],
                  start_high=True)
    second = ramps(GRID, [(150 * PS, 60 * PS), (600 * PS, 60 * PS), (750 * PS, 40 * PS)])
    moments, slopes = jitter.trace_path(GRID, [first, second], [FALLING, RISING],
                                        [VDD / 2, VDD / 2], 125 * PS, VDD)
    assert moments == pytest.approx([730 * PS, 770 * PS], abs=1e-3 * PS)
    assert slopes == pytest.approx([20e9, 30e9], rel=1e-6)


def test_trace_path_dead_last_stage_fails():
    first = ramps(GRID, [(100 * PS, 120 * PS)], start_high=True)
    with pytest.raises(MeasureError, match="never switches"):
        jitter.trace_path(GRID, [first, np.zeros_like(GRID)], [FALLING, RISING],
                          [VDD / 2, VDD / 2], 125 * PS, VDD)


def test_trace_path_gap_fails():
    # the first stage switched long before the second
    first = ramps(GRID, [(100 * PS, 60 * PS)], start_high=True)
    second = ramps(GRID, [(700 * PS, 60 * PS)])
    with pytest.raises(MeasureError, match="no falling crossing"):
        jitter.trace_path(GRID, [first, second], [FALLING, RISING],
                          [VDD / 2, VDD / 2], 125 * PS, VDD)


def test_transient_file_round_trip(tmp_path):
    wave = ramps(GRID, [(400 * PS, 120 * PS)])
    path = tmp_path / "jitter_tran.dat"
    np.savetxt(path, np.column_stack([GRID, wave]), header=" time v(xdut.g0)", comments="")
    time, value = measure.read_wrdata(path, ("time", "v(xdut.g0)"))
    _, slopes = jitter.trace_path(time, [value], [RISING], [VDD / 2], 125 * PS, VDD)
    assert slopes == pytest.approx([10e9], rel=1e-6)


@pytest.mark.parametrize("name", ["jitter_tran_garbled.dat", "jitter_tran_missing.dat"])
def test_transient_file_rejected(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ("time", "v(xdut.xdrivers.x0.s7)", "v(xdut.g0)"))


# ngspice logs

def test_log_known_answer():
    text = (CASES / "jitter_stage.log").read_text()
    jitter.check_log(text)
    values = jitter.parse_markers(text, STAGE_NAMES)
    assert values == {"hold": 0.624331, "level": 0.599991, "rms": 0.001}


def test_log_recovered_operating_point():
    text = (CASES / "jitter_stage_source_stepping.log").read_text()
    jitter.check_log(text)
    assert jitter.parse_markers(text, STAGE_NAMES)["rms"] == 0.001


def test_log_operating_point_not_found():
    text = (CASES / "jitter_stage_no_op.log").read_text()
    with pytest.raises(MeasureError, match="stepping failed"):
        jitter.check_log(text)


@pytest.mark.parametrize("name", ["jitter_stage_no_crossing.log", "jitter_stage_aborted.log"])
def test_log_failed_run(name):
    text = (CASES / name).read_text()
    with pytest.raises(MeasureError):
        jitter.check_log(text)
    with pytest.raises(MeasureError):
        jitter.parse_markers(text, STAGE_NAMES)


@pytest.mark.parametrize("name, message", [("jitter_stage_nan.log", "not finite"),
                                           ("jitter_stage_truncated.log", "no value for level, rms")])
def test_log_bad_values(name, message):
    text = (CASES / name).read_text()
    with pytest.raises(MeasureError, match=message):
        jitter.parse_markers(text, STAGE_NAMES)


@pytest.mark.parametrize("text, message", [
    ("jitter: rms = 1e-3\njitter: rms = 2e-3\n", "twice"),
    ("jitter: rms = 1.2mV\n", "not a number"),
    ("jitter: rms 1e-3\n", "unparsed"),
    ("", "no value for rms"),
])
def test_markers_rejected(text, message):
    with pytest.raises(MeasureError, match=message):
        jitter.parse_markers(text, ["rms"])


# the bench script

def bench_environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27", SIGNOFF_FLO="1e9", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(header))
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_NETLIST": "/nonexistent/netlist.spice"},
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_FLO": "fast"},
    {"SIGNOFF_TEMP": ""},
    {"PDK_ROOT": "/nonexistent/nokit"},
])
def test_bench_fails_without_its_inputs(tmp_path, changes):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter.py")],
                            cwd=ROOT, env=bench_environment(tmp_path, **changes),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not re.search(r"^stochastic_fs\s*=", result.stdout, re.MULTILINE)
    assert "error" in result.stderr


# netlist nodes

@pytest.fixture
def cells():
    return jitter.subcircuits(jitter.spice_text(CASES / "jitter_cells.spice"))


@pytest.mark.parametrize("node", ["mid", "OUT", "xbuf.s", "xlast.s", "xlast.y", "xbuf.a"])
def test_node_found(cells, node):
    jitter.check_node(cells, "top", node)


@pytest.mark.parametrize("node, message", [("nowhere", "no node nowhere in top"),
                                           ("xbuf.nowhere", "no node nowhere in leaf"),
                                           ("xother.s", "no instance xother"),
                                           ("xbuf.s.t", "no instance s")])
def test_node_missing(cells, node, message):
    with pytest.raises(MeasureError, match=message):
        jitter.check_node(cells, "top", node)


def test_node_missing_top(cells):
    with pytest.raises(MeasureError, match="no subcircuit"):
        jitter.check_node(cells, "absent", "xbuf.s")


def test_continuation_line_is_joined(cells):
    ports, elements = cells["leaf"]
    assert ports == ["a", "y", "vdd", "vss"]
    assert ["xmn1", "s", "a", "vss", "vss", "sg13_lv_nmos", "w=0.5u", "l=0.13u"] in elements


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(".include absent.spice\n")
    with pytest.raises(MeasureError, match="no such file"):
        jitter.spice_text(deck)


@pytest.mark.parametrize("instance, kind", [("xbuf", "leaf"), ("xlast", "LEAF"),
                                            ("xbuf.xmn1", "sg13_lv_nmos")])
def test_instance_found(cells, instance, kind):
    jitter.check_instance(cells, "top", instance, kind)


@pytest.mark.parametrize("instance, kind, message", [("xbuf.xmn1", "rhigh", "not rhigh"),
                                                     ("xbuf.xmn9", "sg13_lv_nmos", "no instance"),
                                                     ("xnone.xmn1", "sg13_lv_nmos", "no instance")])
def test_instance_missing(cells, instance, kind, message):
    with pytest.raises(MeasureError, match=message):
        jitter.check_instance(cells, "top", instance, kind)
