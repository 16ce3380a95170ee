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

# rails over each row, (bottom, top) from the row's diffusion edge
SOURCE_BUS = {"M1": (-1.95, 1.0), "MR": (1.3, 4.25)}
DRAIN_BUS = {"M1": (2.6, 3.4), "MR": (3.7, 4.4)}
GATE_BUS = {"M1": (4.7, 5.5), "MR": (5.8, 6.3)}
TIE_Y = 4.2
ISLAND = (0.05, 2.35)
SOURCE_VIA_Y = {"M1": 0.45, "MR": 1.8}

# trunks at the array's sides, M1's on the left and mirrored for MR on the right
TRUNK_WIDTH = 6.0
TRUNK_GAP = 0.4
DRAIN_TRUNK_WIDTH, GATE_TRUNK_WIDTH = 1.5, 2.0
PORTS = {"M1": ("g", "x", "s"), "MR": ("bias", "rdrain", "rsource")}

# via counts of each unit's source path
SOURCE_VIA1 = 12
SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS = 13, 2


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
        self.width = self.right + TRUNK_GAP + TRUNK_WIDTH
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

        # strap sources low and drains high, two vias on every stripe
        for stripe in range(11):
            self.vias("Metal1", "Metal2", x + 0.15 + STRIPE_PITCH * stripe, y + (0.45 if stripe % 2 == 0 else 1.55), 1, 2)
        box("Metal2", x + 0.005, y + 0.1, x + UNIT_WIDTH - 0.005, y + 0.8)
        box("Metal2", x + 0.515, y + 1.2, x + 4.885, y + 1.9)

        # run the gate up to its rail
        gate_top = GATE_BUS["MR" if device == "MB" else device][1]
        box("Metal2", x + 2.325, y + 2.185, x + 3.075, y + gate_top)
        self.vias("Metal1", "Metal2", x + 2.7, y + 2.33, 2, 1)
        self.rail_vias(x + 2.7, y, GATE_BUS["MR" if device == "MB" else device])
        if device == "MB":
            return

        # run the drain up to its rail
        drain = DRAIN_BUS[device]
        box("Metal2", x + 0.95, y + 1.2, x + 1.65, y + drain[1])
        self.rail_vias(x + 1.3, y, drain)

        # lift the source through a Metal3 island to its Metal4 rail
        box("Metal3", x + 0.05, y + ISLAND[0], x + UNIT_WIDTH - 0.05, y + ISLAND[1])
        self.vias("Metal2", "Metal3", x + UNIT_WIDTH / 2, y + 0.45, SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS)
        self.vias("Metal3", "Metal4", x + UNIT_WIDTH / 2, y + SOURCE_VIA_Y[device], SOURCE_VIA_COLUMNS, SOURCE_VIA_ROWS)

    def rail_vias(self, x, y, rail):
        rows = 2 if rail[1] - rail[0] >= 0.7 else 1
        self.vias("Metal2", "Metal3", x, y + (rail[0] + rail[1]) / 2, 2, rows)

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
            box("Metal2", drain_line[0], y + 1.2, x + 0.6, y + 1.9)
            box("Metal2", x + UNIT_WIDTH - 0.1, y + 0.1, source_line[1], y + 0.8)
        bottom = row_y(rows[0])
        box("Metal2", drain_line[0], bottom + 1.2, drain_line[1], self.top)
        box("Metal2", source_line[0], bottom + 0.1, source_line[1], self.top)
        self.canvas.label("Metal2", sum(drain_line) / 2, self.top - 0.3, "bdrain")
        self.canvas.label("Metal2", sum(source_line) / 2, self.top - 0.3, "bsource")

    def rails(self):
        """Draw each row's rails and the trunks that gather them at the sides."""
        box = self.canvas.box
        source_trunk = (0.0, TRUNK_WIDTH)
        gate_trunk = (LEFT - TRUNK_GAP + 0.05 - GATE_TRUNK_WIDTH, LEFT - TRUNK_GAP + 0.05)
        drain_trunk = (gate_trunk[0] - 0.3 - DRAIN_TRUNK_WIDTH, gate_trunk[0] - 0.3)
        far_edge = self.right - 0.05
        for device in ("M1", "MR"):
            side = self.mirror if device == "MR" else (lambda x1, x2: (x1, x2))
            trunk, gates, drains = side(*source_trunk), side(*gate_trunk), side(*drain_trunk)
            drain_span = side(drain_trunk[0], far_edge)
            gate_span = side(gate_trunk[0], far_edge)
            source_span = side(0.0, far_edge)
            for row in range(ROWS):
                y = row_y(row)
                box("Metal3", drain_span[0], y + DRAIN_BUS[device][0], drain_span[1], y + DRAIN_BUS[device][1])
                box("Metal3", gate_span[0], y + GATE_BUS[device][0], gate_span[1], y + GATE_BUS[device][1])
                box("Metal4", source_span[0], y + SOURCE_BUS[device][0], source_span[1], y + SOURCE_BUS[device][1])
                for rail, lines in ((DRAIN_BUS[device], drains), (GATE_BUS[device], gates)):
                    columns = int((lines[1] - lines[0] + 0.12) // 0.41)
                    self.vias("Metal2", "Metal3", sum(lines) / 2, y + sum(rail) / 2, columns, 2 if rail[1] - rail[0] >= 0.7 else 1)

            # join the rails at the side and bring the ports to the edges
            gate_port, drain_port, source_port = PORTS[device]
            box("Metal2", gates[0], row_y(0) + GATE_BUS[device][0], gates[1], self.top)
            box("Metal2", drains[0], row_y(0) + DRAIN_BUS[device][0], drains[1], self.top)
            self.canvas.label("Metal2", sum(gates) / 2, self.top - 0.3, gate_port)
            self.canvas.label("Metal2", sum(drains) / 2, self.top - 0.3, drain_port)
            trunk_top = row_y(ROWS - 1) + SOURCE_BUS["MR"][1]
            box("Metal4", trunk[0], 0.0, trunk[1], trunk_top)
            box("Metal5", trunk[0], 0.0, trunk[1], trunk_top)
            self.vias("Metal4", "Metal5", sum(trunk) / 2, trunk_top / 2, int((TRUNK_WIDTH + 0.12) // 0.41),
                      int((trunk_top + 0.2) // 0.41) - 1)
            self.canvas.label("Metal4", sum(trunk) / 2, 0.3, source_port)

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
        self.rails()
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
    """Source path of one device: every unit's branch to its trunk in parallel, then the trunk to the pin."""
    trunk_edge = TRUNK_WIDTH if device == "M1" else width - TRUNK_WIDTH
    bus = SOURCE_BUS[device]
    conductance = 0.0
    per_row = [0] * ROWS
    for (row, column), owner in plan.items():
        if owner != device:
            continue
        per_row[row] += 1
        vias = SOURCE_VIA_COLUMNS * SOURCE_VIA_ROWS
        branch = vias_ohm("Via1", SOURCE_VIA1) + vias_ohm("Via2", vias) + vias_ohm("Via3", vias)
        branch += strap_ohm("Metal3", SOURCE_VIA_Y[device] - 0.45, UNIT_WIDTH - 0.1)
        branch += strap_ohm("Metal4", abs(column_x(column) + UNIT_WIDTH / 2 - trunk_edge), bus[1] - bus[0])
        conductance += 1 / branch
    branches = 1 / conductance

    # Weight each trunk segment by the square of its share of the current, which gives the mean rise of the
    # units' sources over the pin.
    trunk = 0.0
    below = 0.0
    units = sum(per_row)
    for row in range(ROWS):
        tap = row_y(row) + sum(bus) / 2
        share = sum(per_row[row:]) / units
        segment = 1 / (1 / strap_ohm("Metal4", tap - below, TRUNK_WIDTH) + 1 / strap_ohm("Metal5", tap - below, TRUNK_WIDTH))
        trunk += segment * share ** 2
        below = tap
    return branches, trunk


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
        branches, trunk = source_ohm(plan, device, array.width)
        totals[device] = branches + trunk
        print(f"layout: {device} source path {totals[device]:.3f} ohm (units {branches:.3f}, trunk {trunk:.3f})", flush=True)
    difference = totals["M1"] - totals["MR"]
    print(f"layout: source path difference {difference:+.3f} ohm", flush=True)
    if abs(difference) > 0.3:
        fail(f"M1's and MR's source paths differ by {difference:+.3f} ohm, over 0.3 ohm")
    print(f"layout: {len(plan)} active units and {dummy_count()} dummies", flush=True)
    return array.canvas
