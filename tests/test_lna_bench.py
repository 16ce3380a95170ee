"""Tests of the shared bench steps"""

import shutil
import subprocess

import pytest

from emmol.lna_bench import (
    BAND_915, CEX_CODE, FIGURE, BenchError, band_868, circuit, held_cex_code, read_final_voltages, require,
)


def run_deck(folder, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {key: float(value) for key, value in FIGURE.findall(result.stdout)}


def test_final_voltages_of_a_divider(tmp_path):
    # divider from a ramped supply, read at its last point
    run_deck(tmp_path, """divider
vsupply top 0 pwl(0 0 1u 1.2)
rupper top middle 3k
rlower middle 0 1k
.control
set filetype=ascii
tran 10n 2u
write divider.raw
.endc
.end
""")
    voltages = read_final_voltages(tmp_path / "divider.raw")
    assert voltages["top"] == pytest.approx(1.2, rel=1e-6)
    assert voltages["middle"] == pytest.approx(0.3, rel=1e-6)
    assert not any("#" in node for node in voltages)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: nothing\nVariables:\nValues:\n")
    with pytest.raises(BenchError):
        read_final_voltages(raw)


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        require({"core_a": 6e-4}, ("core_a", "vab"), "trial")
    with pytest.raises(BenchError):
        require({"core_a": float("nan")}, ("core_a",), "trial")


def test_figure_lines_are_read_with_their_sign():
    text = "core_ua = 606.1\nvab = -4.39e-03\nmu_min              =  1.000339e+00 at=  1.0e+10\nnoise line\n"
    figures = {key: float(value) for key, value in FIGURE.findall(text)}
    assert figures == {"core_ua": 606.1, "vab": -4.39e-3, "mu_min": 1.000339}


@pytest.mark.parametrize("load_ohm, injected_a, delivered_a", [
    (1e3, 0.0, 1.2e-3),       # supply feeds a resistor
    (1e9, 2e-3, -2e-3),       # a source pushes current back into the supply
    (2e3, 0.0, 0.6e-3),       # half the load current, to catch a factor of 2
])
def test_delivered_current_sign(tmp_path, load_ohm, injected_a, delivered_a):
    # the benches print a supply's delivered current as -i(source)
    figures = run_deck(tmp_path, f"""supply current
vsupply vdd 0 1.2
rload vdd 0 {load_ohm}
iback 0 vdd {injected_a}
.control
tran 10n 1u
let delivered = -i(vsupply)
meas tran delivered_a avg delivered from=0.5u to=1u
.endc
.end
""")
    assert figures["delivered_a"] == pytest.approx(delivered_a, rel=1e-4)


def test_held_cex_code_is_read_from_its_one_file(tmp_path):
    print("reading the held Cex code, and refusing a file that sets it twice or not at all")
    assert held_cex_code() == CEX_CODE
    code = tmp_path / "cex_code.sp"
    code.write_text("* Held Cex code\n.param cex_code=5\n")
    assert held_cex_code(code) == 5
    code.write_text(".param cex_code=5\n.param cex_code=3\n")
    with pytest.raises(BenchError):
        held_cex_code(code)
    code.write_text(".param cex_code=9\n")
    with pytest.raises(BenchError):
        held_cex_code(code)
    code.write_text("* nothing\n")
    with pytest.raises(BenchError):
        held_cex_code(code)


def test_each_band_reads_its_own_code(tmp_path):
    print("reading the two bands' codes from one file, each under its own name")
    code = tmp_path / "cex_code.sp"
    code.write_text(".param cex_code=2\n.param cex_code_868=6\n")
    assert held_cex_code(code) == 2
    assert held_cex_code(code, "cex_code_868") == 6
    assert band_868(code).cex_code == 6

    # a file without the second band's code stops only that band
    code.write_text(".param cex_code=2\n")
    assert held_cex_code(code) == 2
    with pytest.raises(BenchError, match="cex_code_868"):
        band_868(code)


def test_circuit_runs_the_band_top_at_its_code():
    print("checking the top and the Cex pins that each band's circuit drives")
    env = {"header": "header.spice", "netlist": "cells.spice"}
    band = band_868()
    for chosen in (BAND_915, band):
        lines = circuit(env, 17, sense_on=False, band=chosen)
        assert lines[-1].split()[-1] == chosen.top
        levels = [line.split()[-1] for line in lines if line.startswith("vcex")]
        assert levels == ["{vdd}" if chosen.cex_code >> bit & 1 else "0" for bit in range(3)]
    assert circuit(env, 17, sense_on=False) == circuit(env, 17, sense_on=False, band=BAND_915)
    assert (BAND_915.top, band.top) == ("lna", "lna_868")
