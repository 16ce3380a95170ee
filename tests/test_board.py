"""Board network tests"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from emmol.board import BOARD, TOP, BoardError, defaults, subckt_lines, top_values, values

ROOT = Path(__file__).resolve().parents[1]


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Parameters:
    def model_line(self, name, gate, source, drain):
        return f"{name} {gate} {source} {drain} core_model"


def model_deck_lines(module):
    env = {"header": "header.spice", "netlist": "cells.spice"}
    return [line for text in module.model_circuit(env, Parameters()) for line in text.splitlines()]


def die_line(line):
    fields = line.split()
    return bool(fields) and not fields[0].startswith("*") and "lna_board" not in fields


def test_top_runs_the_board_defaults():
    print("reading the 915 MHz top's board")
    nets, board = top_values("lna")
    assert nets == ["g1", "g", "s", "d", "m", "vdd_rf", "vss"]
    assert board == defaults()
    assert board["fq"] == pytest.approx(915e6)


def test_no_inductor_outside_the_board():
    print("looking for inductors in the top")
    for line in TOP.read_text().splitlines():
        fields = line.split()
        assert not (fields and (fields[-1] == "ind_q10" or fields[0][:1].lower() == "l")), line


def test_model_deck_runs_the_top_board():
    print("comparing the model deck's board with the top's")
    module = model_bench()
    nets, board = values(model_deck_lines(module), "the model deck")
    assert (nets, board) == top_values("lna")
    assert not any(line.split()[-1:] == ["ind_q10"] for line in model_deck_lines(module))


def test_bands_share_the_die_and_differ_on_the_board():
    print("comparing the two bands' tops")
    nets_915, board_915 = top_values("lna")
    nets_868, board_868 = top_values("lna_868")
    assert nets_868 == nets_915
    assert board_868["fq"] == pytest.approx(866.5e6)
    assert board_868["lg"] > board_915["lg"]
    open_915 = [line for line in subckt_lines("lna") if die_line(line)]
    open_868 = [line for line in subckt_lines("lna_868") if die_line(line)]
    assert open_915 == open_868


def test_lg_12n_reaches_the_top_and_the_model(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    print("applying lg_12n to a copy")
    (tmp_path / "spice").mkdir()
    for path in (BOARD, TOP):
        shutil.copy(path, tmp_path / "spice" / path.name)
    with open(ROOT / "faults" / "lg_12n.patch") as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    board = tmp_path / "spice" / BOARD.name
    _, top = top_values("lna", tmp_path / "spice" / TOP.name, board)
    _, model = values(model_deck_lines(model_bench()), "the model deck", board)
    assert top["lg"] == pytest.approx(12.2e-9)
    assert model["lg"] == pytest.approx(12.2e-9)


@pytest.mark.parametrize("lines", [
    ["xboard g1 g s d m vdd_rf vss lna_board", "xboard2 g1 g s d m vdd_rf vss lna_board"],
    [],
    ["xboard g1 g s d m vdd_rf vss lna_board lq=3n"],
    ["xboard g1 g s d m vdd_rf vss lna_board lg=twenty"],
])
def test_garbled_board_instances_fail(lines):
    print(f"refusing {lines}")
    with pytest.raises(BoardError):
        values(lines, "a garbled deck")
