#!/usr/bin/env python3
"""Centre loss and rejection of the three-tone filter bench."""

import sys

from caltaper import measure


def compute():
    flo = measure.env_number("SIGNOFF_FLO")
    path = measure.signoff_file("filter.dat")
    columns = measure.read_wrdata(path, measure.FILTER_COLUMNS)
    return measure.filter_figures(columns, flo)


if __name__ == "__main__":
    sys.exit(measure.post("filter_post", compute))
