"""StrongARM comparator cell"""

import klayout.db as db

from layout.bias_mirror import CONT, VIA, Mos, drop_strap, resistor, square, tie, upper_stack
from layout.common import Canvas

AXIS = 0.0
SYMMETRY_LIMIT = 0.1

# input pair units and their array, um
PAIR_UNIT = dict(w="4u", l="1u", ng="1")
UNIT_WIDTH, UNIT_HEIGHT = 1.68, 4.0
COLUMN_PITCH = 2.3
AXIS_GAP = 2.4
COLUMNS = 4
ROW_GAP = 1.8
TRACK = 0.3
RISER = 0.4
RISER_PITCH = 0.9

# Row 0 runs A B A B | A B A B from the left and row 1 the complement, so each side's centroid is the array's
# centre and the right half is the left half mirrored with the sides exchanged.
PATTERN = ("AB" * COLUMNS, "BA" * COLUMNS)
SIDES = {"A": ("inp_f", "node_l"), "B": ("inn_f", "node_r")}

# bus tracks from the devices upwards, with the nets that share a track
BUS = ["vss", "tail", "node", "strobe", "vdd_cal", "lat_a", "lat_b", "pre", "set_n", "reset_n", "sense_en",
       "sense_n", "clk", "local_1", "local_2", "local_3", "hold_n", "out", "inp_f", "inn_f", "inn_mid", "inp",
       "inn", "vss_top"]
BUS_PITCH = 0.8
SHARED = {"node_l": "node", "node_r": "node", "setpre": "pre", "resetpre": "pre", "norsrc": "local_1",
          "setsrc": "local_1", "strobe_raw": "local_2", "resetsrc": "local_2", "strobe_n": "local_3",
          "hold": "local_3"}

# balance resistor row, lower and upper nets, left to right
BALANCE_UNIT = dict(w="4u", l="22.88u", b="0")
BALANCE_PITCH = 5.0
BALANCE_ROW = [("vss", "vss"), ("inp", "inp_f"), ("inn", "inn_mid"), ("inp", "inp_f"), ("inn_mid", "inn_f"),
               ("inp", "inp_f"), ("vss", "vss")]

# filter capacitors
CAP = dict(w="26u", l="26u")
CAP_SIZE = 26.0

# latch half drawn left of the axis, (name, kind, parameters, gate, source, drain); the right half is its
# mirror image with the nets exchanged
LATCH_NMOS = [
    ("xbufl2n", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "setpre", "vss", "set_n"),
    ("xbufl1n", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "lat_l", "vss", "setpre"),
    ("xlatnl2", "nmos", dict(w="4u", l="1u", ng="2"), "lat_r", "node_l", "lat_l"),
    ("xlatnl1", "nmos", dict(w="4u", l="1u", ng="2"), "lat_r", "node_l", "lat_l"),
]
LATCH_PMOS = [
    ("xbufl2p", "pmos", dict(w="1u", l="0.13u", ng="1"), "setpre", "vdd_cal", "set_n"),
    ("xbufl1p", "pmos", dict(w="0.5u", l="0.13u", ng="1"), "lat_l", "vdd_cal", "setpre"),
    ("xrstl", "pmos", dict(w="1u", l="0.13u", ng="1"), "strobe", "vdd_cal", "lat_l"),
    ("xlatpl", "pmos", dict(w="4u", l="0.5u", ng="1"), "lat_r", "vdd_cal", "lat_l"),
    ("xrstnl", "pmos", dict(w="1u", l="0.13u", ng="1"), "strobe", "vdd_cal", "node_l"),
]
MIRRORED = {"lat_l": "lat_r", "lat_r": "lat_l", "node_l": "node_r", "setpre": "resetpre", "set_n": "reset_n"}

