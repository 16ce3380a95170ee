#!/usr/bin/env python3
"""Search settling bench"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import AVERAGE_S, ROOT, SENSE_ON_S, BenchError, environment, read_table, run_deck, settle
from emmol.residue import ResidueError, read_decisions, residue_steps

LOGIC = ROOT / "build" / "rtl" / "sar_cal_cosim.vvp"
RUN_S = 14e-6
# average the settled runs over a window centred 5 us after sense_en rises
SETTLED_S = SENSE_ON_S + 5e-6 + AVERAGE_S / 2
SEQUENCE = "search.txt"
COLUMNS = ("time", "clock", "sense", "difference", "pin0", "pin1", "pin2", "pin3", "pin4")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.M | re.I)


def progress(message):
    print(f"residue: {message}", file=sys.stderr, flush=True)


def inline(path):
    """A bench include with its own $ROOT includes written out, since only signoff expands $ROOT."""
    text = path.read_text()
    return INCLUDE.sub(lambda match: inline(ROOT / match.group(1)), text).replace("$ROOT", str(ROOT))


def search_run(env):
    """The whole circuit with its logic from enable to past the search, its waveforms written out."""
    folder = env["folder"]
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing; run make rtl")

    # link the compiled logic, which d_cosim opens from the working directory
    link = folder / LOGIC.name
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    (folder / SEQUENCE).unlink(missing_ok=True)

    lines = [
        "Emmol search with its logic",
        f".include {env['header']}",
        f".include {env['netlist']}",
        inline(ROOT / "benches" / "whole_circuit.inc"),
        "rsource rfin 0 50",
        ".control",
        "set num_threads=1",
        "save v(clk) v(sense_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.xopen.a) v(xdut.xopen.b)",
        f"tran 5n {RUN_S}",
        "let clock = v(clk)",
        "let sense = v(sense_en)",
        "let difference = v(xdut.xopen.b) - v(xdut.xopen.a)",
        *(f"let pin{bit} = v(code{bit})" for bit in range(5)),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SEQUENCE} {' '.join(COLUMNS[1:])}",
        ".endc",
        ".end",
    ]
    run_deck(folder, "search", "\n".join(lines) + "\n")
    return read_table(folder / SEQUENCE, COLUMNS)


def main():
    env = environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("residue: SIGNOFF_VDD is not set to a voltage; run this bench through signoff")

    try:
        # search with the logic
        progress("running the search with its logic through d_cosim")
        table = search_run(env)
        decisions = read_decisions(table["time"], table["clock"], table["sense"], table["difference"],
                                   [table[f"pin{bit}"] for bit in range(5)], vdd)
        for decision in decisions:
            progress(f"decision at {decision.time * 1e6:.3f} us: code {decision.code:2d}, "
                     f"v(b)-v(a) = {decision.difference * 1e3:+.3f} mV")

        # settle each decided code with its pins held
        settled = {}
        for decision in decisions:
            figures = settle(env, f"settled_{decision.code:02d}", decision.code, sense_on=True, settle_s=SETTLED_S)
            settled[decision.code] = figures["vab"]
            progress(f"code {decision.code:2d} settled: v(b)-v(a) = {figures['vab'] * 1e3:+.3f} mV")

        result = residue_steps(decisions, settled)
    except (BenchError, ResidueError) as error:
        sys.exit(f"residue: {error}")

    print(f"residue_steps = {result.worst:.4f}")
    print(f"step_mv = {result.step * 1e3:.4f}")
    for number, (decision, residue) in enumerate(zip(decisions, result.residues), start=1):
        print(f"decision{number}_code = {decision.code}")
        print(f"decision{number}_us = {decision.time * 1e6:.4f}")
        print(f"decision{number}_residue_steps = {residue:.4f}")
        print(f"decision{number}_settled_mv = {settled[decision.code] * 1e3:.4f}")


if __name__ == "__main__":
    main()
