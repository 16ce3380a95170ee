#!/usr/bin/env python3
"""Compression bench at 915 MHz"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import F0_HZ, SOURCE_OHM, BenchError, environment, idle_run, read_table, settle, trim_search
from emmol.model_fit import FitError, source_amplitude, to_dbm, tone_amplitudes

# -35 to -10 dBm in 2.5 dB steps, with -20 dBm (IEEE 802.15.4's maximum input level) a point
LEVELS_DBM = tuple(-35.0 + 2.5 * index for index in range(11))
REFERENCE_DBM = -20.0
DROP_DB = 1.0

# fixed maximum step, and the run of whole periods whose last two windows are compared
# The gate feed settles with about 85 ns at tt after the tone starts (0.03 dB of gain, 0.2% of core
# current at 110 ns), so 400 periods leave it well inside the tolerances below.
STEP_FRACTION = 200
WINDOW_PERIODS = 50
RUN_PERIODS = 400

# two consecutive windows must agree this closely for a level to count as settled
SETTLED_DB = 0.005
SETTLED_FRACTION = 1e-3

IREF_A = 10e-6
COLUMNS = ("time", "v(rfout)", "rf_current", "analog_current", "cal_current")


def gain_db(output_amplitude, level_dbm):
    """Transducer gain into the 50 ohm load, against the source's available power."""
    return to_dbm(output_amplitude, SOURCE_OHM) - level_dbm


def windows(stop, frequency=F0_HZ, periods=WINDOW_PERIODS, count=2):
    """Consecutive windows of whole periods that end at stop, earliest first."""
    length = periods / frequency
    return [(stop - (count - index) * length, stop - (count - 1 - index) * length) for index in range(count)]


