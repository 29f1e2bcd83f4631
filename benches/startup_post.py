#!/usr/bin/env python3
"""Divider ready time, ck duty settling after the supply ramp and after en rises, and the return from a known duty step (startup and divstart benches)."""

import sys

from caltaper import measure


def compute(name):
    vdd = measure.env_number("SIGNOFF_VDD")
    flo = measure.env_number("SIGNOFF_FLO")
    path = measure.signoff_file(name)
    columns = measure.read_wrdata(path, measure.startup_columns(path))
    return measure.startup_figures(columns, vdd, flo)


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: startup_post.py [FILE.dat]")
    name = sys.argv[1] if len(sys.argv) > 1 else "startup.dat"
    sys.exit(measure.post("startup_post", lambda: compute(name), partial=True))
