"""Known-answer tests of the filter model and its parameter file."""

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from caltaper import jitter, model
from caltaper.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

FLO = 1e9
PERIOD = 1 / FLO
VDD = 1.2
PS = 1e-12

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


def parameters(conductance, c_rf=1e-16, c_bb=27e-12, edge=2 * PS):
    # pulses placed half a step off the grid, so none lands on a time point
    up = [0.25 * PS + k * PERIOD / 4 for k in range(model.PATHS)]
    return model.Parameters(
        flo=FLO, vdd=VDD, c_rf=c_rf, c_bb=[c_bb] * model.PATHS,
        gate_up=up, gate_down=[moment + PERIOD / 4 for moment in up],
        gate_rise=[edge] * model.PATHS, gate_fall=[edge] * model.PATHS,
        table_vgs=np.array([0.0, VDD / 2 - 1e-6, VDD / 2 + 1e-6, 2 * VDD]),
        conductance=conductance)


def ideal_switches(on=1e3):
    return [np.array([0.0, 0.0, on, on])] * model.PATHS


# known answers

def rc_response(frequency, c_rf, r_switch, c_bb):
    """RF node over the Thevenin voltage: 25 ohm into C_rf shunted by R_switch and C_bb in series."""
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * c_rf + 1 / (r_switch + 1 / (1j * omega * c_bb))
    return abs(1 / (1 + 25 * admittance))


def n_path_response(tau, on_time=PERIOD / 4, points=4000):
    """Fundamental of v(rf) over the Thevenin voltage at the LO, ideal switches.

    While its switch is on, a capacitor follows tau dv/dt = v_th - v, and it
    holds its voltage otherwise, so the periodic solution is closed form.
    v(rf) is the voltage of whichever capacitor is connected, or v_th itself
    in the gaps between the pulses.
    """
    omega = 2 * math.pi * FLO
    quarter = PERIOD / 4
    pole = 1 + 1j * omega * tau
    decay = math.exp(-on_time / tau)
    coefficient = 0j
    for k in range(4):
        start = k * quarter
        phasor = cmath.exp(1j * omega * start)
        held = (phasor * (cmath.exp(1j * omega * on_time) - decay) / pole).real / (1 - decay)
        s = (np.arange(points) + 0.5) * on_time / points
        v = held * np.exp(-s / tau) + (phasor * (np.exp(1j * omega * s) - np.exp(-s / tau)) / pole).real
        coefficient += 2 / PERIOD * np.sum(v * np.exp(-1j * omega * (start + s))) * on_time / points

        # the source alone in the gap
        gap = start + on_time + (np.arange(points) + 0.5) * (quarter - on_time) / points
        coefficient += 2 / PERIOD * np.sum(np.cos(omega * gap) * np.exp(-1j * omega * gap)) \
            * (quarter - on_time) / points
    return abs(coefficient)


def test_n_path_closed_form_limit():
    # with a large capacitor the window average of the window average: (sin(pi/4) / (pi/4))^2
    assert n_path_response(1e-6) == pytest.approx((math.sin(math.pi / 4) / (math.pi / 4)) ** 2, rel=1e-3)


@needs_icarus
def test_single_switch_always_on_is_an_rc(tmp_path):
    c_rf, r_switch, c_bb = 2e-12, 5.0, 5e-12
    tables = [np.full(4, 1 / r_switch)] + [np.zeros(4)] * 3
    figures = model.model_figures(parameters(tables, c_rf=c_rf, c_bb=c_bb), tmp_path)

    centre = rc_response(FLO, c_rf, r_switch, c_bb)
    below = rc_response(FLO - 200e6, c_rf, r_switch, c_bb)
    above = rc_response(FLO + 200e6, c_rf, r_switch, c_bb)
    assert figures["centre_loss_db"] == pytest.approx(-20 * math.log10(centre), abs=0.03)
    assert figures["rejection_below_db"] == pytest.approx(20 * math.log10(centre / below), abs=0.03)
    assert figures["rejection_above_db"] == pytest.approx(20 * math.log10(centre / above), abs=0.03)


