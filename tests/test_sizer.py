import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caltaper import chain, size
from caltaper.lambda_fit import Edge, FitError, equivalent_load, fit_edges, model_output, read_waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SS_HOT = chain.EdgeModel(size.SS_HOT_RISE_INT_PS, size.SS_HOT_THRESHOLD_V, size.SS_HOT_VDD_V, size.INPUT_RISE_PS)


# constant-taper optima

@pytest.mark.parametrize("lam, expected", [(0.0, 2.72), (0.5, 3.18), (1.0, 3.59)])
def test_delay_optimal_taper(lam, expected):
    rho = chain.delay_optimal_taper(lam)
    assert rho == pytest.approx(expected, rel=0.01)
    assert rho * (math.log(rho) - 1) == pytest.approx(lam, abs=1e-9)


def test_delay_optimal_taper_minimises_constant_taper_delay():
    # a constant-taper chain's delay goes as ln(Gamma_N) (rho + lambda) / ln(rho)
    rhos = np.linspace(1.5, 8.0, 200001)
    for lam in (0.0, 0.5, 1.0):
        best = rhos[np.argmin((rhos + lam) / np.log(rhos))]
        assert chain.delay_optimal_taper(lam) == pytest.approx(best, abs=1e-3)


def test_fom_optima_match_the_paper():
    assert chain.stochastic_optimal_taper(0.5) == pytest.approx(3.6, abs=0.05)
    assert chain.deterministic_optimal_taper(0.5) == pytest.approx(2.4, abs=0.05)
    assert chain.stochastic_optimal_taper(1.0) == pytest.approx(4.24, abs=0.005)
    assert chain.deterministic_optimal_taper(1.0) == pytest.approx(2.69, abs=0.005)


@pytest.mark.parametrize("lam", [0.5, 0.77, 1.0])
@pytest.mark.parametrize("gamma", [40.0, 54.0, 100.0, 1000.0])
def test_rounded_optimum_gives_the_best_constant_n(lam, gamma):
    for key, rho in (("fom_stochastic", chain.stochastic_optimal_taper(lam)),
                     ("fom_deterministic", chain.deterministic_optimal_taper(lam))):
        assert chain.best_stage_count(gamma, lam, "constant", key) == chain.rounded_stage_count(gamma, rho)


def test_four_stages_at_lambda_half_and_gamma_100():
    assert chain.rounded_stage_count(100, chain.stochastic_optimal_taper(0.5)) == 4
    assert chain.rounded_stage_count(100, chain.delay_optimal_taper(0.5)) == 4
    assert chain.best_stage_count(100, 0.5, "constant", "fom_stochastic") == 4
    assert chain.constant_taper(100, 4) == pytest.approx([3.16] * 4, abs=0.005)


# figures of merit

def test_figures_of_merit_known_answer():
    foms = chain.figures_of_merit([2.0, 5.0], 0.5)
    assert foms["power"] == pytest.approx(1 * 2.5 + 2 * 5.5)
    assert foms["stochastic"] == pytest.approx(2.5 / 1 + 5.5 / 2)
    assert foms["deterministic"] == pytest.approx(5.0 ** 2 / 1 + 11.0 ** 2 / 2)
    assert foms["fom_stochastic"] == pytest.approx(13.5 * 5.25)


def test_fom_order_of_tapers_matters():
    rising = chain.figures_of_merit([2.0, 5.0], 1.0)
    falling = chain.figures_of_merit([5.0, 2.0], 1.0)
    assert (rising["power"], rising["stochastic"], rising["deterministic"]) == pytest.approx((15.0, 6.0, 27.0))
    assert (falling["power"], falling["stochastic"], falling["deterministic"]) == pytest.approx((21.0, 6.6, 37.8))


# products

