"""Shared steps of the command benches"""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from emmol.views import ViewError, allowance_view, drawn_cells

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
BAND_HZ = (902e6, 928e6)
F0_HZ = 915e6
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
SETTLE_S = 6e-6
SENSE_ON_S = 3e-6
RAMP_S = 1e-6
AVERAGE_S = 0.5e-6
SPARAMETER_SWEEP_HZ = (0.6e9, 1.2e9, 121)
NOISE_SWEEP_HZ = (0.7e9, 1.1e9, 81)
CEX_FILE = ROOT / "spice" / "cex_code.sp"
# sweeps must repeat the single-frequency runs at the centre to this many dB
SWEEP_AGREEMENT_DB = 0.01
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+0-9.eE]*|nan|inf)\b", re.M)


class BenchError(RuntimeError):
    pass


def held_cex_code(path=CEX_FILE, parameter="cex_code"):
    """A band's held Cex code, read from the one file that sets it."""
    codes = re.findall(rf"^\.param\s+{re.escape(parameter)}\s*=\s*(\d+)\s*$", Path(path).read_text(), re.M)
    if len(codes) != 1 or not 0 <= int(codes[0]) <= 7:
        raise BenchError(f"{Path(path).name} must set {parameter} once, to a code from 0 to 7")
    return int(codes[0])


CEX_CODE = held_cex_code()


@dataclass(frozen=True)
class Band:
    """A band's analog top (its board network), centre, edges and held Cex code, and its sweeps."""
    top: str
    centre_hz: float
    edges_hz: tuple
    edge_points: int
    cex_code: int
    sparameter_sweep: tuple = SPARAMETER_SWEEP_HZ
    noise_sweep: tuple = NOISE_SWEEP_HZ


BAND_915 = Band("lna", F0_HZ, BAND_HZ, 27, CEX_CODE)


def band_868(path=CEX_FILE):
    """The 863 to 870 MHz band on its own board.

    Its code is read only here, so that a fault in it cannot stop the 915 MHz benches. The sweeps step by
    0.5 MHz, so that 863, 866.5 and 870 MHz are points.
    """
    return Band("lna_868", 866.5e6, (863e6, 870e6), 15, held_cex_code(path, "cex_code_868"),
                (0.6e9, 1.2e9, 1201), (0.7e9, 1.1e9, 801))


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        sys.exit(f"bench: {missing} is not set; run this bench through signoff")


def circuit(env, code, sense_on, ramp=False, band=BAND_915):
    """The whole analog top with its digital pins driven static.

    With ramp set, the supplies and the reference current rise from zero, so that a transient starts
    from the trivial operating point at zero supply.
    """
    supply = f"pwl(0 0 {RAMP_S} {{vdd}})" if ramp else "{vdd}"
    reference = f"pwl(0 0 {RAMP_S} 10u)" if ramp else "10u"
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'lna.sp'}",
        f"vrf vdd_rf 0 {supply}",
        f"vana vdd 0 {supply}",
        f"vcal vdd_cal 0 {supply}",
        f"iiref 0 iref {reference}",
        "rirefsource iref 0 10meg",
    ]
    for bit in range(BITS):
        level = supply if code >> bit & 1 else "0"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    lines += cex_sources(supply, band.cex_code)
    # raise sense_en only after start-up, as the logic does, because the DAC tracks its reference while
    # sense_en is low and holds it while high
    if sense_on:
        lines.append(f"vsense sense_en 0 pwl(0 0 {SENSE_ON_S} 0 {SENSE_ON_S + 2e-9} {{vdd}})")
    else:
        lines.append("vsense sense_en 0 0")
    # hold clk high so that the comparator rests in reset
    lines.append(f"vclk clk 0 {supply}")
    lines.append(
        "xdut rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 "
        f"sense_en cmp vdd_rf vdd vdd_cal 0 {band.top}"
    )
    return lines


def cex_sources(level, code=CEX_CODE):
    """Sources that hold the Cex pins at a held code, a high bit at the given level."""
    return [f"vcex{bit} cex{bit} 0 {level if code >> bit & 1 else '0'}" for bit in range(3)]


