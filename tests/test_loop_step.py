"""Known-answer tests of the startup bench's duty step and of the loop-step comparison."""

import math

import numpy as np
import pytest

from caltaper import loop_step, measure
from caltaper.loop_step import Case
from caltaper.measure import MeasureError
from test_measure import NS, PS, VDD, FLO, run_post, square, write_wrdata
from test_receiver import CLOCK, duty_columns

EN_FALL = 60 * NS
EN_RISE = 70 * NS
STEP_AT = 110 * NS + CLOCK / 4
SETTLED = -0.4 * PS
RINGING = 20 * NS


# synthetic startup runs with a source step

def stepped_clock(grid, size, at=STEP_AT, again=None):
    """Bench clock whose high time grows by size from the cycle rising at at (and again from again)."""
    toggles = []
    for rise in np.arange(CLOCK / 4, grid[-1] + CLOCK, CLOCK):
        high = CLOCK / 2 + (size if rise >= at - 1 * PS else 0.0)
        if again is not None and rise >= again - 1 * PS:
            high += size
        toggles += [rise, rise + high]
    return -0.6 + square(grid, toggles, 1.2, edge=50 * PS)


def ringing(jump, lobe, zeta):
    """ck duty error: settled, the receiver's jump for 1 ns, then a second-order return from its peak."""
    omega = 2 * math.pi / RINGING
    decay = zeta * omega / math.sqrt(1 - zeta ** 2)
    peak = STEP_AT + 3.5 * NS

    def error(moment):
        if moment < STEP_AT:
            return SETTLED
        if moment < STEP_AT + 1 * NS:
            return SETTLED + jump
        if moment < peak:
            return SETTLED + lobe
        phase = omega * (moment - peak)
        return SETTLED + lobe * math.exp(-decay * (moment - peak)) * (
            math.cos(phase) + decay / omega * math.sin(phase))
    return error


def stepped_run(error, size=4 * PS, **clock):
    columns = duty_columns(lambda moment: SETTLED, error, en_fall=EN_FALL, en_rise=EN_RISE)
    columns[1] = stepped_clock(columns[0], size, **clock)
    return columns


