#!/usr/bin/env python3
"""Skew sigma per adjacent pair with mismatch in one block at a time: make skew-budget."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Subcircuits whose devices keep their mismatch in each split. ct_path is the
# first cut's whole path, and the extracted ct_drivers is flat, so its devices
# all belong to the chains.
SPLITS = {
    "ct_rx": {"ct_rx"},
    "latches": {"ct_latch"},
    "gates": {"ct_gate"},
    "chains": {"ct_path", "ct_half", "ct_drivers"},
}
PAIRS = ("01", "12", "23", "30")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "rsil", "cap_cmim")
COPIED = ("signoff", "benches", "spice")

device_line = re.compile(r"^\s*x\S*\s.*\b(" + "|".join(KIT_DEVICES) + r")\b", re.IGNORECASE)
subckt_line = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ends_line = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class BudgetError(Exception):
    pass


def without_mismatch(text, keep):
    """The netlist text with mm_ok=0 on every kit device outside the subcircuits in keep."""
    lines, inside, changed = [], None, 0
    for line in text.splitlines():
        opened = subckt_line.match(line)
        if opened:
            inside = opened.group(1).lower()
        elif ends_line.match(line):
            inside = None
        elif device_line.match(line) and inside not in keep:
            if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                raise BudgetError(f"device line already sets mm_ok: {line.strip()}")
            line = line.rstrip() + " mm_ok=0"
            changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def copy_tree(source, target, keep, extracted):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for folder in COPIED:
        shutil.copytree(source / folder, target / folder)
    (target / ".venv").symlink_to(ROOT / ".venv")

    netlists = [target / "build" / "netlist" / path.name
                for path in sorted((source / "build" / "netlist").glob("*.spice"))
                if not path.name.endswith(".xschem.spice")]
    if not netlists:
        raise BudgetError(f"no leaf netlists in {source / 'build' / 'netlist'}: run make netlists")
    netlists[0].parent.mkdir(parents=True)
    for path in netlists:
        shutil.copy(source / "build" / "netlist" / path.name, path)
    if extracted:
        shutil.copy(extracted, target / "build" / "netlist" / "ct_drivers.extracted.spice")
        netlists.append(target / "build" / "netlist" / "ct_drivers.extracted.spice")

    total = 0
    for path in netlists + sorted((target / "spice").glob("*.spice")):
        text, changed = without_mismatch(path.read_text(), keep)
        path.write_text(text)
        total += changed
    if total == 0:
        raise BudgetError(f"no kit device found to switch off in {target}")

    if extracted:
        add_netlist_key(target / "signoff" / "caltaper.toml")


def add_netlist_key(config):
    """Point ct_drivers at the extracted copy in place of its layout."""
    text = config.read_text()
    block = re.search(r'\[\[cell\]\]\s*\nname\s*=\s*"ct_drivers"\s*\n(?:[^\[\n].*\n)*', text)
    if not block:
        raise BudgetError(f"{config} has no [[cell]] entry for ct_drivers")
    kept = [line for line in block.group(0).splitlines()
            if not re.match(r"\s*(layout|schematic|parasitics|netlist)\s*=", line)]
    kept.append('netlist = "build/netlist/ct_drivers.extracted.spice"')
    config.write_text(text.replace(block.group(0), "\n".join(kept) + "\n"))


def run_split(target, samples, jobs, corner, flo):
    command = ["signoff", "sim", "signoff/caltaper.toml", "pulses", "--corner", corner,
               "--samples", str(samples), "--at", f"flo={flo}", "-j", str(jobs),
               "--out", "out"]
    with open(target / "sim.log", "w") as log:
        subprocess.run(command, cwd=target, stdout=log, stderr=subprocess.STDOUT, check=False)
    values = target / "out" / "spec" / "values.csv"
    if not values.exists():
        raise BudgetError(f"no values.csv from the run in {target}: see {target / 'sim.log'}")
    sigma = {}
    with open(values, newline="") as stream:
        for row in csv.DictReader(stream):
            for pair in PAIRS:
                if row["row"] == f"skew_sigma_{pair}":
                    if f"sigma of {samples} samples" not in row["where"]:
                        raise BudgetError(f"{row['row']} in {values} is not a sigma of "
                                          f"{samples} samples: {row['where']}")
                    sigma[pair] = float(row["value"])
    missing = [pair for pair in PAIRS if pair not in sigma]
    if missing:
        raise BudgetError(f"no skew sigma for pairs {', '.join(missing)} in {values}")
    return sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, default=ROOT,
                        help="project tree whose netlists are split (default: this one)")
    parser.add_argument("--extracted", type=Path,
                        help="extracted ct_drivers netlist to simulate in place of its layout")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "skew_budget")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--flo", default="1e9")
    parser.add_argument("--only", choices=sorted(SPLITS), action="append")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")

    rows = []
    try:
        for name in args.only or SPLITS:
            target = args.out / name
            copy_tree(args.source.resolve(), target.resolve(), SPLITS[name],
                      args.extracted.resolve() if args.extracted else None)
            sigma = run_split(target, args.samples, args.jobs, args.corner, args.flo)
            rows.append((name, sigma))
            print(f"{name:8s} " + "  ".join(f"{sigma[pair]:6.2f}" for pair in PAIRS), flush=True)
    except BudgetError as error:
        print(f"skew_budget: error: {error}", file=sys.stderr)
        return 1

    netlist = "extracted ct_drivers" if args.extracted else "schematic"
    print(f"\nskew sigma per pair in ps, {args.samples} samples at {args.corner}, "
          f"flo {args.flo}, {netlist}, mismatch only in the named block")
    print(f"{'block':8s} " + "  ".join(f"{pair:>6s}" for pair in PAIRS))
    for name, sigma in rows:
        print(f"{name:8s} " + "  ".join(f"{sigma[pair]:6.2f}" for pair in PAIRS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
