"""Known-answer tests of the receiver's duty settling and the dcc_loop arithmetic."""

import importlib.util
import math

import numpy as np
import pytest

from caltaper import measure
from caltaper.measure import MeasureError
from test_measure import (CASES, FLO, NS, PS, RUN, VDD, run_post, running, square,
                          startup_columns, write_wrdata)

spec = importlib.util.spec_from_file_location("dcc_loop", CASES.parents[1] / "benches" / "dcc_loop.py")
dcc_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcc_loop)

CLOCK = 0.5 / FLO


# startup duty

def duty_columns(error_a, error_b, en_fall=80 * NS, en_rise=100 * NS):
    """Startup columns with ck and ckb whose duty error is error_a(t) before en falls, error_b(t) after it rises."""
    columns = startup_columns(running((12 * NS, en_fall), (en_rise + 3 * NS, RUN)),
                              en_fall=en_fall, en_rise=en_rise)
    grid = columns[0]
    toggles = []
    for start in np.arange(CLOCK / 4, RUN - CLOCK, CLOCK):
        if start < 5 * NS or en_fall <= start < en_rise + 2 * NS:
            continue
        error = error_a(start) if start < en_fall else error_b(start)
        toggles += [start, start + CLOCK / 2 + error]
    ck = square(grid, toggles, VDD)
    return columns + [ck, VDD - ck]


def decay(start, size, lag):
    return lambda moment: size * math.exp(-(moment - start) / lag)


def settle_time(start, size, lag):
    return lag * math.log(size / measure.DUTY_TOLERANCE)


@pytest.mark.parametrize("lag_a, lag_b", [(6 * NS, 3 * NS), (2 * NS, 6 * NS)])
def test_duty_settled_picks_later_segment(lag_a, lag_b):
    size = 5 * PS
    columns = duty_columns(decay(5 * NS, size, lag_a), decay(102 * NS, -size, lag_b))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    ramp = 5 * NS + settle_time(5 * NS, size, lag_a)
    enable = 2 * NS + settle_time(102 * NS, size, lag_b)
    assert figures["duty_settled_ramp_ns"] == pytest.approx(ramp / NS, abs=2 * CLOCK / NS)
    assert figures["duty_settled_en_ns"] == pytest.approx(enable / NS, abs=2 * CLOCK / NS)
    assert figures["duty_settled_ns"] == max(figures["duty_settled_ramp_ns"],
                                             figures["duty_settled_en_ns"])
    assert figures["duty_ps"] == pytest.approx(0, abs=0.05)


def test_duty_settled_value_is_not_zero():
    offset = 3 * PS
    columns = duty_columns(lambda moment: offset, lambda moment: offset)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert figures["duty_ps"] == pytest.approx(3, abs=0.01)
    assert figures["duty_settled_en_ns"] == pytest.approx(2, abs=CLOCK / NS)


def test_duty_leaves_out_the_cycle_that_en_cuts_short():
    en_fall = 80 * NS
    columns = duty_columns(lambda moment: 0.5 * PS if moment > en_fall - CLOCK else 0.0,
                           lambda moment: 0.0, en_fall=en_fall)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == []
    assert figures["duty_ps"] == pytest.approx(0, abs=0.01)


def test_duty_counts_a_cycle_one_period_before_en_falls():
    en_fall = 80 * NS
    columns = duty_columns(
        lambda moment: 0.5 * PS if en_fall - 2.2 * CLOCK < moment < en_fall - 1.2 * CLOCK else 0.0,
        lambda moment: 0.0, en_fall=en_fall)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "duty_settled_ns" not in figures
    assert any("segment A" in problem and "not settled" in problem for problem in problems)


def test_duty_not_settled_fails():
    columns = duty_columns(lambda moment: 0.0, decay(102 * NS, 5 * PS, 30 * NS))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "duty_settled_ns" not in figures
    assert any("segment B" in problem and "not settled" in problem for problem in problems)


def test_duty_ripple_above_tolerance_fails():
    columns = duty_columns(lambda moment: 0.3 * PS * (-1) ** round(moment / CLOCK),
                           lambda moment: 0.0)
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert "duty_settled_ns" not in figures
    assert any("segment A" in problem for problem in problems)


def test_startup_without_ck_has_no_duty():
    columns = startup_columns(running((12 * NS, 80 * NS), (103 * NS, RUN)))
    figures, problems = measure.startup_figures(columns, VDD, FLO)
    assert problems == [] and "duty_settled_ns" not in figures


def test_startup_post_duty(tmp_path):
    columns = duty_columns(decay(5 * NS, 4 * PS, 4 * NS), decay(102 * NS, 4 * PS, 4 * NS))
    write_wrdata(tmp_path / "startup.dat", measure.STARTUP_DUTY_COLUMNS, columns)
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["duty_settled_ns"] == pytest.approx(
        (5 * NS + settle_time(0, 4 * PS, 4 * NS)) / NS, abs=CLOCK / NS)