# strobe path left of the left latch half, set-reset latch right of the right one
STROBE_NMOS = [
    ("xtail", "nmos", dict(w="1u", l="2u", ng="1"), "strobe", "vss", "tail"),
    ("xsensen", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "sense_en", "vss", "sense_n"),
    ("xnorn1", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "sense_n", "vss", "strobe_raw"),
    ("xnorn2", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "clk", "vss", "strobe_raw"),
    ("xbuf1n", "nmos", dict(w="0.5u", l="0.13u", ng="1"), "strobe_raw", "vss", "strobe_n"),
    ("xbuf2n", "nmos", dict(w="2u", l="0.13u", ng="1"), "strobe_n", "vss", "strobe"),
]
STROBE_PMOS = [
    ("xsensep", "pmos", dict(w="1u", l="0.13u", ng="1"), "sense_en", "vdd_cal", "sense_n"),
    ("xnorp1", "pmos", dict(w="2u", l="0.13u", ng="1"), "sense_n", "vdd_cal", "norsrc"),
    ("xnorp2", "pmos", dict(w="2u", l="0.13u", ng="1"), "clk", "norsrc", "strobe_raw"),
    ("xbuf1p", "pmos", dict(w="1u", l="0.13u", ng="1"), "strobe_raw", "vdd_cal", "strobe_n"),
    ("xbuf2p", "pmos", dict(w="4u", l="0.13u", ng="2"), "strobe_n", "vdd_cal", "strobe"),
]
LATCH_SR_NMOS = [
    ("xsetn2", "nmos", dict(w="1u", l="0.13u", ng="1"), "hold_n", "vss", "setsrc"),
    ("xsetn1", "nmos", dict(w="1u", l="0.13u", ng="1"), "set_n", "setsrc", "hold"),
    ("xresetn1", "nmos", dict(w="1u", l="0.13u", ng="1"), "reset_n", "resetsrc", "hold_n"),
    ("xresetn2", "nmos", dict(w="1u", l="0.13u", ng="1"), "hold", "vss", "resetsrc"),
    ("xoutn", "nmos", dict(w="1u", l="0.13u", ng="1"), "hold_n", "vss", "out"),
]
LATCH_SR_PMOS = [
    ("xsetp1", "pmos", dict(w="1u", l="0.13u", ng="1"), "set_n", "vdd_cal", "hold"),
    ("xsetp2", "pmos", dict(w="1u", l="0.13u", ng="1"), "hold_n", "vdd_cal", "hold"),
    ("xresetp1", "pmos", dict(w="1u", l="0.13u", ng="1"), "reset_n", "vdd_cal", "hold_n"),
    ("xresetp2", "pmos", dict(w="1u", l="0.13u", ng="1"), "hold", "vdd_cal", "hold_n"),
    ("xoutp", "pmos", dict(w="2u", l="0.13u", ng="1"), "hold_n", "vdd_cal", "out"),
]

# device rows, um
NMOS_Y = 0.0
PMOS_Y = 6.2
GATE_PAD = Mos.GATE_PAD
DEVICE_GAP = 0.6
DROP_CLEARANCE = 0.5
GROUP_GAP = 1.6


def mirror_x(x):
    return 2 * AXIS - x


