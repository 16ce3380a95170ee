"""Core model fit tests"""

import math
import shutil
import subprocess
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from emmol.lna_bench import FIGURE
from emmol.model_fit import (FitError, block_deck, fit_core, intercept, read_block_run, run_block,
                             tone_amplitudes, two_tone_window)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY
KT = 1.380649e-23 * 300.15
BIAS = (0.5, 0.0, 1.0)

# core_known.sp's own values, rg, ct, gm1 and rout fixed, the rest its defaults
KNOWN = {
    "rg": 4.0, "ct": 0.7e-12, "gm1": 15e-3, "gm3": 0.8, "tau": 9e-12, "tcas": 40e-12,
    "cgb": 0.15e-12, "csb": 0.23e-12, "cgx": 0.12e-12, "csx": 0.09e-12, "gmb": 2.2e-3,
    "ggb": 50e-6, "gsb": 30e-6, "cdg": 12e-15, "gdg": 2e-6, "cds": 5e-15, "gds": 1 / 8e3,
    "cdb": 0.2e-12, "gdb": 10e-6, "vds0": 1.0,
}
FIXED = ("rg", "ct", "gm1", "gds", "vds0")

# unequal pairs that the fit must not confuse, fed the other way round
SWAPPED = {"tau": 40e-12, "tcas": 9e-12, "cgb": 0.23e-12, "csb": 0.15e-12, "cgx": 0.09e-12, "csx": 0.12e-12}


def known_run(folder, **changes):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    values = {**KNOWN, **changes}
    settings = " ".join(f"{name}={value:.6g}" for name, value in values.items() if name not in FIXED)
    deck = block_deck("known core", [CASES / "core_known.sp"], [f"xcore g s d core_known {settings}"],
                      *BIAS, {}, FREQUENCY)
    output, sweep = run_block(folder, "known", deck)
    return read_block_run(output, sweep, FREQUENCY, *BIAS), values


def expected_noise(values):
    """Noise of rgate and rout referred through gm1, as the fit defines en."""
    # rgate's noise reaches the drain through the input divider and both lags, rout's reaches it directly
    divider = abs(complex(1, OMEGA * values["rg"] * values["ct"]))
    lags = abs(complex(1, OMEGA * values["tau"])) * abs(complex(1, OMEGA * values["tcas"]))
    gate = 4 * KT * values["rg"] * (values["gm1"] / (divider * lags)) ** 2
    return math.sqrt(gate + 4 * KT * values["gds"]) / values["gm1"]


@pytest.mark.parametrize("label, changes", [
    ("as drawn", {}),
    ("pairs swapped", SWAPPED),
    ("negative cubic", {"gm3": -0.8}),
])
def test_fit_of_a_known_core(tmp_path, label, changes):
    print(f"fitting the known core, {label}")
    run, values = known_run(tmp_path, **changes)
    parameters, gm1_dc = fit_core(run)
    fitted = asdict(parameters)
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert parameters.en == pytest.approx(expected_noise(values), rel=1e-2)

    # rgdg carries drain current that falls as the gate rises
    assert gm1_dc == pytest.approx(values["gm1"] - values["gdg"], rel=1e-4)


def test_model_reproduces_its_fit(tmp_path):
    # compile the model, fit the known core, then fit the model run with those parameters
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    osdi = tmp_path / "emmol_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "emmol_core.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    known, _ = fit_core(known_run(tmp_path)[0])

    print("fitting the model with the known core's parameters")
    deck = block_deck("model core", [], known.model_line("ncore", "g", "s", "d").splitlines(),
                      0.0, 0.0, known.vds0, {}, FREQUENCY)
    output, sweep = run_block(tmp_path, "model", deck)
    model, _ = fit_core(read_block_run(output, sweep, FREQUENCY, 0.0, 0.0, known.vds0))
    for name, value in asdict(known).items():
        assert getattr(model, name) == pytest.approx(value, rel=1e-3), name


@pytest.fixture(scope="module")
def printed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    known_run(folder)
    return (folder / "known.log").read_text(), (folder / "known_sweep.txt").read_text()


def printed(figures):
    return "".join(f"{key} = {value}\n" for key, value in figures.items())


