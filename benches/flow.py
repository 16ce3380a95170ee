#!/usr/bin/env python3
"""Calibration logic through the stock OpenROAD flow"""

import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/emmol_sar_cal/base"
CORNERS = ("slow", "fast")

SLACK_HEADER = re.compile(r"== (\w+) (setup|hold)")
SLACK_ROW = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)")
STAGE = re.compile(r"Running \S+, stage (\S+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NUMBER = re.compile(r"-?\d+(\.\d*)?")
DERATE_KINDS = (("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall"))
KNOWN_FLAGS = {"early", "late", "cell_check", *(kind for kinds in DERATE_KINDS for kind in kinds)}


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_slack(text):
    """Worst setup and hold slack in ns, each over both corners, from the corner slack report."""
    lines = iter(text.splitlines())
    if next(lines, "").strip() != "time_unit ns":
        raise FlowError("the slack report does not start with its time unit in ns")

    sections = {}
    rows = None
    for line in lines:
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        header = SLACK_HEADER.fullmatch(line)
        if header:
            if header.groups() in sections:
                raise FlowError(f"the slack report has two {' '.join(header.groups())} sections")
            rows = sections[header.groups()] = []
            continue
        row = SLACK_ROW.fullmatch(line)
        if not row or rows is None:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        rows.append(float(row.group(2)))

    worst = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if not sections.get((corner, check)):
                raise FlowError(f"the slack report has no {check} paths at the {corner} corner")
        worst[check] = min(min(sections[corner, check]) for corner in CORNERS)
    return worst


def read_derate(text):
    """The least derate in percent over every delay kind, early and late, from an SDC's set_timing_derate lines."""
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        *options, value = words[1:] or [""]
        flags = {option.lstrip("-") for option in options}
        bounds = flags & {"early", "late"}
        plain = all(option.startswith("-") for option in options)
        if not plain or len(bounds) != 1 or not flags <= KNOWN_FLAGS or not NUMBER.fullmatch(value):
            raise FlowError(f"unparsed derate line: {line.strip()!r}")

        # Apply a line without a type to both delay types, and skip cell checks, which are no delay
        types = flags & {"cell_delay", "net_delay", "cell_check"}
        chosen = [[kind for kind in DERATE_KINDS[0] if kind in types] if types else DERATE_KINDS[0]]
        chosen += [[kind for kind in kinds if kind in flags] or kinds for kinds in DERATE_KINDS[1:]]
        for key in itertools.product(*chosen):
            factors[(*key, *bounds)] = float(value)

    percents = []
    for key in itertools.product(*DERATE_KINDS, ("early", "late")):
        if key not in factors:
            raise FlowError(f"no {' '.join(key)} derate in the session's constraints")
        factor = factors[key]
        percents.append((1 - factor if key[-1] == "early" else factor - 1) * 100)
    return min(percents)


def read_violations(text):
    """The detailed router's last violation count."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the route log has no violation count")
    return int(counts[-1])


def read_figures(work):
    """The four figures of a finished flow under its WORK_HOME."""
    files = {
        "slack": work / "reports" / DESIGN / "6_corner_slack.rpt",
        "constraints": work / "reports" / DESIGN / "6_final_session.sdc",
        "route": work / "logs" / DESIGN / "5_2_route.log",
    }
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    slack = read_slack(files["slack"].read_text())
    return {
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "derate_pct": read_derate(files["constraints"].read_text()),
        "route_violations": read_violations(files["route"].read_text()),
    }


def run(command, log_path, **options):
    """Run a command into a log, echoing the flow's stages."""
    # Keep the flow in this process group, so that the bench's own time limit stops it too
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                progress(f"stage {stage.group(1)}")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode} (log {log_path})")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"flow: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # Start from an empty work folder, so that make reuses nothing from an earlier run
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
    ]
    progress(f"running the stock flow in {work}")
    start = time.monotonic()
    try:
        run(command, folder / "flow.log", cwd=work)
        figures = read_figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    progress(f"finished in {(time.monotonic() - start) / 60:.1f} minutes")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    main()