class Bus:
    """Horizontal Metal3 tracks above the devices. A track may hold several nets side by side. Pins reach
    it by Metal2 drops, the pair array and the bus ends by Metal4 risers."""

    def __init__(self, canvas, tracks, bottom, shared):
        self.canvas = canvas
        self.y = {track: bottom + index * BUS_PITCH for index, track in enumerate(tracks)}
        self.top = self.y[tracks[-1]] + TRACK / 2
        self.shared = shared
        self.spans = {}
        self.pins = {}
        self.ends = {}
        self.straps = []
        self.metal4 = []

    def reach(self, net, x, track=None):
        track = track or self.shared.get(net, net)
        self.spans.setdefault((track, net), []).append(x)
        self.pins.setdefault((track, net), []).append(x)
        return self.y[track]

    def drop(self, net, x, y, track=None):
        """Via1 on the pin at (x, y), a Metal2 strap to the net's track and a Via2 onto it."""
        drop_strap(self.canvas, self.straps, net, x, y, self.reach(net, x, track))

    def riser(self, net, x, y, bottom="Metal2", track=None):
        """A Metal4 line from a point on a lower metal up to the net's track."""
        rail = self.reach(net, x, track)
        via_pads(self.canvas, bottom, "Metal4", x, y)
        via_pads(self.canvas, "Metal3", "Metal4", x, rail)
        self.metal4_box(net, x - RISER / 2, min(y, rail) - 0.25, x + RISER / 2, max(y, rail) + 0.25)

    def metal4_box(self, net, x1, y1, x2, y2, draw=True):
        box = db.DBox(x1, y1, x2, y2)
        for other, placed in self.metal4:
            if other != net and placed.enlarged(0.24, 0.24).overlaps(box):
                raise RuntimeError(f"Metal4 of {net} and {other} meet near x = {x1:.3f} um")
        self.metal4.append((net, box))
        if draw:
            self.canvas.box("Metal4", x1, y1, x2, y2)

    def cross(self, low_track, high_track, bridged, jogged):
        """Exchange two nets between two tracks at the axis. The bridged net runs low on the left and high
        on the right over a Metal4 bridge, the jogged one the other way on a Metal3 jog."""
        low, high = self.y[low_track], self.y[high_track]
        draw_cross(self.canvas, "Metal3", "Via3", low, high)
        self.metal4_box(bridged, AXIS - 0.8, low - TRACK / 2, AXIS + 0.8, high + TRACK / 2)
        for track, net, left, right in ((low_track, bridged, None, AXIS - 0.45),
                                        (high_track, bridged, AXIS + 0.45, None),
                                        (low_track, jogged, AXIS - 0.15, None),
                                        (high_track, jogged, None, AXIS + 0.15)):
            self.ends[(track, net)] = (left, right)
            self.spans.setdefault((track, net), []).append(left if right is None else right)

    def draw(self, labels=()):
        segments = {}
        for (track, net), xs in self.spans.items():
            left, right = min(xs) - 0.4, max(xs) + 0.4
            fixed_left, fixed_right = self.ends.get((track, net), (None, None))
            left = left if fixed_left is None else fixed_left
            right = right if fixed_right is None else fixed_right
            segments.setdefault(track, []).append((left, right, net))
        # Run every track that holds one net evenly about the axis, so split and crossed nets see the
        # same neighbours on both sides.
        for track, pieces in segments.items():
            if len(pieces) == 1:
                left, right, net = pieces[0]
                half = max(AXIS - left, right - AXIS)
                pieces[0] = (AXIS - half, AXIS + half, net)

        labelled = set()
        for track, pieces in segments.items():
            pieces.sort()
            for (_, right, net), (left, _, other) in zip(pieces, pieces[1:]):
                if left - right < 0.3:
                    raise RuntimeError(f"{net} and {other} overlap on the {track} track")
            y = self.y[track]
            for left, right, net in pieces:
                self.canvas.box("Metal3", left, y - TRACK / 2, right, y + TRACK / 2)
                if net in labels and net not in labelled:
                    self.canvas.label("Metal3", (left + right) / 2, y, net)
                    labelled.add(net)