def test_missing_and_garbled_block_runs_fail(printed_run):
    output, sweep = printed_run
    arguments = (FREQUENCY, *BIAS)
    fit_core(read_block_run(output, sweep, *arguments))

    print("refusing a missing figure")
    with pytest.raises(FitError):
        read_block_run(output.replace("input_noise", "inputnoise"), sweep, *arguments)

    print("refusing a terminal's missing current")
    figures = dict(FIGURE.findall(output))
    for part in ("re", "im"):
        del figures[f"y_sd_{part}"]
    with pytest.raises(FitError):
        read_block_run(printed(figures), sweep, *arguments)

    print("refusing a repeated figure")
    with pytest.raises(FitError):
        read_block_run(output + "\ny_gg_re = 1e-4\n", sweep, *arguments)

    print("refusing a garbled or short gate sweep")
    lines = sweep.splitlines()
    with pytest.raises(FitError):
        read_block_run(output, "\n".join(lines[:5] + ["0.47 garbled"] + lines[6:]), *arguments)
    with pytest.raises(FitError):
        read_block_run(output, "\n".join(lines[:-3]), *arguments)
    with pytest.raises(FitError):
        read_block_run(output, "", *arguments)

    print("refusing a sweep that misses the operating point")
    with pytest.raises(FitError):
        fit_core(read_block_run(output, sweep, FREQUENCY, 0.51, 0.0, 1.0))


def swapped(figures, first, second):
    changed = dict(figures)
    for part in ("re", "im"):
        changed[f"{first}_{part}"], changed[f"{second}_{part}"] = figures[f"{second}_{part}"], figures[f"{first}_{part}"]
    return changed


def flipped(figures, name):
    changed = dict(figures)
    for part in ("re", "im"):
        changed[f"{name}_{part}"] = str(-float(figures[f"{name}_{part}"]))
    return changed


def source_and_drain_runs_swapped(figures):
    for row in "gsd":
        figures = swapped(figures, f"y_{row}s", f"y_{row}d")
    return figures


def gate_and_source_currents_swapped(figures):
    for column in "gsd":
        figures = swapped(figures, f"y_g{column}", f"y_s{column}")
    return figures


@pytest.mark.parametrize("label, garble", [
    ("source and drain currents swapped in the gate run", lambda figures: swapped(figures, "y_sg", "y_dg")),
    ("gate and source currents swapped in every run", gate_and_source_currents_swapped),
    ("source and drain runs swapped", source_and_drain_runs_swapped),
] + [
    (f"{name} read with the wrong sign", lambda figures, name=name: flipped(figures, name))
    for name in ("y_gg", "y_sg", "y_dg", "y_gs", "y_ss", "y_ds", "y_gd", "y_sd", "y_dd")
])
def test_garbled_admittance_matrix_fails(printed_run, label, garble):
    output, sweep = printed_run
    print(f"refusing a matrix with {label}")
    with pytest.raises(FitError):
        fit_core(read_block_run(printed(garble(dict(FIGURE.findall(output)))), sweep, FREQUENCY, *BIAS))


def test_tone_amplitudes_on_uneven_steps():
    # two tones and two small products on a time grid of uneven steps
    print("reading four tones from an uneven time grid")
    start, stop, step = two_tone_window((910e6, 920e6))
    rng = np.random.default_rng(7)
    time = np.cumsum(step * (0.5 + 0.5 * rng.random(200000)))
    time = time[time <= stop + step]
    wanted = {910e6: 0.30, 920e6: 0.20, 900e6: 2e-4, 930e6: 5e-4}
    voltage = sum(a * np.cos(2 * math.pi * f * time + 0.3) for f, a in wanted.items())
    found = tone_amplitudes(time, voltage, tuple(wanted), start, stop)
    for value, (frequency, amplitude) in zip(found, wanted.items()):
        assert value == pytest.approx(amplitude, rel=1e-3, abs=2e-6), frequency


def test_intercept_of_known_tones():
    # 1 V tones and 10 mV products at 50 ohm are +10 dBm and -30 dBm, so 20 dB above a -30 dBm input
    print("reading the intercept of known tones")
    result = intercept(-30.0, [1.0, 1.0, 0.01, 0.01])
    assert result["fundamental_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert result["im3_dbm"] == pytest.approx(-30.0, abs=1e-3)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=1e-3)
    assert intercept(-30.0, [1.0, 1.0, 0.02, 0.005]) == intercept(-30.0, [1.0, 1.0, 0.005, 0.02])
    with pytest.raises(FitError):
        intercept(-30.0, [1.0, 1.0, 0.0, 0.01])
    with pytest.raises(FitError):
        intercept(-30.0, [1.0, 1.0, 0.01])


def test_two_tone_window_and_step():
    start, stop, step = two_tone_window((910e6, 920e6))
    assert stop - start == pytest.approx(100e-9)
    assert step <= 1 / 930e6 / 200
    with pytest.raises(FitError):
        two_tone_window((910e6, 910e6))
    with pytest.raises(FitError):
        two_tone_window((910e6, 923e6 + 1))
