"""Shared drawing steps for the drawn cells"""

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"

# kit layers, (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# sheet and via resistance at typical, from the kit's Magic extraction rules
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018}
VIA_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


class Canvas:
    """One top cell in a layout of the kit's technology, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self._pcells = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def pcell(self, kind, **parameters):
        """A kit PCell variant, created once per parameter set; give values as strings such as '2u'."""
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind} for {parameters}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y):
        """Place a cell with its origin at (x, y) um, unrotated, so every unit keeps one orientation."""
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via_stack(self, bottom, top, x1, y1, x2, y2):
        """A via stack from the kit's own PCell, filling the box as far as the rules allow."""
        columns = max(1, int((x2 - x1 - 0.1) // 0.41))
        rows = max(1, int((y2 - y1 - 0.1) // 0.41))
        # the top vias have their own, wider pitch
        top_columns = max(1, int((x2 - x1 - 0.2) // 0.84))
        top_rows = max(1, int((y2 - y1 - 0.2) // 0.84))
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                          vt1_columns=top_columns, vt1_rows=top_rows, vt2_columns=top_columns, vt2_rows=top_rows)
        box = cell.dbbox()
        self.place(cell, (x1 + x2) / 2 - box.center().x, (y1 + y2) / 2 - box.center().y)
        return columns * rows

    def label(self, layer, x, y, text):
        """A port label on the metal's text layer, at a point inside that metal."""
        self.top.shapes(self.layer(layer, TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(x, y)))

    def write(self):
        GDS_DIR.mkdir(parents=True, exist_ok=True)
        path = GDS_DIR / f"{self.name}.gds"
        self.layout.write(str(path))
        print(f"layout: wrote {path.relative_to(ROOT)}", flush=True)
        return path


def strap_ohm(layer, length, width):
    """Resistance of a straight strap from its squares."""
    return SHEET_OHM[layer] * length / width


def vias_ohm(via, count):
    return VIA_OHM[via] / count


def conductance_matrix(links, index):
    """Nodal matrix of resistor links (first, second, ohm) over the nodes in index. A node outside index
    is held at 0 V."""
    matrix = [[0.0] * len(index) for _ in index]
    for first, second, ohm in links:
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node]][index[node]] += 1 / ohm
                if other in index:
                    matrix[index[node]][index[other]] -= 1 / ohm
    return matrix


def solve(conductances, currents):
    """Node voltages of a small resistor network by Gaussian elimination."""
    size = len(currents)
    matrix = [row[:] + [currents[index]] for index, row in enumerate(conductances)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for index in range(column, size + 1):
                matrix[row][index] -= factor * matrix[column][index]
    voltages = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][index] * voltages[index] for index in range(row + 1, size))
        voltages[row] = (matrix[row][size] - known) / matrix[row][row]
    return voltages