def run_deck(folder, name, text):
    """Run a whole deck in batch in folder, keep its log, and return what it printed."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    print(f"bench: running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {deck.name}; see {name}.log")
    return result.stdout


def simulate(env, name, lines, control):
    text = (f"{name}\n" + "\n".join(lines) + "\n.control\nset num_threads=1\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    return {key: float(value) for key, value in FIGURE.findall(run_deck(env["folder"], name, text))}


def require(figures, keys, name):
    missing = [key for key in keys if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name} printed no value for {', '.join(missing)}")
    return figures


def read_table(path, names):
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{Path(path).name} can't be read: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{Path(path).name} is empty")
    if tuple(lines[0]) != tuple(names):
        raise BenchError(f"{Path(path).name} has columns {' '.join(lines[0])}, expected {' '.join(names)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise BenchError(f"{Path(path).name} holds {len(rows)} rows of data")
    columns = [[] for _ in names]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise BenchError(f"{Path(path).name} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{Path(path).name} line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{Path(path).name} line {number}: non-finite value in {' '.join(fields)}")
        for column, value in zip(columns, values):
            column.append(value)
    scale = columns[0]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{Path(path).name}: {names[0]} does not rise from row to row")
    return {name: tuple(column) for name, column in zip(names, columns)}


def value_at(table, name, scale_value, tolerance=1e-6):
    """Value of a column at the row whose first column equals scale_value within a relative tolerance."""
    scale = next(iter(table.values()))
    for index, point in enumerate(scale):
        if abs(point - scale_value) <= tolerance * abs(scale_value):
            return table[name][index]
    raise BenchError(f"no row at {scale_value:g} in the {name} column")


def read_final_voltages(path):
    """Last value of every node voltage in an ASCII raw file."""
    text = path.read_text()
    header, _, values = text.partition("Values:\n")
    names = []
    in_variables = False
    for line in header.splitlines():
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if in_variables:
            fields = line.split()
            if len(fields) >= 3:
                names.append((fields[1], fields[2]))
    count = len(names)
    numbers = values.split()
    if count == 0 or len(numbers) < count + 1:
        raise BenchError(f"{path.name} holds no data")
    # each point is an index followed by one value per variable
    stride = count + 1
    points = len(numbers) // stride
    last = numbers[(points - 1) * stride + 1: points * stride]
    voltages = {}
    for (name, kind), value in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if kind == "voltage" and "#" not in node and node != "time":
            voltages[node] = float(value)
    return voltages


def settle(env, name, code, sense_on, settle_s=SETTLE_S, band=BAND_915):
    """Transient from a cold start to a settled state, with supply currents averaged at its end.

    Supply and sense currents are taken from a transient, not from an operating point, because a failed
    operating point can leave the comparator latch or the bias loop at a false solution.
    """
    lines = circuit(env, code, sense_on, ramp=True, band=band) + ["rsource rfin 0 50", "rload rfout 0 50"]
    start = settle_s - AVERAGE_S
    # M1 carries the whole vdd_rf current. The replica's current is the vdd_cal current less the reference
    # sink, read at the sink's switch in the DAC, because a drawn cell's devices are renumbered by extraction.
    sink = "@n.xdut.xopen.xdac.xnsd.nsg13_lv_nmos[ids]"
    control = [
        "set filetype=ascii",
        f"save all {sink}",
        # store only the last microsecond, which the measures read, because every node is written out
        f"tran 10n {settle_s} {start - AVERAGE_S - 100e-9:.4g}",
        "let rf_current = -i(vrf)",
        "let cal_current = -i(vcal)",
        "let analog_current = -i(vana)",
        "let balance = v(xdut.xopen.b) - v(xdut.xopen.a)",
        f"let replica_current = cal_current - {sink}",
        "let drain_difference = v(xdut.xopen.x) - v(xdut.xopen.rdrain)",
        f"meas tran core_a avg rf_current from={start} to={settle_s}",
        f"meas tran core_early_a avg rf_current from={start - AVERAGE_S} to={start}",
        f"meas tran cal_a avg cal_current from={start} to={settle_s}",
        f"meas tran analog_a avg analog_current from={start} to={settle_s}",
        f"meas tran vab avg balance from={start} to={settle_s}",
        f"meas tran vrfout avg v(rfout) from={start} to={settle_s}",
        f"meas tran replica_a avg replica_current from={start} to={settle_s}",
        f"meas tran drain_difference_v avg drain_difference from={start} to={settle_s}",
        f"write {name}.raw",
    ]
    figures = simulate(env, name, lines, control)
    keys = ("core_a", "core_early_a", "cal_a", "analog_a", "vab", "vrfout", "replica_a", "drain_difference_v")
    require(figures, keys, name)
    drift = abs(figures["core_a"] - figures["core_early_a"]) / max(figures["core_a"], 1e-12)
    if drift > 1e-3:
        raise BenchError(f"{name}: the core current still moves {drift * 100:.2f}% at the end of the settling run")
    figures["nodes"] = read_final_voltages(env["folder"] / f"{name}.raw")
    return figures


def trim_search(env, band=BAND_915):
    """Binary search as the logic runs it, with the comparator's decision taken from v(b) - v(a)."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        figures = settle(env, f"trial_{trial:02d}", trial, sense_on=True, band=band)
        too_high = figures["vab"] > 0
        print(f"bench: trial code {trial:2d}  v(b)-v(a) = {figures['vab'] * 1e3:+.2f} mV"
              f"  core {figures['core_a'] * 1e6:.1f} uA  -> {'clear' if too_high else 'keep'}",
              file=sys.stderr, flush=True)
        if not too_high:
            code = trial
    return code