@pytest.mark.parametrize("gamma", [1.0, 7.5, 40.0, 100.0])
@pytest.mark.parametrize("stages", [1, 2, 5, 8])
def test_taper_products(gamma, stages):
    assert np.prod(chain.constant_taper(gamma, stages)) == pytest.approx(gamma, rel=1e-12)
    assert np.prod(chain.exponential_taper(gamma, stages)) == pytest.approx(gamma, rel=1e-12)


def test_exponential_taper_known_answer():
    tapers = chain.exponential_taper(40, 6)
    assert tapers[-1] == pytest.approx(40 ** (2 / 7))
    assert tapers[0] == pytest.approx(40 ** (1 / 21))


@pytest.mark.parametrize("engine", ["numba", "numpy"])
@pytest.mark.parametrize("gamma, stages", [(1.0, 3), (54.0, 6), (100.0, 4), (1e4, 24)])
def test_every_random_set_has_product_gamma(engine, gamma, stages):
    sets = chain.random_tapers(gamma, stages, 20000, seed=3, engine=engine)
    assert sets.shape == (20000, stages)
    assert np.all(sets > 0)
    assert np.allclose(np.prod(sets, axis=1), gamma, rtol=1e-10)


def test_both_engines_draw_the_same_sets():
    fast = chain.random_tapers(54.0, 6, 5000, seed=7, engine="numba")
    plain = chain.random_tapers(54.0, 6, 5000, seed=7, engine="numpy")
    # numba's exp and log may differ from numpy's in the last bit
    assert np.allclose(fast, plain, rtol=1e-14, atol=0)
    assert not np.array_equal(fast, chain.random_tapers(54.0, 6, 5000, seed=8, engine="numba"))


@pytest.mark.parametrize("engine", ["numba", "numpy"])
def test_search_picks_the_best_of_its_sets(engine):
    # brute force over exactly the sets the search draws; the numpy engine in
    # chunks smaller than the count, so the best can come from any chunk
    sets = chain.random_tapers(54.0, 5, 3000, seed=5, engine=engine)
    foms = [chain.figures_of_merit(tapers, 0.77) for tapers in sets]
    result = (chain.random_search(54.0, 0.77, 5, 3000, seed=5, engine=engine) if engine == "numba"
              else chain._search_numpy(54.0, 0.77, 5, 3000, 5, chunk=700))
    if engine == "numpy":
        result = dict(zip(("fom_stochastic", "tapers_stochastic", "fom_deterministic", "tapers_deterministic"),
                          result))
    for key in ("stochastic", "deterministic"):
        values = np.array([fom["fom_" + key] for fom in foms])
        assert result["fom_" + key] == pytest.approx(values.min(), rel=1e-12)
        assert np.array_equal(result["tapers_" + key], sets[np.argmin(values)])
        assert np.prod(result["tapers_" + key]) == pytest.approx(54.0, rel=1e-10)


def test_numba_and_numpy_searches_agree():
    fast = chain.random_search(54.0, 0.77, 5, 3000, seed=5, engine="numba")
    plain = chain.random_search(54.0, 0.77, 5, 3000, seed=5, engine="numpy")
    assert np.array_equal(fast["tapers_stochastic"], plain["tapers_stochastic"])
    assert np.array_equal(fast["tapers_deterministic"], plain["tapers_deterministic"])
    assert fast["fom_deterministic"] == pytest.approx(plain["fom_deterministic"], rel=1e-12)


def test_search_finds_the_paper_optima():
    # the chain paper's best sets at Gamma_N 100 and lambda 0.5, Section V
    result = chain.random_search(100.0, 0.5, 4, 200_000, seed=1)
    constant = chain.figures_of_merit(chain.constant_taper(100.0, 4), 0.5)
    assert result["fom_stochastic"] < constant["fom_stochastic"]
    assert result["tapers_stochastic"] == pytest.approx([2.14, 2.10, 2.76, 8.05], rel=0.15)
    result = chain.random_search(100.0, 0.5, 5, 200_000, seed=1)
    assert result["tapers_deterministic"] == pytest.approx([1.80, 1.85, 2.00, 2.68, 5.59], rel=0.15)