def via_pads(canvas, bottom, top, x, y):
    """A single via stack with every metal between grown to a pad of legal area."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4"]
    vias = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
    for layer in order[order.index(bottom):order.index(top) + 1]:
        canvas.box(layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if layer != top:
            square(canvas, vias[layer], x, y, VIA)


def draw_cross(canvas, lower, via, first_y, second_y):
    """Jog and bridge where two nets exchange tracks at the axis. The bridged net ends its lower-layer
    tracks 0.45 um from the axis, the jogged one 0.15 um past it."""
    upper = {"Metal2": "Metal3", "Metal3": "Metal4"}[lower]
    low, high = sorted((first_y, second_y))
    canvas.box(lower, AXIS - 0.15, low - TRACK / 2, AXIS + 0.15, high + TRACK / 2)
    square(canvas, via, AXIS - 0.6, first_y, VIA)
    square(canvas, via, AXIS + 0.6, second_y, VIA)
    if upper != "Metal4":
        canvas.box(upper, AXIS - 0.8, low - TRACK / 2, AXIS + 0.8, high + TRACK / 2)


def track_segment(canvas, layer, y, left, right):
    canvas.box(layer, left, y - TRACK / 2, right, y + TRACK / 2)


class PairArray:
    """The input pair as two rows of eight units about the axis, row 1 upside down above row 0 so that
    both rows' drains meet on the middle tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.bottom_row = NMOS_Y
        self.top_row = NMOS_Y + UNIT_HEIGHT + ROW_GAP
        row_top = self.top_row + UNIT_HEIGHT
        self.gate_tracks = [(self.bottom_row - 0.9, self.bottom_row - 1.5), (row_top + 0.9, row_top + 1.5)]
        self.tail_tracks = [self.bottom_row - 2.2, row_top + 2.2]
        self.drain_tracks = (self.bottom_row + UNIT_HEIGHT + 0.6, self.bottom_row + UNIT_HEIGHT + 1.2)
        self.top = self.tail_tracks[1] + 0.5
        self.centroids = {"A": [], "B": []}
        self.stubs = {}

        # ties beside the dummies and the exit risers beyond them, left of the axis
        dummy_left = self.unit_left(COLUMNS, False)
        self.tie_left = dummy_left - 0.6 - 0.78
        self.risers = [self.tie_left - 0.6 - index * RISER_PITCH for index in range(3)]
        self.left = self.risers[-1] - RISER / 2

    def unit_left(self, column, right_half):
        """Left edge of a unit. Column 0 is next to the axis and column COLUMNS holds the dummy."""
        offset = AXIS_GAP / 2 + column * COLUMN_PITCH
        return AXIS + offset if right_half else AXIS - offset - UNIT_WIDTH

    def place(self, row, left, mirror):
        """Place a unit turned for its row and half, and return its map to cell coordinates."""
        flip = row == 1
        origin_x = left + UNIT_WIDTH if mirror else left
        origin_y = self.top_row + UNIT_HEIGHT if flip else self.bottom_row
        codes = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90, (False, True): db.DTrans.M0,
                 (True, True): db.DTrans.R180}
        cell = self.canvas.pcell("nmos", **PAIR_UNIT)
        self.canvas.top.insert(db.DCellInstArray(cell.cell_index(),
                                                 db.DTrans(codes[mirror, flip], db.DVector(origin_x, origin_y))))
        sx, sy = (-1 if mirror else 1), (-1 if flip else 1)
        return lambda x, y: (origin_x + sx * x, origin_y + sy * y)

    def box(self, at, layer, x1, y1, x2, y2):
        (ax, ay), (bx, by) = at(x1, y1), at(x2, y2)
        self.canvas.box(layer, ax, ay, bx, by)

    def gate_contact(self, at):
        self.box(at, "GatPoly", 0.34, -0.50, 1.34, -0.18)
        square(self.canvas, "Cont", *at(0.84, -0.34), CONT)
        self.box(at, "Metal1", 0.71, -0.47, 0.97, -0.21)

    def stub(self, at, net, x, start, track_y, width):
        """A Metal1 stub from a stripe or gate pad to its track, with Via1 onto the track."""
        gx, gy = at(x, start)
        self.canvas.box("Metal1", gx - width / 2, gy, gx + width / 2, track_y)
        self.canvas.box("Metal1", gx - VIA / 2 - 0.05, track_y - VIA / 2 - 0.05, gx + VIA / 2 + 0.05,
                        track_y + VIA / 2 + 0.05)
        square(self.canvas, "Via1", gx, track_y, VIA)
        self.stubs.setdefault((track_y, net), []).append(gx)

    @staticmethod
    def crossed(tracks, net, right_half, first):
        """Track of a net in a crossed pair. The first net is on the near track left of the axis."""
        near, far = tracks
        return near if (net == first) != right_half else far

    def draw(self, bus):
        for row in range(2):
            for right_half in (False, True):
                for column in range(COLUMNS + 1):
                    left = self.unit_left(column, right_half)
                    at = self.place(row, left, right_half)
                    self.gate_contact(at)
                    if column == COLUMNS:
                        self.dummy(at)
                        continue

                    # the pattern reads left to right, so the left half's columns count down to the axis
                    index = COLUMNS + column if right_half else COLUMNS - 1 - column
                    side = PATTERN[row][index]
                    gate_net, drain_net = SIDES[side]
                    self.centroids[side].append(at(UNIT_WIDTH / 2, UNIT_HEIGHT / 2))
                    gate_y = self.crossed(self.gate_tracks[row], gate_net, right_half, "inp_f")
                    drain_y = self.crossed(self.drain_tracks, drain_net, right_half, "node_l")
                    # Row 1 takes its drain from the outer stripe, so its drain stubs pass row 0's
                    # stubs on the middle tracks one stripe apart.
                    source_x, drain_x = (0.15, 1.53) if row == 0 else (1.53, 0.15)
                    self.stub(at, gate_net, 0.84, -0.21, gate_y, 0.26)
                    self.stub(at, "tail", source_x, 0.0, self.tail_tracks[row], 0.16)
                    self.stub(at, drain_net, drain_x, UNIT_HEIGHT, drain_y, 0.16)

        # tie columns at both ends, each holding both rows' dummies
        height = self.top_row + UNIT_HEIGHT - self.bottom_row
        for tie_left in (self.tie_left, mirror_x(self.tie_left + 0.78)):
            self.canvas.place(self.canvas.pcell("ptap1", w="0.78u", l=f"{height:.2f}u"), tie_left, self.bottom_row)
            bus.riser("vss", tie_left + 0.39, self.bottom_row + UNIT_HEIGHT / 2, bottom="Metal1")

        # crossed tracks, with the first net of each pair leaving left and the second right
        pairs = [(self.gate_tracks[0], "inp_f", "inn_f", self.risers[1]),
                 (self.drain_tracks, "node_l", "node_r", self.risers[0]),
                 (self.gate_tracks[1], "inp_f", "inn_f", self.risers[2])]
        for (near, far), first, second, riser in pairs:
            draw_cross(self.canvas, "Metal2", "Via2", near, far)
            left_stubs = [x for x in self.stubs[(near, first)] if x < AXIS]
            right_stubs = [x for x in self.stubs[(near, second)] if x > AXIS]
            track_segment(self.canvas, "Metal2", near, riser - 0.25, AXIS - 0.45)
            track_segment(self.canvas, "Metal2", near, AXIS - 0.15, mirror_x(riser) + 0.25)
            far_left = min(x for x in self.stubs[(far, second)]) - 0.2
            far_right = max(x for x in self.stubs[(far, first)]) + 0.2
            track_segment(self.canvas, "Metal2", far, far_left, AXIS + 0.15)
            track_segment(self.canvas, "Metal2", far, AXIS + 0.45, far_right)
            if min(left_stubs) < riser or max(right_stubs) > mirror_x(riser):
                raise RuntimeError("an exit riser lies inside the pair array")
            bus.riser(first, riser, near)
            bus.riser(second, mirror_x(riser), near)

        # tail tracks, joined by one riser on the axis
        for y in self.tail_tracks:
            xs = self.stubs[(y, "tail")]
            track_segment(self.canvas, "Metal2", y, min(xs) - 0.2, max(xs) + 0.2)
        via_pads(self.canvas, "Metal2", "Metal4", AXIS, self.tail_tracks[1])
        bus.riser("tail", AXIS, self.tail_tracks[0])

    def dummy(self, at):
        """Gate, source and drain on one Metal1 strap, joined to the tie column beside the unit."""
        self.box(at, "Metal1", 0.07, -0.47, 1.61, -0.21)
        for x in (0.07, 1.45):
            self.box(at, "Metal1", x, -0.47, x + 0.16, 0.0)
        self.box(at, "Metal1", -0.9, 1.6, 0.23, 2.4)