def nodesets(state):
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(state["nodes"].items())]


PORTS = [
    "vport1 rfin 0 dc 0 ac 1 portnum 1 z0=50",
    "vport2 rfout 0 dc 0 ac 0 portnum 2 z0=50",
]


def idle_run(env, name, code, state, lines, control, keys=(), band=BAND_915):
    """A run of the idle circuit from its settled state, refused if its operating point left that state."""
    operating_point = ["op", "let rf_current = -i(vrf)", 'echo "op_core_a = $&rf_current"']
    figures = simulate(env, name, circuit(env, code, sense_on=False, band=band) + nodesets(state) + lines,
                       operating_point + control)
    require(figures, ("op_core_a", *keys), name)
    check_operating_point(figures["op_core_a"], state, name)
    return figures


def in_band_lines(band=BAND_915):
    """Control lines that print S11 worst over the band's edges, and S11 and S21 at its centre.

    S11 at the centre is also printed as its real and imaginary parts.
    """
    return [
        f"sp lin {band.edge_points} {band.edges_hz[0]} {band.edges_hz[1]}",
        "let s11 = db(s_1_1)",
        "let s21 = db(s_2_1)",
        "let s11_re = real(s_1_1)",
        "let s11_im = imag(s_1_1)",
        "meas sp s11_worst max s11",
        f"meas sp s11_f0 find s11 at={band.centre_hz}",
        f"meas sp s11_re_f0 find s11_re at={band.centre_hz}",
        f"meas sp s11_im_f0 find s11_im at={band.centre_hz}",
        f"meas sp s21_f0 find s21 at={band.centre_hz}",
    ]


def small_signal(env, code, state, name="sparam", band=BAND_915):
    control = [
        "sp lin 100 0.1e9 10e9",
        "let delta = s_1_1*s_2_2 - s_1_2*s_2_1",
        "let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))",
        "meas sp mu_min min mu",
        "meas sp mu_min_hz min_at mu",
        "meas sp mu_band_min min mu from=0.5e9 to=2e9",
    ] + in_band_lines(band)
    return idle_run(env, name, code, state, PORTS, control,
                    ("mu_min", "mu_min_hz", "mu_band_min", "s11_worst", "s21_f0"), band)


def check_operating_point(core_a, state, name):
    """Refuse an operating point that left the settled state."""
    if abs(core_a - state["core_a"]) > 0.005 * state["core_a"]:
        raise BenchError(f"{name}: operating point core current {core_a * 1e6:.1f} uA, "
                         f"settled {state['core_a'] * 1e6:.1f} uA")


def source_resistor(env, name, node1, node2, ohm):
    """A source resistor whose noise is that of 290 K at the corner's temperature.

    The offset from the circuit temperature is given with dtemp, because ngspice 45 takes an instance temp
    as an offset from TNOM in .noise (temp=16.85 gives 317 K).
    """
    return f"{name} {node1} {node2} {ohm} dtemp={T0_KELVIN - 273.15 - env['temp']:.6g}"


