"""Stochastic jitter estimate from per-stage .noise runs and the edge slopes of a transient."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from caltaper.measure import BOTH, FALLING, RISING, MeasureError, crossings

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the slope is the chord from 10% of the swing below the level to 10% above it
SLOPE_SPAN = 0.1

# ngspice often carries on after these, so the log is searched for them
FATAL = ("error", "aborted", "timestep too small", "singular matrix",
         "too many iterations", "no such vector", "failed")

STEP_FAILED = re.compile(r"^warning: (dynamic gmin|true gmin|gmin|source) stepping failed$")
STEP_DONE = re.compile(r"^note: (dynamic gmin|true gmin|gmin|source) stepping completed$")
SINGULAR = re.compile(r"^warning: singular matrix:")

MARKER = "jitter:"
MARKER_LINE = re.compile(rf"^\s*{MARKER}\s*(\w+)\s*=\s*(\S+)\s*$")


def thermal_density(resistance, temp_c):
    """Open-circuit thermal noise of a resistor in V/sqrt(Hz)."""
    if not resistance > 0 or not math.isfinite(resistance):
        raise MeasureError(f"resistance {resistance!r} must be a positive number")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c!r} C is below absolute zero")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} = {value!r} must be a positive number")
    return value


def stage_sigma(rms, slope):
    """Timing sigma in seconds of an rms voltage noise over an edge slope in V/s."""
    return positive("rms noise", rms) / positive("edge slope", slope)


def root_sum_square(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no stage figures to sum")
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"stage figure {value!r} is not a non-negative number")
    return math.sqrt(sum(value * value for value in values))


def check_log(text, source="ngspice"):
    # A failed gmin step is only a warning when a later homotopy step of the
    # same operating point completes, as source stepping often does at ss_hot.
    # KLU's singular matrix on the first Newton try of the extracted core is
    # followed by gmin stepping in the same way. A failure that nothing
    # completes after stays fatal.
    unrecovered = None
    for line in text.splitlines():
        lowered = line.strip().lower()
        if not lowered or lowered.startswith(MARKER):
            continue
        if STEP_FAILED.match(lowered) or SINGULAR.match(lowered):
            unrecovered = unrecovered or line.strip()
            continue
        if STEP_DONE.match(lowered):
            unrecovered = None
            continue
        if unrecovered and not lowered.startswith("note: starting"):
            raise MeasureError(f"{source}: {unrecovered}")
        if any(word in lowered for word in FATAL):
            raise MeasureError(f"{source}: {line.strip()}")
    if unrecovered:
        raise MeasureError(f"{source}: {unrecovered}")


def parse_markers(text, names, source="ngspice"):
    """Values of the 'jitter: name = value' lines, each expected exactly once."""
    found = {}
    for line in text.splitlines():
        match = MARKER_LINE.match(line)
        if not match:
            if line.strip().startswith(MARKER):
                raise MeasureError(f"{source}: unparsed line {line.strip()!r}")
            continue
        name, text_value = match.groups()
        if name in found:
            raise MeasureError(f"{source}: {name} printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{source}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} = {text_value} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def edge_at(time, value, level, direction, near, window, swing):
    """Crossing time and slope of the edge through level nearest to near.

    The slope is the chord between level - SLOPE_SPAN * swing and
    level + SLOPE_SPAN * swing on the same edge, in V/s and always positive.
    """
    if direction not in (RISING, FALLING):
        raise MeasureError(f"edge direction {direction!r} is neither rising nor falling")
    kind = "rising" if direction == RISING else "falling"
    moments = crossings(time, value, level, direction)
    moments = moments[np.abs(moments - near) <= window]
    if moments.size == 0:
        raise MeasureError(f"no {kind} crossing of {level:.4f} V within "
                           f"{window * 1e12:.1f} ps of {near * 1e9:.4f} ns")
    moment = float(moments[np.argmin(np.abs(moments - near))])

    low, high = level - SLOPE_SPAN * swing, level + SLOPE_SPAN * swing
    begin_level, end_level = (low, high) if direction == RISING else (high, low)
    begins = crossings(time, value, begin_level, direction)
    ends = crossings(time, value, end_level, direction)
    begins = begins[begins <= moment]
    ends = ends[ends >= moment]
    if begins.size == 0 or ends.size == 0:
        raise MeasureError(f"{kind} edge at {moment * 1e9:.4f} ns does not span "
                           f"{low:.4f} to {high:.4f} V")
    begin, end = float(begins[-1]), float(ends[0])

    # a runt edge would borrow its chord from a neighbouring edge
    through = crossings(time, value, level, BOTH)
    if np.count_nonzero((through >= begin) & (through <= end)) != 1 or not end > begin:
        raise MeasureError(f"{kind} edge at {moment * 1e9:.4f} ns does not pass "
                           f"{low:.4f} to {high:.4f} V in one stroke")
    return moment, (high - low) / (end - begin)


def trace_path(time, waves, directions, levels, window, swing):
    """Crossing times and slopes of one edge followed back from the last stage.

    The last stage's latest crossing is taken, and every earlier stage's edge
    is the one nearest in time to the crossing of the stage after it.
    """
    if not (len(waves) == len(directions) == len(levels)) or not waves:
        raise MeasureError("stage waves, directions and levels differ in number")
    last = crossings(time, waves[-1], levels[-1], directions[-1])
    if last.size == 0:
        raise MeasureError("the last stage never switches in the window")
    near = float(last[-1])
    moments, slopes = [], []
    for wave, direction, level in zip(waves[::-1], directions[::-1], levels[::-1]):
        near, slope = edge_at(time, wave, level, direction, near, window, swing)
        moments.append(near)
        slopes.append(slope)
    return moments[::-1], slopes[::-1]


def path_figures(names, rms, slopes):
    """Each stage's sigma and their root sum square, in fs."""
    if not (len(names) == len(rms) == len(slopes)):
        raise MeasureError("stage names, noise figures and slopes differ in number")
    figures = {}
    sigmas = []
    for name, noise, slope in zip(names, rms, slopes):
        sigma = stage_sigma(noise, slope)
        sigmas.append(sigma)
        figures[f"stage_{name}_fs"] = sigma * 1e15
    figures["stochastic_fs"] = root_sum_square(sigmas) * 1e15
    return figures


