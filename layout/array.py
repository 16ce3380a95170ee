"""Matched input array"""

import math
import sys

from layout.common import Canvas, strap_ohm, vias_ohm

# active units and pitches, um
ROWS, COLUMNS = 6, 11
CENTRE_COLUMN = 5
UNIT = {"w": "20u", "l": "0.13u", "ng": "10"}
UNIT_WIDTH, UNIT_HEIGHT = 5.4, 2.0
COLUMN_PITCH, ROW_PITCH = 6.3, 6.5
STRIPE_PITCH = 0.51
LEFT, BOTTOM = 6.4, 9.5

# Dummies carry two fingers. The row ends keep the unit's finger pitch next to the end units, and the dummy
# rows keep the unit's 5.4 um by 2 um island with two long fingers, so every active unit sees the same
# diffusion and poly edges as inside the array at a fifth of the extracted devices.
END_DUMMY = {"w": "4u", "l": "0.13u", "ng": "2"}
ROW_DUMMY = {"w": "4u", "l": "2.17u", "ng": "2"}
END_DUMMY_WIDTH = 1.32
GAP = 0.9

# unit straps on Metal2, (bottom, top) from the row's diffusion edge
SOURCE_STRAP = (0.1, 0.5)
DRAIN_STRAP = (1.55, 1.85)
GATE_VIA_Y = 2.33

# Row tracks as (layer, centre, width), centres from the row's diffusion edge. M1's and MR's tracks
# alternate up the row pitch, each device's three nets on three layers, and MR's set is M1's moved by
# half a pitch. Every RF track then has only replica tracks beside it and no other net's metal above or
# below it, because plate and sidewall coupling to a bias net loads g, s and x as much as ground does.
TRACKS = {
    "M1": {"source": ("Metal5", 0.3, 0.9), "gate": ("Metal3", 2.6, 0.2), "drain": ("Metal4", 4.95, 0.2)},
    "MR": {"source": ("Metal5", -2.95, 0.9), "gate": ("Metal3", 5.85, 0.2), "drain": ("Metal4", 1.7, 0.2)},
}
DRAIN_RISER = (0.45, 0.75)
GATE_RISER = (2.55, 2.85)
SOURCE_RISER = (4.1, 5.3)
SOURCE_PAD = (1.3, 5.35)
TIE_Y = 4.2

# Source trunks on TopMetal1 down the middle to the bottom edge, M1's left of the centre line and
# MR's mirrored; gate and drain trunks at the array's sides
SOURCE_TRUNK = (1.5, 5.5)
SOURCE_PAD_HEIGHT = 1.9
GATE_TRUNK = (5.6, 5.9)
DRAIN_TRUNK = (4.6, 4.9)
TRUNK_REGION = 6.4
PORTS = {"M1": ("g", "x", "s"), "MR": ("bias", "rdrain", "rsource")}

# via counts of each unit's source path
SOURCE_VIA1 = 6
SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS = 10, 1
TOP_VIA_COLUMNS, TOP_VIA_ROWS = 4, 2


def column_x(column):
    return LEFT + column * COLUMN_PITCH


def row_y(row):
    return BOTTOM + row * ROW_PITCH


def floor_plan():
    """Device of each active slot. Each slot's point reflection holds the same device, and M1's half of the
    array mirrors MR's across the centre column."""
    plan = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            if column != CENTRE_COLUMN:
                left = column < CENTRE_COLUMN
                even = (row + column) % 2 == 0
                plan[row, column] = "M1" if even == left else "MR"
    plan[0, CENTRE_COLUMN] = plan[ROWS - 1, CENTRE_COLUMN] = "MR"
    plan[1, CENTRE_COLUMN] = plan[ROWS - 2, CENTRE_COLUMN] = "M1"
    plan[2, CENTRE_COLUMN] = plan[3, CENTRE_COLUMN] = "MB"
    return plan


