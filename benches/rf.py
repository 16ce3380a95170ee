#!/usr/bin/env python3
"""RF bench at the trimmed code"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import (
    F0_HZ, BenchError, environment, noise_figure, noise_sweep, settle, small_signal, sparameter_sweep,
    trim_search, value_at,
)
from emmol.views import ViewError, allowance_view, drawn_cells

# sweeps must repeat the single-frequency runs at 915 MHz to this many dB
SWEEP_AGREEMENT_DB = 0.01


def check_sweep(table, name, expected_db, label):
    swept_db = value_at(table, name, F0_HZ)
    if abs(swept_db - expected_db) > SWEEP_AGREEMENT_DB:
        raise BenchError(f"{label} at 915 MHz is {swept_db:.4f} dB in the sweep and {expected_db:.4f} dB alone")


def allowance_environment(env):
    """The bench's environment with the drawn cells' MOS at the kit's pre-layout allowance."""
    text, changed = allowance_view(Path(env["netlist"]).read_text(), drawn_cells())
    netlist = env["folder"] / "cells_allowance.spice"
    netlist.write_text(text)
    print("rf: allowance view with " + ", ".join(f"{count} MOS in {cell}" for cell, count in changed.items()),
          file=sys.stderr, flush=True)
    return {**env, "netlist": str(netlist)}


def main():
    env = environment()
    try:
        code = trim_search(env)
        sensing = settle(env, "trimmed_sense", code, sense_on=True)
        idle = settle(env, "trimmed_idle", code, sense_on=False)
        sparam = small_signal(env, code, idle)
        noise = noise_figure(env, code, idle)

        # repeat S-parameters and noise from the same settled state with the pre-layout allowance, because
        # pre_layout changes only capacitance and leaves the operating point alone
        allowance = allowance_environment(env)
        sparam_allowance = small_signal(allowance, code, idle, name="sparam_allowance")
        noise_allowance = noise_figure(allowance, code, idle, name="noise_allowance")

        # write the sweeps for the datasheet
        start = time.monotonic()
        sparameters = sparameter_sweep(env, code, idle)
        noise_spectrum = noise_sweep(env, code, idle)
        check_sweep(sparameters, "s21_db", sparam["s21_f0"], "S21")
        check_sweep(noise_spectrum, "nf_db", noise["noise_nf_db"], "NF")
        print(f"rf: wrote sparameters.txt ({len(sparameters['frequency'])} points) and noise_figure.txt "
              f"({len(noise_spectrum['frequency'])} points) in {time.monotonic() - start:.1f} s",
              file=sys.stderr, flush=True)
    except (BenchError, ViewError) as error:
        sys.exit(f"rf: {error}")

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


if __name__ == "__main__":
    main()
