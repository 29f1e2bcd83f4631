"""Known-answer tests of the drivers bench's post script."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caltaper.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import drivers_post  # noqa: E402

VDD = 1.08
PERIOD = 1e-9
PS = 1e-12


def trapezoid(grid, at, width, rise, fall):
    """Pulse crossing half supply at at and at + width, with 20 to 80% edges of rise and fall."""
    full_rise, full_fall = rise / 0.6, fall / 0.6
    corners = [at - full_rise / 2, at + full_rise / 2, at + width - full_fall / 2, at + width + full_fall / 2]
    return np.interp(grid, corners, [0, VDD, VDD, 0], left=0, right=0)


def gates(grid, edges):
    """Four 25% pulse trains, gate k with its own (rise, fall) in ps."""
    waves = []
    for k, (rise, fall) in enumerate(edges):
        wave = np.zeros_like(grid)
        for j in range(-1, 6):
            wave += trapezoid(grid, j * PERIOD + k * PERIOD / 4, PERIOD / 4, rise * PS, fall * PS)
        waves.append(wave)
    return waves


GRID = np.arange(0.0, 4e-9, 0.5 * PS)


@pytest.mark.parametrize("edges, expected", [
    ([(40, 35)] * 4, 40),
    ([(40, 35), (40, 35), (40, 35), (40, 62)], 62),
    ([(58, 35), (40, 35), (40, 35), (40, 35)], 58),
    ([(40, 35), (40, 20), (30, 35), (40, 35)], 40),
])
def test_edge_max_known_answer(edges, expected):
    assert drivers_post.edge_max(GRID, gates(GRID, edges), VDD) == pytest.approx(expected * PS, rel=0.01)


def test_edge_max_reads_the_supply():
    # the same waves judged against twice the supply never reach 80%
    with pytest.raises(MeasureError):
        drivers_post.edge_max(GRID, gates(GRID, [(40, 35)] * 4), 2 * VDD)


def test_stuck_gate_fails():
    waves = gates(GRID, [(40, 35)] * 4)
    waves[2] = np.zeros_like(GRID)
    with pytest.raises(MeasureError, match="g2 has no complete rising edge"):
        drivers_post.edge_max(GRID, waves, VDD)


def write(path, waves):
    with open(path, "w") as handle:
        handle.write("time v(g0) v(g1) v(g2) v(g3)\n")
        np.savetxt(handle, np.column_stack([GRID, *waves]), fmt="%.10e")


def run_post(folder, vdd=str(VDD)):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "drivers_post.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_post_prints_the_slowest_edge(tmp_path):
    write(tmp_path / "drivers.dat", gates(GRID, [(40, 35), (45, 35), (40, 51), (40, 35)]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "edge_max_ps"
    assert float(value) == pytest.approx(51.0, rel=0.01)


def test_post_fails_on_a_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "drivers.dat: no such file" in result.stderr
    assert "edge_max_ps" not in result.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "drivers.dat").write_text((CASES / "drivers_garbled.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "drivers_post: error" in result.stderr
    assert "edge_max_ps" not in result.stdout


def test_post_fails_without_the_supply(tmp_path):
    write(tmp_path / "drivers.dat", gates(GRID, [(40, 35)] * 4))
    result = run_post(tmp_path, vdd="")
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr
