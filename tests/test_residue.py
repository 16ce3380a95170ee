"""Search residue tests"""

import math

import numpy as np
import pytest

from emmol.residue import ResidueError, read_decisions, residue_steps

VDD = 1.2
PERIOD = 1e-6
EDGE = 2e-9
STEP = 6.5e-3
TARGET = 17.3
TAU = 0.3e-6
SENSE_ON = 3.5e-6
FIRST_TRIAL = 4.5e-6
SEARCH_CODES = (16, 24, 20, 18, 17)


def settled_values(codes=SEARCH_CODES):
    return {code: STEP * (code - TARGET) for code in codes}


def search(offsets=(0, 0, 0, 0, 0), kick=0.0, sense_off=FIRST_TRIAL + 5 * PERIOD, points=17143):
    """Waveforms of a search towards code 17 on a grid that misses the clock's crossings.

    Each trial carries offsets[k] steps at its decision, decaying with TAU from that decision, and the
    sense_en kick carries kick steps at the first decision, decaying with TAU from sense_en rising.
    """
    time = np.linspace(0.0, 12e-6, points)

    # clock rising at 0.5 us and every period after, 2 ns edges
    phase = np.mod(time - 0.5e-6, PERIOD)
    clk = VDD * np.clip(np.minimum(phase / EDGE, (PERIOD / 2 + EDGE - phase) / EDGE), 0.0, 1.0)
    clk[time < 0.5e-6] = 0.0

    sense_en = np.where((time >= SENSE_ON) & (time < sense_off), VDD, 0.0)

    # trial codes from each rising edge, the first decision half a period later
    code = np.full(len(time), SEARCH_CODES[0])
    for index, trial in enumerate(SEARCH_CODES[1:], start=1):
        code[time >= FIRST_TRIAL + index * PERIOD] = trial
    code[time >= FIRST_TRIAL + 5 * PERIOD] = SEARCH_CODES[-1]
    pins = [np.where(code >> bit & 1, VDD, 0.0) for bit in range(5)]

    difference = np.array([STEP * (value - TARGET) for value in code])
    first_decision = FIRST_TRIAL + PERIOD / 2 + EDGE / 2
    on = time >= SENSE_ON
    difference[on] += kick * STEP * np.exp(-(time[on] - first_decision) / TAU)
    for index, offset in enumerate(offsets):
        start = FIRST_TRIAL + index * PERIOD
        decision = start + PERIOD / 2 + EDGE / 2
        inside = (time >= start) & (time < start + PERIOD)
        difference[inside] += offset * STEP * np.exp(-(time[inside] - decision) / TAU)
    return time, clk, sense_en, difference, pins


def decide(waveforms):
    time, clk, sense_en, difference, pins = waveforms
    return read_decisions(time, clk, sense_en, difference, pins, VDD)


# Known settling

def test_sense_kick_is_measured():
    print("reading a search with 0.45 step of sense kick at its first decision", flush=True)
    decisions = decide(search(kick=0.45))
    assert [decision.code for decision in decisions] == list(SEARCH_CODES)
    for index, decision in enumerate(decisions):
        assert decision.time == pytest.approx(5.001e-6 + index * PERIOD, abs=1e-12)
    result = residue_steps(decisions, settled_values())
    assert result.step == pytest.approx(STEP, rel=1e-9)
    expected = [0.45 * math.exp(-index * PERIOD / TAU) for index in range(5)]
    assert result.residues == pytest.approx(expected, abs=1e-4)
    assert result.worst == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("kick", [0.3, -0.3])
def test_residue_keeps_its_sign(kick):
    print(f"reading a search with {kick:+} step of sense kick", flush=True)
    result = residue_steps(decide(search(kick=kick)), settled_values())
    assert result.residues[0] == pytest.approx(kick, abs=1e-4)
    assert result.worst == pytest.approx(abs(kick), abs=1e-4)


def test_settled_search_has_no_residue():
    result = residue_steps(decide(search()), settled_values())
    assert result.worst == pytest.approx(0.0, abs=1e-9)


# Worst decision

@pytest.mark.parametrize("offsets, worst", [
    ((0.06, 0, 0, -0.09, 0), 0.09),
    ((-0.09, 0, 0, 0.06, 0), 0.09),
    ((0, 0.02, 0, 0, 0.07), 0.07),
    ((0, 0.07, 0, 0, -0.02), 0.07),
])
def test_worst_decision_is_picked(offsets, worst):
    print(f"reading a search with trial offsets {offsets}", flush=True)
    result = residue_steps(decide(search(offsets=offsets)), settled_values())
    assert result.residues == pytest.approx(offsets, abs=1e-4)
    assert result.worst == pytest.approx(worst, abs=1e-4)


def test_step_is_the_fitted_slope():
    decisions = decide(search())
    settled = {code: 0.1 + 2e-3 * code + (1e-4 if code == 20 else 0.0) for code in SEARCH_CODES}
    codes = np.array(SEARCH_CODES, dtype=float)
    values = np.array([settled[code] for code in SEARCH_CODES])
    slope = np.sum((codes - codes.mean()) * (values - values.mean())) / np.sum((codes - codes.mean()) ** 2)
    assert residue_steps(decisions, settled).step == pytest.approx(slope, rel=1e-9)


# Inputs that must fail

def test_missing_edge_fails():
    print("reading a search whose sense_en falls one period early", flush=True)
    with pytest.raises(ResidueError, match="4 falling clk edges"):
        decide(search(sense_off=FIRST_TRIAL + 3 * PERIOD - PERIOD / 4))


def test_search_still_running_fails():
    with pytest.raises(ResidueError, match="still high"):
        decide(search(sense_off=13e-6))


@pytest.mark.parametrize("garble", ["short", "nan", "time", "pins", "vdd"])
def test_garbled_waveforms_fail(garble):
    time, clk, sense_en, difference, pins = search()
    vdd = VDD
    if garble == "short":
        difference = difference[:-1]
    elif garble == "nan":
        clk = clk.copy()
        clk[100] = math.nan
    elif garble == "time":
        time = time.copy()
        time[50] = time[49]
    elif garble == "pins":
        pins = []
    else:
        vdd = 0.0
    with pytest.raises(ResidueError):
        read_decisions(time, clk, sense_en, difference, pins, vdd)


def test_missing_settled_code_fails():
    settled = settled_values()
    del settled[20]
    with pytest.raises(ResidueError, match="code 20"):
        residue_steps(decide(search()), settled)


def test_repeated_code_fails():
    decisions = decide(search())
    with pytest.raises(ResidueError, match="not distinct"):
        residue_steps(decisions[:4] + decisions[:1], settled_values())
