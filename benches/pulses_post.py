#!/usr/bin/env python3
"""Gate pulse order, skew, gap, edges, power and latch crossing of the pulses bench."""

import sys

from caltaper import measure


def compute():
    vdd = measure.env_number("SIGNOFF_VDD")
    flo = measure.env_number("SIGNOFF_FLO")
    path = measure.signoff_file("pulses.dat")
    columns = measure.read_wrdata(path, measure.PULSES_COLUMNS)
    return measure.pulses_figures(columns, vdd, flo)


if __name__ == "__main__":
    sys.exit(measure.post("pulses_post", compute, partial=True))