class Group:
    """Two device rows, NMOS below and PMOS in one well above, dropped to the bus. PMOS are placed so
    that none of their drops comes within reach of the NMOS drops passing them."""

    def __init__(self, canvas, nmos, pmos):
        self.canvas = canvas
        self.nmos, self.pmos = nmos, pmos
        taken = []
        x = 0.0
        self.ptap = x
        taken.append(x + 0.39)
        x += 0.78 + DEVICE_GAP + GATE_PAD
        self.nmos_x = []
        for _, kind, parameters, *_ in nmos:
            offsets, width = Mos.pins(canvas, kind, **parameters)
            self.nmos_x.append(x)
            taken.extend(x + offset for offset in offsets)
            x += width + DEVICE_GAP + GATE_PAD
        nmos_right = x - DEVICE_GAP - GATE_PAD

        # PMOS row from the left between two well ties, since a group is wider than LU.a's 20 um
        free = lambda points: all(abs(point - other) >= DROP_CLEARANCE for point in points for other in taken)
        x = 0.0
        while not free([x + 0.5]):
            x += 0.05
        self.ntaps = [x]
        x += 1.0 + DEVICE_GAP + GATE_PAD
        self.pmos_x = []
        for _, kind, parameters, *_ in pmos:
            offsets, width = Mos.pins(canvas, kind, **parameters)
            while not free([x + offset for offset in offsets]):
                x += 0.05
            self.pmos_x.append(x)
            x += width + DEVICE_GAP + GATE_PAD
        x -= GATE_PAD
        while not free([x + 0.5]):
            x += 0.05
        self.ntaps.append(x)
        pmos_right = x + 1.0
        self.width = max(nmos_right, pmos_right)

    def draw(self, bus, left, mirror=False, rename=None, track=None):
        """Draw with the group's left edge at left, or its mirror image ending at the mirror of left."""
        canvas = self.canvas
        rename = rename or {}
        track = track or (lambda net: None)
        at = (lambda x: mirror_x(left + x)) if mirror else (lambda x: left + x)
        placed = {}

        tie_x = at(self.ptap + 0.78) if mirror else at(self.ptap)
        tie(canvas, bus, "ptap1", tie_x, NMOS_Y + 0.3, "vss")
        well = db.DBox()
        for tap in self.ntaps:
            tap_x = at(tap + 1.0) if mirror else at(tap)
            well += tie(canvas, bus, "ntap1", tap_x, PMOS_Y + 0.5, "vdd_cal")

        for specs, xs, y in ((self.nmos, self.nmos_x, NMOS_Y), (self.pmos, self.pmos_x, PMOS_Y)):
            for (name, kind, parameters, gate, source, drain), x in zip(specs, xs):
                device = Mos(canvas, kind, at(x), y, mirror, **parameters)
                for net, pin in ((gate, device.gate), (source, device.source), (drain, device.drain)):
                    net = rename.get(net, net)
                    bus.drop(net, *pin, track=track(net))
                if device.nwell is not None:
                    well += device.nwell
                placed[name] = device
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)
        return placed


