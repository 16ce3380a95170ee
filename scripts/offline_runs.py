#!/usr/bin/env python3
"""Recorded runs outside CI"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from emmol.lna_bench import FIGURE

CONFIG = "signoff/emmol.toml"


def prepare(bench):
    """Run one bench at tt through signoff, and return its run folder for variants."""
    out = ROOT / "build" / "offline" / bench
    print(f"offline: signoff sim {bench} at tt", flush=True)
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", str(out)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folder = out / "spec" / bench / "tt"
    if not (folder / "run.sp").exists():
        sys.exit(f"offline: {folder}/run.sp is missing")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    return folder


def run_variant(folder, name, replace):
    deck = (folder / "run.sp").read_text()
    for old, new in replace:
        if old not in deck:
            sys.exit(f"offline: '{old}' not found in {folder}/run.sp")
        deck = deck.replace(old, new)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        sys.exit(f"offline: ngspice failed in {name}; see {folder}/{name}.log")
    return {key: float(value) for key, value in FIGURE.findall(result.stdout)}


def target_steps(arguments):
    # raise the trim target across one DAC step (2.3%) in fifths with a bench current drawn from node b,
    # and print the residue of the core current against the raised target
    folder = prepare("trim")
    sink_ua = 100.0
    for fifth in range(6):
        extra_ua = sink_ua * 0.023 * fifth / 5
        figures = run_variant(folder, f"target_{fifth}", [
            ("rirefsource iref 0 10meg", f"rirefsource iref 0 10meg\niextra xdut.xopen.b 0 {extra_ua:.4f}u"),
        ])
        target_ua = 600.0 * (1 + extra_ua / sink_ua)
        residue = figures["core_ua"] / target_ua - 1
        print(f"target_ua = {target_ua:.2f}  code = {figures['code']:.0f}  core_ua = {figures['core_ua']:.2f}"
              f"  residue_pct = {residue * 100:+.3f}", flush=True)


def tone_steps(arguments):
    # compare the tone's gain with a run whose steps are halved to about 10 ps while the tone runs
    # ngspice sets the step from the truncation error of reactive elements, so a second sine at twice the
    # tone frequency into its own RC, apart from the circuit, halves the step only from the tone's start
    folder = prepare("whole")
    normal = run_variant(folder, "steps_normal", [])
    fine = run_variant(folder, "steps_fine", [
        ("rsource tone_source rfin 50", "rsource tone_source rfin 50\nvfine fine_source 0 sin(0 1 1830meg 14u)\nrfine fine_source fine 100\ncfine fine 0 1p"),
    ])
    print(f"gain_db = {normal['gain_db']:.4f}  tone_step_ps = {normal['tone_step_ps']:.2f}")
    print(f"gain_fine_db = {fine['gain_db']:.4f}  tone_step_fine_ps = {fine['tone_step_ps']:.2f}")
    print(f"difference_db = {normal['gain_db'] - fine['gain_db']:+.4f}")


CLOCK = "vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)"
TRIM_STOP = "tran 5n 14u"
# en rises at 1 us, half a period before a rising edge at each rate
CLOCK_RATES = [
    (2.0, "vclock clock_source 0 pulse(0 {vdd} 0.25u 2n 2n 248n 0.5u)", TRIM_STOP),
    (0.5, "vclock clock_source 0 pulse(0 {vdd} 2u 2n 2n 998n 2u)", "tran 5n 27u"),
]


def clock_rates(arguments):
    # the trim bench at tt with the clock at twice and half the rated 1 MHz, as a margin check
    folder = prepare("trim")
    rated = {key: float(value) for key, value in FIGURE.findall((folder / "run.log").read_text())}
    if not all(key in rated for key in ("code", "core_ua", "done_us")):
        sys.exit(f"offline: {folder}/run.log holds no code, core current or done time")
    print(f"clock_mhz = 1.0  code = {rated['code']:.0f}  core_ua = {rated['core_ua']:.2f}"
          f"  done_us = {rated['done_us']:.2f}", flush=True)
    for rate, clock, stop in CLOCK_RATES:
        replace = [(CLOCK, clock)] + ([(TRIM_STOP, stop)] if stop != TRIM_STOP else [])
        figures = run_variant(folder, f"clock_{rate:g}mhz".replace(".", "p"), replace)
        missing = [key for key in ("code", "core_ua", "done_us") if key not in figures]
        if missing:
            sys.exit(f"offline: the {rate:g} MHz run printed no {', '.join(missing)}")
        print(f"clock_mhz = {rate:.1f}  code = {figures['code']:.0f}  core_ua = {figures['core_ua']:.2f}"
              f"  done_us = {figures['done_us']:.2f}", flush=True)


CROSSINGS = """include = "signoff/emmol.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.14
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.26
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""
CROSSING_CORNERS = "ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs"
CROSSING_BENCHES = ["comparator", "replica", "bias", "trim", "rf"]


