"""Noise parameter fit tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emmol.noisefit import Sweep, fit_noise, parse_sweep, read_sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2.0 * math.pi * 915e6

SOURCE_IMPEDANCES = [
    50, 25, 100, 150 + 10j, 50 + 50j, 50 - 50j, 30 + 20j, 80 - 40j, 20 - 60j, 70 + 90j,
]

# Series R and X, then a shunt R, into a noiseless high-impedance amplifier
NETWORKS = {
    "series_inductor": (10.0, OMEGA * 5e-9, 500.0),
    "series_capacitor": (10.0, -1.0 / (OMEGA * 2e-12), 500.0),
    "matched_pad_6db": (50.0 / 3.0, 0.0, 100.0 / 3.0),
}


def network_noise_factor(zs, series_r, series_x, shunt_r):
    # The source and the series resistor share one loop, so one transfer to the node
    series_z = complex(series_r, series_x)
    loop = zs + series_z + shunt_r
    loop_gain = abs(shunt_r / loop) ** 2
    shunt_gain = abs((zs + series_z) / loop) ** 2
    source_noise = zs.real * loop_gain
    network_noise = series_r * loop_gain + shunt_r * shunt_gain
    return 1.0 + network_noise / source_noise


def available_loss(zs, series_r, series_x, shunt_r):
    series_z = complex(series_r, series_x)
    open_voltage = shunt_r / (zs + series_z + shunt_r)
    output_z = (zs + series_z) * shunt_r / (zs + series_z + shunt_r)
    available_in = 1.0 / (4.0 * zs.real)
    available_out = abs(open_voltage) ** 2 / (4.0 * output_z.real)
    return available_in / available_out


def exact_noise_parameters(series_r, series_x, shunt_r):
    # Minimise F over Xs (Xs = -X), then over Rs
    ropt = math.sqrt(series_r * (series_r + shunt_r))
    fmin = 1.0 + 2.0 * series_r / shunt_r + 2.0 * ropt / shunt_r
    rn = series_r + (series_r ** 2 + series_x ** 2) / shunt_r
    return fmin, rn, complex(ropt, -series_x)


def network_sweep(name, impedances=SOURCE_IMPEDANCES):
    zs = np.array(impedances, dtype=complex)
    nf_db = np.array([10.0 * math.log10(network_noise_factor(z, *NETWORKS[name])) for z in zs])
    return Sweep(zs, nf_db)


def sweep_text(zs, nf_db):
    lines = ["# zs_re zs_im nf_db"]
    lines += [f"{z.real:.15g} {z.imag:.15g} {nf:.15g}" for z, nf in zip(zs, nf_db)]
    return "\n".join(lines) + "\n"


def assert_same(first, second, rel):
    assert first.fmin == pytest.approx(second.fmin, rel=rel)
    assert first.rn_ohm == pytest.approx(second.rn_ohm, rel=rel)
    assert first.zopt.real == pytest.approx(second.zopt.real, rel=rel)
    assert first.zopt.imag == pytest.approx(second.zopt.imag, rel=rel, abs=1e-9)


# Check the network model against known answers

@pytest.mark.parametrize("loss", [2.0, 4.0, 10.0])
def test_matched_pad_factor_is_loss(loss):
    series_r = 50.0 * (loss - 2.0) / (loss + 2.0)
    shunt_r = 50.0 - series_r
    assert network_noise_factor(50.0 + 0j, series_r, 0.0, shunt_r) == pytest.approx(loss, rel=1e-12)


@pytest.mark.parametrize("name", NETWORKS)
def test_network_factor_is_available_loss(name):
    for zs in SOURCE_IMPEDANCES:
        factor = network_noise_factor(complex(zs), *NETWORKS[name])
        assert factor == pytest.approx(available_loss(complex(zs), *NETWORKS[name]), rel=1e-12)


@pytest.mark.parametrize("name", NETWORKS)
def test_exact_parameters_are_minimum(name):
    fmin, _, zopt = exact_noise_parameters(*NETWORKS[name])
    assert network_noise_factor(zopt, *NETWORKS[name]) == pytest.approx(fmin, rel=1e-12)
    for step in (1 + 0j, -1 + 0j, 1j, -1j):
        assert network_noise_factor(zopt + step, *NETWORKS[name]) > fmin


# Fit the network's sweep

@pytest.mark.parametrize("name", NETWORKS)
def test_fit_recovers_network(name):
    fmin, rn, zopt = exact_noise_parameters(*NETWORKS[name])
    fitted = fit_noise(network_sweep(name))
    print(f"{name}: Fmin {fitted.fmin:.6f}, Rn {fitted.rn_ohm:.4f} ohm, Zopt {fitted.zopt:.4f} ohm")
    assert fitted.fmin == pytest.approx(fmin, rel=1e-9)
    assert fitted.rn_ohm == pytest.approx(rn, rel=1e-9)
    assert fitted.zopt.real == pytest.approx(zopt.real, rel=1e-9)
    assert fitted.zopt.imag == pytest.approx(zopt.imag, rel=1e-9, abs=1e-9)


def test_fit_from_text_matches():
    sweep = network_sweep("series_inductor")
    parsed = parse_sweep(sweep_text(sweep.zs, sweep.nf_db))
    assert_same(fit_noise(parsed), fit_noise(sweep), rel=1e-9)


@pytest.mark.parametrize("name", NETWORKS)
def test_point_order_does_not_matter(name):
    sweep = network_sweep(name)
    forward = fit_noise(sweep)
    backward = fit_noise(Sweep(sweep.zs[::-1], sweep.nf_db[::-1]))
    order = np.random.default_rng(7).permutation(len(sweep.zs))
    shuffled = fit_noise(Sweep(sweep.zs[order], sweep.nf_db[order]))
    assert_same(backward, forward, rel=1e-9)
    assert_same(shuffled, forward, rel=1e-9)


# Refuse bad sweeps

GARBLED = {
    "too_few_points": "50 0 1.0\n25 0 1.2\n100 0 1.3\n",
    "too_few_distinct": "50 0 1.0\n25 0 1.2\n100 10 1.3\n50 0 1.0\n25 0 1.2\n",
    "zero_conductance": "50 0 1.0\n25 5 1.2\n100 -20 1.3\n0 50 2.0\n",
    "negative_conductance": "50 0 1.0\n25 5 1.2\n100 -20 1.3\n-10 30 2.0\n",
    "factor_below_one": "50 0 1.0\n25 5 1.2\n100 -20 -0.1\n40 30 2.0\n",
    "not_a_number": "50 0 1.0\n25 5 1.2\n100 -20 abc\n40 30 2.0\n",
    "missing_column": "50 0 1.0\n25 5\n100 -20 1.3\n40 30 2.0\n",
    "empty": "",
    "comments_only": "# zs_re zs_im nf_db\n\n# nothing here\n",
    "flat_noise": "50 0 1.5\n25 5 1.5\n100 -20 1.5\n40 30 1.5\n",
    "no_reactance": "50 0 1.0\n25 0 1.2\n100 0 1.3\n200 0 2.0\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_sweep_is_refused(name):
    with pytest.raises(ValueError) as refusal:
        fit_noise(parse_sweep(GARBLED[name]))
    print(f"{name}: {refusal.value}")


def test_negative_gopt_is_refused():
    # Fitted form with C/B below Bopt^2, admittances normalised to 50 ohm
    zs = np.array(SOURCE_IMPEDANCES, dtype=complex)
    ys = 50.0 / zs
    conductance, susceptance = ys.real, ys.imag
    factor = 1.2 + 0.2 * (conductance + susceptance ** 2 / conductance) + (0.05 + 0.4 * susceptance) / conductance
    with pytest.raises(ValueError, match="Gopt"):
        fit_noise(parse_sweep(sweep_text(zs, 10.0 * np.log10(factor))))


def test_empty_file_is_refused():
    with pytest.raises(ValueError, match="no points"):
        read_sweep(str(CASES / "noisefit_empty.txt"))


# Command line

def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "emmol.noisefit", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_prints_figures():
    result = run_command(str(CASES / "noisefit_series_inductor.txt"), "--z0", "50")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    fmin, rn, zopt = exact_noise_parameters(*NETWORKS["series_inductor"])
    nf50_db = 10.0 * math.log10(network_noise_factor(50.0 + 0j, *NETWORKS["series_inductor"]))
    assert float(figures["nfmin_db"]) == pytest.approx(10.0 * math.log10(fmin), abs=1e-4)
    assert float(figures["zopt_re"]) == pytest.approx(zopt.real, rel=1e-5)
    assert float(figures["zopt_im"]) == pytest.approx(zopt.imag, rel=1e-5)
    assert float(figures["rn_ohm"]) == pytest.approx(rn, rel=1e-5)
    assert float(figures["nf_gap_db"]) == pytest.approx(nf50_db - 10.0 * math.log10(fmin), abs=1e-4)


def test_command_takes_reference_figure():
    result = run_command(str(CASES / "noisefit_series_inductor.txt"), "--nf50-db", "3.0")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["nf_gap_db"]) == pytest.approx(3.0 - float(figures["nfmin_db"]), abs=1e-5)


def test_command_refuses_garbled_file():
    result = run_command(str(CASES / "noisefit_negative_conductance.txt"))
    assert result.returncode != 0
    assert "conductance" in result.stderr
    assert result.stdout == ""
