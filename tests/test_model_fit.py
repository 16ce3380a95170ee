"""Core model fit tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from emmol.model_fit import (FitError, block_deck, fit_core, intercept, read_block_run, run_block,
                             tone_amplitudes, two_tone_window)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 915e6
OMEGA = 2 * math.pi * FREQUENCY
KT = 1.380649e-23 * 300.15


def known_run(folder, gm3):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = block_deck("known core", [CASES / "core_known.sp"], [f"xcore g s d core_known gm3={gm3}"],
                      0.5, 0.0, 1.0, {}, FREQUENCY)
    output, sweep = run_block(folder, "known", deck)
    return read_block_run(output, sweep, FREQUENCY, 0.5, 0.0, 1.0)


@pytest.mark.parametrize("gm3", [0.8, -0.8])
def test_fit_of_a_known_core(tmp_path, gm3):
    print(f"fitting the known core with gm3 = {gm3}")
    parameters, gm1_dc = fit_core(known_run(tmp_path, gm3))
    assert parameters.ct == pytest.approx(0.7e-12, rel=1e-3)
    assert parameters.rg == pytest.approx(4.0, rel=1e-3)
    assert parameters.gm1 == pytest.approx(15e-3, rel=1e-3)
    assert gm1_dc == pytest.approx(15e-3, rel=1e-3)
    assert parameters.gm3 == pytest.approx(gm3, rel=1e-3)
    assert parameters.cout == pytest.approx(0.12e-12, rel=1e-3)
    assert parameters.gout == pytest.approx(1 / 8e3, rel=1e-3)
    assert parameters.vds0 == pytest.approx(1.0)

    # gate resistor noise reaches ct through the input divider, rout's noise is referred through gm1
    divider = abs(complex(1, OMEGA * 4.0 * 0.7e-12)) ** 2
    expected = math.sqrt(4 * KT * 4.0 / divider + 4 * KT / 8e3 / 15e-3 ** 2)
    assert parameters.en == pytest.approx(expected, rel=1e-2)


def test_model_reproduces_its_fit(tmp_path):
    # compile the model, fit the known core, then fit the model run with those parameters
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    osdi = tmp_path / "emmol_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "emmol_core.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    known, _ = fit_core(known_run(tmp_path, 0.8))

    print("fitting the model with the known core's parameters")
    deck = block_deck("model core", [], known.model_line("ncore", "g", "s", "d").splitlines(),
                      0.0, 0.0, known.vds0, {}, FREQUENCY)
    output, sweep = run_block(tmp_path, "model", deck)
    model, _ = fit_core(read_block_run(output, sweep, FREQUENCY, 0.0, 0.0, known.vds0))
    for name in ("ct", "rg", "gm1", "gm3", "en", "cout", "gout"):
        assert getattr(model, name) == pytest.approx(getattr(known, name), rel=1e-3), name


def test_missing_and_garbled_block_runs_fail(tmp_path):
    run = known_run(tmp_path, 0.8)
    output = (tmp_path / "known.log").read_text()
    sweep = (tmp_path / "known_sweep.txt").read_text()
    arguments = (FREQUENCY, 0.5, 0.0, 1.0)

    print("refusing a missing figure")
    with pytest.raises(FitError):
        read_block_run(output.replace("y21_re", "y21re"), sweep, *arguments)

    print("refusing a repeated figure")
    with pytest.raises(FitError):
        read_block_run(output + "\ny11_re = 1e-4\n", sweep, *arguments)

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

    print("refusing a drain current read with the wrong sign")
    flipped = output.replace(f"y21_re = ", "y21_re = -", 1)
    with pytest.raises(FitError):
        fit_core(read_block_run(flipped, sweep, *arguments))
    assert run.y21.real > 0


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
