"""Draw the Emmol leaf cells"""

# run as: klayout -zz -r layout/draw.py -rd cells="lna_rppd_pair lna_core"

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

MODULES = {
    "lna_input_array": "layout.array",
    "lna_core": "layout.core",
    "lna_replica": "layout.replica",
    "lna_bias_mirror": "layout.bias_mirror",
    "lna_rppd_pair": "layout.rppd_pair",
    "lna_dac": "layout.dac",
    "lna_comparator": "layout.comparator",
    "lna_output_match": "layout.output_match",
    "lna_dc_block": "layout.output_match:draw_dc_block",
}

names = globals().get("cells", " ".join(MODULES)).split()
for name in names:
    # KLayout exits 0 on SystemExit with a message, so print it and exit with a number
    if name not in MODULES:
        print(f"layout: no drawing for {name}", file=sys.stderr)
        raise SystemExit(1)
    print(f"layout: drawing {name}", flush=True)
    module, _, function = MODULES[name].partition(":")
    getattr(importlib.import_module(module), function or "draw")().write()
