"""Picture of the drawn cells"""

# run as: klayout -zz -r layout/snapshot.py -rd cells="lna_input_array lna_core" -rd out=doc/layout.png

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GAP = 12.0
ROW_WIDTH = 420.0
NAME_HEIGHT = 5.0
# cell names drawn as Metal1 shapes, because the PCells' own texts are hidden
NAME_LAYER = (8, 0)

names = globals().get("cells", "lna_input_array").split()
png = ROOT / globals().get("out", f"doc/{names[0]}.png")
properties = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

# copy every cell into one layout, in rows of about ROW_WIDTH um
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("emmol_cells")
name_layer = sheet.layer(*NAME_LAYER)
x = y = row_height = 0.0
for name in names:
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise RuntimeError(f"snapshot: {gds.relative_to(ROOT)} is missing; draw the cell first")
    source = pya.Layout()
    source.read(str(gds))
    cell = sheet.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    if x > 0 and x + box.width() > ROW_WIDTH:
        x, y, row_height = 0.0, y - row_height - GAP - NAME_HEIGHT - 4.0, 0.0
    shift = pya.DTrans(x - box.left, y - box.top)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    lettering = pya.TextGenerator.default_generator().text(name, sheet.dbu, NAME_HEIGHT)
    top.shapes(name_layer).insert(lettering.moved(pya.Point(round(x / sheet.dbu), round((y + 2.0) / sheet.dbu))))
    x += box.width() + GAP
    row_height = max(row_height, box.height())

sheet_gds = ROOT / "build" / "gds" / "snapshot_sheet.gds"
sheet.write(str(sheet_gds))

# open the sheet with the kit's colours, every level shown
view = pya.LayoutView()
view.load_layout(str(sheet_gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# leave a margin for the names and keep the picture near 900 px wide
box = view.active_cellview().cell.dbbox().enlarged(6, 6)
view.zoom_box(box)
width = 900
height = round(width * box.height() / box.width())
view.save_image(str(png), width, height)
print(f"snapshot: wrote {png.relative_to(ROOT)} ({width} x {height} px, {png.stat().st_size // 1024} KB)", flush=True)
