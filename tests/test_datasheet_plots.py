"""Known-answer tests of the datasheet script's skew table, characteristics table and failure paths."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PAIRS = plots.PAIRS
SKEW_FOLDER = "ss_cold_flo_1000000000.0_sample_{}"


def write_samples(run, skews):
    for k, row in enumerate(skews, start=1):
        folder = run / "spec" / "pulses" / SKEW_FOLDER.format(k)
        folder.mkdir(parents=True)
        lines = [f"skew{pair}_ps = {value:.4f}" for pair, value in zip(PAIRS, row)]
        (folder / "post.log").write_text("order_errors = 0\n" + "\n".join(lines) + "\n")


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value},ps,schematic' for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


# sigma range

def test_sigma_range_matches_chi_square_at_30_samples():
    low, high = plots.sigma_range(30)
    assert low == pytest.approx(0.7964, rel=2e-3)
    assert high == pytest.approx(1.3447, rel=2e-3)


def test_sigma_range_narrows_with_samples():
    low, high = plots.sigma_range(1000)
    assert 0.95 < low < 1 < high < 1.05


# skews from the sample logs

def test_sample_skews_known_sigma(tmp_path):
    skews = np.array([[1.0, -2.0, 0.0, 4.0], [3.0, 2.0, 0.0, -4.0], [-1.0, 0.0, 3.0, 0.0]])
    write_samples(tmp_path, skews)
    read = plots.sample_skews(tmp_path)
    assert read == pytest.approx(skews)
    table = "\n".join(plots.skew_table(read))
    assert "- 2.00\n" in table and "- +1.00\n" in table and "- 4.00\n" in table


def test_sample_skews_missing_pair_fails(tmp_path):
    write_samples(tmp_path, np.zeros((3, 4)))
    log = tmp_path / "spec" / "pulses" / SKEW_FOLDER.format(2) / "post.log"
    log.write_text("skew01_ps = 1.0\nskew12_ps = nan-ish\n")
    with pytest.raises(plots.PlotError, match="no skew figure"):
        plots.sample_skews(tmp_path)


def test_sample_skews_no_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 mismatch samples"):
        plots.sample_skews(tmp_path)


# characteristics table

def cells(lines, parameter):
    start = lines.index(f"   * - {parameter}")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 9]]


@pytest.mark.parametrize("order", [1, -1])
def test_table_least_typical_greatest_in_either_order(tmp_path, order):
    rows = [("rejection_below", "ss_cold flo=1000000000.0", 7.5),
            ("rejection_below", "tt flo=1000000000.0", 10.0),
            ("rejection_below", "ff_cold flo=400000000.0", 12.5)][::order]
    write_values(tmp_path / "values.csv", rows)
    lines = plots.table([("run A", tmp_path / "values.csv")])
    row = cells(lines, "Rejection 200 MHz below centre")
    assert row[1:4] == ["7.5", "10", "12.5"]
    assert row[5] == "at least 6" and row[7] == "run A"


def test_table_later_run_replaces_rows(tmp_path):
    write_values(tmp_path / "a.csv", [("jitter_stretch", "tt flo=1000000000.0", 300.0)])
    write_values(tmp_path / "b.csv", [("jitter_stretch", "tt flo=1000000000.0", 200.0)])
    lines = plots.table([("old", tmp_path / "a.csv"), ("new", tmp_path / "b.csv")])
    row = cells(lines, "Stochastic jitter at g0, an estimate")
    assert row[2] == "200" and row[7] == "new"


def test_table_single_corner_goes_under_max(tmp_path):
    write_values(tmp_path / "values.csv", [("gate_rise", "ss_hot flo=1000000000.0", 48.0)])
    row = cells(plots.table([("run", tmp_path / "values.csv")]), "Switch gate 20 to 80% rise")
    assert row[1:4] == ["", "", "48"]


def test_table_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("power", "tt flo=1000000000.0", "lots")])
    with pytest.raises(plots.PlotError, match="has value"):
        plots.table([("run", tmp_path / "values.csv")])


def test_fill_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("no markers here\n")
    with pytest.raises(plots.PlotError, match="no '.. skew table start'"):
        plots.fill(document, "skew", ["x"])


def test_gate_plot_missing_run_fails(tmp_path):
    assert plots.main(["--gates", str(tmp_path), "--doc", str(tmp_path)]) == 1
