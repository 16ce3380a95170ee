#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from emmol.lna_bench import BAND_HZ, FIGURE, SOURCE_OHM, BenchError, read_table
from emmol.noisefit import fit_noise, read_sweep

CONFIG = ROOT / "signoff" / "emmol.toml"
LIMITS = ROOT / "signoff" / "emmol.limits.toml"
DPI = 100
MAX_BYTES = 150 * 1024
SPARAMETER_COLUMNS = ("frequency", "s11_db", "s21_db", "s22_db")
NOISE_COLUMNS = ("frequency", "nf_db")
SEQUENCE_COLUMNS = ("time", "code", "core_ua", "sense_ua", "sense_en", "done")
HEADER = re.compile(r"\* (\w+)(, extracted by (Magic|the project))?")


class PlotError(RuntimeError):
    pass


def run_folder(runs, bench, corner):
    """The one folder among the runs folders that holds a run of the bench at the corner."""
    found = [folder / bench / corner for folder in runs if (folder / bench / corner).is_dir()]
    if not found:
        raise PlotError(f"no run of {bench} at {corner} in {', '.join(str(folder) for folder in runs)}")
    if len(found) > 1:
        raise PlotError(f"{bench} at {corner} has runs in {found[0]} and in {found[1]}")
    return found[0]


def read_data(folder, file, names):
    try:
        return {name: np.array(values) for name, values in read_table(folder / file, names).items()}
    except BenchError as error:
        raise PlotError(f"{folder}: {error}") from None


def read_cells(folder, names):
    """Cells of a run, each with whether signoff simulated it from its extracted layout."""
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path} can't be read: {error.strerror}") from None

    # take the header above each cell, outside every subcircuit
    cells = {}
    depth = 0
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            # a netlist of the project's own repeats its cell's name below signoff's header
            match = HEADER.fullmatch(line.strip())
            if match:
                cells[match.group(1)] = cells.get(match.group(1)) or match.group(3) or False
        if depth < 0:
            raise PlotError(f"{path} line {number}: .ends without its .subckt")
    if depth != 0:
        raise PlotError(f"{path}: the last .subckt has no .ends")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    if not set(cells) <= defined:
        raise PlotError(f"{path} defines no subcircuit {', '.join(sorted(set(cells) - defined))}")
    if set(cells) != set(names):
        raise PlotError(f"{path} names the cells {', '.join(sorted(cells)) or 'none'}, "
                        f"the configuration {', '.join(sorted(names))}")
    return cells


def describe_netlist(cells, config):
    """One line naming the extracted cells, with their parasitics, and the schematic ones."""
    def label(name):
        return name.removeprefix("lna_")

    extracted = [name for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]
    if not extracted:
        return "netlist: every cell from its schematic"
    kinds = {config.get(name) for name in extracted}
    if kinds == {"c"}:
        kind = "extracted, capacitance only"
    elif kinds == {"rc"}:
        kind = "extracted with R and C"
    else:
        kind = "extracted"
    wired = [name for name in extracted if cells[name] == "the project"]
    if wired:
        kind += f" ({', '.join(label(name) for name in wired)} as schematic units with the extracted wiring)"
    line = f"netlist: {', '.join(label(name) for name in extracted)} {kind}"
    if schematic:
        line += f"; {', '.join(label(name) for name in schematic)} from schematic"
    return line


def netlist_of(folders, config):
    """The netlist line shared by every run of a plot."""
    lines = {describe_netlist(read_cells(folder, config), config) for folder in folders}
    if len(lines) != 1:
        raise PlotError(f"the runs {', '.join(str(folder) for folder in folders)} used different netlists")
    return lines.pop()


def read_limits(path=LIMITS):
    """Corner names and the rf rows' bars from the specification's limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path} can't be read: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    bars = {}
    for figure, key in (("rf.nf_db", "max"), ("rf.s21_db", "min"), ("rf.s11_db", "max")):
        rows = [row for row in limits.get("spec", []) if row.get("figure") == figure and key in row]
        if len(rows) != 1:
            raise PlotError(f"{path} has {len(rows)} rows with a {key} on {figure}, expected 1")
        bars[figure] = float(rows[0][key])
    if not corners:
        raise PlotError(f"{path} names no corners")
    return corners, bars


def read_config(path=CONFIG):
    """Every cell of the configuration with its parasitics, None for a cell without a layout."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path} can't be read: {error}") from None
    cells = {cell["name"]: cell.get("parasitics") if "layout" in cell else None for cell in config.get("cell", [])}
    if not cells:
        raise PlotError(f"{path} lists no cells")
    return cells


def read_figures(folder, log):
    try:
        text = (folder / log).read_text()
    except OSError as error:
        raise PlotError(f"{folder / log} can't be read: {error.strerror}") from None
    return {key: float(value) for key, value in FIGURE.findall(text)}