# edge model and choice of N

def test_single_stage_edge_known_answer():
    model = chain.EdgeModel(10.0, 0.3, 1.2, 0.01)
    edge, delays = chain.predict_edge([3.0], 1.0, model)
    assert edge == pytest.approx(0.75 * 10.0 * (3.0 + 1.0) / 1.0, rel=0.01)
    assert delays.size == 1


def test_heavier_load_gives_slower_edge():
    model = chain.EdgeModel(10.0, 0.3, 1.2, 20.0)
    light, _ = chain.predict_edge([2.0, 2.0], 1.0, model)
    heavy, _ = chain.predict_edge([2.0, 4.0], 1.0, model)
    assert heavy > 1.5 * light


@pytest.mark.parametrize("gamma, lam", [(40.0, 1.0), (54.0, 0.77), (100.0, 0.5)])
def test_chosen_n_meets_the_edge_bound(gamma, lam):
    stages = chain.choose_by_edge(gamma, lam, SS_HOT, 2.8, 55.0)
    tapers = chain.exponential_taper(gamma, stages)
    assert stages % 2 == 0
    assert tapers[-1] <= 2.8
    assert chain.predict_edge(tapers, lam, SS_HOT)[0] <= 55.0
    if stages > 2:
        smaller = chain.exponential_taper(gamma, stages - 2)
        assert smaller[-1] > 2.8 or chain.predict_edge(smaller, lam, SS_HOT)[0] > 55.0


def test_no_n_meets_an_impossible_edge():
    with pytest.raises(ValueError, match="no even N"):
        chain.choose_by_edge(54.0, 0.77, SS_HOT, 2.8, 5.0)


# non-scaling mismatch

def test_nonscaling_term_falls_as_root_of_instances():
    delays = [40.0, 50.0, 60.0]
    one = chain.nonscaling_sigma(delays, [1, 1, 1], 0.015)
    four = chain.nonscaling_sigma(delays, [4, 4, 4], 0.015)
    assert four == pytest.approx(one / 2, rel=1e-12)
    assert one == pytest.approx(0.015 * math.sqrt(40 ** 2 + 50 ** 2 + 60 ** 2))
    alone = chain.nonscaling_sigma([60.0], [1], 0.015)
    split = chain.nonscaling_sigma([60.0], [6], 0.015)
    assert split == pytest.approx(alone / math.sqrt(6))


def test_instance_sigma_adds_width_draw():
    assert chain.instance_sigma(1.0, 1.5) == pytest.approx(math.hypot(0.015, 0.004))
    assert chain.instance_sigma(40.0, 1.5) == pytest.approx(0.015, rel=1e-3)


# power and the choice of C_in,1 and N

def test_path_charge_known_answer():
    # inputs 10 and 20 fF, so 1.2 x 30 as charge, 0.5 x 30 of own output and C_L 60 fF
    assert chain.path_charge_ff([2.0, 3.0], 0.5, 10.0, 1.2) == pytest.approx(36 + 15 + 60)
    assert chain.path_charge_ff([3.0, 2.0], 0.5, 10.0, 1.2) == pytest.approx(1.7 * 40 + 60)


def test_threshold_term_falls_with_input_area():
    small = chain.chain_sigma(25.0, 10.0, 2.0, 0.0)
    large = chain.chain_sigma(25.0, 40.0, 2.0, 0.0)
    assert small == pytest.approx(math.sqrt(5.0))
    assert large == pytest.approx(small / 2)


def test_per_instance_term_does_not_fall_with_area():
    # with a zero threshold coefficient only the per-instance term is left, at any C_in,1
    assert chain.chain_sigma(25.0, 10.0, 0.0, 0.3) == pytest.approx(0.3)
    assert chain.chain_sigma(25.0, 400.0, 0.0, 0.3) == pytest.approx(0.3)
    assert chain.chain_sigma(25.0, 40.0, 2.0, 0.3) == pytest.approx(math.sqrt(1.25 + 0.09))


