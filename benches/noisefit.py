#!/usr/bin/env python3
"""Noise-parameter bench at the trimmed code"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from emmol.lna_bench import SOURCE_OHM, BenchError, environment, noise_figure, settle, trim_search

# source impedances around 50 ohm, spread on both sides of the expected Zopt
IMPEDANCES = [
    complex(50, 0), complex(25, 0), complex(100, 0), complex(50, 30),
    complex(50, -30), complex(30, 20), complex(80, -25), complex(35, -35),
    complex(70, 40), complex(40, 60),
]


def main():
    env = environment()
    try:
        code = trim_search(env)
        idle = settle(env, "trimmed_idle", code, sense_on=False)
        figures = [noise_figure(env, code, idle, impedance, name=f"noise_{index:02d}")
                   for index, impedance in enumerate(IMPEDANCES)]
    except BenchError as error:
        sys.exit(f"noisefit: {error}")

    # write the sweep
    rows = []
    for impedance, figure in zip(IMPEDANCES, figures):
        rows.append(f"{impedance.real:.4f} {impedance.imag:.4f} {figure['noise_nf_db']:.6f}")
        print(f"noisefit: Zs = {impedance.real:g}{impedance.imag:+g}j ohm, NF = {figure['noise_nf_db']:.3f} dB",
              file=sys.stderr, flush=True)
    sweep = env["folder"] / "sweep.txt"
    sweep.write_text("# zs_re zs_im nf_db at 915 MHz, 290 K source\n" + "\n".join(rows) + "\n")

    # fit the noise parameters
    result = subprocess.run(
        [sys.executable, "-m", "emmol.noisefit", str(sweep), "--z0", str(SOURCE_OHM)],
        cwd=ROOT, capture_output=True, text=True,
    )
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"noisefit: the fit failed: {result.stderr.strip() or result.stdout.strip()}")
    print(f"code = {code}")
    print(result.stdout, end="")


if __name__ == "__main__":
    main()
