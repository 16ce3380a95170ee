#!/usr/bin/env python3
"""Calibration logic bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "sar_cal_tb.sv", ROOT / "rtl" / "sar_cal.sv"]
FIGURES = ("failures", "unknown_outputs")

SUMMARY_START = re.compile(r"\s*(" + "|".join(FIGURES) + r")\b")
SUMMARY_LINE = re.compile(r"(\w+) = (\d+)")
HANG_LINE = re.compile(r"^\s*HANG\b.*$", re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def read_summary(text):
    """The two counts from the testbench's output, each printed exactly once."""
    # a testbench that reached its own cycle limit fails, whatever it printed besides
    hang = HANG_LINE.search(text)
    if hang:
        raise BenchError(f"the testbench stopped at its cycle limit: {hang.group(0).strip()}")

    summary = {}
    for line in text.splitlines():
        if not SUMMARY_START.match(line):
            continue
        match = SUMMARY_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled summary line {line.strip()!r}")
        name, value = match.groups()
        if name in summary:
            raise BenchError(f"{name} is printed twice")
        summary[name] = int(value)

    missing = [name for name in FIGURES if name not in summary]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line, so the testbench did not finish")
    return summary


def run(sources, folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sar_cal_tb.vvp"

    # compile
    progress(f"compiling {' '.join(str(source) for source in sources)}")
    try:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary), *(str(Path(source).resolve()) for source in sources)],
            capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH")
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    # simulate
    progress(f"running the testbench in {folder}")
    try:
        simulated = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH")
    output = simulated.stdout + simulated.stderr
    (folder / "logic.log").write_text(output)
    sys.stderr.write(output if output.endswith("\n") else output + "\n")
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}")

    return read_summary(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description="Run the calibration logic's testbench in Icarus.")
    parser.add_argument("sources", nargs="*", type=Path, default=SOURCES,
                        help="testbench and logic sources (default: the project's)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        summary = run(args.sources, folder)
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for name in FIGURES:
        print(f"{name} = {summary[name]}")


if __name__ == "__main__":
    main()
