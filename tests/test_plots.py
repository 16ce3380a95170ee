"""Tests of the datasheet plot script"""

import importlib.util
import math
from pathlib import Path

import pytest

from emmol.noisefit import NoiseParameters

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plots.py"
specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

CELLS = """* The cells of bench rf
* lna_input_array, extracted by Magic
.subckt lna_input_array g x s vss
X0 s g x vss sg13_lv_nmos w=2u l=0.13u
C0 g vss 1f
.ends
* lna_dac
.subckt lna_dac iref code0 ibias vdd vss
* lna_core
xm1 ibias iref vss vss sg13_lv_nmos w=1u l=1u
.ends lna_dac
"""
CONFIG = {"lna_input_array": "c", "lna_dac": None}


def configured_cells():
    """A cells.spice with every cell of the configuration, drawn ones marked as extracted."""
    lines = ["* The cells of bench test"]
    for name, parasitics in plots.read_config().items():
        lines += [f"* {name}, extracted by Magic" if parasitics else f"* {name}", f".subckt {name} a b", ".ends"]
    return "\n".join(lines) + "\n"


PARAMETERS = NoiseParameters(fmin=1.6, rn_ohm=20.0, yopt=1 / complex(70, 12))
IMPEDANCES = [50, 25, 100, 50 + 30j, 50 - 30j, 30 + 20j, 80 - 25j, 35 - 35j, 70 + 40j, 40 + 60j]


def write_runs(runs):
    """Run folders of rf, noisefit and trim at tt, with smooth made-up data."""
    rf = runs / "rf" / "tt"
    noisefit = runs / "noisefit" / "tt"
    trim = runs / "trim" / "tt"
    for folder in (rf, noisefit, trim):
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(configured_cells())
    frequencies = [0.6e9 + index * 5e6 for index in range(121)]
    (rf / "sparameters.txt").write_text(" frequency s11_db s21_db s22_db\n" + "".join(
        f" {frequency:e} {-10 - 5 * math.cos((frequency - 0.9e9) / 2e8):e} {11 - ((frequency - 0.92e9) / 1e8) ** 2:e}"
        f" -9.0\n" for frequency in frequencies))
    frequencies = [0.7e9 + index * 5e6 for index in range(81)]
    (rf / "noise_figure.txt").write_text(" frequency nf_db\n" + "".join(
        f" {frequency:e} {2.6 + ((frequency - 0.92e9) / 3e8) ** 2:e}\n" for frequency in frequencies))
    (noisefit / "sweep.txt").write_text("# zs_re zs_im nf_db\n" + "".join(
        f"{complex(zs).real} {complex(zs).imag} {PARAMETERS.noise_figure_db(complex(zs)):.6f}\n"
        for zs in IMPEDANCES))
    (noisefit / "command.log").write_text(f"code = 17\nnfmin_db = {PARAMETERS.nfmin_db:.6g}\n")
    rows = []
    for index in range(1201):
        time = index * 10e-9
        code = 17 if time > 8.5e-6 else 16
        rows.append(f" {time:e} {code} 600.0 {700.0 if 3.5e-6 < time < 9.5e-6 else 0.07}"
                    f" {1.2 if 3.5e-6 < time < 9.5e-6 else 0.0} {1.2 if time > 10.5e-6 else 0.0}\n")
    (trim / "trim_sequence.txt").write_text(" time code core_ua sense_ua sense_en done\n" + "".join(rows))
    (trim / "run.log").write_text("done_s              =  1.050136e-05\ndone_us = 9.50136\n")
    return rf, noisefit, trim


def test_plots_are_drawn_from_run_folders(tmp_path):
    write_runs(tmp_path / "runs")
    status = plots.main(["--runs", str(tmp_path / "runs"), "--corners", "tt", "--out", str(tmp_path / "doc")])
    assert status == 0
    for name in ("rf_sparameters", "rf_noise_figure", "noise_circles", "trim_sequence"):
        png = tmp_path / "doc" / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < plots.MAX_BYTES


@pytest.mark.parametrize("bench, file", [
    ("rf", "sparameters.txt"), ("rf", "noise_figure.txt"), ("trim", "trim_sequence.txt"),
    ("noisefit", "sweep.txt"), ("noisefit", "command.log"), ("trim", "run.log"), ("trim", "cells.spice"),
])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_run_fails(tmp_path, capsys, bench, file, damage):
    write_runs(tmp_path / "runs")
    path = tmp_path / "runs" / bench / "tt" / file
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = "1e9 garbled"
        path.write_text("\n".join(lines) + "\n")
    status = plots.main(["--runs", str(tmp_path / "runs"), "--corners", "tt", "--out", str(tmp_path / "doc")])
    assert status == 1
    assert capsys.readouterr().err.startswith("plots: ")