def test_threshold_coefficient_round_trip():
    coefficient = chain.threshold_coefficient(2.96, 32.9, 8.11, 0.76)
    assert coefficient == pytest.approx((2.96 ** 2 - 0.76 ** 2) * 8.11 / 32.9)
    assert chain.chain_sigma(32.9, 8.11, coefficient, 0.76) == pytest.approx(2.96)
    with pytest.raises(ValueError, match="leaves nothing"):
        chain.threshold_coefficient(0.5, 32.9, 8.11, 0.76)


def test_calibration_reproduces_the_first_cut_split():
    coefficient, first = size.calibrate(size.SS_HOT_LAMBDA, SS_HOT)
    sigma = chain.chain_sigma(first["deterministic"], size.FIRST_CUT_CIN1_FF, coefficient, first["nonscaling_ps"])
    assert math.sqrt(2) * sigma == pytest.approx(math.sqrt((3.0 ** 2 + 5.1 ** 2) / 2), rel=1e-9)
    assert first["stages"] == 8 and first["nonscaling_ps"] == pytest.approx(0.76, abs=0.01)


def candidate(name, edge, power, sigma, last=2.0):
    return {"name": name, "edge_ps": edge, "power_mw": power, "sigma_ps": sigma, "last_taper": last}


def test_pick_design_takes_least_power_times_variance_in_either_order():
    low_power = candidate("low power", 50.0, 1.0, 2.0)
    low_sigma = candidate("low sigma", 50.0, 1.2, 1.5)
    assert chain.pick_design([low_power, low_sigma], 55.0, 2.8, 1.25)["name"] == "low sigma"
    assert chain.pick_design([low_sigma, low_power], 55.0, 2.8, 1.25)["name"] == "low sigma"


@pytest.mark.parametrize("bound", ["edge", "power", "taper"])
def test_pick_design_respects_every_bound(bound):
    best = candidate("best", 50.0, 1.2, 1.0)
    if bound == "edge":
        best["edge_ps"] = 56.0
    elif bound == "power":
        best["power_mw"] = 1.3
    else:
        best["last_taper"] = 2.9
    other = candidate("other", 54.0, 1.2, 1.5)
    assert chain.pick_design([best, other], 55.0, 2.8, 1.25)["name"] == "other"
    assert chain.pick_design([other, best], 55.0, 2.8, 1.25)["name"] == "other"


def test_pick_design_fails_on_garbled_or_empty_input():
    with pytest.raises(ValueError, match="no candidate"):
        chain.pick_design([candidate("slow", 60.0, 1.0, 1.0)], 55.0, 2.8, 1.25)
    with pytest.raises(ValueError, match="not finite"):
        chain.pick_design([candidate("nan", float("nan"), 1.0, 1.0)], 55.0, 2.8, 1.25)
    with pytest.raises(KeyError):
        chain.pick_design([{"edge_ps": 50.0}], 55.0, 2.8, 1.25)


def test_design_is_four_stages_at_40_femtofarads():
    design = size.design()
    assert (design["stages"], design["cin1_ff"]) == (4, 40.0)
    assert 2.0 <= design["last_taper"] <= 2.25
    assert design["edge_ps"] <= 55.0
    assert design["power_mw"] <= size.POWER_BUDGET_MW / size.PATHS
    assert np.prod(design["tapers"]) == pytest.approx(size.LOAD_FF / 40.0)


def test_tighter_power_budget_gives_smaller_input():
    tight = size.design(power_budget_mw=4.6)
    assert tight["cin1_ff"] < 40.0
    assert tight["power_mw"] <= 4.6 / size.PATHS


def test_instance_counts_are_even():
    assert chain.instance_count(1.0, 8.0) == 2
    assert chain.instance_count(17.0, 8.0) == 4
    assert chain.instance_count(78.0, 8.0) == 10