def draw_caps(canvas, bus, left, bottom):
    """Both filter capacitors, the right one the mirror image of the left, with their plates strapped
    down to the bus. Returns each capacitor's bottom plate and strap positions."""
    cell = canvas.pcell("cmim", **CAP)
    placed = {}
    for net, x, mirror in (("inp_f", left, False), ("inn_f", mirror_x(left + CAP_SIZE), True)):
        canvas.place(cell, x, bottom)
        at = (lambda offset: x + CAP_SIZE - offset) if mirror else (lambda offset: x + offset)

        # top plate down to its filter track, bottom plate to vss
        top_x, plate_x = at(19.0), at(5.0)
        rail = bus.reach(net, top_x)
        canvas.box("TopMetal1", top_x - 1.0, rail - 0.8, top_x + 1.0, bottom + 1.5)
        upper_stack(canvas, top_x, rail, "TopMetal1")
        bus.metal4_box(net, top_x - 0.5, rail - 0.2, top_x + 0.5, rail + 0.2, draw=False)
        rail = bus.reach("vss", plate_x, "vss_top")
        canvas.box("Metal5", plate_x - 1.0, rail - 0.2, plate_x + 1.0, bottom)
        upper_stack(canvas, plate_x, rail, "Metal5", width=2.0)
        bus.metal4_box("vss", plate_x - 1.0, rail - 0.2, plate_x + 1.0, rail + 0.2, draw=False)
        placed[net] = (db.DBox(x - 0.6, bottom - 0.6, x + CAP_SIZE + 0.6, bottom + CAP_SIZE + 0.6), top_x, plate_x)
    return placed


def draw_balance(canvas, bus, bottom):
    """The balance resistors in one row about the axis, every unit upright with its end dummies."""
    for index, (lower_net, upper_net) in enumerate(BALANCE_ROW):
        centre = AXIS + (index - (len(BALANCE_ROW) - 1) / 2) * BALANCE_PITCH
        lower, upper = resistor(canvas, "rppd", centre - 2.0, bottom, **BALANCE_UNIT)

        # mirror the drops right of the axis
        side = 1 if centre > AXIS + 0.1 else -1
        for net, end, x in ((lower_net, lower, centre + side * 1.0), (upper_net, upper, centre - side * 1.0)):
            bus.drop(net, x, end.center().y, track="vss_top" if net == "vss" else None)


def mismatch(pairs):
    """Largest distance between a left-half item mirrored about the axis and its right-half partner."""
    worst = 0.0
    for left, right in pairs:
        if isinstance(left, db.DBox):
            left = (mirror_x(left.right), left.bottom, mirror_x(left.left), left.top)
            right = (right.left, right.bottom, right.right, right.top)
        else:
            left = (mirror_x(left[0]), left[1])
        worst = max(worst, max(abs(a - b) for a, b in zip(left, right)))
    return worst


