#!/usr/bin/env python3
"""RF bench of the 868 MHz band"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmol.lna_bench import BenchError, band_868, rf_bench

if __name__ == "__main__":
    try:
        band = band_868()
    except (BenchError, OSError) as error:
        sys.exit(f"rf_868: {error}")
    rf_bench(band, "rf_868")