def test_startup_post_ready_without_settled_duty(tmp_path):
    # the divider is ready, so rx_startup keeps its figure, and duty_settled fails unmeasured
    columns = duty_columns(lambda moment: 0.0, decay(102 * NS, 5 * PS, 30 * NS))
    write_wrdata(tmp_path / "startup.dat", measure.STARTUP_DUTY_COLUMNS, columns)
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ready_ns" in figures and "duty_settled_ns" not in figures
    assert "not settled" in result.stderr


def test_startup_post_duty_garbled(tmp_path):
    columns = duty_columns(lambda moment: 0.0, lambda moment: 0.0)
    write_wrdata(tmp_path / "startup.dat", measure.STARTUP_DUTY_COLUMNS, columns)
    text = (tmp_path / "startup.dat").read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0] + " x"
    (tmp_path / "startup.dat").write_text("\n".join(text) + "\n")
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0 and figures == {}


def test_startup_post_duty_missing(tmp_path):
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr


# dcc_loop arithmetic

@pytest.mark.parametrize("currents, means, expected", [
    ([0.0, -4e-6, 4e-6], [0.01, 0.04, -0.02], 4e-6 / 3),
    ([4e-6, 0.0, -4e-6], [-0.02, 0.01, 0.04], 4e-6 / 3),
    ([0.0, -4e-6, 4e-6], [-0.01, 0.02, -0.04], -4e-6 / 3),
])
def test_operating_current(currents, means, expected):
    assert dcc_loop.operating_current(currents, means) == pytest.approx(expected)


@pytest.mark.parametrize("means", [[0.01, 0.04, 0.02], [-0.01, -0.04, -0.02]])
def test_operating_current_out_of_range(means):
    with pytest.raises(MeasureError, match="stays"):
        dcc_loop.operating_current([0.0, -4e-6, 4e-6], means)


def test_conversion_both_orders():
    assert dcc_loop.conversion(1e-6, 2e-6, 0.02, 0.01) == pytest.approx(-1e4)
    assert dcc_loop.conversion(2e-6, 1e-6, 0.01, 0.02) == pytest.approx(-1e4)
    with pytest.raises(MeasureError):
        dcc_loop.conversion(1e-6, 1e-6, 0.02, 0.01)


def integrator_with_pole(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole))


@pytest.mark.parametrize("unity, pole", [(10e6, 1e9), (10e6, 17.32e6), (10e6, 10e6)])
def test_phase_margin_known_answer(unity, pole):
    frequency = np.logspace(4, 10, 601)
    loop = integrator_with_pole(frequency, unity, pole)
    crossing, margin = dcc_loop.phase_margin(frequency, loop)

    # exact crossing of an integrator with one pole
    ratio = unity / pole
    exact = pole * math.sqrt((math.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    assert crossing == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / pole)), abs=0.3)


def test_loop_gain_sign_and_lag():
    frequency = np.logspace(4, 10, 601)
    admittance = integrator_with_pole(frequency, 10e6, 1e12) / 1e4
    loop = dcc_loop.loop_gain(frequency, admittance, -1e4, 5e-9)
    crossing, margin = dcc_loop.phase_margin(frequency, loop)
    lag = math.degrees(math.atan(2 * math.pi * crossing * 5e-9))
    assert margin == pytest.approx(90 - lag, abs=0.3)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(MeasureError, match="negative feedback"):
        dcc_loop.phase_margin(frequency, -integrator_with_pole(frequency, 10e6, 1e9))


def test_phase_margin_low_gain_fails():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(MeasureError, match="not above one"):
        dcc_loop.phase_margin(frequency, integrator_with_pole(frequency, 1e3, 1e9))


def test_phase_margin_bad_frequencies_fail():
    with pytest.raises(MeasureError, match="increasing"):
        dcc_loop.phase_margin([1e4, 1e4, 1e5], [10, 5, 0.1])


def test_step_lag_first_order():
    period = CLOCK
    time = np.arange(0, 40 * NS, 1 * PS)
    lag = 2 * NS
    step = 10 * NS
    response = np.where(time < step, 0.0, 0.05 * (1 - np.exp(-(time - step) / lag)))
    assert dcc_loop.step_lag(time, response, step, 38 * NS, period) == pytest.approx(lag, rel=0.05)


def test_step_lag_no_change_fails():
    time = np.arange(0, 40 * NS, 1 * PS)
    with pytest.raises(MeasureError, match="does not move"):
        dcc_loop.step_lag(time, np.zeros_like(time), 10 * NS, 38 * NS, CLOCK)


def test_read_ac_rejects_garbled(tmp_path):
    path = tmp_path / "dcc_ac.dat"
    path.write_text(" frequency gain_re gain_im\n 1e4 1 x\n 1e5 1 2\n")
    with pytest.raises(MeasureError):
        dcc_loop.read_ac(path)
    path.write_text(" time gain_re gain_im\n 1e4 1 0\n 1e5 1 2\n")
    with pytest.raises(MeasureError, match="expected frequency"):
        dcc_loop.read_ac(path)
    with pytest.raises(MeasureError, match="no such file"):
        dcc_loop.read_ac(tmp_path / "none.dat")


def test_dcc_loop_needs_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    assert measure.post("dcc_loop", dcc_loop.compute) == 1
