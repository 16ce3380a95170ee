"""Core model fit"""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from emmol.lna_bench import FIGURE, BenchError, run_deck

SWEEP_MV = 40.0
SWEEP_STEP_MV = 2.0
POLYNOMIAL_ORDER = 5
TERMINALS = ("g", "s", "d")
SOURCES = {"g": "vgate", "s": "vsource", "d": "vdrain"}
ADMITTANCES = tuple(f"y_{row}{column}" for row in TERMINALS for column in TERMINALS)
BLOCK_FIGURES = ("op_drain_a", "input_noise") + tuple(
    f"{name}_{part}" for name in ADMITTANCES for part in ("re", "im"))
GATE, SOURCE, DRAIN = range(3)


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class CoreParameters:
    rg: float
    ct: float
    ggb: float
    cgb: float
    gsb: float
    csb: float
    gm1: float
    gm3: float
    tau: float
    gmb: float
    cgx: float
    csx: float
    tcas: float
    gdb: float
    cdb: float
    gds: float
    cds: float
    gdg: float
    cdg: float
    vds0: float
    en: float

    def model_line(self, name, gate, source, drain, model="core_model"):
        values = " ".join(f"{key}={value:.9e}" for key, value in asdict(self).items())
        return f"{name} {gate} {source} {drain} {model}\n.model {model} emmol_core {values}"


@dataclass(frozen=True)
class BlockRun:
    """A block run, whose admittance rows are the currents into gate, source and drain and whose columns
    are the terminal driven, with ground as the reference."""
    frequency: float
    gate_v: float
    source_v: float
    drain_v: float
    drain_a: float
    admittance: np.ndarray
    input_noise: float
    sweep_v: np.ndarray
    sweep_a: np.ndarray


def block_deck(title, includes, instances, gate_v, source_v, drain_v, held, frequency):
    """Deck that holds the core's gate, source and drain at their bias and measures it.

    Gate, source and drain are held by voltage sources, so each is an AC short while another is driven,
    and each source's current is the current into its terminal. The drain current is read at the drain
    source, and a unit transresistance turns it into the noise output.
    """
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += list(instances)
    lines += [
        f"vgate g 0 dc {gate_v:.9g} ac 0",
        f"vsource s 0 dc {source_v:.9g} ac 0",
        f"vdrain d 0 dc {drain_v:.9g} ac 0",
        "hsense sense 0 vdrain 1",
    ]
    for index, (node, value) in enumerate(sorted(held.items())):
        lines.append(f"vheld{index} {node} 0 dc {value:.9g}")
    span = SWEEP_MV * 1e-3
    step = SWEEP_STEP_MV * 1e-3
    # print ten digits, because the fit subtracts admittances that nearly cancel, and echo prints six
    control = [
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let op_drain_a = -i(vdrain)",
        "print op_drain_a",
    ]

    # one AC run for each driven terminal, reading the current into every terminal
    for column in TERMINALS:
        for terminal, source in SOURCES.items():
            control.append(f"alter @{source}[acmag] = {1 if terminal == column else 0}")
        control.append(f"ac lin 1 {frequency} {frequency}")
        for row, source in SOURCES.items():
            name = f"y_{row}{column}"
            control += [
                f"let {name}_re = real(-i({source}))",
                f"let {name}_im = imag(-i({source}))",
                f"print {name}_re",
                f"print {name}_im",
            ]

    control += [
        "alter @vgate[acmag] = 1",
        "alter @vsource[acmag] = 0",
        "alter @vdrain[acmag] = 0",
        f"noise v(sense) vgate lin 1 {frequency} {frequency}",
        # the spectrum is the current plot, whose number depends on the analyses before it
        "let input_noise = inoise_spectrum",
        "print input_noise",

        # tighten the tolerance, because Newton's default stop leaves errors near the cubic term's size
        "option reltol=1e-6",
        f"dc vgate {gate_v - span:.9g} {gate_v + span + step / 2:.9g} {step:.9g}",
        "let sweep_current = -i(vdrain)",
        "wrdata sweep.txt sweep_current",
    ]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def run_block(folder, name, deck):
    """Run a block deck in folder and return its figures and the gate sweep's text."""
    folder = Path(folder)
    sweep = folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    try:
        output = run_deck(folder, name, deck)
    except BenchError as error:
        raise FitError(str(error)) from None
    if not sweep.exists():
        raise FitError(f"{name}.sp wrote no gate sweep")
    renamed = folder / f"{name}_sweep.txt"
    sweep.replace(renamed)
    return output, renamed.read_text()


