#!/usr/bin/env python3
"""Fitted chain-model figures of the unit inverter, from lambda_fit.dat."""

import os
import sys

from caltaper.lambda_fit import (
    Edge, FitError, equivalent_load, fit_edges, input_charge, read_waves, stage_delay)

LOADS = (0, 1, 2, 3, 4)
LENGTH_CASE, NOMINAL_CASE, SWITCH_CASE = 5, 2, 6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise FitError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)

    columns = [f"v({kind}{case})" for case in (*LOADS, LENGTH_CASE, SWITCH_CASE) for kind in ("in", "out")]
    time, waves = read_waves(os.path.join(folder, "lambda_fit.dat"), columns + ["i(vq1)", "i(vq6)"])

    def edges(case, load, rising):
        return Edge(time, waves[f"v(in{case})"], waves[f"v(out{case})"], vdd, load, rising)

    # The chain alternates rising and falling outputs, so the sizer takes the
    # fit to both edges. Each edge alone is printed too.
    rising = [edges(k, k, True) for k in LOADS]
    falling = [edges(k, k, False) for k in LOADS]
    fits = {"": fit_edges(rising + falling, vdd), "_rise": fit_edges(rising, vdd), "_fall": fit_edges(falling, vdd)}
    figures = {}
    for suffix, fit in fits.items():
        figures["lambda" + suffix] = fit["lambda"]
        figures["rise_int" + suffix + "_ps"] = fit["rise_int_ps"]
        figures["threshold" + suffix + "_v"] = fit["threshold_v"]
        figures["fit_rms" + suffix + "_ps"] = fit["rms_ps"]
        figures["edge_error_max" + suffix + "_pct"] = 100 * fit["edge_error_max"]

    # unit input charge, one unit load behind the ammeter
    half_period = abs(rising[1].middle - falling[1].middle)
    charge = input_charge(time, waves["i(vq1)"], rising[1].middle, half_period)
    figures["c_in_ff"] = charge / vdd * 1e15

    # switch gate slice, as unit loads of equal edge in the joint model
    slice_ff, units = [], []
    for direction in (True, False):
        edge = edges(SWITCH_CASE, None, direction)
        charge = input_charge(time, waves["i(vq6)"], edge.middle, half_period)
        slice_ff.append(abs(charge) / vdd * 1e15)
        units.append(equivalent_load(edge, fits[""]))
    figures["c_slice_ff"] = sum(slice_ff) / 2
    figures["c_in_edge_ff"] = figures["c_slice_ff"] / (sum(units) / 2)

    # one sigma of length on the unit at a load of two units
    for direction, suffix in ((True, ""), (False, "_fall")):
        nominal = stage_delay(time, waves[f"v(in{NOMINAL_CASE})"], waves[f"v(out{NOMINAL_CASE})"], vdd, direction)
        longer = stage_delay(time, waves[f"v(in{LENGTH_CASE})"], waves[f"v(out{LENGTH_CASE})"], vdd, direction)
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
