"""Known-answer tests of the ct_drivers layout check."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import check  # noqa: E402

NETLIST = CASES / "layout_balanced.spice"
PLACEMENT = CASES / "layout_array.place"
SCHEMATIC = CASES / "layout_schematic.spice"


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_values_and_suffixes():
    assert check.spice_value("18f") == pytest.approx(18e-15)
    assert check.spice_value("0.018p") == pytest.approx(18e-15)
    assert check.spice_value("1.8e-14") == pytest.approx(18e-15)
    assert check.spice_value("2F") == pytest.approx(2e-15)
    with pytest.raises(check.CheckError):
        check.spice_value("18x")


def test_balanced_array_passes_with_known_totals(capsys):
    assert check.main([str(NETLIST), str(PLACEMENT), "--schematic", str(SCHEMATIC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "array centre 60.000 0.000 um"
    for path in range(4):
        fields = lines[2 + path].split()
        assert fields[:3] == [str(path), "60.000", "0.000"]
        assert float(fields[3]) == pytest.approx(20.0)
        assert float(fields[5]) == pytest.approx(60.0)


@pytest.mark.parametrize("old, new", [
    ("Cw0 p0 vss 18f", "Cw0 p0 vss 20f"),
    ("Cw6 p3 vss 1.8e-14", "Cw6 p3 vss 2.0e-14"),
    ("Cw6 p3 vss 1.8e-14", "Cw6 p3 vss 1.6e-14"),
    ("Cw8 g0 vss 58f", "Cw8 g0 vss 62f"),
    ("Cw11 g3 vss 58f", "Cw11 g3 vss 62f"),
])
def test_one_path_off_by_ten_percent_fails_whichever_it_is(tmp_path, capsys, old, new):
    netlist = variant(tmp_path, NETLIST, old, new)
    assert check.main([str(netlist), str(PLACEMENT)]) == 1
    assert "FAIL: path" in capsys.readouterr().out


def test_one_percent_passes(tmp_path):
    netlist = variant(tmp_path, NETLIST, "Cw8 g0 vss 58f", "Cw8 g0 vss 58.8f")
    assert check.main([str(netlist), str(PLACEMENT)]) == 0


def test_coupling_counts_for_both_nets(tmp_path):
    netlist = variant(tmp_path, NETLIST, "Cw1 p0 g0 2e-15", "Cw1 p0 g0 3e-15")
    lines, failures = check.check(netlist, PLACEMENT)
    assert float(lines[2].split()[3]) == pytest.approx(21.0)
    assert float(lines[2].split()[5]) == pytest.approx(61.0)
    assert failures == ["path 0 input net is +3.70% from the mean"]


def test_path_off_the_centre_fails(tmp_path, capsys):
    placement = variant(tmp_path, PLACEMENT, "xbot1 2 45.000 -10.000", "xbot1 2 47.000 -10.000")
    assert check.main([str(NETLIST), str(placement)]) == 1
    assert "path 2 centroid" in capsys.readouterr().out


def test_halves_swapped_against_the_schematic_fail(tmp_path, capsys):
    placement = variant(tmp_path, PLACEMENT, "xtop1 1 45.000", "xtop1 2 45.000")
    placement = variant(tmp_path, placement, "xtop2 2 75.000", "xtop2 1 75.000")
    assert check.main([str(NETLIST), str(placement), "--schematic", str(SCHEMATIC)]) == 1
    assert "xtop1 is placed as path 2" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.spice"), str(PLACEMENT)]) == 2
    assert "cannot read" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    netlist = variant(tmp_path, NETLIST, "Cw5 p2 g2 2F", "Cw5 p2 g2 2..F")
    assert check.main([str(netlist), str(PLACEMENT)]) == 2


def test_net_without_capacitance_fails(tmp_path, capsys):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if " p2 " not in line)
    netlist = tmp_path / "no_p2.spice"
    netlist.write_text(text)
    assert check.main([str(netlist), str(PLACEMENT)]) == 2
    assert "net p2" in capsys.readouterr().out


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt ct_drivers p0\n.ends\n")
    assert check.main([str(netlist), str(PLACEMENT)]) == 2


def test_placement_missing_a_half_fails(tmp_path):
    placement = variant(tmp_path, PLACEMENT, "xbot3 0 105.000 -10.000\n", "")
    assert check.main([str(NETLIST), str(placement)]) == 2


def test_script_sizes_match_the_schematic():
    """The layout script keeps ct_half's sizes in its own table, which must equal the schematic's."""
    script = (ROOT / "layout" / "ct_drivers.tcl").read_text()
    table = re.search(r"set stages \{(.*?)\n\}", script, re.S).group(1)
    stages = [[float(v) for v in row.split()] for row in re.findall(r"\{([\d. ]+)\}", table)]
    switch = {key: float(value) for key, value in re.findall(r"set switch_(count|w|ng) ([\d.]+)", script)}

    devices = {}
    for name, width, fingers in re.findall(r"name=(M\w+) l=0.13u w=([\d.]+)u ng=(\d+)",
                                          (ROOT / "xschem" / "ct_half.sch").read_text()):
        group = name.split("_")[0] if name.startswith(("MP", "MN")) else "MSW"
        devices.setdefault(group, []).append((float(width), int(fingers)))
    assert sum(len(v) for v in devices.values()) == 22
    assert len(devices) == 2 * len(stages) + 1

    for index, (pmos, pmos_w, nmos, nmos_w) in enumerate(stages, 1):
        assert devices[f"MP{index}"] == [(pmos_w, 1)] * int(pmos)
        assert devices[f"MN{index}"] == [(nmos_w, 1)] * int(nmos)
    assert devices["MSW"] == [(switch["w"], int(switch["ng"]))] * int(switch["count"])