def read_block_run(output, sweep_text, frequency, gate_v, source_v, drain_v):
    """Collect one block run, refusing a missing, repeated or unreadable figure or sweep."""
    found = {}
    for key, value in FIGURE.findall(output):
        if key in found:
            raise FitError(f"block run printed {key} twice")
        found[key] = float(value)
    missing = [key for key in BLOCK_FIGURES if key not in found or not math.isfinite(found[key])]
    if missing:
        raise FitError(f"block run printed no value for {', '.join(missing)}")

    rows = []
    for number, line in enumerate(sweep_text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"gate sweep line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise FitError(f"gate sweep line {number} does not hold a voltage and a current")
        rows.append(values)
    points = int(round(2 * SWEEP_MV / SWEEP_STEP_MV)) + 1
    if len(rows) != points:
        raise FitError(f"gate sweep holds {len(rows)} points, not {points}")
    sweep = np.array(rows)
    if np.any(np.diff(sweep[:, 0]) <= 0):
        raise FitError("gate sweep voltages do not rise")

    admittance = np.array([[complex(found[f"y_{row}{column}_re"], found[f"y_{row}{column}_im"])
                            for column in TERMINALS] for row in TERMINALS])
    return BlockRun(
        frequency=frequency, gate_v=gate_v, source_v=source_v, drain_v=drain_v,
        drain_a=found["op_drain_a"], admittance=admittance, input_noise=found["input_noise"],
        sweep_v=sweep[:, 0], sweep_a=sweep[:, 1],
    )


def split(admittance, omega):
    """A branch admittance as a conductance beside a capacitance."""
    return admittance.real, admittance.imag / omega


def require_positive(**values):
    """Refuse a capacitance, lag or transconductance below zero, which only a garbled run gives."""
    for name, value in values.items():
        if not value >= 0:
            raise FitError(f"{name} = {value:.4g} is negative, so the block run is garbled")


def fit_core(run):
    """Fit the model's parameters to one block run.

    Every parameter follows in closed form from the admittance matrix, so the model reproduces the
    matrix exactly at the run's frequency.
    """
    omega = 2 * math.pi * run.frequency
    y = run.admittance
    if y.shape != (3, 3) or not np.all(np.isfinite(y)):
        raise FitError("the block run holds no whole admittance matrix")

    # gate-source branch from the gate current under source drive
    branch = -y[GATE, SOURCE]
    if abs(branch) == 0:
        raise FitError("the gate draws no current under source drive")
    impedance = 1 / branch
    if impedance.imag >= 0 or impedance.real <= 0:
        raise FitError(f"gate-source branch {impedance.real:.3f}{impedance.imag:+.3f}j ohm is not a lossy capacitor")
    rg = impedance.real
    ct = -1 / (omega * impedance.imag)

    # transconductance from the source current, then its lag behind the voltage across ct
    seen = y[GATE, SOURCE] - y[SOURCE, GATE]
    channel = seen * complex(1, omega * rg * ct)
    if channel.real <= 0:
        raise FitError(f"source current falls as the gate rises (transconductance {channel:.4g} S)")
    inverse = 1 / channel
    gm1 = 1 / inverse.real
    tau = inverse.imag * gm1 / omega

    # cascode: the drain current under gate drive is (seen - j w cgx) / (1 + j w tcas)
    passed = y[DRAIN, GATE] - y[GATE, DRAIN]
    if passed.imag == 0:
        raise FitError(f"drain current under gate drive {passed:.4g} S holds no phase to fit the cascode")
    spread = (seen - passed) / complex(0, omega)
    tcas = spread.imag / passed.imag
    cgx = spread.real - passed.real * tcas

    # source drive: the drain current is -(seen + gmb + j w csx) / (1 + j w tcas)
    source_side = -(y[DRAIN, SOURCE] - y[SOURCE, DRAIN]) * complex(1, omega * tcas) - seen
    gmb, csx = split(source_side, omega)

    # branches to ground and between terminals
    ggb, cgb = split(y[GATE].sum() - complex(0, omega * cgx), omega)
    gsb, csb = split(y[SOURCE].sum() - source_side, omega)
    gdb, cdb = split(y[:, DRAIN].sum(), omega)
    gds, cds = split(-y[SOURCE, DRAIN], omega)
    gdg, cdg = split(-y[GATE, DRAIN], omega)

    require_positive(tau=tau, tcas=tcas, cgx=cgx, csx=csx, gmb=gmb, cgb=cgb, csb=csb, cdb=cdb, gds=gds, cds=cds,
                     cdg=cdg)

    # cubic term from the gate sweep, as its Taylor coefficient at the bias
    offset = run.sweep_v - run.gate_v
    at_bias = np.argmin(np.abs(offset))
    if abs(offset[at_bias]) > 1e-6:
        raise FitError("gate sweep does not pass through the bias point")
    if abs(run.sweep_a[at_bias] - run.drain_a) > 1e-3 * abs(run.drain_a) + 1e-12:
        raise FitError(f"gate sweep gives {run.sweep_a[at_bias]:.6g} A at the bias, "
                       f"the operating point {run.drain_a:.6g} A")
    coefficients = np.polynomial.polynomial.polyfit(offset, run.sweep_a, POLYNOMIAL_ORDER)
    gm3 = coefficients[3]

    # input noise, from the gate terminal to the drain current and back through gm1
    if not run.input_noise > 0:
        raise FitError(f"input noise {run.input_noise} V/sqrt(Hz) is not positive")
    en = run.input_noise * abs(y[DRAIN, GATE]) / gm1

    return CoreParameters(
        rg=rg, ct=ct, ggb=ggb, cgb=cgb, gsb=gsb, csb=csb, gm1=gm1, gm3=gm3, tau=tau, gmb=gmb, cgx=cgx, csx=csx,
        tcas=tcas, gdb=gdb, cdb=cdb, gds=gds, cds=cds, gdg=gdg, cdg=cdg, vds0=run.drain_v - run.source_v, en=en,
    ), coefficients[1]


def instance_lines(path, names):
    """Instance lines of a netlist by name, in the order asked, each exactly once."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            if fields[0].lower() in lines:
                raise FitError(f"{fields[0]} appears twice in {path}")
            lines[fields[0].lower()] = line.strip()
    missing = [name for name in names if name not in lines]
    if missing:
        raise FitError(f"{path} holds no {', '.join(missing)}")
    return [lines[name] for name in names]


def tone_amplitudes(time, voltage, frequencies, start, stop):
    """Amplitude of each frequency over a window that holds a whole number of its periods."""
    time = np.asarray(time)
    voltage = np.asarray(voltage)
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise FitError("transient holds too few points or time does not rise")
    if time[0] > start or time[-1] < stop:
        raise FitError(f"transient from {time[0]:.3g} to {time[-1]:.3g} s misses the window")
    step = np.min(np.diff(time[(time >= start) & (time <= stop)]))
    count = int(math.ceil((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, voltage)
    amplitudes = []
    for frequency in frequencies:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6:
            raise FitError(f"{frequency:.6g} Hz has no whole number of periods in the window")
        phasor = np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
        amplitudes.append(2 * abs(phasor))
    return amplitudes


def two_tone_window(tones, settle_windows=3, step_fraction=200):
    """Analysis window and fixed maximum step of a two-tone run.

    The window is one period of the tones' spacing, so that every tone and IM3 product has a whole number
    of periods in it, and it follows settle_windows such periods for the networks to settle.
    """
    low, high = sorted(tones)
    spacing = high - low
    if spacing <= 0:
        raise FitError("the two tones must differ")
    for tone in tones:
        if abs(tone / spacing - round(tone / spacing)) > 1e-9:
            raise FitError(f"{tone:.6g} Hz is not a multiple of the tone spacing")
    window = 1 / spacing
    start = settle_windows * window
    step = 1 / (2 * high - low) / step_fraction
    return start, start + window, step


def source_amplitude(level_dbm, source_ohm=50.0):
    """EMF amplitude of a source with the given available power, which is V^2 / (8 R)."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (level_dbm / 10))


def to_dbm(amplitude, load_ohm=50.0):
    if not amplitude > 0:
        raise FitError(f"tone amplitude {amplitude} V is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def intercept(level_dbm, amplitudes, load_ohm=50.0):
    """Input intercept from one two-tone run: the tones' and the IM3 products' amplitudes at the load."""
    if len(amplitudes) != 4:
        raise FitError("a two-tone run needs two tones and two IM3 products")
    fundamental = 10 * math.log10(sum(10 ** (to_dbm(a, load_ohm) / 10) for a in amplitudes[:2]) / 2)
    im3 = 10 * math.log10(sum(10 ** (to_dbm(a, load_ohm) / 10) for a in amplitudes[2:]) / 2)
    return {
        "fundamental_dbm": fundamental,
        "im3_dbm": im3,
        "iip3_dbm": level_dbm + (fundamental - im3) / 2,
    }
