#!/usr/bin/env python3
"""Slowest switch gate edge of the drivers bench."""

import sys

from caltaper import measure
from caltaper.measure import FALLING, RISING, MeasureError

COLUMNS = ("time", "v(g0)", "v(g1)", "v(g2)", "v(g3)")


def edge_max(time, gates, vdd):
    """Slowest 20 to 80% rise or 80 to 20% fall over all gates. Every gate must
    show at least one complete edge of each direction, so that a stuck gate fails."""
    worst = 0.0
    for k, gate in enumerate(gates):
        for direction, kind in ((RISING, "rising"), (FALLING, "falling")):
            durations = measure.edge_durations(time, gate, vdd, direction, f"g{k}")
            if durations.size == 0:
                raise MeasureError(f"g{k} has no complete {kind} edge in the window")
            worst = max(worst, float(durations.max()))
    return worst


def compute():
    vdd = measure.env_number("SIGNOFF_VDD")
    columns = measure.read_wrdata(measure.signoff_file("drivers.dat"), COLUMNS)
    return {"edge_max_ps": edge_max(columns[0], columns[1:], vdd) * 1e12}, []


if __name__ == "__main__":
    sys.exit(measure.post("drivers_post", compute))
