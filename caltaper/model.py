"""Parameter file, Icarus run and figures of the real-number filter model."""

import math
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caltaper import measure
from caltaper.measure import MeasureError

PATHS = 4
TABLE_MAX = 1024
SOURCES = ("caltaper_filter.sv", "tb_caltaper_filter.sv")
MODEL_FOLDER = Path(__file__).resolve().parent.parent / "model"

# small against the 20 to 50 ps gate edges
STEP = 0.5e-12
WINDOW = 10e-9

SCALARS = ("flo", "vdd", "r_source", "r_load", "c_rf")
PER_PATH = ("c_bb", "gate_up", "gate_down", "gate_rise", "gate_fall")
POSITIVE = ("flo", "vdd", "r_source", "r_load", "c_rf", "c_bb", "gate_rise", "gate_fall")
EDGE_KEYS = ("edge_levels", "rise_shape", "fall_shape")

# Edge shape: where each edge crosses these shares of the supply, from its
# half-supply crossing and in units of its own 20 to 80% time. A gate edge
# approaches the rail far more slowly than it leaves the other one, and a
# linear edge overstates the switch's conductance by 2 to 4%.
EDGE_LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
LINEAR_LEVELS = (0.0, 1.0)
LINEAR_RISE = (-0.5 / 0.6, 0.5 / 0.6)
LINEAR_FALL = (0.5 / 0.6, -0.5 / 0.6)


@dataclass
class Parameters:
    flo: float
    vdd: float
    c_rf: float
    c_bb: list
    gate_up: list
    gate_down: list
    gate_rise: list
    gate_fall: list
    table_vgs: np.ndarray
    conductance: list
    r_source: float = 50.0
    r_load: float = 50.0
    edge_levels: list = field(default_factory=lambda: list(LINEAR_LEVELS))
    rise_shape: list = field(default_factory=lambda: list(LINEAR_RISE))
    fall_shape: list = field(default_factory=lambda: list(LINEAR_FALL))


