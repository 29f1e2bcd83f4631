#!/usr/bin/env python3
"""Generator of the datasheet's PNGs (doc/gate_waveforms.png, doc/skew_histogram.png) and tables, from a signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caltaper import measure  # noqa: E402

GATE_RUN = "pulses/ss_hot_flo_1000000000.0"
SKEW_RUNS = "pulses/ss_cold_flo_1000000000.0_sample_*"
PAIRS = ("01", "12", "23", "30")
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 3.0, 100

# Whole-circuit benches run the extracted ct_drivers with the other blocks as
# schematics, while the receiver's own benches hold no drawn block.
WHOLE = "extracted"
FRONT = "schematic"
CHARACTERISTICS = (
    ("Supply power", ["power"], "mW", WHOLE),
    ("Centre loss", ["centre_loss"], "dB", WHOLE),
    ("Rejection 200 MHz below centre", ["rejection_below"], "dB", WHOLE),
    ("Rejection 200 MHz above centre", ["rejection_above"], "dB", WHOLE),
    ("Switch gate 20 to 80% rise", ["gate_rise"], "ps", WHOLE),
    ("Switch gate 80 to 20% fall", ["gate_fall"], "ps", WHOLE),
    ("Least gap between adjacent gate pulses", ["non_overlap"], "ps", WHOLE),
    ("Least gap, every mismatch sample", ["gap_under_mismatch_stretch"], "ps", WHOLE),
    ("Skew sigma, each adjacent pair, rising gate edges",
     ["skew_sigma_01", "skew_sigma_12", "skew_sigma_23", "skew_sigma_30"], "ps", WHOLE),
    ("Nominal skew, largest pair, rising gate edges", ["skew_nominal"], "ps", WHOLE),
    ("Latch output crossing", ["latch_crossing"], "ps", WHOLE),
    ("Receiver start-up", ["rx_startup"], "ns", FRONT),
    ("Duty settled", ["duty_settled"], "ns", FRONT),
    ("Divider start from an equal state", ["divider_start"], "ns", FRONT),
    ("Receiver bias loop phase margin", ["rx_stability"], "deg", FRONT),
    ("Duty loop phase margin", ["dcc_stability"], "deg", FRONT),
    ("Stochastic jitter at g0, an estimate", ["jitter_stretch"], "fs", WHOLE),
    ("Model against transistors, rejection", ["model_agreement"], "dB", "model"),
    ("Switch on-conductance spread of the four paths", ["switch_match"], "%", WHOLE),
    ("Baseband capacitance spread of the four paths", ["bb_match"], "%", WHOLE),
)
TYPICAL_FLO = "1000000000.0"

where_pattern = re.compile(r"^(\w+)(?: (?!flo=)\w+=[0-9.e+-]+)*(?: flo=([0-9.e+]+))?(?:,? (?:sample (\d+)|sigma of (\d+) samples))?$")


class PlotError(Exception):
    pass


def save(figure, path, source):
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Drawn by scripts/datasheet_plots.py from {source}"})
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {path} ({size // 1000} kB)")


# switch gates

def gate_plot(run, path):
    data_file = run / "spec" / GATE_RUN / "pulses.dat"
    time, *columns = measure.read_wrdata(data_file, measure.PULSES_COLUMNS)
    gates = columns[:4]
    deck = (run / "spec" / GATE_RUN / "run.sp").read_text()
    supply = re.search(r"^\.param vdd=([0-9.]+)", deck, re.MULTILINE)
    if not supply:
        raise PlotError(f"{run / 'spec' / GATE_RUN}/run.sp sets no vdd")
    vdd = float(supply.group(1))
    period = 1e-9

    # two LO periods from the first g0 rise
    rises = measure.crossings(time, gates[0], vdd / 2, measure.RISING)
    if rises.size == 0:
        raise PlotError(f"{data_file}: g0 never rises")
    start = rises[0] - 0.1 * period
    shown = (time >= start) & (time <= start + 2 * period)
    if np.count_nonzero(shown) < 10:
        raise PlotError(f"{data_file}: less than two LO periods after the first g0 rise")

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for k, gate in enumerate(gates):
        axes.plot((time[shown] - start) * 1e9, gate[shown], label=f"g{k}", linewidth=1.2)
    for level in (0.2, 0.5, 0.8):
        axes.axhline(level * vdd, color="0.7", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("gate voltage (V)")
    axes.set_title("Switch gates, ss_hot (1.08 V, 105 C), 1.0 GHz LO, extracted ct_drivers", fontsize=9)
    axes.legend(ncol=4, fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.2), frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, data_file)


# skew under mismatch

def sample_skews(run):
    folders = sorted((run / "spec").glob(SKEW_RUNS))
    if len(folders) < 2:
        raise PlotError(f"{run}: {len(folders)} mismatch samples at ss_cold and 1.0 GHz, at least 2 needed")
    skews = []
    for folder in folders:
        figures = {}
        log = folder / "post.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such file")
        for line in log.read_text().splitlines():
            name, _, value = line.partition("=")
            figures[name.strip()] = value.strip()
        try:
            skews.append([float(figures[f"skew{pair}_ps"]) for pair in PAIRS])
        except (KeyError, ValueError):
            raise PlotError(f"{log}: no skew figure for every pair") from None
    return np.array(skews)


def skew_plot(run, path):
    skews = sample_skews(run)
    count = skews.shape[0]
    figure, axes = plt.subplots(1, 4, figsize=(WIDTH_IN, HEIGHT_IN), sharey=True)
    edges = np.arange(np.floor(skews.min()) - 0.5, np.ceil(skews.max()) + 1.0, 1.0)
    for k, pair in enumerate(PAIRS):
        values = skews[:, k]
        axes[k].hist(values, bins=edges, color="C0", edgecolor="white")
        axes[k].set_title(f"pair {pair}\nmean {values.mean():+.2f}, sigma {values.std(ddof=1):.2f}", fontsize=8)
        axes[k].set_xlabel("skew (ps)", fontsize=8)
        axes[k].tick_params(labelsize=7)
    axes[0].set_ylabel("samples")
    figure.suptitle(f"Adjacent-phase skew, {count} mismatch samples, ss_cold, 1.0 GHz LO", fontsize=9)
    figure.tight_layout()
    save(figure, path, run / "spec" / SKEW_RUNS)


# characteristics table

def limits():
    rows = {}
    for name in ("signoff/caltaper.limits.toml", "signoff/caltaper.toml"):
        with open(ROOT / name, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                bound = [f"at least {spec['min']:g}"] if "min" in spec else []
                bound += [f"at most {spec['max']:g}"] if "max" in spec else []
                rows[spec["name"]] = " and ".join(bound) + (" (stretch)" if spec.get("stretch") else "")
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            match = where_pattern.match(entry["where"])
            if not match:
                raise PlotError(f"{path}: unread place {entry['where']!r}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise PlotError(f"{path}: {entry['row']} has value {entry['value']!r}") from None
            values.setdefault(entry["row"], []).append((entry["where"], match.groups(), value))
    return values


def conditions(places):
    corners = sorted({groups[0] for _, groups, _ in places})
    flos = sorted({float(groups[1]) for _, groups, _ in places if groups[1]})
    samples = max([int(groups[2] or groups[3] or 0) for _, groups, _ in places])
    text = ["every corner" if len(corners) == 4 else ", ".join(corners)]
    if flos:
        text.append(" and ".join(f"{flo / 1e9:.1f}" for flo in flos) + " GHz")
    if samples:
        text.append(f"{samples} samples")
    return ", ".join(text)


def figure_text(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table(runs):
    bounds = limits()
    found = {}
    for label, path in runs:
        for row, places in read_values(path).items():
            found[row] = (label, places)

    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "From", "Run"]
    body = []
    for name, rows, unit, source in CHARACTERISTICS:
        present = [found[row] for row in rows if row in found]
        limit = bounds.get(rows[0], "")
        if f"{rows[0]}_stretch" in bounds:
            limit += f", {bounds[rows[0] + '_stretch']}"
        if not present:
            body.append([name, "", "", "", "", unit, limit, source, "no figure"])
            continue
        label = present[0][0]
        places = [place for _, entries in present for place in entries]
        values = [value for _, _, value in places]
        typical = [value for _, groups, value in places
                   if groups[0] == "tt" and groups[1] in (None, TYPICAL_FLO) and not groups[2]]
        typical_text = figure_text(typical[0]) if len(typical) == 1 else ""
        spread = len(values) > 1
        body.append([name, conditions(places), figure_text(min(values)) if spread else "", typical_text,
                     figure_text(max(values)) if spread or not typical else "", unit, limit, source, label])

    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def sigma_range(count, z=1.959964):
    """95% range of a true sigma over the estimate, by the Wilson-Hilferty form of chi-square."""
    freedom = count - 1
    spread = math.sqrt(2 / (9 * freedom))
    quantile = [freedom * (1 - 2 / (9 * freedom) + sign * z * spread) ** 3 for sign in (1, -1)]
    return [math.sqrt(freedom / value) for value in quantile]


def skew_table(skews):
    count = skews.shape[0]
    low, high = sigma_range(count)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [["Pair", "Samples", "Mean (ps)", "Sigma (ps)", "95% range of sigma (ps)"]]
    for k, pair in enumerate(PAIRS):
        sigma = skews[:, k].std(ddof=1)
        rows.append([pair, str(count), f"{skews[:, k].mean():+.2f}", f"{sigma:.2f}",
                     f"{low * sigma:.2f} to {high * sigma:.2f}"])
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def fill(document, name, lines):
    start, end = f".. {name} table start", f".. {name} table end"
    text = document.read_text()
    if start not in text or end not in text:
        raise PlotError(f"{document}: no '{start}' and '{end}' lines")
    before, rest = text.split(start, 1)
    _, after = rest.split(end, 1)
    document.write_text(before + "\n".join([start, ""] + lines + ["", end]) + after)
    print(f"filled the {name} table in {document}")


def run_argument(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=VALUES_CSV")
    if not Path(path).is_file():
        raise argparse.ArgumentTypeError(f"{path}: no such file")
    return label, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gates", type=Path, help="signoff out folder with a pulses run at ss_hot and 1.0 GHz")
    parser.add_argument("--skew", type=Path, help="signoff out folder with the skew rows' mismatch samples")
    parser.add_argument("--values", type=run_argument, action="append", default=[],
                        help="LABEL=values.csv of a signoff run; a later file replaces the rows it holds")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        if args.gates:
            gate_plot(args.gates, args.doc / "gate_waveforms.png")
        if args.skew:
            skew_plot(args.skew, args.doc / "skew_histogram.png")
            fill(args.doc / "datasheet.rst", "skew", skew_table(sample_skews(args.skew)))
        if args.values:
            fill(args.doc / "datasheet.rst", "characteristics", table(args.values))
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