def spice_text(path, depth=0):
    """A SPICE file with its .include files expanded in place."""
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = os.path.expandvars(words[1].strip("'\""))
            lines.append(spice_text(path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Ports and element lines of every .subckt in a SPICE text, by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"unparsed line {line!r}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def walk(cells, top, path, parts):
    cell = top.lower()
    for instance in parts:
        if cell not in cells:
            raise MeasureError(f"{path}: no subcircuit {cell}")
        lines = [words for words in cells[cell][1] if words[0] == instance]
        if len(lines) != 1 or not instance.startswith("x"):
            raise MeasureError(f"{path}: no instance {instance} in {cell}")
        cell = [word for word in lines[0] if "=" not in word][-1]
    if cell not in cells:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return cell


def check_node(cells, top, path):
    """Fail unless a hierarchical node such as x1.x2.n exists below subcircuit top."""
    parts = path.lower().split(".")
    cell = walk(cells, top, path, parts[:-1])
    ports, elements = cells[cell]
    node = parts[-1]
    if node not in ports and not any(node in words[1:] for words in elements):
        raise MeasureError(f"{path}: no node {node} in {cell}")


def check_instance(cells, top, path, kind):
    """Fail unless a hierarchical instance such as x1.x2 exists and is of subcircuit kind."""
    parts = path.lower().split(".")
    cell = walk(cells, top, path, parts[:-1])
    lines = [words for words in cells[cell][1] if words[0] == parts[-1]]
    if len(lines) != 1:
        raise MeasureError(f"{path}: no instance {parts[-1]} in {cell}")
    found = [word for word in lines[0] if "=" not in word][-1]
    if found != kind.lower():
        raise MeasureError(f"{path}: is {found}, not {kind}")


# command benches

def existing_file(variable):
    """The file named by an environment variable, which must be set and exist."""
    text = os.environ.get(variable, "").strip()
    if not text:
        raise MeasureError(f"{variable} is not set")
    if not Path(text).is_file():
        raise MeasureError(f"{variable} {text}: no such file")
    return Path(text)


def run_ngspice(folder, name, text, names, timeout):
    """Write and run one deck in folder, check its log and return its markers."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{name}: ngspice did not run ({error})") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(output, source=f"{log}")
    return parse_markers(output, names, source=f"{log}")
