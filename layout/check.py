"""Per-path centroid and net capacitance of the drawn ct_drivers."""

import argparse
import re
import sys
from pathlib import Path

PATHS = 4
TOLERANCE = 0.02
CENTRE_TOLERANCE_UM = 0.01

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")


class CheckError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CheckError(f"not a number: {text!r}")
    number, suffix = match.groups()
    if suffix == "":
        scale = 1.0
    elif suffix.startswith("meg"):
        scale = 1e6
    elif suffix[0] in SUFFIXES:
        scale = SUFFIXES[suffix[0]]
    else:
        raise CheckError(f"unknown suffix in {text!r}")
    return float(number) * scale


def net_capacitance(netlist):
    """Total capacitance in F on every net of a flat SPICE netlist."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {netlist}: {error}") from error
    totals = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise CheckError(f"{netlist}:{number}: capacitor without a value")
        value = spice_value(fields[3])
        first, second = fields[1], fields[2]

        # a coupling capacitor loads both of its nets
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise CheckError(f"{netlist}: no capacitors")
    return totals


def read_placement(placement):
    """Instance centres by path from the file that layout/ct_drivers.tcl writes."""
    try:
        lines = Path(placement).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {placement}: {error}") from error
    halves = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            instance, path, x, y = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError) as error:
            raise CheckError(f"{placement}:{number}: garbled line {line!r}") from error
        halves.setdefault(path, []).append((instance, x, y))
    if sorted(halves) != list(range(PATHS)) or any(len(h) != 2 for h in halves.values()):
        raise CheckError(f"{placement}: expected two halves for each of paths 0 to {PATHS - 1}")
    return halves


def schematic_paths(schematic):
    """Path of each ct_half instance, from the net on its first port."""
    paths = {}
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {schematic}: {error}") from error
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[-1] == "ct_half" and re.fullmatch(r"p\d", fields[1]):
            paths[fields[0].lower()] = int(fields[1][1:])
    return paths


def check(netlist, placement, schematic=None):
    """Return (report lines, failures)."""
    halves = read_placement(placement)
    totals = net_capacitance(netlist)
    failures = []

    if schematic:
        wanted = schematic_paths(schematic)
        for path, members in halves.items():
            for instance, _, _ in members:
                if wanted.get(instance.lower()) != path:
                    failures.append(f"{instance} is placed as path {path}, the schematic says {wanted.get(instance.lower())}")

    points = [(x, y) for members in halves.values() for _, x, y in members]
    centre = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    rows = []
    for path in range(PATHS):
        xs = [x for _, x, _ in halves[path]]
        ys = [y for _, _, y in halves[path]]
        centroid = (sum(xs) / 2, sum(ys) / 2)
        offset = max(abs(centroid[0] - centre[0]), abs(centroid[1] - centre[1]))
        if offset > CENTRE_TOLERANCE_UM:
            failures.append(f"path {path} centroid is {offset:.3f} um off the array centre")
        caps = []
        for prefix in ("p", "g"):
            net = f"{prefix}{path}"
            if net not in totals:
                raise CheckError(f"{netlist}: net {net} has no capacitance")
            caps.append(totals[net] * 1e15)
        rows.append((path, centroid, caps))

    lines = [f"array centre {centre[0]:.3f} {centre[1]:.3f} um",
             "path  centroid_x_um  centroid_y_um  input_fF  dev_%  gate_fF  dev_%"]
    means = [sum(row[2][k] for row in rows) / PATHS for k in range(2)]
    for path, centroid, caps in rows:
        deviations = [(caps[k] - means[k]) / means[k] for k in range(2)]
        for k, name in enumerate(("input", "gate")):
            if abs(deviations[k]) > TOLERANCE:
                failures.append(f"path {path} {name} net is {100 * deviations[k]:+.2f}% from the mean")
        lines.append(f"{path:4d}  {centroid[0]:13.3f}  {centroid[1]:13.3f}  {caps[0]:8.2f}  "
                     f"{100 * deviations[0]:+5.2f}  {caps[1]:7.2f}  {100 * deviations[1]:+5.2f}")
    lines.append(f"mean  {'':13}  {'':13}  {means[0]:8.2f}  {'':5}  {means[1]:7.2f}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted ct_drivers netlist")
    parser.add_argument("placement", help="placement written by layout/ct_drivers.tcl")
    parser.add_argument("--schematic", help="ct_drivers schematic, to confirm each half's path")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.netlist, args.placement, args.schematic)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 2
    print("\n".join(lines))
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    print("PASS: every path within 2% of the mean, centroids on the array centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
