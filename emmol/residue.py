"""Search settling residue"""

import math
from dataclasses import dataclass

import numpy as np

DECISIONS = 5


class ResidueError(ValueError):
    pass


@dataclass(frozen=True)
class Decision:
    time: float
    code: int
    difference: float


@dataclass(frozen=True)
class Residue:
    step: float
    residues: tuple
    worst: float


def _column(name, values, length=None):
    column = np.asarray(values, dtype=float)
    if column.ndim != 1:
        raise ResidueError(f"{name} is not a one-dimensional waveform")
    if length is not None and len(column) != length:
        raise ResidueError(f"{name} holds {len(column)} points, time holds {length}")
    if not np.all(np.isfinite(column)):
        raise ResidueError(f"{name} holds a value that is not finite")
    return column


def _at(time, values, instant):
    return float(np.interp(instant, time, values))


def read_decisions(time, clk, sense_en, difference, code_pins, vdd, count=DECISIONS):
    """The last count falling clk edges while sense_en is high, each with its code and v(b) - v(a).

    The edge time is the clock's crossing of vdd/2, interpolated between samples, and the difference
    and the code pins are interpolated at that time. Code pins are given least significant first.
    """
    # check the waveforms
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ResidueError(f"supply {vdd!r} is not a positive voltage")
    time = _column("time", time)
    if len(time) < 2:
        raise ResidueError(f"time holds {len(time)} points")
    if np.any(np.diff(time) <= 0):
        raise ResidueError("time does not rise from point to point")
    clk = _column("clk", clk, len(time))
    sense_en = _column("sense_en", sense_en, len(time))
    difference = _column("difference", difference, len(time))
    pins = list(code_pins)
    if not pins:
        raise ResidueError("no code pins")
    pins = [_column(f"code{bit}", pin, len(time)) for bit, pin in enumerate(pins)]
    half = vdd / 2

    # the search must have ended inside the waveforms
    if sense_en[-1] > half:
        raise ResidueError("sense_en is still high at the end of the waveforms, so the search had not ended")

    # find the falling clock crossings
    above = clk >= half
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    edges = []
    for index in falling:
        fraction = (clk[index] - half) / (clk[index] - clk[index + 1])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if _at(time, sense_en, instant) > half:
            edges.append(instant)
    if len(edges) < count:
        raise ResidueError(f"{len(edges)} falling clk edges while sense_en is high, expected at least {count}")

    # read the code and the difference at the last edges
    decisions = []
    for instant in edges[-count:]:
        code = sum(1 << bit for bit, pin in enumerate(pins) if _at(time, pin, instant) > half)
        decisions.append(Decision(instant, code, _at(time, difference, instant)))
    return decisions


def residue_steps(decisions, settled):
    """Each decision's residue against the settled v(b) - v(a) of its code, in DAC steps.

    The step is the least-squares slope of the settled values against their codes, and worst is the
    largest residue's magnitude.
    """
    if len(decisions) < 2:
        raise ResidueError(f"{len(decisions)} decisions, at least two are needed for a step")
    codes = [decision.code for decision in decisions]
    if len(set(codes)) != len(codes):
        raise ResidueError(f"the codes {codes} are not distinct")
    missing = [code for code in codes if code not in settled]
    if missing:
        raise ResidueError(f"no settled value for code {', '.join(str(code) for code in missing)}")
    values = [settled[code] for code in codes]
    if not all(math.isfinite(value) for value in values + [decision.difference for decision in decisions]):
        raise ResidueError("a settled or decision value is not finite")

    # fit the step across the decided codes
    step = float(np.polyfit(np.asarray(codes, dtype=float), np.asarray(values), 1)[0])
    if not step > 0:
        raise ResidueError(f"the settled values fall or stay flat with the code (step {step:g} V)")

    residues = tuple((decision.difference - settled[decision.code]) / step for decision in decisions)
    return Residue(step, residues, max(abs(residue) for residue in residues))
