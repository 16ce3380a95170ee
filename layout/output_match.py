"""Output match and input DC block capacitors"""

from layout.common import Canvas

# the kit's cmim draws its Metal5 plate this far beyond the MIM layer
PLATE = 0.6
SHUNT_SIDE = 30.0
# one cmim may hold at most 5625 um2 of MIM (MIM.g), so each 10 pF block is two units
BLOCK_SIDE = 57.68
BLOCK_GAP = 3.0
TAB = 6.0


def mim(canvas, side, x, y):
    """A cmim with its MIM layer from (x, y); returns the Metal5 plate's outline."""
    canvas.place(canvas.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    return x - PLATE, y - PLATE, x + side + PLATE, y + side + PLATE


def series_block(canvas, x, y, top_net, bottom_net):
    """A 10 pF DC block of two units side by side, with a TopMetal1 tab above for top_net and a Metal5
    tab on the right for bottom_net."""
    left, bottom, _, top = mim(canvas, BLOCK_SIDE, x, y)
    _, _, right, _ = mim(canvas, BLOCK_SIDE, x + BLOCK_SIDE + BLOCK_GAP, y)
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2

    # join the bottom plates across the gap, and the top plates by a strip over it
    canvas.box("Metal5", x + BLOCK_SIDE, bottom, x + BLOCK_SIDE + BLOCK_GAP, top)
    canvas.box("TopMetal1", middle_x - TAB, middle_y - TAB / 2, middle_x + TAB, middle_y + TAB / 2)

    canvas.box("TopMetal1", x + 10.0, top - 2.0, x + 10.0 + TAB, top + TAB)
    canvas.label("TopMetal1", x + 10.0 + TAB / 2, top + TAB / 2, top_net)
    canvas.box("Metal5", right, middle_y - TAB / 2, right + TAB, middle_y + TAB / 2)
    canvas.label("Metal5", right + TAB / 2, middle_y, bottom_net)


def draw():
    canvas = Canvas("lna_output_match")

    # place the shunt capacitor, top plate on d and bottom plate on vss
    left, bottom, right, top = mim(canvas, SHUNT_SIDE, 0.0, 0.0)
    middle_y = (bottom + top) / 2
    canvas.box("TopMetal1", left - TAB, middle_y - TAB / 2, left + 2.0, middle_y + TAB / 2)
    canvas.label("TopMetal1", left - TAB / 2, middle_y, "d")

    # tie the substrate below the shunt plate and take vss up to it
    canvas.box("Metal5", left + 10.0, bottom - TAB, right - 10.0, bottom)
    canvas.label("Metal5", (left + right) / 2, bottom - TAB / 2, "vss")
    tie_x, tie_y = (left + right) / 2 - 1.5, bottom - TAB + 0.5
    canvas.place(canvas.pcell("ptap1", w="3u", l="3u"), tie_x, tie_y)
    canvas.via_stack("Metal1", "Metal5", tie_x, tie_y, tie_x + 3.0, tie_y + 3.0)

    # place the DC block right of the shunt capacitor
    # Its top plates face m and its Metal5 plates face rfout, because a shunt capacitance at the 50 ohm
    # port only adds to the pad's own, while at m it would sit inside the series match branch.
    series_block(canvas, right + 4.0 + PLATE, 0.0, "m", "rfout")
    return canvas


def draw_dc_block():
    canvas = Canvas("lna_dc_block")

    # place the DC block
    # Its top plates face g1 and its Metal5 plates face rfin, because a shunt capacitance at the 50 ohm
    # port only adds to the pad's own, while at g1 it would sit inside the input's series resonance.
    series_block(canvas, 0.0, 0.0, "g1", "rfin")
    return canvas