def draw():
    canvas = Canvas("lna_comparator")

    # input pair with its dummies, ties and exits
    pair = PairArray(canvas)
    latch = Group(canvas, LATCH_NMOS, LATCH_PMOS)
    strobe = Group(canvas, STROBE_NMOS, STROBE_PMOS)
    latch_sr = Group(canvas, LATCH_SR_NMOS, LATCH_SR_PMOS)
    bus = Bus(canvas, BUS, max(pair.top, PMOS_Y + UNIT_HEIGHT + 0.7) + 1.2, SHARED)
    print("layout: drawing the input pair", flush=True)
    pair.draw(bus)

    # check that both sides of the pair share one centroid
    centroids = {}
    for side, points in pair.centroids.items():
        centroids[side] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        net = SIDES[side][0].replace("_f", "")
        print(f"layout: x{net} centroid at ({centroids[side][0]:.3f}, {centroids[side][1]:.3f}) um", flush=True)
    offset = max(abs(a - b) for a, b in zip(centroids["A"], centroids["B"]))
    if offset > 0.1 * COLUMN_PITCH:
        raise RuntimeError(f"the pair's centroids differ by {offset:.3f} um")

    # latch halves, the right one mirrored with its nets exchanged
    print("layout: drawing the latch halves", flush=True)
    latch_right = pair.left - GROUP_GAP
    latch_left = latch_right - latch.width
    own = lambda net: "lat_a" if net == "lat_l" else "lat_b" if net == "lat_r" else None
    other = lambda net: "lat_a" if net == "lat_r" else "lat_b" if net == "lat_l" else None
    left_half = latch.draw(bus, latch_left, track=own)
    right_half = latch.draw(bus, latch_left, mirror=True, rename=MIRRORED, track=other)
    bus.cross("lat_a", "lat_b", "lat_l", "lat_r")

    # strobe path on the left, set-reset latch and output on the right
    strobe.draw(bus, latch_left - GROUP_GAP - strobe.width)
    latch_sr.draw(bus, mirror_x(latch_left) + GROUP_GAP)

    # balance resistors and filter capacitors above the bus
    print("layout: drawing the balance resistors and filter capacitors", flush=True)
    row_bottom = bus.top + 1.5
    draw_balance(canvas, bus, row_bottom + 0.61)
    half_row = (len(BALANCE_ROW) - 1) / 2 * BALANCE_PITCH + 2.2
    caps = draw_caps(canvas, bus, AXIS - half_row - 1.5 - CAP_SIZE - 0.6, row_bottom + 0.6)

    # join the lower and upper vss tracks at both ends of the bus
    reach = max(abs(x - AXIS) for xs in bus.spans.values() for x in xs) + 0.6
    for x in (AXIS - reach, AXIS + reach):
        bus.riser("vss", x, bus.y["vss_top"], bottom="Metal3")
        bus.reach("vss", x, "vss_top")

    # check the mirror symmetry of the capacitors, the latch halves and the wiring of their nodes
    pairs = [(caps["inp_f"][0], caps["inn_f"][0]), ((caps["inp_f"][1], 0.0), (caps["inn_f"][1], 0.0)),
             ((caps["inp_f"][2], 0.0), (caps["inn_f"][2], 0.0))]
    for name, device in left_half.items():
        partner = right_half[name]
        pairs.append((device.active, partner.active))
        pairs.extend(zip((device.gate, device.source, device.drain), (partner.gate, partner.source, partner.drain)))
    wiring = [(pair.stubs[(y, "node_l")], pair.stubs[(y, "node_r")]) for y in pair.drain_tracks]
    wiring += [(bus.pins[(track, left)], bus.pins[(track, right)])
               for track, left, right in (("node", "node_l", "node_r"), ("lat_a", "lat_l", "lat_r"),
                                          ("lat_b", "lat_r", "lat_l"))]
    for left, right in wiring:
        if len(left) != len(right):
            raise RuntimeError("the node or latch wiring has unequal halves")
        pairs.extend(((a, 0.0), (b, 0.0)) for a, b in zip(sorted(left), sorted(right, reverse=True)))
    worst = mismatch(pairs)
    print(f"layout: capacitors, latch halves and node wiring mirror about x = {AXIS:.3f} um within {worst:.3f} um",
          flush=True)
    if worst > SYMMETRY_LIMIT * COLUMN_PITCH:
        raise RuntimeError(f"the halves are {worst:.3f} um from mirror images")

    bus.draw(labels=("inp", "inn", "clk", "sense_en", "out", "vdd_cal", "vss"))
    return canvas