# garbled input

@pytest.mark.parametrize("call, message", [
    (lambda: chain.check_lambda("abc"), "lambda must be a number"),
    (lambda: chain.check_lambda(float("nan")), "lambda must be finite"),
    (lambda: chain.check_lambda(-0.2), "lambda .* must be above 0"),
    (lambda: chain.check_lambda(0.0), "lambda .* must be above 0"),
    (lambda: chain.check_gamma("forty"), "Gamma_N must be a number"),
    (lambda: chain.check_gamma(float("nan")), "Gamma_N must be finite"),
    (lambda: chain.check_gamma(0.5), "Gamma_N .* must be at least 1"),
    (lambda: chain.check_stages(0), "N must be at least 1"),
    (lambda: chain.check_stages(-4), "N must be at least 1"),
    (lambda: chain.check_stages("six"), "N must be a whole number"),
    (lambda: chain.check_stages(2.5), "N must be a whole number"),
    (lambda: chain.check_stages(5, even=True), "N must be even"),
    (lambda: chain.delay_optimal_taper(-1), "lambda .* must be at least 0"),
    (lambda: chain.figures_of_merit([2.0, float("nan")], 1.0), "finite"),
    (lambda: chain.figures_of_merit([2.0, -3.0], 1.0), "above 0"),
    (lambda: chain.figures_of_merit([], 1.0), "non-empty"),
    (lambda: chain.figures_of_merit([2.0, 5.0], 0.0), "must be above 0"),
    (lambda: chain.exponential_taper(0.3, 4), "Gamma_N .* at least 1"),
    (lambda: chain.constant_taper(40, 0), "N must be at least 1"),
    (lambda: chain.random_search(40, 1.0, 4, 0), "count"),
    (lambda: chain.random_search(40, 1.0, 4, 100, seed=-1), "seed"),
    (lambda: chain.random_search(40, 1.0, 4, 100, engine="fortran"), "unknown search engine"),
    (lambda: chain.EdgeModel(10.0, 1.3, 1.2, 20.0), "threshold"),
    (lambda: chain.EdgeModel("fast", 0.3, 1.2, 20.0), "must be a number"),
])
def test_library_rejects_garbled_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


