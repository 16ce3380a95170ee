"""Noise parameter fit."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

NORMALISED_FLOOR = 1e-9


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn_ohm: float
    yopt: complex

    @property
    def nfmin_db(self) -> float:
        return 10.0 * math.log10(self.fmin)

    @property
    def zopt(self) -> complex:
        return 1.0 / self.yopt

    def noise_factor(self, zs: complex) -> float:
        ys = 1.0 / zs
        return self.fmin + self.rn_ohm / ys.real * abs(ys - self.yopt) ** 2

    def noise_figure_db(self, zs: complex) -> float:
        return 10.0 * math.log10(self.noise_factor(zs))


@dataclass(frozen=True)
class Sweep:
    zs: np.ndarray
    nf_db: np.ndarray


def parse_sweep(text: str) -> Sweep:
    impedances = []
    figures = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        fields = content.split()
        if len(fields) != 3:
            raise ValueError(f"line {number}: expected 'zs_re zs_im nf_db', got {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: non-finite value in {line.strip()!r}")
        impedances.append(complex(values[0], values[1]))
        figures.append(values[2])
    if not impedances:
        raise ValueError("sweep holds no points")
    return Sweep(np.array(impedances, dtype=complex), np.array(figures, dtype=float))


def read_sweep(path: str) -> Sweep:
    with open(path, encoding="utf-8") as handle:
        return parse_sweep(handle.read())


def fit_noise(sweep: Sweep, z0: float = 50.0) -> NoiseParameters:
    zs = np.asarray(sweep.zs, dtype=complex)
    nf_db = np.asarray(sweep.nf_db, dtype=float)
    if zs.shape != nf_db.shape or zs.ndim != 1:
        raise ValueError("impedances and noise figures differ in length")
    if not z0 > 0:
        raise ValueError(f"reference impedance must be positive, got {z0}")

    # Check the points
    distinct = {(value.real, value.imag) for value in zs}
    if len(distinct) < 4:
        raise ValueError(f"sweep has {len(distinct)} distinct source impedances, at least 4 are needed")
    if np.any(zs == 0):
        raise ValueError("a source impedance of zero has no admittance")
    ys = 1.0 / zs
    if np.any(ys.real <= 0):
        bad = zs[ys.real <= 0][0]
        raise ValueError(f"source impedance {bad} has a non-positive conductance")
    if np.any(nf_db < 0):
        raise ValueError(f"noise figure {nf_db.min()} dB is below 0 dB (F below 1)")

    # Solve F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs
    # Admittances are normalised to z0 so that the columns are of one order.
    factor = 10.0 ** (nf_db / 10.0)
    conductance = ys.real * z0
    susceptance = ys.imag * z0
    design = np.column_stack([
        np.ones_like(conductance),
        conductance + susceptance ** 2 / conductance,
        1.0 / conductance,
        susceptance / conductance,
    ])
    solution, _, rank, _ = np.linalg.lstsq(design, factor, rcond=None)
    if rank < 4:
        raise ValueError("sweep does not determine the noise parameters (vary both Re and Im of Zs)")
    offset, rn_norm, magnitude_term, susceptance_term = solution

    # Recover Fmin, Rn and Yopt
    # Rn and Gopt are compared with a small floor, so that a flat sweep whose
    # fitted Rn is rounding noise is refused whatever its sign.
    if not rn_norm > NORMALISED_FLOOR:
        raise ValueError(f"fitted Rn is not positive ({rn_norm * z0:.6g} ohm)")
    bopt_norm = -susceptance_term / (2.0 * rn_norm)
    gopt_squared = magnitude_term / rn_norm - bopt_norm ** 2
    if not gopt_squared > NORMALISED_FLOOR ** 2:
        raise ValueError("fitted Gopt is not positive")
    gopt_norm = math.sqrt(gopt_squared)
    fmin = offset + 2.0 * rn_norm * gopt_norm
    return NoiseParameters(
        fmin=float(fmin),
        rn_ohm=float(rn_norm * z0),
        yopt=complex(gopt_norm, bopt_norm) / z0,
    )


def reference_noise_figure(sweep: Sweep, z0: float) -> float | None:
    matched = np.abs(sweep.zs - z0) <= 1e-9 * z0
    if not np.any(matched):
        return None
    return float(np.mean(sweep.nf_db[matched]))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m emmol.noisefit",
        description="Fit noise parameters to noise figure against source impedance.",
    )
    parser.add_argument("sweep", help="text file of 'zs_re zs_im nf_db' lines")
    parser.add_argument("--z0", type=float, default=50.0, help="reference impedance in ohm")
    parser.add_argument("--nf50-db", type=float, help="noise figure at z0, when the sweep has no such point")
    arguments = parser.parse_args(argv)

    try:
        sweep = read_sweep(arguments.sweep)
        parameters = fit_noise(sweep, arguments.z0)
    except (OSError, ValueError) as error:
        print(f"noisefit: {arguments.sweep}: {error}", file=sys.stderr)
        return 1

    zopt = parameters.zopt
    print(f"nfmin_db = {parameters.nfmin_db:.6g}")
    print(f"zopt_re = {zopt.real:.6g}")
    print(f"zopt_im = {zopt.imag:.6g}")
    print(f"rn_ohm = {parameters.rn_ohm:.6g}")

    nf_reference = arguments.nf50_db
    if nf_reference is None:
        nf_reference = reference_noise_figure(sweep, arguments.z0)
    if nf_reference is not None:
        print(f"nf_gap_db = {nf_reference - parameters.nfmin_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
