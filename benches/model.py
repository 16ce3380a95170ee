#!/usr/bin/env python3
"""Model bench: core fit, S21 and S11 against the transistors, IIP3"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from emmol.board import BoardError, instance_line, subckt_lines
from emmol.lna_bench import (F0_HZ, PORTS, SOURCE_OHM, BenchError, cex_sources, circuit, environment,
                             idle_run, in_band_lines, nodesets, read_table, require, settle, simulate,
                             source_resistor, spot_noise_lines, trim_search)
from emmol.model_fit import (FitError, block_deck, fit_core, instance_lines, intercept, read_block_run, run_block,
                             source_amplitude, tone_amplitudes, two_tone_window)

LNA = ROOT / "spice" / "lna.sp"
MIRROR = ROOT / "spice" / "lna_bias_mirror.sp"
CORE = ("xarray", "xcore")
ON_DIE = ("xcblk", "xwg1", "xmatch")

# two tones 10 MHz apart about 915 MHz, and their lower and upper IM3 products
TONES_HZ = (910e6, 920e6)
PRODUCTS_HZ = (900e6, 930e6)
TONE_LEVELS_DBM = (-42.0, -36.0)
SLOPE_DB = (17.0, 19.0)

# fitted parameters as printed, in the units of their names
PARAMETER_FIGURES = (
    ("rg_ohm", "rg", 1), ("ct_pf", "ct", 1e12),
    ("ggb_us", "ggb", 1e6), ("cgb_ff", "cgb", 1e15), ("gsb_us", "gsb", 1e6), ("csb_ff", "csb", 1e15),
    ("gm1_ms", "gm1", 1e3), ("gm3_a_per_v3", "gm3", 1), ("tau_ps", "tau", 1e12), ("gmb_ms", "gmb", 1e3),
    ("cgx_ff", "cgx", 1e15), ("csx_ff", "csx", 1e15), ("tcas_ps", "tcas", 1e12),
    ("gdb_us", "gdb", 1e6), ("cdb_ff", "cdb", 1e15), ("gds_us", "gds", 1e6), ("cds_ff", "cds", 1e15),
    ("gdg_us", "gdg", 1e6), ("cdg_ff", "cdg", 1e15), ("en_nv", "en", 1e9),
)


def open_pins():
    """Nets of lna that connect to each pin of lna_open."""
    text = LNA.read_text()
    pins = nets = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "lna_open"]:
            pins = fields[2:]
        elif fields and fields[0] == "xopen" and fields[-1] == "lna_open":
            nets = fields[1:-1]
    if pins is None or nets is None or len(pins) != len(nets):
        raise BenchError(f"{LNA} has no lna_open with a matching instance")
    return dict(zip(pins, nets))


def board_line(top="lna"):
    """The top's instance of the board network, so that the model runs on the same board."""
    try:
        return instance_line(subckt_lines(top, LNA), f"{top} in {LNA.name}")
    except BoardError as error:
        raise BenchError(str(error)) from None


def core_block(env, state):
    """Block run of M1, M2 and the Cex bank at the settled bias, then the fit."""
    lines = instance_lines(LNA, CORE)
    nodes = state["nodes"]

    # a pin of lna_open is named by its net one level up, in lna
    pins = open_pins()

    def settled(net):
        name = f"xdut.{pins[net]}" if net in pins else f"xdut.xopen.{net}"
        if name not in nodes:
            raise BenchError(f"the settled state holds no voltage for {net} ({name})")
        return nodes[name]

    # every net of the two cells is driven, held at its settled voltage, or internal to them
    nets = set()
    for line in lines:
        nets.update(line.split()[1:-1])
    driven = {"g", "s", "d", "vss", "vdd_rf", "cex0", "cex1", "cex2"}
    internal = {"x"}
    held = {net: settled(net) for net in sorted(nets - driven - internal)}
    supplies = ["vss vss 0 0", "vrf vdd_rf 0 {vdd}"] + cex_sources("{vdd}")

    gate_v, source_v, drain_v = settled("g"), settled("s"), settled("d")
    deck = block_deck("Emmol core block", [env["header"], env["netlist"]], lines + supplies,
                      gate_v, source_v, drain_v, held, F0_HZ)
    output, sweep = run_block(env["folder"], "core_block", deck)
    run = read_block_run(output, sweep, F0_HZ, gate_v, source_v, drain_v)
    if abs(run.drain_a - state["core_a"]) > 0.01 * state["core_a"]:
        raise BenchError(f"core block draws {run.drain_a * 1e6:.1f} uA at the settled bias, "
                         f"the circuit {state['core_a'] * 1e6:.1f} uA")
    return fit_core(run), run


def model_circuit(env, parameters):
    """The RF path of lna.sp and its board around the model, with the bias feed from the mirror."""
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += instance_lines(LNA, ON_DIE)
    lines.append(board_line())

    # gate feed resistor from the mirror, its bias end held at the decoupled bias node
    feed = instance_lines(MIRROR, ("xrf",))[0].split(";")[0].split()
    feed = [{"gate": "g"}.get(field, field) for field in feed]
    lines.append(" ".join(feed))
    lines += ["vbias bias 0 0", "vss vss 0 0", "vrf vdd_rf 0 {vdd}"]
    lines.append(parameters.model_line("ncore", "g", "s", "d"))
    return lines


SPARAMETER_KEYS = ("s11_worst", "s11_f0", "s11_re_f0", "s11_im_f0", "s21_f0")


def transistor_sparameters(env, code, state):
    return idle_run(env, "sparam", code, state, PORTS, in_band_lines(), SPARAMETER_KEYS)


def model_sparameters(env, parameters):
    lines = model_circuit(env, parameters) + PORTS
    return require(simulate(env, "model_sparam", lines, in_band_lines()), SPARAMETER_KEYS, "model_sparam")