@pytest.mark.parametrize("argv, message", [
    (["--lambda", "one", "--gamma", "40"], "not a number: 'one'"),
    (["--lambda", "nan", "--gamma", "40"], "not a finite number: 'nan'"),
    (["--lambda", "-1", "--gamma", "40"], "lambda (C_out/C_in) must be above 0"),
    (["--lambda", "1", "--gamma", "forty"], "not a number: 'forty'"),
    (["--lambda", "1", "--gamma", "inf"], "not a finite number: 'inf'"),
    (["--lambda", "1", "--gamma", "0.5"], "Gamma_N (C_L/C_in,1) must be at least 1"),
    (["--lambda", "1", "--gamma", "40", "--stages", "0"], "N must be at least 1"),
    (["--lambda", "1", "--gamma", "40", "--stages", "-2"], "N must be at least 1"),
    (["--lambda", "1", "--gamma", "40", "--stages", "5"], "N must be even"),
    (["--lambda", "1", "--gamma", "40", "--stages", "six"], "not a whole number"),
    (["--lambda", "1", "--gamma", "40", "--count", "0"], "--count must be at least 1"),
    (["--lambda", "1", "--gamma", "40", "--threshold-v", "2"], "threshold"),
    (["--gamma", "40", "--power-budget-mw", "0"], "--power-budget-mw must be above 0"),
])
def test_command_rejects_garbled_input(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        size.main(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_command_prints_the_edge_choice(capsys):
    assert size.main(["--lambda", str(size.SS_HOT_LAMBDA), "--gamma", "30.9", "--count", "2000"]) == 0
    out = capsys.readouterr().out
    assert "N by edge: 8" in out
    assert "FOM cost of N = 8" in out
    assert "non-scaling length and width term" in out
    searched = [line.split()[0] for line in out.split("Random taper search")[1].splitlines()[3:] if line.strip()]
    assert searched == [str(n) for n in range(1, 9)]


def test_command_benchmark_runs_both_engines(capsys):
    assert size.main(["--lambda", "0.74", "--gamma", "30.9", "--count", "2000", "--repeat", "1",
                      "--benchmark"]) == 0
    out = capsys.readouterr().out
    assert "numba" in out and "numpy" in out
    assert "same best sets: yes" in out


def test_command_prints_the_design_choice(capsys):
    assert size.main(["--count", "2000"]) == 0
    out = capsys.readouterr().out
    assert "Chain sizing at lambda 0.7393 and Gamma_N 6.26" in out
    assert "N by power x chain variance: 4" in out
    chosen = [line for line in out.splitlines() if line.endswith("  chosen")]
    assert len(chosen) == 1 and chosen[0].split()[:2] == ["4", "40.0"]


def test_command_fails_when_no_design_fits(capsys):
    assert size.main(["--count", "2000", "--power-budget-mw", "1"]) == 1
    assert "no candidate meets" in capsys.readouterr().err


def test_ct_half_schematic_is_generated_from_the_sizer():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import ct_half_gen
    finally:
        sys.path.pop(0)
    assert ct_half_gen.LAMBDA == size.SS_HOT_LAMBDA
    text = (ROOT / "xschem" / "ct_half.sch").read_text()
    assert text == ct_half_gen.build()
    assert "N = 4" in text and "m=1 " in text and "ng=1 m=1 model=sg13_lv_pmos" in text
    switches = [line for line in text.splitlines() if "name=MSW" in line]
    assert len(switches) == 4 and all("w=22.5u" in line for line in switches)


# lambda fit

def synthetic_edges(lam, rise_int, threshold, vdd, loads=(0, 1, 2, 3, 4)):
    time = np.arange(0.0, 400.0, 0.1)
    vin = vdd / (1 + np.exp((time - 100.0) / 7.0))
    edges = []
    for load in loads:
        out = model_output(time, vdd - vin, lam, load, rise_int, threshold, vdd)
        edges.append(Edge(time, vin, out, vdd, load, True))
    return edges


def test_fit_recovers_known_model():
    fit = fit_edges(synthetic_edges(0.8, 12.0, 0.45, 1.2), 1.2)
    assert fit["lambda"] == pytest.approx(0.8, rel=0.03)
    assert fit["rise_int_ps"] == pytest.approx(12.0, rel=0.03)
    assert fit["threshold_v"] == pytest.approx(0.45, abs=0.01)
    assert fit["rms_ps"] < 0.2


def test_fit_tells_lambda_apart():
    low = fit_edges(synthetic_edges(0.5, 12.0, 0.45, 1.2), 1.2)
    high = fit_edges(synthetic_edges(1.0, 12.0, 0.45, 1.2), 1.2)
    assert low["lambda"] == pytest.approx(0.5, rel=0.03)
    assert high["lambda"] == pytest.approx(1.0, rel=0.03)


def test_fit_needs_two_loads():
    with pytest.raises(FitError, match="two different loads"):
        fit_edges(synthetic_edges(0.8, 12.0, 0.45, 1.2, loads=(2, 2)), 1.2)


def write_bench_file(path, lam=0.8, rise_int=12.0, threshold=0.45, vdd=1.2, cin_ff=6.0, longer=1.02,
                     slice_units=2.5, unit_load_ff=4.0):
    """A lambda_fit.dat as ngspice writes it, built from the model itself."""
    time = np.arange(0.0, 1200.0, 0.1)
    rising_in = vdd / (1 + np.exp(-(time - 150.0) / 7.0))
    falling_in = vdd / (1 + np.exp((time - 650.0) / 7.0))
    vin = np.where(time < 400, rising_in, falling_in)
    columns = {}
    for case, load in enumerate((0, 1, 2, 3, 4, 2, slice_units)):
        scale = longer if case == 5 else 1.0
        first = vdd - model_output(time, vin * (time < 400), lam, load, rise_int * scale, threshold, vdd)
        second = model_output(time, (vdd - vin) * (time >= 400), lam, load, rise_int * scale, threshold, vdd)
        columns[f"v(in{case})"] = vin
        columns[f"v(out{case})"] = np.where(time < 400, first, second)
    unit_current = cin_ff * 1e-15 * np.gradient(columns["v(out1)"], time * 1e-12)
    slice_current = slice_units * unit_load_ff * 1e-15 * np.gradient(columns["v(out6)"], time * 1e-12)
    names = ["time", *columns, "i(vq1)", "i(vq6)"]
    data = np.column_stack([time * 1e-12, *columns.values(), unit_current, slice_current])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")


def run_post(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lambda_fit_post.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_post_prints_known_figures(tmp_path):
    write_bench_file(tmp_path / "lambda_fit.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    for suffix in ("", "_rise", "_fall"):
        assert figures["lambda" + suffix] == pytest.approx(0.8, rel=0.05)
        assert figures["rise_int" + suffix + "_ps"] == pytest.approx(12.0, rel=0.05)
        assert figures["threshold" + suffix + "_v"] == pytest.approx(0.45, abs=0.02)
    assert figures["c_in_ff"] == pytest.approx(6.0, rel=0.02)
    assert figures["c_slice_ff"] == pytest.approx(10.0, rel=0.02)
    assert figures["c_in_edge_ff"] == pytest.approx(4.0, rel=0.05)
    assert figures["length_delay_pct"] > 0.5
    assert figures["length_delay_fall_pct"] > 0.5


def test_equivalent_load_known_answer():
    edges = synthetic_edges(0.8, 12.0, 0.45, 1.2, loads=(0, 2, 3.5))
    fit = {"lambda": 0.8, "rise_int_ps": 12.0, "threshold_v": 0.45}
    assert equivalent_load(edges[2], fit) == pytest.approx(3.5, rel=0.01)
    assert equivalent_load(edges[1], fit) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("lambda_fit_garbled.dat", r"line 3: not a number"),
    ("lambda_fit_nan.dat", "NaN"),
])
def test_read_waves_rejects_bad_values(name, message):
    with pytest.raises(FitError, match=message):
        read_waves(CASES / name, ["v(in0)", "v(out0)"])


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("nan", "NaN")])
def test_post_fails_on_a_bad_value(tmp_path, value, message):
    write_bench_file(tmp_path / "lambda_fit.dat")
    lines = (tmp_path / "lambda_fit.dat").read_text().splitlines()
    fields = lines[500].split()
    fields[4] = value
    lines[500] = " ".join(fields)
    (tmp_path / "lambda_fit.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lambda_fit_post:" in result.stderr and message in result.stderr


def test_post_fails_on_missing_columns(tmp_path):
    (tmp_path / "lambda_fit.dat").write_text((CASES / "lambda_fit_short.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no column v(in1)" in result.stderr


def test_post_fails_on_a_dead_output(tmp_path):
    write_bench_file(tmp_path / "lambda_fit.dat")
    lines = (tmp_path / "lambda_fit.dat").read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(out3)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        fields[column] = "0.0"
        lines[number] = " ".join(fields)
    (tmp_path / "lambda_fit.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "load 3" in result.stderr


def test_post_fails_without_the_environment(tmp_path):
    env = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lambda_fit_post.py")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR and SIGNOFF_VDD must be set" in result.stderr


def test_post_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_read_waves_names_the_missing_column():
    with pytest.raises(FitError, match=r"no column v\(out9\)"):
        read_waves(CASES / "lambda_fit_short.dat", ["v(out9)"])