def window_mean(time_s, values, start, stop):
    """Average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s[0] > start or time_s[-1] < stop:
        raise BenchError(f"waveform from {time_s[0]:.4g} to {time_s[-1]:.4g} s misses the window")
    inside = (time_s > start) & (time_s < stop)
    points = np.concatenate(([start], time_s[inside], [stop]))
    samples = np.interp(points, time_s, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def check_settled(name, earlier, later, tolerance_db=SETTLED_DB, tolerance=SETTLED_FRACTION):
    """Refuse a run whose last two windows differ in fundamental or core current."""
    change_db = 20 * math.log10(later["fundamental"] / earlier["fundamental"])
    if abs(change_db) > tolerance_db:
        raise BenchError(f"{name}: the output fundamental still moves {change_db:+.4f} dB between the last two "
                         f"windows (at most {tolerance_db} dB)")
    change = later["core_a"] / earlier["core_a"] - 1
    if abs(change) > tolerance:
        raise BenchError(f"{name}: the core current still moves {change * 100:+.3f}% between the last two "
                         f"windows (at most {tolerance * 100:g}%)")


def compression_point(levels_dbm, gains_db, drop_db=DROP_DB):
    """Input level where the gain first falls drop_db below the gain at the lowest level, or None."""
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise ValueError("the compression point needs two or more levels, each with its gain")
    if any(later <= earlier for earlier, later in zip(levels_dbm, levels_dbm[1:])):
        raise ValueError("the levels must rise")
    target = gains_db[0] - drop_db
    for index in range(1, len(levels_dbm)):
        if gains_db[index] <= target:
            low, high = levels_dbm[index - 1], levels_dbm[index]
            above, below = gains_db[index - 1], gains_db[index]
            return low + (high - low) * (above - target) / (above - below)
    return None


def level_name(level_dbm):
    """Figure suffix for a level, -22.5 dBm as m22p5."""
    text = f"{abs(level_dbm):g}".replace(".", "p")
    return ("m" if level_dbm < 0 else "p") + text


def tone_run(env, code, idle, level_dbm, name):
    """One tone at the trimmed code from the settled state, read over the last two windows."""
    step = 1 / F0_HZ / STEP_FRACTION
    stop = RUN_PERIODS / F0_HZ
    spans = windows(stop)
    record = spans[0][0] - 10 * step
    # run a little past the last window, because the linearized grid can stop just short of the end
    end = stop + 10 * step
    file = f"{name}.txt"
    lines = [
        f"vtone source 0 dc 0 sin(0 {source_amplitude(level_dbm, SOURCE_OHM):.6g} {F0_HZ})",
        f"rsource source rfin {SOURCE_OHM}",
        f"rload rfout 0 {SOURCE_OHM}",
    ]
    control = [
        "save v(rfout) vrf#branch vana#branch vcal#branch",
        f"tran {step:.6g} {end:.6g} {record:.6g} {step:.6g}",
        "let rf_current = -i(vrf)",
        "let analog_current = -i(vana)",
        "let cal_current = -i(vcal)",
        # put every column on the step's grid, because a step cut short would make the window's grid huge
        "linearize v(rfout) rf_current analog_current cal_current",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {file} v(rfout) rf_current analog_current cal_current",
    ]
    (env["folder"] / file).unlink(missing_ok=True)
    idle_run(env, name, code, idle, lines, control)
    table = read_table(env["folder"] / file, COLUMNS)

    measured = []
    for start, finish in spans:
        fundamental = tone_amplitudes(table["time"], table["v(rfout)"], (F0_HZ,), start, finish)[0]
        currents = {column: window_mean(table["time"], table[column], start, finish)
                    for column in ("rf_current", "analog_current", "cal_current")}
        measured.append({"fundamental": fundamental, "core_a": currents["rf_current"],
                         "supply_a": sum(currents.values())})
    check_settled(name, *measured)
    return measured[-1]


def main():
    env = environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        sys.exit("compression: SIGNOFF_VDD is not set; run this bench through signoff")

    results = {}
    begun_run = time.monotonic()
    try:
        code = trim_search(env)
        idle = settle(env, "trimmed_idle", code, sense_on=False)
        idle_supply_a = idle["core_a"] + idle["analog_a"] + idle["cal_a"]
        for level in LEVELS_DBM:
            begun = time.monotonic()
            result = tone_run(env, code, idle, level, f"tone_{level_name(level)}")
            result["gain_db"] = gain_db(result["fundamental"], level)
            results[level] = result
            print(f"compression: {level:6.1f} dBm  gain {result['gain_db']:.3f} dB  "
                  f"core {result['core_a'] * 1e6:.1f} uA  ({time.monotonic() - begun:.0f} s)",
                  file=sys.stderr, flush=True)
    except (BenchError, FitError) as error:
        sys.exit(f"compression: {error}")

    small_signal_db = results[LEVELS_DBM[0]]["gain_db"]
    print(f"code = {code}")
    print(f"idle_core_ua = {idle['core_a'] * 1e6:.3f}")
    print(f"idle_power_mw = {(idle_supply_a + IREF_A) * vdd * 1e3:.4f}")
    print(f"small_signal_gain_db = {small_signal_db:.4f}")
    for level, result in results.items():
        suffix = level_name(level)
        print(f"gain_{suffix}_db = {result['gain_db']:.4f}")
        print(f"core_rise_{suffix}_pct = {(result['core_a'] / idle['core_a'] - 1) * 100:.3f}")

    reference = results[REFERENCE_DBM]
    print(f"gain_change_{level_name(REFERENCE_DBM)}_db = {reference['gain_db'] - small_signal_db:.4f}")
    print(f"core_{level_name(REFERENCE_DBM)}_ua = {reference['core_a'] * 1e6:.3f}")
    print(f"power_{level_name(REFERENCE_DBM)}_mw = {(reference['supply_a'] + IREF_A) * vdd * 1e3:.4f}")

    gains = [results[level]["gain_db"] for level in LEVELS_DBM]
    point = compression_point(LEVELS_DBM, gains)
    if point is None:
        print(f"input_p1db: none, the gain stays within {DROP_DB:g} dB of its {LEVELS_DBM[0]:g} dBm value "
              f"up to {LEVELS_DBM[-1]:g} dBm")
    else:
        print(f"input_p1db_dbm = {point:.3f}")
    print(f"compression: done in {time.monotonic() - begun_run:.0f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
