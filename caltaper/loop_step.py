"""The duty loop's margin from a known step against dcc_loop's, by corner and LO."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from caltaper.measure import MeasureError, implied_margin

TOLERANCE = 10.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Case:
    corner: str
    flo: float
    overshoot_pct: float
    step_margin_deg: float
    dcc_margin_deg: float

    @property
    def bound(self):
        """True where the return has no overshoot, so the step margin is only a lower bound."""
        return self.overshoot_pct == 0

    @property
    def difference(self):
        """dcc_loop's margin less the step's. A bound counts only where dcc_loop reads below it."""
        difference = self.dcc_margin_deg - self.step_margin_deg
        return min(difference, 0.0) if self.bound else difference

    @property
    def agrees(self):
        return abs(self.difference) <= TOLERANCE


def read_figures(path, names):
    """Figures printed as 'name = number' in a run log, each exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def case(corner, flo, startup_log, dcc_log):
    step = read_figures(startup_log, ("step_overshoot_pct", "step_margin_deg"))
    dcc = read_figures(dcc_log, ("phase_margin_deg",))
    overshoot = step["step_overshoot_pct"]
    if overshoot < 0:
        raise MeasureError(f"{startup_log}: negative overshoot {overshoot:g}%")
    expected = implied_margin(overshoot / 100)
    if abs(step["step_margin_deg"] - expected) > 0.01:
        raise MeasureError(f"{startup_log}: step_margin_deg = {step['step_margin_deg']:g} does not "
                           f"follow from {overshoot:g}% overshoot ({expected:.4f})")
    return Case(corner, flo, overshoot, step["step_margin_deg"], dcc["phase_margin_deg"])


def worst(cases):
    """The case whose margins differ most, a bound counted only where dcc_loop reads below it."""
    if not cases:
        raise MeasureError("no cases")
    return max(cases, key=lambda each: abs(each.difference))


def least_margin(cases):
    """The case where dcc_loop gives the least margin."""
    if not cases:
        raise MeasureError("no cases")
    return min(cases, key=lambda each: each.dcc_margin_deg)


def table(cases):
    lines = [f"{'corner':<12s} {'LO GHz':>6s} {'overshoot %':>11s} {'step deg':>9s} "
             f"{'dcc_loop deg':>12s} {'difference':>10s}  verdict"]
    for each in cases:
        margin = f"{'>=' if each.bound else ''}{each.step_margin_deg:.1f}"
        verdict = "agrees" if each.agrees else "DISAGREES"
        lines.append(f"{each.corner:<12s} {each.flo / 1e9:>6.1f} {each.overshoot_pct:>11.1f} "
                     f"{margin:>9s} {each.dcc_margin_deg:>12.1f} {each.difference:>+10.1f}  {verdict}")
    return "\n".join(lines)
