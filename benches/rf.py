#!/usr/bin/env python3
"""RF bench at the trimmed code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import BAND_915, rf_bench

if __name__ == "__main__":
    rf_bench(BAND_915, "rf")