def read_noise_fit(folder):
    """The noisefit sweep, fitted again by the product's fit, which must repeat the bench's NFmin."""
    try:
        sweep = read_sweep(folder / "sweep.txt")
        parameters = fit_noise(sweep, SOURCE_OHM)
    except OSError as error:
        raise PlotError(f"{folder / 'sweep.txt'} can't be read: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(f"{folder / 'sweep.txt'}: {error}") from None
    printed = read_figures(folder, "command.log").get("nfmin_db")
    if printed is None or abs(printed - parameters.nfmin_db) > 1e-3:
        raise PlotError(f"{folder}: the fit gives NFmin {parameters.nfmin_db:.4f} dB, the bench printed {printed}")
    return sweep, parameters


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    width, height = (round(value * DPI) for value in figure.get_size_inches())
    print(f"plots: wrote {path} ({width} x {height} px, {size // 1024} KB)", flush=True)
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size // 1024} KB, above {MAX_BYTES // 1024} KB")


def caption(figure, title, netlist):
    """Title above, netlist line below, and the axes laid out between them."""
    figure.suptitle(title, fontsize=10)
    lines = textwrap.wrap(netlist, 110)
    figure.text(0.5, 0.01, "\n".join(lines), ha="center", va="bottom", fontsize=7)
    height = figure.get_size_inches()[1] * DPI
    figure.tight_layout(rect=(0, (12 * len(lines) + 10) / height, 1, 1))


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.85", zorder=0)


def plot_sparameters(plt, runs, corners, bars, config, out):
    folders = [run_folder(runs, "rf", corner) for corner in corners]
    figure, (gain, match) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for corner, folder in zip(corners, folders):
        print(f"plots: reading rf at {corner} from {folder}", flush=True)
        data = read_data(folder, "sparameters.txt", SPARAMETER_COLUMNS)
        frequency = data["frequency"] / 1e6
        gain.plot(frequency, data["s21_db"], label=corner)
        match.plot(frequency, data["s11_db"], label=corner)

    # mark the band and the specification's bars
    for axes in (gain, match):
        shade_band(axes)
        axes.grid(True, linewidth=0.3)
    gain.axhline(bars["rf.s21_db"], color="red", linestyle="--", linewidth=1,
                 label=f"at least {bars['rf.s21_db']:g} dB at 915 MHz")
    match.axhline(bars["rf.s11_db"], color="red", linestyle="--", linewidth=1,
                  label=f"at most {bars['rf.s11_db']:g} dB, 902 to 928 MHz")
    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (MHz)")
    gain.legend(fontsize=7, loc="lower center", ncol=3)
    match.legend(fontsize=7, loc="lower left")
    caption(figure, f"rf bench: S21 and S11 at the trimmed code, {', '.join(corners)}",
            netlist_of(folders, config))
    save(figure, out / "rf_sparameters.png")
    plt.close(figure)


def plot_noise_figure(plt, runs, corners, bars, config, out):
    folders = [run_folder(runs, "rf", corner) for corner in corners]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, folder in zip(corners, folders):
        print(f"plots: reading the rf noise sweep at {corner} from {folder}", flush=True)
        data = read_data(folder, "noise_figure.txt", NOISE_COLUMNS)
        axes.plot(data["frequency"] / 1e6, data["nf_db"], label=corner)

    # mark the band and the specification's bar
    shade_band(axes)
    axes.axhline(bars["rf.nf_db"], color="red", linestyle="--", linewidth=1,
                 label=f"at most {bars['rf.nf_db']:g} dB at 915 MHz")
    axes.grid(True, linewidth=0.3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=7, ncol=3, loc="best")
    caption(figure, f"rf bench: NF with a 50 ohm source at the trimmed code, {', '.join(corners)}",
            netlist_of(folders, config))
    save(figure, out / "rf_noise_figure.png")
    plt.close(figure)


def reflection(impedance):
    return (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)


def draw_smith_grid(axes):
    circle = np.exp(1j * np.linspace(0, 2 * math.pi, 361))
    axes.plot(circle.real, circle.imag, color="0.3", linewidth=0.8)
    axes.plot([-1, 1], [0, 0], color="0.6", linewidth=0.4)
    span = np.concatenate([-np.logspace(3, -3, 300), np.logspace(-3, 3, 300)])
    for value in (0.2, 0.5, 1.0, 2.0, 5.0):
        resistance = reflection(SOURCE_OHM * (value + 1j * span))
        axes.plot(resistance.real, resistance.imag, color="0.75", linewidth=0.4)
        for sign in (1, -1):
            reactance = reflection(SOURCE_OHM * (np.logspace(-3, 3, 300) + 1j * sign * value))
            axes.plot(reactance.real, reactance.imag, color="0.75", linewidth=0.4)


def plot_noise_circles(plt, runs, config, out, corner="tt"):
    folder = run_folder(runs, "noisefit", corner)
    print(f"plots: reading noisefit at {corner} from {folder}", flush=True)
    sweep, parameters = read_noise_fit(folder)
    figure, axes = plt.subplots(figsize=(5.6, 6.0))
    draw_smith_grid(axes)

    # draw constant-NF circles of the fitted model
    grid = np.linspace(-0.999, 0.999, 301)
    gamma = grid[None, :] + 1j * grid[:, None]
    inside = np.abs(gamma) < 0.999
    impedance = SOURCE_OHM * (1 + gamma) / (1 - gamma)
    nf_db = np.where(inside, 10 * np.log10(parameters.noise_factor(np.where(inside, impedance, SOURCE_OHM))),
                     np.nan)
    levels = [parameters.nfmin_db + step for step in (0.1, 0.25, 0.5, 1.0, 2.0)]
    contours = axes.contour(grid, grid, nf_db, levels=levels, colors="tab:blue", linewidths=0.8)
    axes.clabel(contours, fmt="%.2f", fontsize=7)

    # mark the sources and Zopt
    points = reflection(sweep.zs)
    axes.plot(points.real, points.imag, "o", color="black", markersize=4, label="source impedance, NF in dB")
    for point, value in zip(points, sweep.nf_db):
        axes.annotate(f"{value:.2f}", (point.real, point.imag), xytext=(4, 3), textcoords="offset points",
                      fontsize=7)
    optimum = reflection(parameters.zopt)
    axes.plot(optimum.real, optimum.imag, "*", color="tab:red", markersize=10,
              label=f"Zopt {parameters.zopt.real:.1f}{parameters.zopt.imag:+.1f}j ohm")
    axes.set_aspect("equal")
    axes.set_xlim(-1.05, 1.05)
    axes.set_ylim(-1.05, 1.05)
    axes.axis("off")
    axes.legend(fontsize=7, loc="lower left")
    caption(figure, f"noisefit bench at {corner}, 915 MHz, 50 ohm reference\n"
            f"fitted NFmin {parameters.nfmin_db:.2f} dB, Rn {parameters.rn_ohm:.1f} ohm, constant-NF circles in dB",
            netlist_of([folder], config))
    save(figure, out / "noise_circles.png")
    plt.close(figure)


def plot_trim_sequence(plt, runs, config, out, corner="tt"):
    folder = run_folder(runs, "trim", corner)
    print(f"plots: reading trim at {corner} from {folder}", flush=True)
    data = read_data(folder, "trim_sequence.txt", SEQUENCE_COLUMNS)
    time_us = data["time"] * 1e6
    figure, (code, current, logic) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6),
                                                  gridspec_kw={"height_ratios": (2, 3, 1.2)})
    code.step(time_us, data["code"], where="post", color="black")
    code.set_ylabel("code")
    code.set_ylim(-1, 32)
    code.set_yticks([0, 8, 16, 24, 31])
    current.plot(time_us, data["core_ua"], label="core current")
    current.plot(time_us, data["sense_ua"], label="sense current")
    current.set_ylabel("current (uA)")
    current.legend(fontsize=7, loc="upper left")
    logic.plot(time_us, data["sense_en"], label="sense_en")
    logic.plot(time_us, data["done"], label="done")
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(fontsize=7, loc="upper left")

    # mark done where the bench measured it
    figures = read_figures(folder, "run.log")
    if "done_s" not in figures or "done_us" not in figures:
        raise PlotError(f"{folder / 'run.log'} holds no done_s and done_us")
    if not data["time"][0] < figures["done_s"] < data["time"][-1]:
        raise PlotError(f"{folder}: done at {figures['done_s']:g} s lies outside trim_sequence.txt")
    for axes in (code, current, logic):
        axes.axvline(figures["done_s"] * 1e6, color="0.5", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.3)
    caption(figure, f"trim bench at {corner}: done {figures['done_us']:.2f} us after enable",
            netlist_of([folder], config))
    save(figure, out / "trim_sequence.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the benches' run folders.")
    parser.add_argument("--runs", type=Path, action="append",
                        help="folder of BENCH/CORNER run folders, repeatable (default build/signoff/emmol/spec)")
    parser.add_argument("--corners", help="corners of the rf plots, with commas (default every corner)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs = arguments.runs or [ROOT / "build" / "signoff" / "emmol" / "spec"]

    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is missing; make plots installs it", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        corners, bars = read_limits()
        if arguments.corners:
            chosen = arguments.corners.split(",")
            unknown = [corner for corner in chosen if corner not in corners]
            if unknown:
                raise PlotError(f"unknown corners {', '.join(unknown)}; the specification has {', '.join(corners)}")
            corners = chosen
        missing = [folder for folder in runs if not folder.is_dir()]
        if missing:
            raise PlotError(f"runs folder {missing[0]} is missing; run signoff first")
        config = read_config()
        arguments.out.mkdir(parents=True, exist_ok=True)

        plot_sparameters(plt, runs, corners, bars, config, arguments.out)
        plot_noise_figure(plt, runs, corners, bars, config, arguments.out)
        plot_noise_circles(plt, runs, config, arguments.out)
        plot_trim_sequence(plt, runs, config, arguments.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