def crossings(arguments):
    # each block's shortest bench at the corners that cross the ranges, with every row held at each
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(CROSSINGS)
    print(f"offline: signoff sim {' '.join(CROSSING_BENCHES)} at {CROSSING_CORNERS}", flush=True)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *CROSSING_BENCHES,
                             "--corner", CROSSING_CORNERS, "--samples", "0", "-j", str(arguments.jobs),
                             "--out", str(folder / "run")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    sys.stderr.write(result.stderr)
    table = folder / "run" / "spec" / "table.md"
    if not table.exists():
        sys.exit(f"offline: {table} is missing")
    print(table.read_text(), end="")


def trim_codes(arguments):
    # trimmed code and core current over fixed-seed mismatch samples of the trim bench at tt
    out = ROOT / "build" / "offline" / "trim_codes"
    print(f"offline: signoff sim trim at tt with {arguments.samples} samples", flush=True)
    subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", str(arguments.samples),
                    "-j", str(arguments.jobs), "--out", str(out)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    codes = {}
    currents = []
    for log in sorted((out / "spec" / "trim").glob("tt_sample_*/run.log")):
        figures = {key: float(value) for key, value in FIGURE.findall(log.read_text())}
        if "code" not in figures or "core_ua" not in figures:
            sys.exit(f"offline: {log} holds no code or core current")
        codes[int(figures["code"])] = codes.get(int(figures["code"]), 0) + 1
        currents.append(figures["core_ua"])
    if len(currents) != arguments.samples:
        sys.exit(f"offline: {len(currents)} of {arguments.samples} samples gave figures")
    for code in sorted(codes):
        print(f"code = {code}  samples = {codes[code]}")
    print(f"samples = {len(currents)}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"core_min_ua = {min(currents):.2f}")
    print(f"core_max_ua = {max(currents):.2f}")


def whole_circuit_config(bench, command, minutes):
    """A configuration that adds one command bench on the rf bench's cells to signoff/emmol.toml."""
    with open(ROOT / CONFIG, "rb") as file:
        benches = tomllib.load(file).get("bench", [])
    cells = [entry.get("cell") for entry in benches if entry.get("name") == "rf"]
    if len(cells) != 1 or not cells[0]:
        sys.exit(f"offline: {CONFIG} holds no single rf bench with a cell list")
    return (f'include = "{CONFIG}"\n\n[[bench]]\nname = "{bench}"\ncommand = "{command}"\n'
            f"cell = {json.dumps(cells[0])}\nminutes = {minutes}\n")


def two_tone(arguments):
    # the model bench's two-tone on the whole circuit at tt, with the drawn cells extracted
    folder = ROOT / "build" / "two_tone"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "two_tone.toml"
    config.write_text(whole_circuit_config("two_tone", "python3 benches/model.py --transistors", 120))
    print("offline: signoff sim two_tone at tt, drawn cells extracted", flush=True)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "two_tone", "--corner", "tt",
                             "--samples", "0", "--out", str(folder / "run")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    sys.stderr.write(result.stderr)
    log = folder / "run" / "spec" / "two_tone" / "tt" / "command.log"
    if not log.exists():
        sys.exit(f"offline: {log} is missing")
    print(log.read_text(), end="")
    if result.returncode != 0:
        sys.exit("offline: the two-tone run failed")


COMPRESSION_CORNERS = ["tt", "ss_hot", "ff_cold"]
COMPRESSION_MINUTES = 240


def compression(arguments):
    # single-tone gain and core current against input level on the whole circuit, drawn cells extracted
    sys.path.insert(0, str(ROOT / "benches"))
    from compression import LEVELS_DBM, REFERENCE_DBM, level_name
    reference = level_name(REFERENCE_DBM)
    summary = [
        ("code", "code", "{:.0f}"),
        ("idle core current (uA)", "idle_core_ua", "{:.1f}"),
        (f"small-signal gain at {LEVELS_DBM[0]:g} dBm (dB)", "small_signal_gain_db", "{:.2f}"),
        ("input P1dB (dBm)", "input_p1db_dbm", "{:.2f}"),
        (f"gain change at {REFERENCE_DBM:g} dBm (dB)", f"gain_change_{reference}_db", "{:+.2f}"),
        (f"core current at {REFERENCE_DBM:g} dBm (uA)", f"core_{reference}_ua", "{:.1f}"),
        (f"supply power at {REFERENCE_DBM:g} dBm (mW)", f"power_{reference}_mw", "{:.3f}"),
        ("supply power idle (mW)", "idle_power_mw", "{:.3f}"),
        ("run time (min)", "run_minutes", "{:.1f}"),
    ]

    folder = ROOT / "build" / "compression"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "compression.toml"
    config.write_text(whole_circuit_config("compression", "python3 benches/compression.py", COMPRESSION_MINUTES))
    corners = ",".join(COMPRESSION_CORNERS)
    print(f"offline: signoff sim compression at {corners}, drawn cells extracted", flush=True)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "compression", "--corner", corners,
                             "--samples", "0", "-j", str(arguments.jobs), "--out", str(folder / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    sys.stderr.write(result.stderr)

    # collect each corner's figures, its plain P1dB line and its run time
    figures = {}
    notes = {}
    missing = []
    for corner in COMPRESSION_CORNERS:
        log = folder / "run" / "spec" / "compression" / corner / "command.log"
        if not log.exists():
            missing.append(str(log))
        text = log.read_text() if log.exists() else ""
        figures[corner] = {key: float(value) for key, value in FIGURE.findall(text)}
        none = re.search(r"^input_p1db: (.*)$", text, re.M)
        notes[corner] = "none in range" if none else None
        elapsed = re.search(r"^compression: done in ([0-9.]+) s$", text, re.M)
        if elapsed:
            figures[corner]["run_minutes"] = float(elapsed.group(1)) / 60

    print()
    print("| input (dBm) | " + " | ".join(f"{corner} gain (dB) | {corner} core rise (%)"
                                          for corner in COMPRESSION_CORNERS) + " |")
    print("|---" * (1 + 2 * len(COMPRESSION_CORNERS)) + "|")
    for level in LEVELS_DBM:
        cells = []
        for corner in COMPRESSION_CORNERS:
            gain = figures[corner].get(f"gain_{level_name(level)}_db")
            rise = figures[corner].get(f"core_rise_{level_name(level)}_pct")
            cells += ["" if gain is None else f"{gain:.2f}", "" if rise is None else f"{rise:+.1f}"]
        print(f"| {level:.1f} | " + " | ".join(cells) + " |")
    print()
    print("| figure | " + " | ".join(COMPRESSION_CORNERS) + " |")
    print("|---" * (1 + len(COMPRESSION_CORNERS)) + "|")
    for label, key, form in summary:
        cells = []
        for corner in COMPRESSION_CORNERS:
            if key == "input_p1db_dbm" and notes[corner]:
                cells.append(notes[corner])
            else:
                value = figures[corner].get(key)
                cells.append("failed" if value is None else form.format(value))
        print(f"| {label} | " + " | ".join(cells) + " |")
    if missing:
        sys.exit(f"offline: {', '.join(missing)} missing")
    if result.returncode != 0:
        sys.exit("offline: the compression run failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("target-steps", help="trim residue with the target stepped across one step").set_defaults(run=target_steps)
    commands.add_parser("tone-steps", help="tone gain against a run with finer time steps").set_defaults(run=tone_steps)
    commands.add_parser("clock-rates", help="trimmed code with the clock at 2 MHz and 0.5 MHz").set_defaults(run=clock_rates)
    crossing = commands.add_parser("crossings", help="the shortest benches at the crossing corners")
    crossing.add_argument("--jobs", type=int, default=4)
    crossing.set_defaults(run=crossings)
    codes = commands.add_parser("trim-codes", help="trimmed code over fixed-seed mismatch samples at tt")
    codes.add_argument("--samples", type=int, default=100)
    codes.add_argument("--jobs", type=int, default=4)
    codes.set_defaults(run=trim_codes)
    commands.add_parser("two-tone", help="the model bench's two-tone on the extracted transistors at tt").set_defaults(run=two_tone)
    compress = commands.add_parser("compression", help="single-tone gain against input at tt, ss_hot and ff_cold")
    compress.add_argument("--jobs", type=int, default=3)
    compress.set_defaults(run=compression)
    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    main()