def test_missing_corner_fails(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    status = plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "no run of rf at ss_hot" in capsys.readouterr().err


def test_missing_runs_folder_fails(tmp_path, capsys):
    status = plots.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "is missing" in capsys.readouterr().err


def test_run_folder_is_found_once(tmp_path):
    write_runs(tmp_path / "first")
    (tmp_path / "second" / "trim" / "tt").mkdir(parents=True)
    assert plots.run_folder([tmp_path / "first", tmp_path / "second"], "rf", "tt") == tmp_path / "first" / "rf" / "tt"
    with pytest.raises(plots.PlotError, match="has runs in"):
        plots.run_folder([tmp_path / "first", tmp_path / "second"], "trim", "tt")
    with pytest.raises(plots.PlotError, match="no run of rf at ss_cold"):
        plots.run_folder([tmp_path / "first"], "rf", "ss_cold")


def test_netlist_line_names_extracted_and_schematic_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    cells = plots.read_cells(tmp_path, CONFIG)
    assert cells == {"lna_input_array": "Magic", "lna_dac": False}
    assert plots.describe_netlist(cells, CONFIG) == \
        "netlist: input_array extracted, capacitance only; dac from schematic"
    assert plots.describe_netlist({"lna_dac": False}, CONFIG) == "netlist: every cell from its schematic"

    # a netlist of the project's own carries signoff's header and its own
    (tmp_path / "cells.spice").write_text(CELLS.replace("extracted by Magic", "extracted by the project\n* lna_input_array"))
    cells = plots.read_cells(tmp_path, CONFIG)
    assert cells == {"lna_input_array": "the project", "lna_dac": False}
    assert plots.describe_netlist(cells, CONFIG) == ("netlist: input_array extracted, capacitance only "
                                                     "(input_array as schematic units with the extracted wiring); "
                                                     "dac from schematic")


def test_configured_cells_are_described(tmp_path):
    (tmp_path / "cells.spice").write_text(configured_cells())
    line = plots.netlist_of([tmp_path], plots.read_config())
    assert "core" in line and "extracted, capacitance only" in line
    assert "comparator" in line and "from schematic" not in line


def test_schematic_cells_are_named(tmp_path):
    (tmp_path / "cells.spice").write_text("* lna_input_array, extracted by Magic\n.subckt lna_input_array a\n.ends\n"
                                          "* lna_dac\n.subckt lna_dac a b\n.ends\n")
    line = plots.netlist_of([tmp_path], CONFIG)
    assert line.endswith("from schematic") and "dac" in line.split(";")[1]


@pytest.mark.parametrize("text, message", [
    (".subckt lna_dac a b\n.ends\n* lna_input_array\n.subckt lna_input_array a\n.ends\n", "names the cells"),
    ("* lna_dac\n.subckt lna_dac a b\n.ends\n* lna_input_array, extracted by Magic\n", "no subcircuit lna_input_array"),
    ("* lna_dac\n.subckt lna_dac a b\n* lna_input_array\n.subckt lna_input_array a\n.ends\n", "no .ends"),
    ("* lna_dac\n.subckt lna_dac a b\n.ends\n.ends\n* lna_input_array\n", "without its .subckt"),
])
def test_garbled_cells_fail(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_cells(tmp_path, CONFIG)


def test_noise_fit_must_repeat_the_bench(tmp_path):
    _, noisefit, _ = write_runs(tmp_path / "runs")
    sweep, parameters = plots.read_noise_fit(noisefit)
    assert parameters.nfmin_db == pytest.approx(PARAMETERS.nfmin_db, abs=1e-4)
    assert parameters.zopt == pytest.approx(complex(70, 12), abs=0.05)
    assert len(sweep.zs) == 10
    (noisefit / "command.log").write_text(f"nfmin_db = {PARAMETERS.nfmin_db + 0.01:.6g}\n")
    with pytest.raises(plots.PlotError, match="the bench printed"):
        plots.read_noise_fit(noisefit)


def test_limits_come_from_the_specification(tmp_path):
    corners, bars = plots.read_limits()
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert bars == {"rf.nf_db": 4.0, "rf.s21_db": 8.0, "rf.s11_db": -10.0}
    text = plots.LIMITS.read_text().replace('figure = "rf.s21_db"', 'figure = "rf.gain_db"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(plots.PlotError, match="0 rows with a min on rf.s21_db"):
        plots.read_limits(tmp_path / "limits.toml")