@needs_icarus
def test_ideal_n_path_centre_loss(tmp_path):
    figures = model.model_figures(parameters(ideal_switches()), tmp_path)
    expected = -20 * math.log10(n_path_response(25 * 27e-12))
    assert figures["centre_loss_db"] == pytest.approx(expected, abs=0.05)
    assert figures["rejection_below_db"] > 6
    assert figures["rejection_above_db"] > 6


@needs_icarus
def test_swapped_gate_edges_move_the_centre(tmp_path):
    # up and down swapped make 75% pulses, which short most of the tone
    right = parameters(ideal_switches())
    wrong = parameters(ideal_switches())
    wrong.gate_up, wrong.gate_down = right.gate_down, right.gate_up
    loss = model.model_figures(wrong, tmp_path)["centre_loss_db"]
    assert loss > model.model_figures(right, tmp_path)["centre_loss_db"] + 3


# gate waveforms from a transient

def trapezoids(time, up, down, rise, fall):
    """Periodic gate with linear edges, crossing half supply at up and down."""
    ramp_up, ramp_down = rise / 0.6, fall / 0.6
    points = []
    for start in np.arange(-2, 12) * PERIOD:
        points += [(start + up - ramp_up / 2, 0), (start + up + ramp_up / 2, VDD),
                   (start + down - ramp_down / 2, VDD), (start + down + ramp_down / 2, 0)]
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def test_gate_parameters_known_answer():
    time = np.arange(0, 10 * PERIOD, 0.5 * PS)
    ups = [100 * PS, 355 * PS, 600 * PS, 845 * PS]
    gates = [trapezoids(time, up, up + 240 * PS, 40 * PS + k * PS, 50 * PS - k * PS)
             for k, up in enumerate(ups)]
    found = model.gate_parameters(time, gates, VDD, FLO)
    for k, up in enumerate(ups):
        assert found["gate_up"][k] == pytest.approx(up, abs=0.05 * PS)
        assert found["gate_down"][k] == pytest.approx((up + 240 * PS) % PERIOD, abs=0.05 * PS)
        assert found["gate_rise"][k] == pytest.approx((40 + k) * PS, abs=0.1 * PS)
        assert found["gate_fall"][k] == pytest.approx((50 - k) * PS, abs=0.1 * PS)


def test_edge_shape_of_linear_edges():
    # a linear edge crosses level L at (L - 0.5) / 0.6 of its 20 to 80% time
    time = np.arange(0, 10 * PERIOD, 0.25 * PS)
    gates = [trapezoids(time, 100 * PS + k * PERIOD / 4, 340 * PS + k * PERIOD / 4,
                        (40 + 5 * k) * PS, 60 * PS) for k in range(model.PATHS)]
    found = model.gate_parameters(time, gates, VDD, FLO)
    levels = np.array(found["edge_levels"])
    assert found["rise_shape"] == pytest.approx((levels - 0.5) / 0.6, abs=0.01)
    assert found["fall_shape"] == pytest.approx((0.5 - levels) / 0.6, abs=0.01)


@needs_icarus
def test_edge_shape_sets_the_on_time(tmp_path):
    # Switches close above 90% of the supply. The edges take 10 times their
    # 4 ps 20 to 80% time from 70 to 75% and then cross 90% steeply, 40.6 ps
    # from their middles, so a 240 ps pulse closes its switch for 158.8 ps.
    # The steep part keeps the crossing within 0.4 ps while the three tones
    # move the switch's source by up to 0.1 V.
    tables = [np.array([0.0, 0.0, 1e3, 1e3])] * model.PATHS
    shaped = parameters(tables, edge=4 * PS)
    shaped.gate_down = [moment + 240 * PS for moment in shaped.gate_up]
    shaped.table_vgs = np.array([0.0, 0.9 * VDD - 1e-6, 0.9 * VDD + 1e-6, 2 * VDD])
    shaped.edge_levels = [0.0, 0.2, 0.5, 0.7, 0.75, 0.95, 1.0]
    shaped.rise_shape = [-5 / 6, -0.5, 0.0, 1 / 3, 10.0, 10.2, 10.25]
    shaped.fall_shape = [5 / 6, 0.5, 0.0, -1 / 3, -10.0, -10.2, -10.25]
    figures = model.model_figures(shaped, tmp_path)
    expected = -20 * math.log10(n_path_response(25 * 27e-12, 158.8 * PS))
    assert figures["centre_loss_db"] == pytest.approx(expected, abs=0.02)


