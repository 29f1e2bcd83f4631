#!/usr/bin/env python3
"""Duty loop method checks: the known step against dcc_loop, and duty settling over en's phase."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from caltaper import loop_step
from caltaper.measure import MeasureError

CONFIG = "signoff/caltaper.toml"
CROSSINGS = "crossings/caltaper.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LO_ENDS = (0.4e9, 1.0e9)
PHASES = [k / 8 for k in range(8)]
PHASE_CORNER = "ss_hot"
PHASE_LO = 0.4e9

# two ngspice runs at once, one thread each
JOBS = 2


def crossings():
    with open(CROSSINGS, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]


def simulate(config, bench, corner, folder, **params):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    for name, value in params.items():
        command += ["--at", f"{name}={value:g}"]
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{folder}.log", "w") as log:
        # a missed row exits non-zero, and its figures are judged here all the same
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    return folder


def one_log(folder, bench, name):
    found = sorted(Path(folder, "spec", bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} {bench} logs, expected one")
    return found[0]


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: simulate(*job[:4], **job[4]), jobs))


def step_table(out):
    cases = [(corner, CONFIG) for corner in CORNERS]
    cases += [(corner, CROSSINGS) for corner in crossings() if corner not in CORNERS]
    jobs = []
    for corner, config in cases:
        for flo in LO_ENDS:
            where = out / f"{corner}_{flo / 1e9:g}ghz"
            jobs.append((config, "startup", corner, where / "startup", {"flo": flo}))
            jobs.append((config, "dcc_loop", corner, where / "dcc_loop", {"flo": flo}))
    run_all(jobs)

    results, failures = [], []
    for corner, _ in cases:
        for flo in LO_ENDS:
            where = out / f"{corner}_{flo / 1e9:g}ghz"
            try:
                results.append(loop_step.case(
                    corner, flo, one_log(where / "startup", "startup", "post.log"),
                    one_log(where / "dcc_loop", "dcc_loop", "command.log")))
            except MeasureError as error:
                failures.append(f"{corner} at {flo / 1e9:g} GHz: {error}")

    print(loop_step.table(results))
    if results:
        worst = loop_step.worst(results)
        least = loop_step.least_margin(results)
        print(f"largest difference: {worst.difference:+.1f} deg at {worst.corner}, {worst.flo / 1e9:g} GHz")
        print(f"least dcc_loop margin: {least.dcc_margin_deg:.1f} deg at {least.corner}, "
              f"{least.flo / 1e9:g} GHz, step overshoot {least.overshoot_pct:.1f}%")
    for failure in failures:
        print(f"no figure: {failure}")
    return 1 if failures or not all(each.agrees for each in results) else 0


def phase_table(out):
    jobs = [(CONFIG, "startup", PHASE_CORNER, out / f"enphase_{phase:.3f}",
             {"flo": PHASE_LO, "enphase": phase}) for phase in PHASES]
    run_all(jobs)

    names = ("duty_settled_en_ns", "duty_settled_ns")
    print(f"{PHASE_CORNER}, {PHASE_LO / 1e9:g} GHz LO")
    print(f"{'enphase':>8s} {'duty_settled_en_ns':>19s} {'duty_settled_ns':>16s}")
    rows, failures = [], []
    for phase, job in zip(PHASES, jobs):
        try:
            figures = loop_step.read_figures(one_log(job[3], "startup", "post.log"), names)
        except MeasureError as error:
            failures.append(f"enphase {phase:g}: {error}")
            continue
        rows.append((figures["duty_settled_en_ns"], phase))
        print(f"{phase:>8.3f} {figures['duty_settled_en_ns']:>19.1f} {figures['duty_settled_ns']:>16.1f}")
    if rows:
        slowest, phase = max(rows)
        print(f"slowest: enphase {phase:g}, duty settled {slowest:.1f} ns after en")
    for failure in failures:
        print(f"no figure: {failure}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=("step", "en-phase"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    return step_table(args.out) if args.check == "step" else phase_table(args.out)


if __name__ == "__main__":
    sys.exit(main())
