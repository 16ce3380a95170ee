#!/usr/bin/env python3
"""Replica bench: M1 against its replica at one code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import BenchError, environment, settle

# mid-scale code, where the trim lands at typical
CODE = 16


def main():
    env = environment()
    try:
        state = settle(env, "replica", CODE, sense_on=True)
    except BenchError as error:
        sys.exit(f"replica: {error}")
    print(f"m1_ua = {state['core_a'] * 1e6:.3f}")
    print(f"replica_ua = {state['replica_a'] * 1e6:.3f}")
    print(f"ratio_pct = {(state['core_a'] / state['replica_a'] - 1) * 100:.4f}")
    print(f"drain_mv = {state['drain_difference_v'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
