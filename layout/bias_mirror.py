"""Bias mirror cell"""

import klayout.db as db

from layout.common import Canvas

STRAP = 0.26
RAIL = 0.3
RAIL_PITCH = 0.8
VIA = 0.19
CONT = 0.16


def square(canvas, layer, x, y, size):
    canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes_of(canvas, cell, layer):
    """Merged shapes of one kit layer in a PCell, as boxes in um."""
    region = db.Region(cell.begin_shapes_rec(canvas.layer(layer))).merged()
    return sorted((polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def drop_strap(canvas, straps, net, x, y, rail):
    """Via1 on the pin at (x, y), a Metal2 strap to the rail at height rail and a Via2 onto it. straps
    holds the straps drawn so far, and a strap that would touch another net's strap is refused."""
    reach = VIA / 2 + 0.05
    low, high = sorted((y, rail))
    square(canvas, "Via1", x, y, VIA)
    square(canvas, "Via2", x, rail, VIA)
    canvas.box("Metal1", x - VIA / 2 - 0.05, y - VIA / 2 - 0.05, x + VIA / 2 + 0.05, y + VIA / 2 + 0.05)
    canvas.box("Metal2", x - STRAP / 2, low - reach, x + STRAP / 2, high + reach)
    for other, other_x, other_low, other_high in straps:
        if other != net and abs(other_x - x) < STRAP + 0.21 and low - reach < other_high + reach \
                and other_low - reach < high + reach:
            raise RuntimeError(f"Metal2 drops of {net} and {other} meet at x = {x:.3f} um")
    straps.append((net, x, low, high))


class Rails:
    """Horizontal Metal3 rails, one a net, reached from device pins by Metal2 drops."""

    def __init__(self, canvas, nets, top, widths=None):
        self.canvas = canvas
        self.widths = {net: (widths or {}).get(net, RAIL) for net in nets}
        self.y = {}
        y = top + RAIL / 2 + RAIL_PITCH - RAIL
        previous = 0.0
        for net in nets:
            y -= previous / 2 + (RAIL_PITCH - RAIL) + self.widths[net] / 2
            self.y[net] = y
            previous = self.widths[net]
        self.spans = {net: [] for net in nets}
        self.straps = []

    def drop(self, net, x, y):
        """Via1 on the pin at (x, y), a Metal2 strap to the net's rail and a Via2 onto it."""
        drop_strap(self.canvas, self.straps, net, x, y, self.y[net])
        self.spans[net].append(x)

    def draw(self, labels=()):
        for net, xs in self.spans.items():
            if not xs:
                continue
            y = self.y[net]
            left, right = min(xs) - 0.4, max(xs) + 0.4
            half = self.widths[net] / 2
            self.canvas.box("Metal3", left, y - half, right, y + half)
            if net in labels:
                self.canvas.label("Metal3", (left + right) / 2, y, net)


class Mos:
    """A kit MOS with its gates joined below by a poly bar, its even stripes strapped below
    (source) and its odd stripes strapped above (drain), all on Metal1. With mirror set, the device and
    its straps are mirrored about a vertical line through (x, y), so that two halves can be exact mirror
    images."""

    GATE_PAD = 0.75

    def __init__(self, canvas, kind, x, y, mirror=False, **parameters):
        cell = canvas.pcell(kind, **parameters)
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
        active, gates, stripes, nwell = Mos.outline(canvas, kind, **parameters)
        sign = -1 if mirror else 1

        def fx(value):
            return x + sign * value

        def box(layer, x1, y1, x2, y2):
            canvas.box(layer, fx(x1), y + y1, fx(x2), y + y2)

        # join gates with a poly bar and a contact pad beside the device
        gate_bottom = min(item.bottom for item in gates)
        bar_low = gate_bottom - 0.30
        pad_left, pad_right = active.left - Mos.GATE_PAD, active.left - 0.40
        box("GatPoly", pad_left, bar_low, max(item.right for item in gates), gate_bottom)
        self.gate = (fx((pad_left + pad_right) / 2), y + bar_low + 0.15)
        square(canvas, "Cont", *self.gate, CONT)
        box("Metal1", pad_left - 0.01, bar_low - 0.08, pad_right + 0.01, gate_bottom + 0.08)

        # strap even stripes below the bar, odd stripes above the device
        source_low, source_high = bar_low - 0.42, bar_low - 0.12
        drain_low, drain_high = active.top + 0.40, active.top + 0.70
        sources, drains = stripes[0::2], stripes[1::2]
        for item in sources:
            box("Metal1", item.left, source_low, item.right, item.bottom)
        for item in drains:
            box("Metal1", item.left, item.top, item.right, drain_high)
        box("Metal1", sources[0].left, source_low, sources[-1].right, source_high)
        box("Metal1", drains[0].left, drain_low, drains[-1].right, drain_high)
        self.source = (fx(sources[0].center().x), y + (source_low + source_high) / 2)
        self.drain = (fx(drains[-1].center().x), y + (drain_low + drain_high) / 2)
        self.drain_xs = [fx(item.center().x) for item in drains]
        left, right = sorted((fx(active.left), fx(active.right)))
        self.active = db.DBox(left, y + active.bottom, right, y + active.top)
        self.nwell = None
        if nwell is not None:
            left, right = sorted((fx(nwell.left), fx(nwell.right)))
            self.nwell = db.DBox(left, y + nwell.bottom, right, y + nwell.top)

    @staticmethod
    def outline(canvas, kind, **parameters):
        """The PCell's active area, gate fingers, source and drain stripes left to right, and NWell."""
        cell = canvas.pcell(kind, **parameters)
        active = db.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).bbox().to_dtype(canvas.layout.dbu)
        gates = shapes_of(canvas, cell, "GatPoly")
        stripes = [item for item in shapes_of(canvas, cell, "Metal1")
                   if item.bottom >= active.bottom - 0.05 and item.top <= active.top + 0.05]
        stripes.sort(key=lambda item: item.left)
        nwell = db.Region(cell.begin_shapes_rec(canvas.layer("NWell"))).bbox().to_dtype(canvas.layout.dbu)
        return active, gates, stripes, (None if nwell.empty() else nwell)

    @staticmethod
    def pins(canvas, kind, **parameters):
        """Gate, source and drain drop positions relative to the placement point, and the active width."""
        active, _, stripes, _ = Mos.outline(canvas, kind, **parameters)
        offsets = (active.left - Mos.GATE_PAD + 0.175, stripes[0].center().x, stripes[1::2][-1].center().x)
        return offsets, active.width()


def resistor(canvas, kind, x, y, **parameters):
    """A kit resistor placed upright, with its lower and upper Metal1 terminals returned as boxes."""
    cell = canvas.pcell(kind, **parameters)
    canvas.place(cell, x, y)
    ends = [box.moved(x, y) for box in shapes_of(canvas, cell, "Metal1")]
    ends.sort(key=lambda box: box.bottom)
    return ends[0], ends[-1]


def tie(canvas, rails, kind, x, y, net):
    """A substrate (ptap1) or well (ntap1) tie with its lower left corner at (x, y), dropped to its rail.

    An ntap1 is drawn 1 um wide, because a narrower one fails NBL.a."""
    size = "0.78u" if kind == "ptap1" else "1u"
    cell = canvas.pcell(kind, w=size, l=size)
    canvas.place(cell, x, y)
    half = 0.39 if kind == "ptap1" else 0.5
    rails.drop(net, x + half, y + half)
    return cell.dbbox().moved(x, y)


def well(canvas, device, tap):
    """One NWell over a PMOS and its tie."""
    box = device.nwell + tap
    canvas.box("NWell", box.left, box.bottom, box.right, box.top)


def upper_stack(canvas, x, y, top, width=1.0):
    """Metal3 up to Metal5, or on to TopMetal1, at (x, y) on a rail.

    The Metal3 and Metal4 pads stay 0.4 um tall to keep clear of the neighbouring rails."""
    canvas.box("Metal3", x - width / 2, y - 0.2, x + width / 2, y + 0.2)
    canvas.box("Metal4", x - width / 2, y - 0.2, x + width / 2, y + 0.2)
    count = int((width - 0.2) // 0.41) + 1
    for index in range(count):
        offset = (index - (count - 1) / 2) * 0.41
        for via in ("Via3", "Via4"):
            square(canvas, via, x + offset, y, VIA)
    if top == "TopMetal1":
        canvas.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        square(canvas, "TopVia1", x, y, 0.42)


def draw():
    canvas = Canvas("lna_bias_mirror")
    rails = Rails(canvas, ["vdd", "ibias", "shift", "drain", "gate", "bias", "vss"], top=-2.0)

    # Draw the 1.456 um source resistor 1.455 um wide, because the kit's grid is 5 nm.
    # LVS takes the 0.07% as equal, and the extracted netlist simulates the drawn width.
    low, high = resistor(canvas, "rsil", 0.0, 0.0, w="1.455u", l="1.2u")
    rails.drop("vss", high.right - 0.3, high.center().y)

    # Label source and vss on the resistor's own terminals. A single via is 9 ohm against the
    # 12 ohm resistor, so MB's source path must be joined at these terminals and its wiring
    # counted at the level above.
    canvas.label("Metal1", low.center().x, low.center().y, "source")
    canvas.label("Metal1", high.center().x, high.center().y, "vss")

    # tie the substrate beside the resistor
    tie(canvas, rails, "ptap1", 2.4, -0.2, "vss")

    # place the cascode copy
    cascode = Mos(canvas, "nmos", 5.0, 0.0, w="20u", l="0.25u", ng="10")
    rails.drop("vdd", *cascode.gate)
    rails.drop("drain", *cascode.source)
    rails.drop("ibias", *cascode.drain)
    tie(canvas, rails, "ptap1", 12.6, 0.6, "vss")

    # place the level shift PMOS in its own well at the mirror drain
    shift = Mos(canvas, "pmos", 16.5, 0.0, w="80u", l="0.5u", ng="16")
    rails.drop("shift", *shift.gate)
    rails.drop("drain", *shift.source)
    rails.drop("shift", *shift.drain)
    tap = tie(canvas, rails, "ntap1", shift.active.right + 1.2, 1.0, "drain")
    well(canvas, shift, tap)

    # place the shift sink and the fall-rate sink
    sink = Mos(canvas, "nmos", 36.0, 0.0, w="4u", l="0.13u", ng="2")
    rails.drop("bias", *sink.gate)
    rails.drop("vss", *sink.source)
    rails.drop("shift", *sink.drain)
    fall = Mos(canvas, "nmos", 39.0, 0.0, w="4u", l="0.13u", ng="2")
    rails.drop("bias", *fall.gate)
    rails.drop("vss", *fall.source)
    rails.drop("bias", *fall.drain)
    tie(canvas, rails, "ptap1", 41.6, 0.6, "vss")

    # place the gate drive PMOS in its own well at ibias
    drive = Mos(canvas, "pmos", 46.0, 0.0, w="4u", l="1u", ng="2")
    rails.drop("shift", *drive.gate)
    rails.drop("ibias", *drive.source)
    rails.drop("bias", *drive.drain)
    tap = tie(canvas, rails, "ntap1", drive.active.right + 1.2, 0.5, "ibias")
    well(canvas, drive, tap)

    # place the 40 um start-up sink above the row, clear of the row's drops
    startup = Mos(canvas, "nmos", 8.0, 6.0, w="0.15u", l="40u", ng="1")
    rails.drop("vdd", *startup.gate)
    rails.drop("vss", *startup.source)
    rails.drop("shift", *startup.drain)
    tie(canvas, rails, "ptap1", 3.2, 5.8, "vss")

    # place the gate feed resistor
    low, high = resistor(canvas, "rppd", 54.0, -0.4, w="1u", l="25u", b="0")
    rails.drop("bias", low.left + 0.23, low.center().y)
    rails.drop("gate", high.right - 0.23, high.center().y)

    # place the decoupling MIM below the rails, its Metal5 plate to vss and its TopMetal1 plate to bias
    cap = canvas.pcell("cmim", w="40u", l="40u")
    cap_x, cap_y = 6.0, -50.0
    canvas.place(cap, cap_x, cap_y)
    vss_y, bias_y = rails.y["vss"], rails.y["bias"]
    canvas.box("Metal5", cap_x + 2.0, cap_y + 40.0, cap_x + 4.0, vss_y + 0.2)
    upper_stack(canvas, cap_x + 3.0, vss_y, "Metal5", width=2.0)
    rails.spans["vss"].append(cap_x + 3.0)
    canvas.box("TopMetal1", cap_x + 8.0, cap_y + 39.5, cap_x + 10.0, bias_y + 0.8)
    upper_stack(canvas, cap_x + 9.0, bias_y, "TopMetal1")
    rails.spans["bias"].append(cap_x + 9.0)

    rails.draw(labels=("ibias", "bias", "gate", "drain", "vdd", "vss"))
    return canvas