def reflection(figures):
    return complex(figures["s11_re_f0"], figures["s11_im_f0"])


def model_noise(env, parameters):
    lines = model_circuit(env, parameters) + [
        "vsource source 0 dc 0 ac 1",
        source_resistor(env, "rsource", "source", "rfin", SOURCE_OHM),
        f"rload rfout 0 {SOURCE_OHM} noisy=0",
    ]
    control = ["op"] + spot_noise_lines(SOURCE_OHM)
    return require(simulate(env, "model_noise", lines, control), ("noise_nf_db",), "model_noise")


def two_tone(env, circuit_lines, level_dbm, name):
    """Transient two-tone at a fixed maximum step, with each tone at the given available power."""
    amplitude = source_amplitude(level_dbm, SOURCE_OHM)
    start, stop, step = two_tone_window(TONES_HZ)
    lines = circuit_lines + [
        f"vtone1 source1 0 dc 0 sin(0 {amplitude:.6g} {TONES_HZ[0]})",
        f"vtone2 source source1 dc 0 sin(0 {amplitude:.6g} {TONES_HZ[1]})",
        f"rsource source rfin {SOURCE_OHM}",
        f"rload rfout 0 {SOURCE_OHM}",
    ]
    control = [
        "save v(rfout)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(rfout)",
    ]
    (env["folder"] / f"{name}.txt").unlink(missing_ok=True)
    simulate(env, name, lines, control)
    table = read_table(env["folder"] / f"{name}.txt", ("time", "v(rfout)"))
    return intercept(level_dbm, tone_amplitudes(table["time"], table["v(rfout)"], TONES_HZ + PRODUCTS_HZ,
                                                start, stop))


def intercept_runs(env, circuit_lines, prefix):
    """IIP3 from the lower of two levels 6 dB apart, refused unless IM3 moves 18 +- 1 dB between them."""
    results = [two_tone(env, circuit_lines, level, f"{prefix}_{index}")
               for index, level in enumerate(TONE_LEVELS_DBM)]
    for level, result in zip(TONE_LEVELS_DBM, results):
        print(f"{prefix}: tones {level:.0f} dBm each, output {result['fundamental_dbm']:.2f} dBm, "
              f"IM3 {result['im3_dbm']:.2f} dBm, IIP3 {result['iip3_dbm']:.2f} dBm", file=sys.stderr, flush=True)

    # IM3 moves 3 dB for each dB of input only in the cubic range, above the transient's numerical floor
    slope = results[1]["im3_dbm"] - results[0]["im3_dbm"]
    return results[0]["iip3_dbm"], slope


def check_slope(slope, prefix):
    if not SLOPE_DB[0] <= slope <= SLOPE_DB[1]:
        sys.exit(f"{prefix}: IM3 moved {slope:.2f} dB for 6 dB of input, outside {SLOPE_DB[0]} to {SLOPE_DB[1]} dB, "
                 "so the two-tone run is not in its cubic range")


def transistors_two_tone(env):
    """The same two-tone on the whole circuit at its trimmed code, from the settled bias."""
    code = trim_search(env)
    idle = settle(env, "trimmed_idle", code, sense_on=False)
    lines = circuit(env, code, sense_on=False) + nodesets(idle)
    iip3, slope = intercept_runs(env, lines, "transistor_two_tone")
    print(f"code = {code}")
    print(f"transistor_im3_slope_db = {slope:.3f}")
    check_slope(slope, "transistor_two_tone")
    print(f"transistor_iip3_dbm = {iip3:.3f}")


def main():
    env = environment()
    if sys.argv[1:] == ["--transistors"]:
        try:
            transistors_two_tone(env)
        except (BenchError, FitError) as error:
            sys.exit(f"model: {error}")
        return
    if sys.argv[1:]:
        sys.exit(f"model: unknown arguments {' '.join(sys.argv[1:])}")

    try:
        code = trim_search(env)
        idle = settle(env, "trimmed_idle", code, sense_on=False)
        transistors = transistor_sparameters(env, code, idle)
        (parameters, gm1_dc), _ = core_block(env, idle)
        sparam = model_sparameters(env, parameters)
        noise = model_noise(env, parameters)
        iip3, slope = intercept_runs(env, model_circuit(env, parameters), "two_tone")
    except (BenchError, FitError) as error:
        sys.exit(f"model: {error}")

    print(f"code = {code}")
    for figure, name, scale in PARAMETER_FIGURES:
        print(f"{figure} = {getattr(parameters, name) * scale:.6g}")
    print(f"gm1_dc_ms = {gm1_dc * 1e3:.6g}")
    print(f"transistor_s21_db = {transistors['s21_f0']:.4f}")
    print(f"s21_db = {sparam['s21_f0']:.4f}")
    print(f"s21_error_db = {abs(sparam['s21_f0'] - transistors['s21_f0']):.4f}")
    print(f"transistor_s11_f0_db = {transistors['s11_f0']:.4f}")
    print(f"s11_f0_db = {sparam['s11_f0']:.4f}")
    print(f"s11_difference = {abs(reflection(sparam) - reflection(transistors)):.5f}")
    print(f"transistor_s11_db = {transistors['s11_worst']:.4f}")
    print(f"s11_db = {sparam['s11_worst']:.4f}")
    print(f"nf_db = {noise['noise_nf_db']:.4f}")
    print(f"im3_slope_db = {slope:.3f}")
    print(f"tone_step_ps = {two_tone_window(TONES_HZ)[2] * 1e12:.3f}")
    check_slope(slope, "model")
    print(f"iip3_dbm = {iip3:.3f}")


if __name__ == "__main__":
    main()