def check(parameters, source="parameters"):
    """Fail on a value the model can't use, naming the key."""
    for name in SCALARS:
        value = getattr(parameters, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{source}: {name} = {value!r} is not a number")
    for name in PER_PATH:
        values = getattr(parameters, name)
        if len(values) != PATHS:
            raise MeasureError(f"{source}: {name} has {len(values)} values, expected {PATHS}")
        for value in values:
            if not math.isfinite(value):
                raise MeasureError(f"{source}: {name} = {value!r} is not a number")
    for name in POSITIVE:
        values = getattr(parameters, name)
        for value in values if isinstance(values, (list, tuple, np.ndarray)) else [values]:
            if not value > 0:
                raise MeasureError(f"{source}: {name} = {value!r} must be positive")

    levels = np.asarray(parameters.edge_levels, float)
    rise = np.asarray(parameters.rise_shape, float)
    fall = np.asarray(parameters.fall_shape, float)
    if levels.ndim != 1 or not 2 <= levels.size <= TABLE_MAX:
        raise MeasureError(f"{source}: edge_levels has {levels.size} points, expected 2 to {TABLE_MAX}")
    for name, values in (("edge_levels", levels), ("rise_shape", rise), ("fall_shape", fall)):
        if values.shape != levels.shape or not np.isfinite(values).all():
            raise MeasureError(f"{source}: {name} must hold {levels.size} numbers")
    if (np.diff(levels) <= 0).any() or levels[0] < 0 or levels[-1] > 1:
        raise MeasureError(f"{source}: edge_levels must rise within 0 to 1")
    if (np.diff(rise) <= 0).any():
        raise MeasureError(f"{source}: rise_shape does not rise with the level")
    if (np.diff(fall) >= 0).any():
        raise MeasureError(f"{source}: fall_shape does not fall with the level")

    # each edge must end before the next one starts, on the rail between them
    period = 1.0 / parameters.flo
    for k in range(PATHS):
        high = (parameters.gate_down[k] - parameters.gate_up[k]) % period
        low = period - high
        top = rise[-1] * parameters.gate_rise[k] - fall[-1] * parameters.gate_fall[k]
        bottom = fall[0] * parameters.gate_fall[k] - rise[0] * parameters.gate_rise[k]
        if top > high or bottom > low:
            raise MeasureError(f"{source}: path {k} edges of {parameters.gate_rise[k] * 1e12:.1f} "
                               f"and {parameters.gate_fall[k] * 1e12:.1f} ps don't fit its "
                               f"{high * 1e12:.1f} ps pulse")

    vgs = np.asarray(parameters.table_vgs, float)
    if vgs.ndim != 1 or not 2 <= vgs.size <= TABLE_MAX:
        raise MeasureError(f"{source}: table_vgs has {vgs.size} points, expected 2 to {TABLE_MAX}")
    if not np.isfinite(vgs).all():
        raise MeasureError(f"{source}: table_vgs holds a value that is not a number")
    if (np.diff(vgs) <= 0).any():
        point = int(np.flatnonzero(np.diff(vgs) <= 0)[0]) + 1
        raise MeasureError(f"{source}: table_vgs does not rise at point {point}")
    if len(parameters.conductance) != PATHS:
        raise MeasureError(f"{source}: {len(parameters.conductance)} conductance tables, "
                           f"expected {PATHS}")
    for k, table in enumerate(parameters.conductance):
        table = np.asarray(table, float)
        if table.shape != vgs.shape:
            raise MeasureError(f"{source}: conductance{k} has {table.size} points, "
                               f"table_vgs {vgs.size}")
        if not np.isfinite(table).all():
            raise MeasureError(f"{source}: conductance{k} holds a value that is not a number")
        if (table < 0).any():
            raise MeasureError(f"{source}: conductance{k} is negative at point "
                               f"{int(np.flatnonzero(table < 0)[0])}")
        if (np.diff(table) < 0).any():
            point = int(np.flatnonzero(np.diff(table) < 0)[0]) + 1
            raise MeasureError(f"{source}: conductance{k} falls at point {point}")
    return parameters


# parameter file

def format_values(values):
    return " ".join(f"{float(value):.9e}" for value in values)


def write_parameters(path, parameters):
    check(parameters)
    lines = [f"{name} {getattr(parameters, name):.9e}" for name in SCALARS]
    lines += [f"{name} {format_values(getattr(parameters, name))}" for name in PER_PATH]
    lines += [f"edge_points {len(parameters.edge_levels)}"]
    lines += [f"{name} {format_values(getattr(parameters, name))}" for name in EDGE_KEYS]
    lines += [f"table_points {len(parameters.table_vgs)}",
              f"table_vgs {format_values(parameters.table_vgs)}"]
    lines += [f"conductance{k} {format_values(table)}"
              for k, table in enumerate(parameters.conductance)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters from a file of 'key value ...' lines, in the order the model reads them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key in entries:
            raise MeasureError(f"{path}: {key} given twice (line {number})")
        try:
            entries[key] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: line {number} ({key}) holds a value that is "
                               f"not a number") from None

    expected = list(SCALARS) + list(PER_PATH) + ["edge_points"] + list(EDGE_KEYS)
    expected += ["table_points", "table_vgs"]
    expected += [f"conductance{k}" for k in range(PATHS)]
    keys = list(entries)
    missing = [key for key in expected if key not in entries]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    unknown = [key for key in keys if key not in expected]
    if unknown:
        raise MeasureError(f"{path}: unknown key {', '.join(unknown)}")
    if keys != expected:
        raise MeasureError(f"{path}: keys out of order, expected {' '.join(expected)}")

    for name in SCALARS + ("edge_points", "table_points"):
        if len(entries[name]) != 1:
            raise MeasureError(f"{path}: {name} has {len(entries[name])} values, expected 1")
    points = entries["edge_points"][0]
    for name in EDGE_KEYS:
        if points != round(points) or len(entries[name]) != points:
            raise MeasureError(f"{path}: edge_points = {points:g} but {name} has "
                               f"{len(entries[name])} values")
    points = entries["table_points"][0]
    if points != round(points) or len(entries["table_vgs"]) != points:
        raise MeasureError(f"{path}: table_points = {points:g} but table_vgs has "
                           f"{len(entries['table_vgs'])} values")

    parameters = Parameters(
        flo=entries["flo"][0], vdd=entries["vdd"][0], c_rf=entries["c_rf"][0],
        r_source=entries["r_source"][0], r_load=entries["r_load"][0],
        c_bb=entries["c_bb"], gate_up=entries["gate_up"], gate_down=entries["gate_down"],
        gate_rise=entries["gate_rise"], gate_fall=entries["gate_fall"],
        edge_levels=entries["edge_levels"], rise_shape=entries["rise_shape"],
        fall_shape=entries["fall_shape"],
        table_vgs=np.array(entries["table_vgs"]),
        conductance=[np.array(entries[f"conductance{k}"]) for k in range(PATHS)])
    return check(parameters, source=str(path))


# Icarus

def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("iverilog and vvp must be on the PATH")
    sources = [MODEL_FOLDER / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
    binary = Path(folder) / "caltaper_filter.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)]
                            + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog: {(result.stderr or result.stdout).strip()}")
    return binary


def run_model(parameters, folder, name="model", centre=None, offset=measure.TONE_OFFSET,
              voc=measure.TONE_VOC, start=None, stop=None, step=STEP):
    """Run the model with three tones and return the time and v(rf) columns of its window."""
    folder = Path(folder)
    centre = parameters.flo if centre is None else centre
    start = filter_start(parameters.flo) if start is None else start
    stop = start + WINDOW if stop is None else stop
    parameter_file = folder / f"{name}.par"
    samples = folder / f"{name}.dat"
    write_parameters(parameter_file, parameters)
    binary = compile_model(folder)
    samples.unlink(missing_ok=True)

    arguments = [f"+params={parameter_file.name}", f"+out={samples.name}",
                 f"+step={step:.6e}", f"+centre={centre:.9e}", f"+offset={offset:.9e}",
                 f"+voc={voc:.9e}", f"+start={start:.9e}", f"+stop={stop:.9e}"]
    result = subprocess.run(["vvp", "-n", str(binary.resolve())] + arguments, cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "FATAL" in line or "caltaper_filter:" in line or "ERROR" in line]
    if result.returncode != 0 or failed:
        raise MeasureError(f"vvp: {failed[0] if failed else f'exited with {result.returncode}'}")
    return measure.read_wrdata(samples, measure.FILTER_COLUMNS)


def filter_start(flo):
    """Window start of the transistor filter bench, which waits longer at the low LO end."""
    return 32e-9 if flo > 0.7e9 else 78e-9


def model_figures(parameters, folder, name="model"):
    """Centre loss and rejection of the model, measured as the transistor filter bench does."""
    columns = run_model(parameters, folder, name)
    figures, _ = measure.filter_figures(columns, parameters.flo)
    return figures


# parameters from transistor runs

def crossing_phases(moments, period):
    """Mean time of a periodic event within one period, from its crossings."""
    if len(moments) == 0:
        raise MeasureError("no crossings to take a phase from")
    return measure.circular_phase(moments, 0.0, period) * period


def edge_offsets(time, value, vdd, direction, level):
    """Time from each complete edge's half-supply crossing to its crossing of a share of vdd.

    The crossing taken is the one on the same edge nearest the middle: the
    last before it below half supply, the first after it above.
    """
    middles = measure.crossings(time, value, vdd / 2, direction)
    opposite = measure.crossings(time, value, vdd / 2, -direction)
    moments = measure.crossings(time, value, level * vdd, direction)
    before = (level < 0.5) == (direction == measure.RISING)
    offsets = []
    for middle in middles:
        earlier = opposite[opposite < middle]
        later = opposite[opposite > middle]
        if earlier.size == 0 or later.size == 0:
            continue
        if before:
            found = moments[(moments <= middle) & (moments > earlier[-1])]
            if found.size:
                offsets.append(found[-1] - middle)
        else:
            found = moments[(moments >= middle) & (moments < later[0])]
            if found.size:
                offsets.append(found[0] - middle)
    return np.array(offsets)


def edge_shapes(time, gates, vdd, rise, fall, levels=EDGE_LEVELS):
    """Mean crossing offsets of every edge at each level, in units of its gate's 20 to 80% time."""
    shapes = {}
    for name, direction, scale in (("rise_shape", measure.RISING, rise),
                                   ("fall_shape", measure.FALLING, fall)):
        shape = []
        for level in levels:
            offsets = [edge_offsets(time, gate, vdd, direction, level) / scale[k]
                       for k, gate in enumerate(gates)]
            if any(offset.size == 0 for offset in offsets):
                raise MeasureError(f"a gate's {name.split('_')[0]} edges never cross "
                                   f"{level:.0%} of the supply")
            shape.append(float(np.mean(np.concatenate(offsets))))
        shapes[name] = shape
    shapes["edge_levels"] = list(levels)
    return shapes


def gate_parameters(time, gates, vdd, flo, shapes=True):
    """Half-supply crossings, 20 to 80% edges, high time and edge shape of each gate."""
    period = 1.0 / flo
    values = {"gate_up": [], "gate_down": [], "gate_rise": [], "gate_fall": []}
    for k, gate in enumerate(gates):
        rises = measure.crossings(time, gate, vdd / 2, measure.RISING)
        falls = measure.crossings(time, gate, vdd / 2, measure.FALLING)
        if rises.size < 2 or falls.size < 2:
            raise MeasureError(f"g{k} has {rises.size} rising and {falls.size} falling "
                               f"crossings in the window, at least 2 of each needed")
        rise = measure.edge_durations(time, gate, vdd, measure.RISING, f"g{k}")
        fall = measure.edge_durations(time, gate, vdd, measure.FALLING, f"g{k}")
        if rise.size == 0 or fall.size == 0:
            raise MeasureError(f"g{k} has no complete edge in the window")
        values["gate_up"].append(crossing_phases(rises, period))
        values["gate_down"].append(crossing_phases(falls, period))
        values["gate_rise"].append(float(rise.mean()))
        values["gate_fall"].append(float(fall.mean()))
    if shapes:
        values.update(edge_shapes(time, gates, vdd, values["gate_rise"], values["gate_fall"]))
    return values


def conductance_table(vgs, currents, difference):
    """Conductance of each path from its current at a small drain-source difference."""
    vgs = np.asarray(vgs, float)
    tables = []
    for k, current in enumerate(currents):
        conductance = np.abs(np.asarray(current, float)) / difference
        if not conductance[-1] > 0:
            raise MeasureError(f"path {k} switch conducts nothing at {vgs[-1]:.3f} V")
        falls = np.flatnonzero(np.diff(conductance) < 0)
        if falls.size:
            raise MeasureError(f"path {k} switch conductance falls from {vgs[falls[0]]:.3f} "
                               f"to {vgs[falls[0] + 1]:.3f} V")
        tables.append(conductance)
    return tables


def on_conductance(vgs, tables, vdd):
    """Conductance of each path with its gate at vdd."""
    return [float(np.interp(vdd, vgs, table)) for table in tables]


def rejection_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def spread(values):
    """Largest minus least over the mean, in percent."""
    values = np.asarray(values, float)
    if values.size < 2 or not (values > 0).all():
        raise MeasureError(f"spread needs two or more positive values, got {values}")
    return float((values.max() - values.min()) / values.mean() * 100)