class Array:
    def __init__(self):
        self.canvas = Canvas("lna_input_array")
        self.right = column_x(COLUMNS - 1) + UNIT_WIDTH
        self.width = self.right + TRUNK_REGION
        self.centre = self.width / 2
        self.top = row_y(ROWS) + TIE_Y + 0.8

    def vias(self, bottom, top, x, y, columns, rows):
        """A via array of the kit's stack centred at (x, y); returns its via count."""
        cell = self.canvas.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                                 vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
        centre = cell.dbbox().center()
        self.canvas.place(cell, round(x - centre.x, 3), round(y - centre.y, 3))
        return columns * rows

    def mirror(self, x1, x2):
        return self.width - x2, self.width - x1

    def gate_bar(self, x, y, fingers, first, pitch):
        """Join the gate fingers with a poly bar above the diffusion, contacted under a Metal1 bar."""
        centres = [x + first + pitch * finger for finger in range(fingers)]
        box = self.canvas.box
        box("GatPoly", centres[0] - 0.15, y + 2.18, centres[-1] + 0.15, y + 2.48)
        for centre in centres:
            box("Cont", centre - 0.08, y + 2.25, centre + 0.08, y + 2.41)
        box("Metal1", centres[0] - 0.13, y + 2.185, centres[-1] + 0.13, y + 2.475)

    def unit(self, x, y, device):
        box = self.canvas.box
        self.canvas.place(self.canvas.pcell("nmos", **UNIT), x, y)
        self.gate_bar(x, y, 10, 0.405, STRIPE_PITCH)

        # strap sources low and drains high, one via on every stripe
        for stripe in range(11):
            if stripe % 2 == 0:
                self.vias("Metal1", "Metal2", x + 0.15 + STRIPE_PITCH * stripe, y + sum(SOURCE_STRAP) / 2, 1, 1)
            else:
                self.vias("Metal1", "Metal2", x + 0.15 + STRIPE_PITCH * stripe, y + sum(DRAIN_STRAP) / 2, 1, 1)
        box("Metal2", x + 0.005, y + SOURCE_STRAP[0], x + UNIT_WIDTH - 0.005, y + SOURCE_STRAP[1])
        box("Metal2", x + 0.515, y + DRAIN_STRAP[0], x + 4.885, y + DRAIN_STRAP[1])
        self.vias("Metal1", "Metal2", x + sum(GATE_RISER) / 2, y + GATE_VIA_Y, 2, 1)
        box("Metal2", x + 2.325, y + 2.185, x + 3.075, y + 2.475)
        if device == "M1":
            self.m1_taps(x, y)
        else:
            self.replica_taps(x, y, device)

    def m1_taps(self, x, y):
        """Gate on its track over the gate bar, drain up a riser, source straight up from its strap."""
        box = self.canvas.box
        tracks = TRACKS["M1"]
        gate_y = y + tracks["gate"][1]
        box("Metal2", x + 2.325, y + 2.185, x + 3.075, gate_y + 0.15)
        self.vias("Metal2", "Metal3", x + sum(GATE_RISER) / 2, gate_y, 2, 1)

        drain_y = y + tracks["drain"][1]
        box("Metal2", x + DRAIN_RISER[0], y + DRAIN_STRAP[0], x + DRAIN_RISER[1], drain_y)
        self.drain_stack(x + sum(DRAIN_RISER) / 2, drain_y)

        self.vias("Metal2", "Metal5", x + UNIT_WIDTH / 2, y + sum(SOURCE_STRAP) / 2, SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS)

    def drain_stack(self, x, y):
        """Two vias from Metal2 to a drain track, with the Metal3 between them grown to its minimum area."""
        self.vias("Metal2", "Metal4", x, y, 2, 1)
        self.canvas.box("Metal3", x - 0.4, y - 0.15, x + 0.4, y + 0.15)

    def replica_taps(self, x, y, device):
        """Drain onto the track over its strap, gate up a riser, source down a riser to the track below the
        row. MB takes only the gate, because its drain and source leave through the gaps beside it."""
        box = self.canvas.box
        tracks = TRACKS["MR"]
        gate_y = y + tracks["gate"][1]
        box("Metal2", x + GATE_RISER[0], y + 2.185, x + GATE_RISER[1], gate_y)
        self.vias("Metal2", "Metal3", x + sum(GATE_RISER) / 2, gate_y, 2, 1)
        if device == "MB":
            return

        self.drain_stack(x + UNIT_WIDTH / 2, y + tracks["drain"][1])

        source_y = y + tracks["source"][1]
        pad = SOURCE_VIA_ROWS * 0.41 + 0.09
        box("Metal2", x + SOURCE_RISER[0], source_y, x + SOURCE_RISER[1], y + SOURCE_STRAP[1])
        box("Metal2", x + SOURCE_PAD[0], source_y - pad / 2, x + SOURCE_PAD[1], source_y + pad / 2)
        self.vias("Metal2", "Metal5", x + sum(SOURCE_PAD) / 2, source_y, SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS)

    def dummy(self, x, y, long_fingers):
        """A two-finger dummy with gate, drain and source on the ties above and below."""
        box = self.canvas.box
        if long_fingers:
            parameters, pitch, width = ROW_DUMMY, 2.55, UNIT_WIDTH
        else:
            parameters, pitch, width = END_DUMMY, STRIPE_PITCH, END_DUMMY_WIDTH
        self.canvas.place(self.canvas.pcell("nmos", **parameters), x, y)
        self.gate_bar(x, y, 2, 0.34 + (pitch - 0.38) / 2, pitch)
        for stripe in range(3):
            box("Metal1", x + 0.07 + pitch * stripe, y - 0.55, x + 0.23 + pitch * stripe, y + 0.05)
        box("Metal1", x + 0.07, y - 0.55, x + width - 0.07, y - 0.25)
        middle = x + width / 2
        box("Metal1", middle - 0.26, y + 2.4, middle + 0.26, y + TIE_Y + 0.1)
        box("Metal1", middle - 0.26, y - ROW_PITCH + TIE_Y + 0.2, middle + 0.26, y - 0.5)

    def mb_exits(self, plan):
        """Take MB's drain and source up the gaps beside the centre column."""
        box = self.canvas.box
        x = column_x(CENTRE_COLUMN)
        drain_line = (x - 0.6, x - 0.3)
        source_line = (x + UNIT_WIDTH + 0.3, x + UNIT_WIDTH + 0.6)
        rows = [row for row in range(ROWS) if plan.get((row, CENTRE_COLUMN)) == "MB"]
        for row in rows:
            y = row_y(row)
            box("Metal2", drain_line[0], y + DRAIN_STRAP[0], x + 0.6, y + DRAIN_STRAP[1])
            box("Metal2", x + UNIT_WIDTH - 0.1, y + SOURCE_STRAP[0], source_line[1], y + SOURCE_STRAP[1])
        bottom = row_y(rows[0])
        box("Metal2", drain_line[0], bottom + DRAIN_STRAP[0], drain_line[1], self.top)
        box("Metal2", source_line[0], bottom + SOURCE_STRAP[0], source_line[1], self.top)
        self.canvas.label("Metal2", sum(drain_line) / 2, self.top - 0.3, "bdrain")
        self.canvas.label("Metal2", sum(source_line) / 2, self.top - 0.3, "bsource")

    def taps(self, plan, device, role, row):
        """x of each tap on one row's track, over the units that use it."""
        centre = {"gate": sum(GATE_RISER) / 2, "source": UNIT_WIDTH / 2}
        if device == "M1":
            centre["drain"] = sum(DRAIN_RISER) / 2
        else:
            centre["drain"] = UNIT_WIDTH / 2
            centre["source"] = sum(SOURCE_PAD) / 2
        users = (device, "MB") if (device, role) == ("MR", "gate") else (device,)
        return sorted(column_x(column) + centre[role] for (line, column), owner in plan.items()
                      if line == row and owner in users)

    def source_trunk(self, device):
        left = (self.centre - SOURCE_TRUNK[1], self.centre - SOURCE_TRUNK[0])
        return left if device == "M1" else self.mirror(*left)

    def rails(self, plan):
        """Draw each row's tracks and the trunks that gather them."""
        box = self.canvas.box
        reach = SOURCE_VIA_COLUMNS * 0.41 / 2 + 0.1
        for device in ("M1", "MR"):
            side = self.mirror if device == "MR" else (lambda x1, x2: (x1, x2))
            gates, drains = side(*GATE_TRUNK), side(*DRAIN_TRUNK)
            trunk = self.source_trunk(device)
            tracks = TRACKS[device]
            for row in range(ROWS):
                y = row_y(row)

                # run the gate and drain tracks from the side trunk to the farthest tap
                for role, lines in (("gate", gates), ("drain", drains)):
                    layer, centre, width = tracks[role]
                    taps = self.taps(plan, device, role, row)
                    ends = (lines[0], taps[-1] + 0.35) if device == "M1" else (taps[0] - 0.35, lines[1])
                    box(layer, ends[0], y + centre - width / 2, ends[1], y + centre + width / 2)

                # run the source track across the row and drop it onto the trunk
                layer, centre, width = tracks["source"]
                taps = self.taps(plan, device, "source", row)
                box(layer, min(taps[0] - reach, trunk[0]), y + centre - width / 2, max(taps[-1] + reach, trunk[1]),
                    y + centre + width / 2)
                box(layer, trunk[0], y + centre - SOURCE_PAD_HEIGHT / 2, trunk[1], y + centre + SOURCE_PAD_HEIGHT / 2)
                self.top_vias(sum(trunk) / 2, y + centre)

            # bring the ports out, gates and drains at the top and sources at the bottom
            gate_port, drain_port, source_port = PORTS[device]
            gate_layer, drain_layer = tracks["gate"][0], tracks["drain"][0]
            box(gate_layer, gates[0], row_y(0) + tracks["gate"][1] - tracks["gate"][2] / 2, gates[1], self.top)
            box(drain_layer, drains[0], row_y(0) + tracks["drain"][1] - tracks["drain"][2] / 2, drains[1], self.top)
            self.canvas.label(gate_layer, sum(gates) / 2, self.top - 0.3, gate_port)
            self.canvas.label(drain_layer, sum(drains) / 2, self.top - 0.3, drain_port)
            trunk_top = row_y(ROWS - 1) + tracks["source"][1] + SOURCE_PAD_HEIGHT / 2
            box("TopMetal1", trunk[0], 0.0, trunk[1], trunk_top)
            self.canvas.label("TopMetal1", sum(trunk) / 2, 0.5, source_port)

    def top_vias(self, x, y):
        cell = self.canvas.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                                 vt1_columns=TOP_VIA_COLUMNS, vt1_rows=TOP_VIA_ROWS, vt2_columns=1, vt2_rows=1)
        centre = cell.dbbox().center()
        self.canvas.place(cell, round(x - centre.x, 3), round(y - centre.y, 3))

    def ties(self):
        """Run a substrate tie strip between every two rows and join the strips at both ends."""
        box = self.canvas.box
        first, last = 2.8, self.width - 2.8
        strips = [row_y(row) + TIE_Y for row in range(-2, ROWS + 1)]
        for y in strips:
            self.canvas.place(self.canvas.pcell("ptap1", w=f"{last - first:.2f}u", l="0.3u"), first, y)
        for x1, x2 in ((first, first + 0.5), (last - 0.5, last)):
            box("Metal1", x1, strips[0] + 0.02, x2, strips[-1] + 0.28)
        self.canvas.label("Metal1", first + 0.25, strips[len(strips) // 2] + 0.15, "vss")

    def draw(self):
        plan = floor_plan()
        for (row, column), device in sorted(plan.items()):
            self.unit(column_x(column), row_y(row), device)

        # ring the active units with dummies
        for row in range(-1, ROWS + 1):
            y = row_y(row)
            self.dummy(column_x(0) - GAP - END_DUMMY_WIDTH, y, False)
            self.dummy(self.right + GAP, y, False)
            if row in (-1, ROWS):
                for column in range(COLUMNS):
                    self.dummy(column_x(column), y, True)

        self.mb_exits(plan)
        self.rails(plan)
        self.ties()
        return plan


def dummy_count():
    return 2 * (ROWS + 2) + 2 * COLUMNS


def centroids(plan):
    """Mean unit centre of each device, um."""
    sums = {}
    for (row, column), device in plan.items():
        x, y = column_x(column) + UNIT_WIDTH / 2, row_y(row) + UNIT_HEIGHT / 2
        total = sums.setdefault(device, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {device: (x / count, y / count, count) for device, (x, y, count) in sums.items()}


def source_ohm(plan, device, width):
    """Mean rise of the units' sources over the pin, split into the unit branches, the row tracks and the trunk.

    Every piece of the tree counts with the square of the share of the current that it carries, which gives
    the mean over the units of each one's own drop."""
    tracks = TRACKS[device]
    centre = width / 2
    trunk = (centre - SOURCE_TRUNK[1], centre - SOURCE_TRUNK[0])
    if device == "MR":
        trunk = (width - trunk[1], width - trunk[0])
    tap = UNIT_WIDTH / 2 if device == "M1" else sum(SOURCE_PAD) / 2
    rows = {}
    for (row, column), owner in plan.items():
        if owner == device:
            rows.setdefault(row, []).append(column_x(column) + tap)
    units = sum(len(taps) for taps in rows.values())

    # unit branches in parallel, with MR's riser down to its track
    vias = SOURCE_VIA_COLUMNS * SOURCE_VIA_ROWS
    branch = vias_ohm("Via1", SOURCE_VIA1) + sum(vias_ohm(via, vias) for via in ("Via2", "Via3", "Via4"))
    if device == "MR":
        branch += strap_ohm("Metal2", sum(SOURCE_STRAP) / 2 - tracks["source"][1], SOURCE_RISER[1] - SOURCE_RISER[0])
    branches = branch / units

    # tracks from the trunk's edges out to each side, then the vias up to the trunk
    layer, _, track_width = tracks["source"]
    rails = 0.0
    for taps in rows.values():
        for distances in ([trunk[0] - x for x in taps if x < trunk[0]], [x - trunk[1] for x in taps if x > trunk[1]]):
            reached = 0.0
            for index, distance in enumerate(sorted(distances)):
                rails += strap_ohm(layer, distance - reached, track_width) * ((len(distances) - index) / units) ** 2
                reached = distance
        rails += vias_ohm("TopVia1", TOP_VIA_COLUMNS * TOP_VIA_ROWS) * (len(taps) / units) ** 2

    # trunk from each row's track down to the pin at the bottom edge
    trunk_ohm = 0.0
    below = 0.0
    for row in sorted(rows):
        height = row_y(row) + tracks["source"][1]
        share = sum(len(rows[line]) for line in rows if line >= row) / units
        trunk_ohm += strap_ohm("TopMetal1", height - below, trunk[1] - trunk[0]) * share ** 2
        below = height
    return branches, rails, trunk_ohm


def fail(message):
    # KLayout drops the text of a SystemExit and exits 0, so print the message and exit with a number
    print(f"layout: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def draw():
    array = Array()
    plan = array.draw()

    # check the centroids
    pitch = min(COLUMN_PITCH, ROW_PITCH)
    centres = centroids(plan)
    for device in ("M1", "MR", "MB"):
        x, y, count = centres[device]
        print(f"layout: {device} centroid ({x:.3f}, {y:.3f}) um over {count} units", flush=True)
    if (centres["M1"][2], centres["MR"][2], centres["MB"][2]) != (32, 32, 2):
        fail("the array does not hold 32 M1, 32 MR and 2 MB units")
    for first, second in (("M1", "MR"), ("M1", "MB"), ("MR", "MB")):
        apart = math.dist(centres[first][:2], centres[second][:2])
        if apart > pitch / 10:
            fail(f"{first} and {second} centroids lie {apart:.3f} um apart, over a tenth of the {pitch} um pitch")

    # check the source paths
    totals = {}
    for device in ("M1", "MR"):
        branches, rails, trunk = source_ohm(plan, device, array.width)
        totals[device] = branches + rails + trunk
        print(f"layout: {device} source path {totals[device]:.3f} ohm (units {branches:.3f}, tracks {rails:.3f}, "
              f"trunk {trunk:.3f})", flush=True)
    difference = totals["M1"] - totals["MR"]
    print(f"layout: source path difference {difference:+.3f} ohm", flush=True)
    if abs(difference) > 0.3:
        fail(f"M1's and MR's source paths differ by {difference:+.3f} ohm, over 0.3 ohm")
    print(f"layout: {len(plan)} active units and {dummy_count()} dummies", flush=True)
    return array.canvas
