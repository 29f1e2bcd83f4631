#!/usr/bin/env python3
"""Filter model swept over tone offset and injected skew: make sweep-offset, make skew-sensitivity.

Each sweep also draws its figure for doc/model_sweeps.rst
(doc/rejection_offset.png, doc/skew_sensitivity.png), which this script
generated and regenerates from its CSV files.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caltaper import measure, model  # noqa: E402
from caltaper.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LO_ENDS = (0.4e9, 1.0e9)
OFFSET_STEP = 25e6
OFFSET_MAX = 400e6

SKEW_CORNERS = ("tt", "ss_cold")
SKEW_LO = 1.0e9
SKEW_OFFSET = 200e6
SKEWS_PS = tuple(2.5 * k for k in range(9))

# Delay of each path in units of the injected skew. Delaying path 1 gives
# pair 01 the skew and pair 12 its negative. Delaying paths 1 and 3 gives the
# alternating pattern of a ck duty error, with every pair skewed.
PATTERNS = {"one pair": (0, 1, 0, 0), "all pairs": (0, 1, 0, 1)}

# Transistor points, tt, from the filter deck with the gates written beside
# v(rf): the whole circuit with the extracted ct_drivers. The skew points add
# a kit MIM capacitor on p1 in a copy of spice/caltaper.spice, and their skew
# is the measured change of pair 01 from the run without it. See
# doc/model_sweeps.rst for the runs.
TRANSISTOR_OFFSET = {
    (1.0e9, -100): 6.908, (1.0e9, 100): 6.206,
    (1.0e9, -200): 10.245, (1.0e9, 200): 9.394,
    (1.0e9, -400): 11.661, (1.0e9, 400): 11.299,
    (0.4e9, -200): 11.789, (0.4e9, 200): 9.830,
    (0.4e9, -300): 6.121, (0.4e9, 300): 12.005,
}
TRANSISTOR_SKEW = [
    {"skew_ps": 0.0, "centre_loss_db": 1.309, "rejection_alone_db": 9.386,
     "image_rejection_db": 64.817},
    {"skew_ps": 9.58, "centre_loss_db": 1.458, "rejection_alone_db": 9.174,
     "image_rejection_db": 38.499},
    {"skew_ps": 18.49, "centre_loss_db": 1.575, "rejection_alone_db": 8.981,
     "image_rejection_db": 33.026},
]

OFFSET_FIGURE = ROOT / "doc" / "rejection_offset.png"
SKEW_FIGURE = ROOT / "doc" / "skew_sensitivity.png"
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red",
                  "ff_cold": "tab:green"}

folder_name = re.compile(r"^(?P<corner>.+)_flo_(?P<flo>[0-9.e+]+)$")


# parameters from the model bench

def bench_parameters(out, config, corners, flos, jobs):
    """Run the model bench at each corner and LO and read the parameters it measured."""
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, "model", "--corner", ",".join(corners),
               "--samples", "0", "--at", "flo=" + ",".join(f"{flo:g}" for flo in flos),
               "-j", str(jobs), "--out", str(out.resolve())]
    print(" ".join(command), flush=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode

    # A miss of the model's own rows makes signoff exit 1 with every file in
    # place, so the files are checked instead of the status.
    try:
        return read_bench(out, corners, flos)
    except MeasureError as error:
        raise MeasureError(f"{error} (signoff exit {status}, see {log.name})") from None


def read_bench(bench, corners, flos):
    """Parameters that the model bench wrote in its run folders, by corner and LO."""
    found = {}
    for path in sorted((bench / "spec" / "model").glob("*/model.par")):
        match = folder_name.match(path.parent.name)
        if match and match["corner"] in corners:
            parameters = model.read_parameters(path)
            found[(match["corner"], parameters.flo)] = parameters
    missing = [f"{corner} at {flo / 1e9:g} GHz" for corner in corners for flo in flos
               if (corner, flo) not in found]
    if missing:
        raise MeasureError(f"{bench} holds no model parameters for {', '.join(missing)}")
    return found


# model runs

def whole_window(flo, offset):
    """Shortest window of at least model.WINDOW holding whole periods of every tone."""
    common = math.gcd(round(flo), round(offset))
    return math.ceil(model.WINDOW * common - 1e-9) / common


def tone_levels(parameters, folder, centre, offset, frequencies):
    """Amplitude of v(rf) at each frequency with three tones at centre and centre +- offset."""
    folder.mkdir(parents=True, exist_ok=True)
    span = whole_window(parameters.flo, offset)
    start = model.filter_start(parameters.flo)
    time, rf = model.run_model(parameters, folder, centre=centre, offset=offset,
                               start=start, stop=start + span)
    return [measure.tone_amplitude(time, rf, frequency, span) for frequency in frequencies]


def db(ratio):
    return 20 * math.log10(ratio)


def on_harmonic(frequency, flo):
    return round(frequency) % round(flo) == 0


def offset_point(parameters, folder, offset):
    flo = parameters.flo
    below, centre, above = tone_levels(parameters, folder, flo, offset,
                                       (flo - offset, flo, flo + offset))
    loss = db(measure.TONE_VOC / 2 / centre)

    # A tone on a multiple of the LO turns into DC on the baseband capacitors,
    # so its output depends on its phase against the gates and is no
    # rejection. At 0 Hz it carries nothing at all.
    rows = []
    if not on_harmonic(flo + offset, flo):
        rows.append((offset, db(centre / above), loss))
    if offset < flo and not on_harmonic(flo - offset, flo):
        rows.append((-offset, db(centre / below), loss))
    return rows


def skewed(parameters, pattern, skew):
    shift = [delay * skew for delay in PATTERNS[pattern]]
    return replace(parameters,
                   gate_up=[edge + delta for edge, delta in zip(parameters.gate_up, shift)],
                   gate_down=[edge + delta for edge, delta in zip(parameters.gate_down, shift)])


def skew_point(parameters, folder, pattern, skew_ps):
    flo, offset = parameters.flo, SKEW_OFFSET
    moved = skewed(parameters, pattern, skew_ps * 1e-12)
    below, centre, above = tone_levels(moved, folder / "tones", flo, offset,
                                       (flo - offset, flo, flo + offset))

    # Tones at flo, flo + offset and flo + 2 offset leave flo - offset free
    # for the image of the tone above, and the tone above free of the image
    # of the one below.
    alone_centre, image, alone = tone_levels(moved, folder / "image", flo + offset, offset,
                                             (flo, flo - offset, flo + offset))
    third, = tone_levels(moved, folder / "third", 3 * flo, offset, (3 * flo,))
    return {"pattern": pattern, "skew_ps": skew_ps,
            "centre_loss_db": db(measure.TONE_VOC / 2 / centre),
            "rejection_below_db": db(centre / below),
            "rejection_above_db": db(centre / above),
            "rejection_alone_db": db(alone_centre / alone),
            "image_rejection_db": db(alone_centre / image),
            "third_rejection_db": db(centre / third)}


def run_all(tasks, jobs):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(*task) for task in tasks]
        return [future.result() for future in futures]


# sweeps

def offset_steps():
    count = round(OFFSET_MAX / OFFSET_STEP)
    return [OFFSET_STEP * k for k in range(1, count + 1)]


def sweep_offset(out, parameters, jobs):
    keys = sorted(parameters, key=lambda key: (key[1], CORNERS.index(key[0])))
    tasks = [(offset_point, parameters[(corner, flo)],
              out / "runs" / f"offset_{corner}_{flo / 1e9:g}ghz_{offset / 1e6:g}mhz", offset)
             for corner, flo in keys for offset in offset_steps()]
    results = iter(run_all(tasks, jobs))

    table = {}
    for corner, flo in keys:
        rows = sorted(row for _ in offset_steps() for row in next(results))
        table[(corner, flo)] = rows
        with open(out / f"offset_{corner}_{flo / 1e9:g}ghz.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["offset_mhz", "rejection_db", "centre_loss_db"])
            for offset, rejection, loss in rows:
                writer.writerow([f"{offset / 1e6:g}", f"{rejection:.3f}", f"{loss:.3f}"])

    print(f"{'corner':8s} {'LO GHz':>6s} " + " ".join(f"{offset:>7s}" for offset in
                                                      ("-400", "-200", "+200", "+400")))
    for (corner, flo), rows in table.items():
        found = {round(offset / 1e6): rejection for offset, rejection, _ in rows}
        print(f"{corner:8s} {flo / 1e9:6.1f} " + " ".join(
            f"{found[mark]:7.2f}" if mark in found else f"{'-':>7s}"
            for mark in (-400, -200, 200, 400)))
    return table


def sweep_skew(out, parameters, jobs):
    tasks = [(skew_point, parameters[(corner, SKEW_LO)],
              out / "runs" / f"skew_{corner}_{pattern.replace(' ', '_')}_{skew:g}ps", pattern, skew)
             for corner in SKEW_CORNERS for pattern in PATTERNS for skew in SKEWS_PS]
    results = iter(run_all(tasks, jobs))

    table = {}
    for corner in SKEW_CORNERS:
        rows = [next(results) for _ in PATTERNS for _ in SKEWS_PS]
        table[corner] = rows
        with open(out / f"skew_{corner}.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({name: value if isinstance(value, str) else f"{value:.3f}"
                                 for name, value in row.items()})

    print(f"{'corner':8s} {'pattern':10s} {'figure':20s} {'0 ps':>7s} {'10 ps':>7s} "
          f"{'20 ps':>7s} {'dB/ps':>7s}")
    for corner, rows in table.items():
        for pattern in PATTERNS:
            mine = [row for row in rows if row["pattern"] == pattern]
            skew = np.array([row["skew_ps"] for row in mine])
            for name in list(mine[0])[2:]:
                value = np.array([row[name] for row in mine])
                slope = np.polyfit(skew, value, 1)[0]
                print(f"{corner:8s} {pattern:10s} {name:20s} {value[0]:7.2f} "
                      f"{np.interp(10, skew, value):7.2f} {value[-1]:7.2f} {slope:7.3f}")
    return table


# figures

def read_offset_tables(out):
    table = {}
    for corner in CORNERS:
        for flo in LO_ENDS:
            path = out / f"offset_{corner}_{flo / 1e9:g}ghz.csv"
            if path.is_file():
                with open(path, newline="") as stream:
                    table[(corner, flo)] = [(float(row["offset_mhz"]), float(row["rejection_db"]))
                                            for row in csv.DictReader(stream)]
    return table


def read_skew_tables(out):
    table = {}
    for corner in SKEW_CORNERS:
        path = out / f"skew_{corner}.csv"
        if path.is_file():
            with open(path, newline="") as stream:
                table[corner] = [{name: value if name == "pattern" else float(value)
                                  for name, value in row.items()}
                                 for row in csv.DictReader(stream)]
    return table


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def draw_offset(out, path=OFFSET_FIGURE):
    table = read_offset_tables(out)
    if not table:
        raise MeasureError(f"no offset sweep in {out}")
    with open(out / "offset_plot.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["source", "corner", "lo_ghz", "offset_mhz", "rejection_db"])
        for (corner, flo), rows in table.items():
            writer.writerows(["model", corner, f"{flo / 1e9:g}", f"{offset:g}", f"{value:.3f}"]
                             for offset, value in rows)
        for (flo, offset), value in sorted(TRANSISTOR_OFFSET.items()):
            writer.writerow(["transistors", "tt", f"{flo / 1e9:g}", f"{offset:g}", f"{value:.3f}"])

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, flo in zip(axes, LO_ENDS):
        for corner in CORNERS:
            # the centre itself is 0 dB by definition
            rows = table.get((corner, flo))
            if rows:
                offset, rejection = zip(*sorted(rows + [(0.0, 0.0)]))
                axis.plot(offset, rejection, color=CORNER_COLOURS[corner], lw=1, label=corner)
        points = [(offset, value) for (lo, offset), value in TRANSISTOR_OFFSET.items() if lo == flo]
        if points:
            offset, rejection = zip(*points)
            axis.plot(offset, rejection, "o", mfc="none", color="black", ms=5,
                      label="tt, transistors")
        axis.set_title(f"LO {flo / 1e9:g} GHz, model")
        axis.set_xlabel("tone offset from LO (MHz)")
        axis.set_xlim(-OFFSET_MAX / 1e6, OFFSET_MAX / 1e6)
    axes[0].set_ylabel("rejection (dB)")
    axes[0].legend(loc="upper center", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


SKEW_PANELS = (("centre_loss_db", "centre loss (dB)"),
               ("rejection_alone_db", "rejection at +200 MHz (dB)"),
               ("image_rejection_db", "image rejection (dB)"),
               ("third_rejection_db", "rejection at 3 x LO (dB)"))


def draw_skew(out, path=SKEW_FIGURE):
    table = read_skew_tables(out)
    if not table:
        raise MeasureError(f"no skew sweep in {out}")
    names = [name for name, _ in SKEW_PANELS]
    with open(out / "skew_plot.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["source", "corner", "pattern", "skew_ps"] + names)
        for corner, rows in table.items():
            writer.writerows(["model", corner, row["pattern"], f"{row['skew_ps']:g}"]
                             + [f"{row[name]:.3f}" for name in names] for row in rows)
        for point in TRANSISTOR_SKEW:
            writer.writerow(["transistors", "tt", "one pair", f"{point['skew_ps']:.2f}"]
                            + [f"{point[name]:.3f}" if name in point else "" for name in names])

    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.0), sharex=True)
    for axis, (name, label) in zip(axes.flat, SKEW_PANELS):
        for corner, rows in table.items():
            for pattern, style in zip(PATTERNS, ("-", "--")):
                mine = [row for row in rows if row["pattern"] == pattern]
                skew = [row["skew_ps"] for row in mine]
                value = [row[name] for row in mine]
                axis.plot(skew, value, style, color=CORNER_COLOURS[corner], lw=1,
                          label=f"{corner}, {pattern}")
        points = [(point["skew_ps"], point[name]) for point in TRANSISTOR_SKEW if name in point]
        if points:
            skew, value = zip(*points)
            axis.plot(skew, value, "o", mfc="none", color="black", ms=5,
                      label="tt, one pair, transistors")
        axis.set_ylabel(label)
    for axis in axes[1]:
        axis.set_xlabel("injected skew (ps)")
    axes[0, 0].legend(fontsize=6, loc="center")
    figure.suptitle(f"Model at LO {SKEW_LO / 1e9:g} GHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def sweep_parameters(args, bench, corners, flos):
    if args.parameters:
        return read_bench(args.parameters.resolve(), corners, flos)
    return bench_parameters(bench, args.config, corners, flos, args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("offset", "skew", "figures"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_sweeps")
    parser.add_argument("--config", default="signoff/caltaper.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parameters", type=Path,
                        help="model bench folder of an earlier sweep to take the parameters "
                             "from, in place of new runs")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        if args.sweep == "offset":
            parameters = sweep_parameters(args, out / "bench_offset", CORNERS, LO_ENDS)
            sweep_offset(out, parameters, args.jobs)
        elif args.sweep == "skew":
            parameters = sweep_parameters(args, out / "bench_skew", SKEW_CORNERS, (SKEW_LO,))
            sweep_skew(out, parameters, args.jobs)
        if args.sweep in ("offset", "figures") and read_offset_tables(out):
            print(f"wrote {draw_offset(out)}")
        if args.sweep in ("skew", "figures") and read_skew_tables(out):
            print(f"wrote {draw_skew(out)}")
    except MeasureError as error:
        print(f"model_sweeps: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
