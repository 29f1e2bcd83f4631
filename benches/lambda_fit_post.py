#!/usr/bin/env python3
"""Fitted chain-model figures of the unit inverter, from lambda_fit.dat."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from caltaper.lambda_fit import (  # noqa: E402
    Edge, FitError, fit_edges, input_charge, read_waves, stage_delay)

LOADS = (0, 1, 2, 3, 4)
LENGTH_CASE, NOMINAL_CASE = 5, 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise FitError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)

    columns = [f"v({kind}{case})" for case in (*LOADS, LENGTH_CASE) for kind in ("in", "out")]
    time, waves = read_waves(os.path.join(folder, "lambda_fit.dat"), columns + ["i(vq1)"])

    # rising output, then falling output
    figures = {}
    for rising, suffix in ((True, ""), (False, "_fall")):
        edges = [Edge(time, waves[f"v(in{k})"], waves[f"v(out{k})"], vdd, k, rising) for k in LOADS]
        fit = fit_edges(edges, vdd)
        figures["lambda" + suffix] = fit["lambda"]
        figures["rise_int_ps" if rising else "fall_int_ps"] = fit["rise_int_ps"]
        figures["threshold" + suffix + "_v"] = fit["threshold_v"]
        figures["fit_rms" + suffix + "_ps"] = fit["rms_ps"]
        figures["edge_error_max" + suffix + "_pct"] = 100 * fit["edge_error_max"]

        # load input charge, one unit load behind the ammeter
        loaded = edges[1]
        other = Edge(time, waves["v(in1)"], waves["v(out1)"], vdd, 1, not rising)
        half_period = abs(loaded.middle - other.middle)
        charge = input_charge(time, waves["i(vq1)"], loaded.middle, half_period)
        figures["c_in" + suffix + "_ff"] = (charge if rising else -charge) / vdd * 1e15

        # one sigma of length on the unit at a load of two units
        nominal = stage_delay(time, waves[f"v(in{NOMINAL_CASE})"], waves[f"v(out{NOMINAL_CASE})"], vdd, rising)
        longer = stage_delay(time, waves[f"v(in{LENGTH_CASE})"], waves[f"v(out{LENGTH_CASE})"], vdd, rising)
        figures["delay_fo2" + suffix + "_ps"] = nominal
        figures["length_delay" + suffix + "_pct"] = 100 * (longer / nominal - 1)

    for name, value in figures.items():
        if value != value:
            raise FitError(f"{name} came out as NaN")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ValueError) as error:
        print(f"lambda_fit_post: {error}", file=sys.stderr)
        sys.exit(1)
