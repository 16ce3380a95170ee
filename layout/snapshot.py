"""Picture of a drawn cell"""

# run as: klayout -zz -r layout/snapshot.py -rd cell=lna_input_array

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
name = globals().get("cell", "lna_input_array")
gds = ROOT / "build" / "gds" / f"{name}.gds"
png = ROOT / "doc" / f"{name}.png"
properties = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
if not gds.exists():
    raise RuntimeError(f"snapshot: {gds.relative_to(ROOT)} is missing; draw the cell first")

# open the cell with the kit's colours, every level shown
view = pya.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# leave a margin for the port names and keep the picture near 800 px wide
box = view.active_cellview().cell.dbbox().enlarged(4, 3)
view.zoom_box(box)
width = 800
height = round(width * box.height() / box.width())
view.save_image(str(png), width, height)
print(f"snapshot: wrote {png.relative_to(ROOT)} ({width} x {height} px, {png.stat().st_size // 1024} KB)", flush=True)
