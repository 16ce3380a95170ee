"""LNA replica layout"""

from layout.common import Canvas, strap_ohm, vias_ohm
from layout.core import CascodeArray, boxes, check_tie_distance, cuts, snap

RESISTOR = {"w": "23.3u", "l": "1.2u"}


def draw():
    canvas = Canvas("lna_replica")

    # draw the cascode, 29 units in 6 rows of 5
    array = CascodeArray(canvas, 29, 5, 3.0, 9.0)
    canvas.label("Metal3", array.drain_bar.center().x, array.drain_bar.center().y, "a")
    canvas.label("Metal3", array.source_bar.center().x, array.source_bar.center().y, "drain")
    canvas.label("Metal1", array.gate_bus.center().x, array.gate_bus.top - 0.5, "vcas")
    canvas.label("Metal1", array.vss_strap.left + 0.5, array.vss_strap.center().y, "vss")

    # place the source resistor under the array, centred
    resistor = canvas.pcell("rsil", **RESISTOR)
    width = float(RESISTOR["w"].rstrip("u"))
    x = snap((array.left + array.right) / 2 - width / 2)
    y = 4.5
    canvas.place(resistor, x, y)
    low_strip, high_strip = (strip.moved(x, y) for strip in boxes(resistor, canvas, "Metal1"))

    # widen the top contact strip on Metal1 up into the tie ring for vss
    tie_bottom = array.vss_strap.bottom
    canvas.box("Metal1", high_strip.left, high_strip.bottom, high_strip.right, tie_bottom + 0.2)
    vss_ohm = strap_ohm("Metal1", tie_bottom - high_strip.top, high_strip.width())

    # widen the bottom contact strip down to a Via1 field under a Metal2 plate for source
    field = (y - 2.5, low_strip.bottom - 0.02)
    canvas.box("Metal1", low_strip.left, field[0], low_strip.right, low_strip.top)
    count = cuts(canvas, "Via1", low_strip.left, field[0], low_strip.right, field[1])
    canvas.box("Metal2", low_strip.left, 0.0, low_strip.right, field[1])
    canvas.label("Metal2", low_strip.center().x, 1.0, "source")
    source_ohm = vias_ohm("Via1", count) + strap_ohm("Metal1", (low_strip.bottom - field[0]) / 2, low_strip.width())

    # report the wiring in series with the resistor, which capacitance-only extraction leaves out
    print(f"layout: lna_replica source wiring {source_ohm * 1e3:.0f} mohm ({count} Via1), "
          f"vss wiring {vss_ohm * 1e3:.0f} mohm", flush=True)

    check_tie_distance(canvas)
    return canvas
