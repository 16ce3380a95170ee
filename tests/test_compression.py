"""Tests of the compression bench's arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from compression import (LEVELS_DBM, RUN_PERIODS, WINDOW_PERIODS, check_settled, compression_point, gain_db,
                         level_name, source_amplitude, window_mean, windows)
from emmol.lna_bench import F0_HZ, BenchError

LEVELS = [-35.0, -30.0, -25.0, -20.0, -15.0, -10.0]


def test_point_is_interpolated_where_the_gain_first_falls():
    gains = [12.0, 12.0, 11.8, 11.4, 10.6, 9.0]
    # 11.0 dB lies halfway between -20 and -15 dBm
    assert compression_point(LEVELS, gains) == pytest.approx(-17.5)


def test_point_on_a_level_is_that_level():
    gains = [12.0, 11.9, 11.0, 10.0, 9.0, 8.0]
    assert compression_point(LEVELS, gains) == pytest.approx(-25.0)


def test_gain_that_never_falls_a_whole_db_has_no_point():
    gains = [12.0, 11.9, 11.7, 11.5, 11.3, 11.01]
    assert compression_point(LEVELS, gains) is None


def test_expanding_gain_is_measured_from_the_lowest_level():
    # the gain rises by 1 dB before it falls, and the point is 1 dB below the -35 dBm gain, not the peak
    gains = [12.0, 12.4, 13.0, 12.2, 10.5, 9.0]
    assert compression_point(LEVELS, gains) == pytest.approx(-20.0 + 5.0 * (12.2 - 11.0) / (12.2 - 10.5))


def test_expanding_gain_that_never_falls_has_no_point():
    gains = [12.0, 12.3, 12.9, 13.4, 13.0, 12.1]
    assert compression_point(LEVELS, gains) is None


def test_first_fall_wins_over_a_later_one():
    gains = [12.0, 10.5, 11.5, 12.0, 10.0, 9.0]
    assert compression_point(LEVELS, gains) == pytest.approx(-35.0 + 5.0 * 1.0 / 1.5)


def test_levels_must_rise_and_match_the_gains():
    with pytest.raises(ValueError):
        compression_point([-30.0, -35.0], [12.0, 11.0])
    with pytest.raises(ValueError):
        compression_point(LEVELS, [12.0] * 5)


def test_gain_of_a_matched_through_is_zero():
    # a 50 ohm source into a 50 ohm load delivers its available power at half the EMF
    for level in (-35.0, -20.0, -10.0):
        assert gain_db(source_amplitude(level) / 2, level) == pytest.approx(0.0, abs=1e-12)
    assert source_amplitude(-20.0) == pytest.approx(math.sqrt(8 * 50 * 1e-5))


def test_windows_hold_whole_periods_and_meet():
    first, second = windows(RUN_PERIODS / F0_HZ)
    assert first[1] == pytest.approx(second[0])
    assert second[1] == pytest.approx(RUN_PERIODS / F0_HZ)
    assert first[0] > 0
    for start, stop in (first, second):
        assert (stop - start) * F0_HZ == pytest.approx(WINDOW_PERIODS)


def test_window_mean_of_a_sine_on_an_offset():
    time_s = np.linspace(0, 200 / F0_HZ, 40001)
    values = 600e-6 + 50e-6 * np.sin(2 * math.pi * F0_HZ * time_s)
    start, stop = windows(time_s[-1])[1]
    assert window_mean(time_s, values, start, stop) == pytest.approx(600e-6, rel=1e-6)
    with pytest.raises(BenchError):
        window_mean(time_s, values, -1e-9, stop)


def test_settled_windows_pass():
    check_settled("tone", {"fundamental": 0.1, "core_a": 600e-6}, {"fundamental": 0.10005, "core_a": 600.3e-6})


def test_moving_fundamental_is_refused():
    with pytest.raises(BenchError, match="fundamental"):
        check_settled("tone", {"fundamental": 0.1, "core_a": 600e-6}, {"fundamental": 0.1005, "core_a": 600e-6})


def test_moving_core_current_is_refused():
    with pytest.raises(BenchError, match="core current"):
        check_settled("tone", {"fundamental": 0.1, "core_a": 600e-6}, {"fundamental": 0.1, "core_a": 603e-6})


def test_levels_hold_the_ends_and_the_standard_maximum():
    assert LEVELS_DBM[0] == -35.0 and LEVELS_DBM[-1] == -10.0
    assert -20.0 in LEVELS_DBM
    assert level_name(-22.5) == "m22p5" and level_name(-20.0) == "m20"