def test_gate_parameters_need_edges():
    time = np.arange(0, 10 * PERIOD, 0.5 * PS)
    gates = [np.zeros_like(time)] * model.PATHS
    with pytest.raises(MeasureError, match="g0"):
        model.gate_parameters(time, gates, VDD, FLO)


# switch tables and figures

def test_conductance_table_known_answer():
    vgs = np.array([0.0, 0.6, 1.2])
    tables = model.conductance_table(vgs, [np.array([0, -1e-5, -2e-4])] * 4, 1e-3)
    assert tables[0] == pytest.approx([0, 0.01, 0.2])
    assert model.on_conductance(vgs, tables, 0.9)[0] == pytest.approx(0.105)


@pytest.mark.parametrize("current", [[0, 2e-4, 1e-4], [0, 0, 0]])
def test_conductance_table_rejects(current):
    with pytest.raises(MeasureError, match="path 2"):
        model.conductance_table([0.0, 0.6, 1.2], [np.array([0, 1e-5, 2e-4])] * 2
                                + [np.array(current)] * 2, 1e-3)


@pytest.mark.parametrize("values", [[0.2, 0.1, 0.2, 0.2], [0.2, 0.2, 0.2, 0.1],
                                    [0.1, 0.2, 0.2, 0.2]])
def test_spread_both_orders(values):
    assert model.spread(values) == pytest.approx(0.1 / 0.175 * 100)


def test_spread_rejects_a_dead_path():
    with pytest.raises(MeasureError):
        model.spread([0.2, 0.2, 0.0, 0.2])


@pytest.mark.parametrize("first, second", [(7.5, 6.25), (6.25, 7.5)])
def test_rejection_error_both_orders(first, second):
    assert model.rejection_error(first, second) == pytest.approx(1.25)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    written = parameters(ideal_switches(0.25))
    model.write_parameters(tmp_path / "round.par", written)
    read = model.read_parameters(tmp_path / "round.par")
    assert read.gate_up == pytest.approx(written.gate_up)
    assert read.c_bb == pytest.approx(written.c_bb)
    assert read.conductance[3] == pytest.approx(written.conductance[3])


def test_parameter_file_case_reads():
    read = model.read_parameters(CASES / "model_good.par")
    assert read.flo == 1e9
    assert read.table_vgs[8] == pytest.approx(1.2)
    assert read.conductance[0][8] == pytest.approx(0.28)


@pytest.mark.parametrize("name, message", [
    ("model_missing_key.par", "no gate_fall"),
    ("model_not_a_number.par", "not a number"),
    ("model_falling_table.par", "conductance2 falls at point 2"),
    ("model_fall_shape.par", "fall_shape does not fall"),
    ("model_table_vgs.par", "table_vgs does not rise"),
    ("model_short_row.par", "gate_rise has 3 values"),
    ("model_binary.par", "not a text file"),
    ("model_absent.par", "no such file"),
])
def test_parameter_file_rejects(name, message):
    with pytest.raises(MeasureError, match=message):
        model.read_parameters(CASES / name)


@needs_icarus
def test_model_rejects_a_garbled_file(tmp_path):
    # the model reads the file itself, so it must stop on one the writer did not make
    binary = model.compile_model(tmp_path)
    garbled = tmp_path / "garbled.par"
    garbled.write_text((CASES / "model_not_a_number.par").read_text())
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={garbled}", "+out=x.dat",
                             "+step=1e-12", "+centre=1e9", "+offset=2e8", "+voc=0.06",
                             "+start=30e-9", "+stop=40e-9"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert "caltaper_filter:" in result.stdout + result.stderr
    assert not (tmp_path / "x.dat").exists()


# log of the bench's filter transient

def test_log_singular_matrix_recovered():
    # KLU's first try at the operating point, completed by gmin stepping
    jitter.check_log((CASES / "model_filter_singular.log").read_text())


def test_log_singular_matrix_unrecovered():
    text = (CASES / "model_filter_singular.log").read_text()
    text = text.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    with pytest.raises(MeasureError, match="singular matrix"):
        jitter.check_log(text)
