"""LNA core layout"""

import math

import klayout.db as db

from layout.common import Canvas

GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# cut size, space, space in large arrays, and metal margin kept around the cuts, um
CUTS = {
    "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05), "Via3": (0.19, 0.22, 0.29, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42, 0.42),
}

# cascode unit and its place in the array, um
CASCODE_UNIT = {"w": "20u", "l": "0.25u", "ng": "10"}
UNIT_PITCH_X = 7.0
UNIT_PITCH_Y = 3.2
STRAP = 0.5
DRAIN_TOOTH = (0.2, 3.0)
SOURCE_TOOTH = (3.6, 6.4)
TIE_WIDTH = 1.0
TIE_GAP = 0.5
LATCHUP_UM = 20.0


def snap(value):
    return round(value / GRID) * GRID


def cuts(canvas, via, x1, y1, x2, y2, margin_x=None, margin_y=None):
    """Fill a box with via cuts, centred, and return their count."""
    size, space, wide_space, margin = CUTS[via]
    margin_x = margin if margin_x is None else margin_x
    margin_y = margin if margin_y is None else margin_y

    def fit(length, margin, gap):
        return max(0, int((length - 2 * margin + gap) / (size + gap) + 1e-6))

    columns, rows = fit(x2 - x1, margin_x, space), fit(y2 - y1, margin_y, space)

    # widen the row pitch of arrays larger than 3 x 3
    gap_y = space
    if columns > 3 and rows > 3:
        gap_y = wide_space
        rows = fit(y2 - y1, margin_y, gap_y)
    if columns == 0 or rows == 0:
        raise RuntimeError(f"layout: no {via} fits in ({x1}, {y1}) to ({x2}, {y2})")

    start_x = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    start_y = snap((y1 + y2 - rows * size - (rows - 1) * gap_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (size + space)
            y = start_y + row * (size + gap_y)
            canvas.box(via, x, y, x + size, y + size)
    return columns * rows


def stack(canvas, bottom, top, x1, y1, x2, y2):
    """Metal on every layer from bottom to top over one box, with cuts between, and the cut count of each via."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    counts = {}
    for lower in layers[:-1]:
        counts[VIAS[lower]] = cuts(canvas, VIAS[lower], x1, y1, x2, y2)
    for layer in layers:
        canvas.box(layer, x1, y1, x2, y2)
    return counts


def boxes(cell, canvas, layer):
    """Boxes of one drawn layer inside a PCell, in its own um, left to right."""
    region = db.Region(cell.begin_shapes_rec(canvas.layer(layer))).merged()
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


class Mos:
    """A kit MOS PCell placed at (x, y), with its source/drain stripes and gate fingers in absolute um."""

    def __init__(self, canvas, cell, x, y):
        canvas.place(cell, x, y)
        self.canvas = canvas
        self.x, self.y = x, y
        self.stripes = [box.moved(x, y) for box in boxes(cell, canvas, "Metal1")]
        self.gates = [box.moved(x, y) for box in boxes(cell, canvas, "GatPoly")]
        activ = boxes(cell, canvas, "Activ")
        self.activ = db.DBox(activ[0].left + x, activ[0].bottom + y, activ[-1].right + x, activ[-1].top + y)

    def join_gates(self, side):
        """Join the gate fingers with a contacted poly bar above or below the diffusion, and return its Metal1."""
        centres = [(gate.left + gate.right) / 2 for gate in self.gates]
        if side == "top":
            low = max(gate.top for gate in self.gates)
            poly = (low, low + 0.34)
        else:
            high = min(gate.bottom for gate in self.gates)
            poly = (high - 0.34, high)
        middle = (poly[0] + poly[1]) / 2
        left = min(self.gates[0].left, centres[0] - 0.15)
        right = max(self.gates[-1].right, centres[-1] + 0.15)
        self.canvas.box("GatPoly", left, poly[0], right, poly[1])
        for centre in centres:
            self.canvas.box("Cont", snap(centre - 0.08), snap(middle - 0.08), snap(centre + 0.08), snap(middle + 0.08))
        bar = db.DBox(snap(centres[0] - 0.13), snap(middle - 0.13), snap(centres[-1] + 0.13), snap(middle + 0.13))
        self.canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
        return bar

    def strap(self, parity, y1, y2):
        """Put Via1 on every other stripe (parity 0 from the first, 1 from the second) between y1 and y2."""

        # widen each stripe to 0.21 um, because the PCell's 0.16 um cannot enclose a Via1
        count = 0
        for stripe in self.stripes[parity::2]:
            centre = (stripe.left + stripe.right) / 2
            self.canvas.box("Metal1", snap(centre - 0.105), stripe.bottom, snap(centre + 0.105), stripe.top)
            count += cuts(self.canvas, "Via1", centre - 0.105, y1, centre + 0.105, y2, margin_x=0.01, margin_y=0.05)
        return count


def tie(canvas, x, y, width, height):
    """A ptap1 substrate tie with its Activ from (x, y), width by height um."""
    canvas.place(canvas.pcell("ptap1", w=f"{width:g}u", l=f"{height:g}u"), x, y)


def check_tie_distance(canvas):
    """Fail when any N+ diffusion lies farther than LATCHUP_UM from a substrate tie."""
    layout, top = canvas.layout, canvas.top
    activ = db.Region(top.begin_shapes_rec(canvas.layer("Activ"))).merged()
    psd = db.Region(top.begin_shapes_rec(canvas.layer("pSD"))).merged()
    ties = activ & psd
    n_plus = activ - psd
    reach = ties.sized(int(LATCHUP_UM / layout.dbu))
    far = n_plus - reach
    if not ties.is_empty() and far.is_empty():
        print(f"layout: {canvas.name} every N+ area within {LATCHUP_UM:g} um of a tie", flush=True)
        return
    where = far.bbox().to_dtype(layout.dbu) if not far.is_empty() else "everywhere"
    raise RuntimeError(f"layout: {canvas.name} N+ farther than {LATCHUP_UM:g} um from a tie at {where}")


class CascodeArray:
    """Cascode units in rows, with the drains on a Metal3 comb from above and the sources on one from below.

    The gates join a Metal1 bus on the right. The tie ring is left open at the top right, where the bus leaves.
    """

    def __init__(self, canvas, count, columns, x0, y0):
        unit = canvas.pcell("nmos", **CASCODE_UNIT)
        rows = math.ceil(count / columns)
        places = [(x0 + (index % columns) * UNIT_PITCH_X, y0 + (index // columns) * UNIT_PITCH_Y) for index in range(count)]

        # place the units and join each one's fingers
        self.units = []
        gate_bars = []
        for x, y in places:
            mos = Mos(canvas, unit, x, y)
            gate_bars.append(mos.join_gates("top"))
            height = mos.activ.height()
            mos.strap(0, y + 0.05, y + 0.05 + STRAP)
            mos.strap(1, y + height - 0.05 - STRAP, y + height - 0.05)
            self.units.append(mos)
        width, height = self.units[0].activ.width(), self.units[0].activ.height()
        right = x0 + (columns - 1) * UNIT_PITCH_X + width
        top_row = y0 + (rows - 1) * UNIT_PITCH_Y

        # run the gate bus up the right side
        self.gate_bus = db.DBox(right + 0.5, gate_bars[0].bottom, right + 1.2, top_row + height + 2.5)
        canvas.box("Metal1", *self.box_corners(self.gate_bus))

        # strap each row on Metal2, sources low and drains high, and carry its gate bar to the bus
        for row in range(rows):
            members = [mos for mos in self.units if abs(mos.y - (y0 + row * UNIT_PITCH_Y)) < 1e-6]
            y = members[0].y
            row_right = members[-1].activ.right
            canvas.box("Metal2", x0, y + 0.05, row_right, y + 0.05 + STRAP)
            canvas.box("Metal2", x0, y + height - 0.05 - STRAP, row_right, y + height - 0.05)
            bar = gate_bars[self.units.index(members[0])]
            canvas.box("Metal1", bar.left, bar.bottom, self.gate_bus.right, bar.top)

        # draw the Metal3 combs, a drain tooth and a source tooth over every column
        self.drain_bar = db.DBox(x0, top_row + 2.9, right, top_row + 4.4)
        self.source_bar = db.DBox(x0, y0 - 2.0, right, y0 - 0.5)
        canvas.box("Metal3", *self.box_corners(self.drain_bar))
        canvas.box("Metal3", *self.box_corners(self.source_bar))
        for column in range(columns):
            x = x0 + column * UNIT_PITCH_X
            members = [mos for mos in self.units if abs(mos.x - x) < 1e-6]
            drain = (x + DRAIN_TOOTH[0], x + DRAIN_TOOTH[1])
            source = (x + SOURCE_TOOTH[0], x + SOURCE_TOOTH[1])
            canvas.box("Metal3", drain[0], y0 + height - 0.05 - STRAP, drain[1], self.drain_bar.top)
            canvas.box("Metal3", source[0], self.source_bar.bottom, source[1], members[-1].y + 0.05 + STRAP)
            for mos in members:
                cuts(canvas, "Via2", drain[0], mos.y + height - 0.05 - STRAP, drain[1], mos.y + height - 0.05)
                cuts(canvas, "Via2", source[0], mos.y + 0.05, source[1], mos.y + 0.05 + STRAP)

        # ring the array with ties, joined on Metal1 across the gaps between them
        ring_left, ring_right = x0 - 2.2, right + 2.2 + TIE_WIDTH
        low = (y0 - 1.3, y0 - 0.6)
        high = (top_row + 2.9, top_row + 3.6)
        column = (low[1] + TIE_GAP, high[0] - TIE_GAP)
        tie(canvas, ring_left, low[0], ring_right - ring_left, low[1] - low[0])
        tie(canvas, ring_left, high[0], right + 0.1 - ring_left, high[1] - high[0])
        for x in (ring_left, right + 2.2):
            tie(canvas, x, column[0], TIE_WIDTH, column[1] - column[0])
            canvas.box("Metal1", x + 0.1, low[0] + 0.1, x + TIE_WIDTH - 0.1, column[1] - 0.1)
        canvas.box("Metal1", ring_left + 0.1, column[0] + 0.1, ring_left + TIE_WIDTH - 0.1, high[1] - 0.1)
        self.vss_strap = db.DBox(ring_left, low[0], ring_right, low[1])
        self.right_tie = db.DBox(right + 2.2, low[0], ring_right, column[1])
        self.left = ring_left
        self.right = ring_right

    @staticmethod
    def box_corners(box):
        return box.left, box.bottom, box.right, box.top


def draw():
    canvas = Canvas("lna_core")
    cap = lambda side: canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")
    plate = 0.6
    unit_side = 3.65
    unit_pitch = unit_side + 2 * plate
    fixed_side = 19.0
    bypass_side = 36.5

    # stack the switch row, the bank row and the fixed Cex from the bottom
    switch_y = 2.0
    bank_y = switch_y + 3.0
    fixed_y = bank_y + 2 * unit_pitch + 0.8
    fixed_top = fixed_y + fixed_side + 2 * plate

    # place the fixed Cex, bottom plate on s
    canvas.place(cap(fixed_side), plate, fixed_y + plate)

    # place the bank, b2 as 2 x 2 units, b1 as a column of two, b0 alone
    bank = {
        "b2": (0.0, [(0, 0), (1, 0), (0, 1), (1, 1)]),
        "b1": (2 * unit_pitch + 0.8, [(0, 0), (0, 1)]),
        "b0": (3 * unit_pitch + 1.6, [(0, 0)]),
    }
    for left, spots in bank.values():
        for column, row in spots:
            canvas.place(cap(unit_side), left + plate + column * unit_pitch, bank_y + plate + row * unit_pitch)
    bank_right = bank["b0"][0] + unit_pitch

    # cover every Cex top plate with one TopMetal1 sheet for g
    canvas.box("TopMetal1", 0.0, bank_y, bank_right, fixed_top)
    canvas.label("TopMetal1", 10.0, fixed_y + 10.0, "g")

    # place each switch under its bank group, gate brought down on Metal1
    switches = {
        "b2": ("cex2", "4u", "4", 2.0),
        "b1": ("cex1", "2u", "2", bank["b1"][0] + 0.5),
        "b0": ("cex0", "1u", "1", bank["b0"][0] + 0.45),
    }
    source_right = 0.0
    for gate, width, fingers, x in switches.values():
        mos = Mos(canvas, canvas.pcell("nmos", w=width, l="0.13u", ng=fingers), x, switch_y)
        bar = mos.join_gates("bottom")
        canvas.box("Metal1", bar.left, 0.0, bar.left + 0.3, bar.top)
        canvas.label("Metal1", bar.left + 0.15, 0.2, gate)

        # strap the source low, and take the drain up to its bank plate
        mos.strap(0, switch_y, switch_y + 0.35)
        mos.strap(1, switch_y + 0.65, switch_y + 1.0)
        landing = mos.activ.right + 0.4
        canvas.box("Metal2", mos.activ.left, switch_y + 0.65, landing + 1.0, switch_y + 1.0)
        stack(canvas, "Metal2", "Metal5", landing, switch_y + 0.65, landing + 1.0, switch_y + 1.65)
        canvas.box("Metal5", landing, switch_y + 1.65, landing + 1.0, bank_y + 0.5)
        source_right = mos.activ.right

    # run s under the switches and up the left edge on Metal5 to the fixed plate
    canvas.box("Metal2", -2.0, switch_y, source_right, switch_y + 0.35)
    stack(canvas, "Metal2", "Metal5", -2.0, switch_y, -0.8, switch_y + 1.2)
    canvas.box("Metal5", -2.0, switch_y, -0.8, fixed_top)
    canvas.box("Metal5", -2.0, fixed_y, 0.0, fixed_top)
    canvas.label("Metal5", -1.4, fixed_y + 10.0, "s")

    # draw the cascode M2, 16 units in 4 rows
    array = CascodeArray(canvas, 16, 4, 26.0, 3.0)
    canvas.label("Metal3", array.drain_bar.center().x, array.drain_bar.center().y, "d")
    canvas.label("Metal3", array.source_bar.center().x, array.source_bar.center().y, "x")

    # tie the switches' substrate and join the tie to the array's ring
    tie(canvas, bank_right - 1.5, 1.5, 1.0, 1.0)
    canvas.box("Metal1", bank_right - 1.4, 1.6, array.left + 0.5, 2.3)
    canvas.label("Metal1", array.left + 0.3, 1.9, "vss")

    # place the cascode gate bypass right of the array, bottom plate on vss
    bypass_x = array.right + 1.2
    canvas.place(cap(bypass_side), bypass_x + plate, plate)
    stack(canvas, "Metal1", "Metal5", array.right_tie.left, array.vss_strap.bottom, bypass_x + 0.5, array.vss_strap.top + 1.2)

    # extend the gate bus above the drain bar and take vcas up to the bypass top plate
    bus = array.gate_bus
    landing = db.DBox(bus.center().x - 1.0, array.drain_bar.top + 1.1, bus.center().x + 1.0, array.drain_bar.top + 3.1)
    canvas.box("Metal1", bus.left, bus.bottom, bus.right, landing.top)
    stack(canvas, "Metal1", "TopMetal1", landing.left, landing.bottom, landing.right, landing.top)
    canvas.box("TopMetal1", landing.left, landing.bottom, bypass_x + plate + 2.0, landing.top)
    canvas.label("Metal1", bus.center().x, bus.top - 0.5, "vcas")

    check_tie_distance(canvas)
    return canvas