def overshoot_of(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# implied margin of a second-order loop

@pytest.mark.parametrize("overshoot, margin", [
    (overshoot_of(0.5), 51.83), (overshoot_of(0.7), 65.16), (0.0, 76.35), (0.13, 55.29),
])
def test_implied_margin_known_answers(overshoot, margin):
    assert measure.implied_margin(overshoot) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("overshoot", [-0.01, 1.0, math.nan, math.inf])
def test_implied_margin_rejects_garbled_overshoot(overshoot):
    with pytest.raises(MeasureError):
        measure.implied_margin(overshoot)


# source step

@pytest.mark.parametrize("size", [4 * PS, -3 * PS])
def test_source_step_found_with_its_sign(size):
    columns = stepped_run(lambda moment: SETTLED, size=size)
    start, found = measure.source_step(columns[0], columns[1])
    assert start == pytest.approx(STEP_AT, abs=0.1 * CLOCK)
    assert found == pytest.approx(size, abs=0.01 * PS)


def test_source_without_step():
    columns = duty_columns(lambda moment: SETTLED, lambda moment: SETTLED)
    assert measure.source_step(columns[0], columns[1]) is None


def test_source_with_two_steps_fails():
    columns = stepped_run(lambda moment: SETTLED, again=STEP_AT + 10 * NS)
    with pytest.raises(MeasureError, match="changes 2 times"):
        measure.source_step(columns[0], columns[1])


def test_source_step_too_small_fails():
    columns = stepped_run(lambda moment: SETTLED, size=0.2 * PS)
    with pytest.raises(MeasureError, match="below"):
        measure.source_step(columns[0], columns[1])


# the loop's return

@pytest.mark.parametrize("lobe", [1.2 * PS, -1.2 * PS])
@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_step_overshoot_known_answer(lobe, zeta):
    columns = stepped_run(ringing(-4 * PS, lobe, zeta))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert figures["step_source_ps"] == pytest.approx(4, abs=0.01)
    assert figures["step_jump_ps"] == pytest.approx(-4, abs=0.01)
    assert figures["step_return_ps"] == pytest.approx(lobe / PS, rel=0.05)
    assert figures["step_overshoot_pct"] == pytest.approx(100 * overshoot_of(zeta), abs=1.0)
    assert figures["step_margin_deg"] == pytest.approx(
        measure.implied_margin(figures["step_overshoot_pct"] / 100), abs=1e-9)
    assert figures["duty_ps"] == pytest.approx(SETTLED / PS, abs=0.01)
    assert "duty_settled_ns" in figures


def test_overdamped_return_has_no_overshoot():
    decay = lambda moment: SETTLED + (0 if moment < STEP_AT else
                                      -1.5 * PS * math.exp(-(moment - STEP_AT) / (60 * NS)))
    figures, problems = measure.startup_figures(stepped_run(decay), VDD, FLO)
    assert problems == []
    assert figures["step_overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_margin_deg"] == pytest.approx(76.35, abs=0.01)
    assert figures["step_residual_ps"] == pytest.approx(-1.5 * math.exp(-32 / 60), abs=0.1)


def test_step_overshoot_is_taken_after_the_peak():
    # a dip on the far side before the lobe's peak is the receiver's, not overshoot
    def error(moment):
        if STEP_AT + 3 * NS <= moment < STEP_AT + 6 * NS:
            return SETTLED - 0.5 * PS
        if STEP_AT + 6 * NS <= moment < STEP_AT + 12 * NS:
            return SETTLED + 1 * PS
        return SETTLED
    figures, problems = measure.startup_figures(stepped_run(error), VDD, FLO)
    assert problems == []
    assert figures["step_return_ps"] == pytest.approx(1, abs=0.01)
    assert figures["step_overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_undamped_return_keeps_the_other_figures():
    def error(moment):
        if moment < STEP_AT + 3 * NS:
            return SETTLED
        return SETTLED + (1 * PS if int((moment - STEP_AT - 3 * NS) // (8 * NS)) % 2 == 0 else -1 * PS)
    figures, problems = measure.startup_figures(stepped_run(error), VDD, FLO)
    assert figures["step_overshoot_pct"] == pytest.approx(100)
    assert figures.get("step_margin_deg", 0) < 0.1 and "duty_settled_ns" in figures


def test_step_window_too_short_fails():
    columns = stepped_run(ringing(-4 * PS, 1.2 * PS, 0.5), at=140 * NS + CLOCK / 4)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "step_overshoot_pct" not in figures and "duty_settled_ns" in figures
    assert any("at least 25 ns" in problem for problem in problems)


def test_step_without_return_fails():
    figures, problems = measure.startup_figures(stepped_run(lambda moment: SETTLED), VDD, FLO)
    assert "step_overshoot_pct" not in figures
    assert any("below" in problem for problem in problems)


def test_step_before_en_rises_fails():
    columns = stepped_run(lambda moment: SETTLED, at=50 * NS + CLOCK / 4)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "step_overshoot_pct" not in figures
    assert any("before en rises" in problem for problem in problems)


def test_en_segment_ends_at_the_step():
    # a duty that only settles after the step fails duty_settled
    columns = stepped_run(lambda moment: SETTLED + (1 * PS if moment < STEP_AT - 5 * NS else 0))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "duty_settled_ns" not in figures
    assert any("segment B" in problem for problem in problems)


def test_startup_post_prints_step(tmp_path):
    columns = stepped_run(ringing(-4 * PS, 1.2 * PS, 0.5))
    write_wrdata(tmp_path / "startup.dat", measure.STARTUP_DUTY_COLUMNS, columns)
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["step_overshoot_pct"] == pytest.approx(100 * overshoot_of(0.5), abs=1.0)
    for name in ("ready_ns", "duty_ps", "duty_settled_ns", "step_margin_deg"):
        assert name in figures


# comparison with dcc_loop

@pytest.mark.parametrize("overshoot, dcc, difference, agrees", [
    (13.0, 62.9, 62.9 - 55.29, True),
    (13.0, 70.0, 70.0 - 55.29, False),
    (13.0, 44.0, 44.0 - 55.29, False),
    (0.0, 95.0, 0.0, True),
    (0.0, 70.0, 70.0 - 76.35, True),
    (0.0, 60.0, 60.0 - 76.35, False),
])
def test_case_difference(overshoot, dcc, difference, agrees):
    case = Case("ss_cold", 1e9, overshoot, measure.implied_margin(overshoot / 100), dcc)
    assert case.difference == pytest.approx(difference, abs=0.01)
    assert case.agrees is agrees


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_in_both_orders(order):
    cases = [Case("tt", 1e9, 3.0, measure.implied_margin(0.03), 70.0),
             Case("ss_cold", 1e9, 13.0, measure.implied_margin(0.13), 75.0),
             Case("ss_hot", 0.4e9, 0.0, 76.35, 90.0)][::order]
    assert loop_step.worst(cases).corner == "ss_cold"
    assert loop_step.least_margin(cases).corner == "tt"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        loop_step.worst([])


def write_logs(folder, startup, dcc):
    (folder / "post.log").write_text(startup)
    (folder / "command.log").write_text(dcc)
    return folder / "post.log", folder / "command.log"


def test_case_from_logs(tmp_path):
    startup, dcc = write_logs(tmp_path, "duty_ps = -0.1\nstep_overshoot_pct = 13.0000\n"
                              "step_margin_deg = 55.2870\n", "phase_margin_deg = 62.9183\n")
    case = loop_step.case("ss_cold", 1e9, startup, dcc)
    assert case.difference == pytest.approx(62.9183 - 55.287, abs=1e-3) and case.agrees


@pytest.mark.parametrize("startup, dcc, message", [
    ("step_overshoot_pct = 13\n", "phase_margin_deg = 60\n", "no step_margin_deg"),
    ("step_overshoot_pct = 13\nstep_margin_deg = 55.287\n", "", "no phase_margin_deg"),
    ("step_overshoot_pct = x\nstep_margin_deg = 55.287\n", "phase_margin_deg = 60\n", "not a number"),
    ("step_overshoot_pct = nan\nstep_margin_deg = 55.287\n", "phase_margin_deg = 60\n", "not finite"),
    ("step_overshoot_pct = 13\nstep_margin_deg = 65\n", "phase_margin_deg = 60\n", "does not follow"),
    ("step_overshoot_pct = 13\nstep_overshoot_pct = 13\nstep_margin_deg = 55.287\n",
     "phase_margin_deg = 60\n", "twice"),
])
def test_case_from_garbled_logs(tmp_path, startup, dcc, message):
    startup, dcc = write_logs(tmp_path, startup, dcc)
    with pytest.raises(MeasureError, match=message):
        loop_step.case("ss_cold", 1e9, startup, dcc)


def test_case_from_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop_step.case("ss_cold", 1e9, tmp_path / "post.log", tmp_path / "command.log")