def noise_figure(env, code, state, impedance=complex(SOURCE_OHM, 0.0), name="noise", band=BAND_915):
    """NF at the band's centre against a source of the given impedance held at 290 K, with a noiseless 50 ohm
    load."""
    if impedance.real <= 0:
        raise ValueError(f"source resistance must be positive, got {impedance}")
    omega = 2 * math.pi * band.centre_hz
    lines = [
        "vsource source 0 dc 0 ac 1",
        source_resistor(env, "rsource", "source", "reactance", impedance.real),
        f"rload rfout 0 {SOURCE_OHM} noisy=0",
    ]
    # add the source reactance as a lossless element, so that only rsource is noisy
    # a series capacitor leaves rfin without a DC path, so a noiseless 1 Gohm gives it one
    if impedance.imag > 0:
        lines.append(f"lsource reactance rfin {impedance.imag / omega}")
    elif impedance.imag < 0:
        lines.append(f"csource reactance rfin {-1 / (omega * impedance.imag)}")
        lines.append("rdcpath rfin 0 1e9 noisy=0")
    else:
        lines.append("vshort reactance rfin 0")
    return idle_run(env, name, code, state, lines, spot_noise_lines(impedance.real, band.centre_hz), ("noise_nf_db",),
                    band)


def spot_noise_lines(source_ohm, frequency=F0_HZ):
    """Control lines that print NF at one frequency, from vsource behind source_ohm to v(rfout).

    The deck must hold the source resistor at 290 K and mark the load noisy=0, and run nothing before
    them but an operating point.
    """
    return [
        f"ac lin 1 {frequency} {frequency}",
        f"noise v(rfout) vsource lin 1 {frequency} {frequency}",
        "let output_noise = noise1.onoise_spectrum",
        "let gain = abs(ac1.v(rfout))",
        f"let source_noise = sqrt(4*{BOLTZMANN}*{T0_KELVIN}*{source_ohm})*gain",
        "let nf = 20*log10(output_noise/source_noise)",
        'echo "noise_nf_db = $&nf"',
        'echo "noise_gain = $&gain"',
    ]


def sparameter_lines(file, sweep=SPARAMETER_SWEEP_HZ):
    """Control lines that write S11, S21 and S22 in dB over frequency, for ports 1 and 2 of the deck."""
    start, stop, points = sweep
    return [
        f"sp lin {points} {start} {stop}",
        "let s11_db = db(s_1_1)",
        "let s21_db = db(s_2_1)",
        "let s22_db = db(s_2_2)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {file} s11_db s21_db s22_db",
    ]


def noise_lines(file, source_ohm, sweep=NOISE_SWEEP_HZ):
    """Control lines that write NF over frequency, from vsource behind source_ohm to v(rfout).

    The deck must hold the source resistor at 290 K and mark the load noisy=0.
    """
    start, stop, points = sweep
    return [
        f"ac lin {points} {start} {stop}",
        f"noise v(rfout) vsource lin {points} {start} {stop}",
        "setplot noise1",
        f"let source_noise = sqrt(4*{BOLTZMANN}*{T0_KELVIN}*{source_ohm})*abs(ac1.v(rfout))",
        "let nf_db = 20*log10(onoise_spectrum/source_noise)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {file} nf_db",
    ]


def sweep_table(env, name, file, names, points):
    """Read back a sweep that a deck wrote, and refuse a short or missing one."""
    table = read_table(env["folder"] / file, names)
    if len(table[names[0]]) != points:
        raise BenchError(f"{name}: {file} holds {len(table[names[0]])} points, expected {points}")
    return table


def sparameter_sweep(env, code, state, name="sparameters", band=BAND_915):
    """S-parameters over the band's sweep at the trimmed code, written to NAME.txt."""
    file = f"{name}.txt"
    (env["folder"] / file).unlink(missing_ok=True)
    idle_run(env, name, code, state, PORTS, sparameter_lines(file, band.sparameter_sweep), band=band)
    return sweep_table(env, name, file, ("frequency", "s11_db", "s21_db", "s22_db"), band.sparameter_sweep[2])


def noise_sweep(env, code, state, name="noise_figure", band=BAND_915):
    """NF over the band's sweep with the 50 ohm source and noiseless load of noise_figure, written to NAME.txt."""
    file = f"{name}.txt"
    (env["folder"] / file).unlink(missing_ok=True)
    lines = [
        "vsource source 0 dc 0 ac 1",
        source_resistor(env, "rsource", "source", "rfin", SOURCE_OHM),
        f"rload rfout 0 {SOURCE_OHM} noisy=0",
    ]
    idle_run(env, name, code, state, lines, noise_lines(file, SOURCE_OHM, band.noise_sweep), band=band)

    # KLU gives wrong .noise results, so refuse a run that used it
    if re.search(r"Using KLU", (env["folder"] / f"{name}.log").read_text()):
        raise BenchError(f"{name}: ngspice solved the noise run with KLU")
    return sweep_table(env, name, file, ("frequency", "nf_db"), band.noise_sweep[2])


