"""Tests of the gate-capacitance views"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from emmol.views import ViewError, allowance_view, drawn_cells  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "views_cells.spice").read_text()
CELLS = ["pair_cell", "header_cell"]


def mos_lines(text, setting):
    return [line for line in text.splitlines() if "sg13_lv" in line and line.endswith(setting)]


def test_drawn_cells_come_from_the_layout_key():
    print("reading the drawn cells with a MOS from a configuration")
    assert drawn_cells(CASES / "views_config.toml") == CELLS
    assert "lna_input_array" in drawn_cells()


def test_exactly_the_drawn_cells_mos_change():
    print("moving the drawn cells' MOS to the pre-layout allowance")
    text, changed = allowance_view(NETLIST, CELLS)
    assert changed == {"pair_cell": 2, "header_cell": 1}

    # every drawn MOS once at pre_layout=1, the schematic cell untouched
    assert [line.split()[0] for line in mos_lines(text, "pre_layout=1")] == ["xu1", "xu2", "X0"]
    assert "xn1 out in vss vss sg13_lv_nmos w=2u l=1u ng=1\n" in text
    assert "xp1 out out vdd vdd sg13_lv_pmos w=2u l=1u ng=1 pre_layout=0\n" in text
    assert text.count("pre_layout=") == 4

    # the continued line is joined, and nothing but the setting moves
    assert "X0 out gate vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=1\n" in text
    assert "Cw0 a g 2e-15\n" in text and "X1 out vss cap_cmim l=10u w=10u\n" in text
    assert text.replace("pre_layout=1", "pre_layout=0").count("pre_layout=0") == 4


def test_only_the_named_cells_change_in_either_order():
    print("naming one drawn cell at a time")
    text, changed = allowance_view(NETLIST, ["header_cell"])
    assert changed == {"header_cell": 1}
    assert [line.split()[0] for line in mos_lines(text, "pre_layout=1")] == ["X0"]
    assert allowance_view(NETLIST, list(reversed(CELLS)))[0] == allowance_view(NETLIST, CELLS)[0]


def test_garbled_or_missing_netlists_fail():
    print("refusing a missing cell, a garbled setting, an unclosed cell and a cell without MOS")
    with pytest.raises(ViewError):
        allowance_view(NETLIST, CELLS + ["absent_cell"])
    with pytest.raises(ViewError):
        allowance_view(NETLIST.replace("ng=2 pre_layout=0\nxu2", "ng=2 pre_layout=x\nxu2"), CELLS)
    with pytest.raises(ViewError):
        allowance_view(NETLIST.replace(".ends pair_cell", ""), CELLS)
    with pytest.raises(ViewError):
        allowance_view(NETLIST + NETLIST, CELLS)
    with pytest.raises(ViewError):
        allowance_view(NETLIST.replace("X0 out gate vdd vdd sg13_lv_pmos", "X0 out gate vdd vdd rppd"), CELLS)
    with pytest.raises(ViewError):
        drawn_cells(CASES / "absent.toml")
    with pytest.raises(ViewError):
        drawn_cells(CASES / "views_missing_schematic.toml")