def check_sweep(table, name, expected_db, label, frequency=F0_HZ):
    """Refuse a sweep that does not repeat the single-frequency run at the given frequency."""
    swept_db = value_at(table, name, frequency)
    if abs(swept_db - expected_db) > SWEEP_AGREEMENT_DB:
        raise BenchError(f"{label} at {frequency / 1e6:g} MHz is {swept_db:.4f} dB in the sweep and "
                         f"{expected_db:.4f} dB alone")


def allowance_environment(env, bench="rf"):
    """The bench's environment with the drawn cells' MOS at the kit's pre-layout allowance."""
    text, changed = allowance_view(Path(env["netlist"]).read_text(), drawn_cells())
    netlist = env["folder"] / "cells_allowance.spice"
    netlist.write_text(text)
    print(f"{bench}: allowance view with " + ", ".join(f"{count} MOS in {cell}" for cell, count in changed.items()),
          file=sys.stderr, flush=True)
    return {**env, "netlist": str(netlist)}


def rf_bench(band, bench):
    """One band's rf bench: its own trim, S-parameters and NF in both views, and the datasheet's sweeps."""
    env = environment()
    try:
        code = trim_search(env, band)
        sensing = settle(env, "trimmed_sense", code, sense_on=True, band=band)
        idle = settle(env, "trimmed_idle", code, sense_on=False, band=band)
        sparam = small_signal(env, code, idle, band=band)
        noise = noise_figure(env, code, idle, band=band)

        # repeat S-parameters and noise from the same settled state with the pre-layout allowance, because
        # pre_layout changes only capacitance and leaves the operating point alone
        allowance = allowance_environment(env, bench)
        sparam_allowance = small_signal(allowance, code, idle, name="sparam_allowance", band=band)
        noise_allowance = noise_figure(allowance, code, idle, name="noise_allowance", band=band)

        # write the sweeps for the datasheet
        start = time.monotonic()
        sparameters = sparameter_sweep(env, code, idle, band=band)
        noise_spectrum = noise_sweep(env, code, idle, band=band)
        check_sweep(sparameters, "s21_db", sparam["s21_f0"], "S21", band.centre_hz)
        check_sweep(noise_spectrum, "nf_db", noise["noise_nf_db"], "NF", band.centre_hz)
        print(f"{bench}: wrote sparameters.txt ({len(sparameters['frequency'])} points) and noise_figure.txt "
              f"({len(noise_spectrum['frequency'])} points) in {time.monotonic() - start:.1f} s",
              file=sys.stderr, flush=True)
    except (BenchError, ViewError) as error:
        sys.exit(f"{bench}: {error}")

    print(f"code = {code}")
    print(f"core_ua = {idle['core_a'] * 1e6:.3f}")
    print(f"core_sense_ua = {sensing['core_a'] * 1e6:.3f}")
    print(f"balance_mv = {sensing['vab'] * 1e3:.3f}")
    print(f"replica_error_pct = {(sensing['core_a'] / sensing['replica_a'] - 1) * 100:.3f}")
    print(f"drain_difference_mv = {sensing['drain_difference_v'] * 1e3:.3f}")
    print(f"sense_ua = {idle['cal_a'] * 1e6:.4f}")
    print(f"vrfout_mv = {idle['vrfout'] * 1e3:.4f}")
    print(f"nf_db = {noise['noise_nf_db']:.4f}")
    print(f"s21_db = {sparam['s21_f0']:.4f}")
    print(f"s11_db = {sparam['s11_worst']:.4f}")
    print(f"mu_min = {sparam['mu_min']:.6f}")
    print(f"mu_min_ghz = {sparam['mu_min_hz'] / 1e9:.3f}")
    print(f"mu_band_min = {sparam['mu_band_min']:.4f}")
    print(f"nf_allowance_db = {noise_allowance['noise_nf_db']:.4f}")
    print(f"s21_allowance_db = {sparam_allowance['s21_f0']:.4f}")
    print(f"s11_allowance_db = {sparam_allowance['s11_worst']:.4f}")
    print(f"mu_allowance_min = {sparam_allowance['mu_min']:.6f}")
