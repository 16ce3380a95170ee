"""Bias current DAC cell"""

from layout.bias_mirror import RAIL, RAIL_PITCH, STRAP, VIA, Mos, Rails, square, tie, upper_stack
from layout.common import Canvas, conductance_matrix, solve, strap_ohm, vias_ohm
from layout.core import cuts, stack

# long NMOS unit of the reference diode and the sink, in rows with a tie in every gap
NMOS_UNIT = dict(w="2u", l="20u", ng="1")
NMOS_WIDTH = 20.68
NMOS_PITCH = 23.5
NMOS_ROWS, NMOS_COLUMNS = 11, 5
DIODE_SLOTS = [(5, 2), (2, 1), (8, 3), (2, 3), (8, 1)]
SINK_UNITS = 50

# PMOS code source unit, with a well tie in every gap
PMOS_UNIT = dict(w="2u", l="2u", ng="1")
PMOS_WIDTH = 2.68
PMOS_PITCH = 5.8
PMOS_ROWS, PMOS_COLUMNS = 3, 23

# PMOS groups as (name, units, drain, source), placed about the centre smallest first after the diode
PMOS_GROUPS = [
    ("pref", 3, "pref", "vdd"),
    ("bit0", 1, "bit0", "vdd"),
    ("half", 2, None, None),
    ("idle", 2, None, None),
    ("bit1", 2, "bit1", "vdd"),
    ("bit2", 4, "bit2", "vdd"),
    ("bit3", 8, "bit3", "vdd"),
    ("bit4", 16, "bit4", "vdd"),
    ("base", 28, "ibias", "vdd"),
]

# the two stacked pairs, first unit at vdd
STACKS = {"half": [("half", "vdd"), ("ibias", "half")], "idle": [("idle0", "vdd"), ("idle1", "idle0")]}

# switches, inverters and the hold path as (kind, w, l, ng, drain, gate, source), left to right
NMOS_OTHERS = [
    ("tie",),
    ("nmos", "0.5u", "0.13u", 1, "codeb0", "code0", "vss"),
    ("nmos", "0.5u", "0.13u", 1, "codeb1", "code1", "vss"),
    ("nmos", "0.5u", "0.13u", 1, "codeb2", "code2", "vss"),
    ("tie",),
    ("nmos", "0.5u", "0.13u", 1, "codeb3", "code3", "vss"),
    ("nmos", "0.5u", "0.13u", 1, "codeb4", "code4", "vss"),
    ("nmos", "0.5u", "0.13u", 1, "senseb", "sense_en", "vss"),
    ("tie",),
    ("nmos", "1u", "0.13u", 1, "sensed", "senseb", "vss"),
    ("nmos", "0.5u", "0.13u", 1, "idle1", "sensed", "vss"),
    ("nmos", "2u", "0.13u", 1, "iref", "senseb", "hold"),
    ("tie",),
    ("nmos", "20u", "0.13u", 10, "b", "sensed", "sinkd"),
    ("tie",),
    ("nmos", "2u", "14.4u", 1, "pref", "hold", "vss"),
    ("tie",),
]
PMOS_OTHERS = [
    ("tie",),
    ("pmos", "1u", "0.13u", 1, "codeb0", "code0", "vdd"),
    ("pmos", "1u", "0.13u", 1, "codeb1", "code1", "vdd"),
    ("pmos", "1u", "0.13u", 1, "codeb2", "code2", "vdd"),
    ("pmos", "1u", "0.13u", 1, "codeb3", "code3", "vdd"),
    ("pmos", "1u", "0.13u", 1, "codeb4", "code4", "vdd"),
    ("tie",),
    ("pmos", "1u", "0.13u", 1, "senseb", "sense_en", "vdd"),
    ("pmos", "2u", "0.13u", 1, "sensed", "senseb", "vdd"),
    ("pmos", "2u", "0.13u", 1, "iref", "sensed", "hold"),
    ("pmos", "0.5u", "0.13u", 1, "ibias", "sensed", "idle1"),
    ("tie",),
    ("pmos", "1u", "0.13u", 1, "ibias", "codeb0", "bit0"),
    ("pmos", "2u", "0.13u", 1, "ibias", "codeb1", "bit1"),
    ("pmos", "4u", "0.13u", 2, "ibias", "codeb2", "bit2"),
    ("tie",),
    ("pmos", "8u", "0.13u", 4, "ibias", "codeb3", "bit3"),
    ("pmos", "16u", "0.13u", 8, "ibias", "codeb4", "bit4"),
    ("tie",),
]

PORTS = ("iref", "code0", "code1", "code2", "code3", "code4", "sense_en", "ibias", "b", "vdd", "vss")
HOLD_CAP = dict(w="36.5u", l="36.5u")
HOLD_CAP_SIDE = 36.5
HOLD_CAP_GAP = 2.0

# Source switches of the diode and the sink, whose drains rise on via plates to Metal5 spines up the array.
# Every via level of the sink's plate has ten times the diode's cuts, so both plates drop alike at ten
# times the current. The rails and spines are summed with the units' own drops, and the mean source
# voltages of the two devices must agree within OFFSET_LIMIT (1 mV moves the ratio by about 0.7%).
DIODE_SWITCH = dict(w="2u", l="0.13u", ng="1")
SINK_SWITCH = dict(w="20u", l="0.13u", ng="10")
DIODE_PLATE = (0.0, 0.81, 1.0)
SINK_PLATE = (0.55, 4.85, 2.0)
PLATE_LOW = 2.4
SPINE_PAD = 1.0
ARRAY_RAILS = {"iref": RAIL, "refs": 0.6, "sinks": 1.5, "sinkd": RAIL, "vss": RAIL}
UNIT_CURRENT = 2e-6
OFFSET_LIMIT = 50e-6

# row geometry from a row's device origin, um
FIRST_RAIL = -1.6
ROW_TOP = 2.85
ROW_GAP = 0.6
DEVICE_GAP = 1.6
TIE_GAP = 0.6
TRUNK_WIDTH = 0.3


def symmetric_pairs(rows, columns, pitch_x, pitch_y):
    """Slots other than the centre in point-symmetric pairs, nearest the centre first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                distance = ((row - centre[0]) * pitch_y) ** 2 + ((column - centre[1]) * pitch_x) ** 2
                pairs.append((distance, (row, column), mirror))
    pairs.sort()
    return [(first, second) for _, first, second in pairs]


def nmos_plan(row_pitch):
    """Device of each NMOS slot: the diode on its fixed slots, the sink on the pairs nearest the centre,
    dummies on the rest and at both ends of every row."""
    plan = {slot: "diode" for slot in DIODE_SLOTS}
    free = [pair for pair in symmetric_pairs(NMOS_ROWS, NMOS_COLUMNS, NMOS_PITCH, row_pitch)
            if pair[0] not in plan and pair[1] not in plan]
    for index, pair in enumerate(free):
        for slot in pair:
            plan[slot] = "sink" if index < SINK_UNITS // 2 else "dummy"
    return {(row, column + 1): device for (row, column), device in plan.items()}


def pmos_plan(row_pitch):
    """Group of each PMOS slot: the diode at the centre, the lone bit 0 unit beside it with a dummy
    opposite, every other group on whole point-symmetric pairs."""
    centre = ((PMOS_ROWS - 1) // 2, (PMOS_COLUMNS - 1) // 2)
    pairs = symmetric_pairs(PMOS_ROWS, PMOS_COLUMNS, PMOS_PITCH, row_pitch)
    plan = {centre: "pref"}
    plan[pairs[0][0]], plan[pairs[0][1]] = "bit0", "dummy"
    pairs = pairs[1:]
    for name, count, _, _ in PMOS_GROUPS:
        if name == "bit0":
            continue
        for _ in range(count // 2):
            first, second = pairs.pop(0)
            plan[first] = plan[second] = name
    for first, second in pairs:
        plan[first] = plan[second] = "dummy"
    return {(row, column + 1): group for (row, column), group in plan.items()}


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


class Floor:
    """Rows of devices over their own Metal3 rails, joined net by net on Metal4 trunks at the left."""

    def __init__(self, canvas, nets, left):
        self.canvas = canvas
        self.trunk_x = {net: 0.6 + index * RAIL_PITCH for index, net in enumerate(nets)}
        self.left = left
        self.rows = []
        self.bottom = 0.0

    @staticmethod
    def depth(nets, widths):
        """Height of a row's rails below the first rail's centre line, where a narrow rail's centre is."""
        return sum(widths.get(net, RAIL) for net in nets) + (len(nets) - 1) * (RAIL_PITCH - RAIL) - RAIL / 2

    def pitch(self, nets, widths):
        return self.depth(nets, widths) - FIRST_RAIL + ROW_TOP + ROW_GAP

    def row(self, nets, widths=None, top=ROW_TOP):
        """Rails for one row above the last; returns them and the row's device origin y."""
        widths = widths or {}
        origin = self.bottom + self.depth(nets, widths) - FIRST_RAIL
        rails = Rails(self.canvas, nets, top=origin + FIRST_RAIL, widths=widths)
        self.rows.append(rails)
        self.bottom = origin + top + ROW_GAP
        return rails, origin

    def finish(self):
        """Run every rail to its trunk, draw the trunks and label the ports."""
        canvas = self.canvas
        heights = {}
        for rails in self.rows:
            for net, xs in rails.spans.items():
                if xs:
                    heights.setdefault(net, []).append(rails.y[net])
        for net, ys in heights.items():
            if net not in self.trunk_x:
                continue
            x = self.trunk_x[net]
            if len(ys) == 1 and net not in PORTS:
                continue
            for rails in self.rows:
                if rails.spans.get(net):
                    rails.spans[net].append(x)
                    square(canvas, "Via3", x, rails.y[net], VIA)
            low, high = min(ys) - 0.4, max(ys) + 0.4
            canvas.box("Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            if net in PORTS:
                canvas.label("Metal4", x, (low + high) / 2, net)
        for rails in self.rows:
            rails.draw()


def row_nets(pins):
    """Rail order of a row: its nets as first met, vss or vdd last."""
    nets = []
    for net in pins:
        if net not in nets:
            nets.append(net)
    for supply in ("vdd", "vss"):
        if supply in nets:
            nets.remove(supply)
            nets.append(supply)
    return nets


def pins_of(devices):
    return [net for device in devices if device[0] != "tie" for net in device[4:]]


def draw_others(canvas, rails, y, x, devices, kind):
    """Switches and inverters from x to the right, with ties where the list asks; returns the next x."""
    supply = "vdd" if kind == "pmos" else "vss"
    for device in devices:
        if device[0] == "tie":
            tie_kind, size = ("ntap1", 1.0) if kind == "pmos" else ("ptap1", 0.78)
            tie(canvas, rails, tie_kind, x - 0.76, y + 0.5, supply)
            x += size + DEVICE_GAP
            continue
        _, width, length, fingers, drain, gate, source = device
        mos = Mos(canvas, kind, x, y, w=width, l=length, ng=str(fingers))
        rails.drop(gate, *mos.gate)
        rails.drop(source, *mos.source)
        rails.drop(drain, *mos.drain)
        x = mos.active.right + 0.76 + DEVICE_GAP
    return x


def draw_switch_pair(canvas, rails, y, x):
    """The diode's and the sink's source switches side by side, their sources on one Metal1 plate over
    the vss rail and their drains on via plates up to Metal5. Returns the plates and the next x."""
    diode = Mos(canvas, "nmos", x, y, **DIODE_SWITCH)
    sink_x = diode.active.right + 0.76 + DEVICE_GAP
    sink = Mos(canvas, "nmos", sink_x, y, **SINK_SWITCH)
    rails.drop("vdd", *diode.gate)
    rails.drop("sensed", *sink.gate)

    # join both sources on one plate, with stacks to the vss rail either side of the sink's gate drop
    rail_y, half = rails.y["vss"], rails.widths["vss"] / 2
    plate_low = rail_y - half + 0.1
    canvas.box("Metal1", diode.active.left + 0.07, plate_low, sink.active.right - 0.07, y - 0.9)
    gate_x = sink.gate[0]
    for x1, x2 in ((diode.active.left, gate_x - 0.13 - 0.3), (gate_x + 0.13 + 0.3, sink.active.right - 0.07)):
        stack(canvas, "Metal1", "Metal3", x1, plate_low, x2, rail_y + half)
    rails.spans["vss"] += [diode.active.left, sink.active.right]

    # lift each drain on a plate of stacked vias
    plates = {}
    for net, device, (left, right, height) in (("refs", diode, DIODE_PLATE), ("sinks", sink, SINK_PLATE)):
        x1, x2 = device.active.left + left, device.active.left + right
        y1, y2 = y + PLATE_LOW, y + PLATE_LOW + height
        counts = stack(canvas, "Metal1", "Metal5", x1, y1, x2, y2)
        plates[net] = (x1, x2, y2, counts)
    return plates, sink.active.right + 0.76 + DEVICE_GAP


class Wiring:
    """Source paths of the diode and sink units to their switches' drains, from squares and vias, because
    the extraction keeps capacitance only and every wire then simulates as a short."""

    def __init__(self, plates):
        self.plates = plates
        self.links = []
        self.units = {"refs": [], "sinks": []}
        self.taps = {"refs": [], "sinks": []}

    def unit(self, net, rails, x, y):
        """One unit's source, through its Via1, Metal2 drop and Via2 to the rail."""
        node = (net, "unit", len(self.units[net]))
        self.units[net].append(node)
        drop = strap_ohm("Metal2", abs(y - rails.y[net]), STRAP)
        self.links.append((node, (net, rails.y[net], x), vias_ohm("Via1", 1) + drop + vias_ohm("Via2", 1)))

    def tap(self, canvas, rails):
        """Run each of the row's source rails to its spine and join them with Via3 and Via4 cuts."""
        for net, (x1, x2, _, _) in self.plates.items():
            xs = sorted(set(rails.spans[net]))
            if not xs:
                continue
            rail_y, half = rails.y[net], rails.widths[net] / 2
            middle = (x1 + x2) / 2
            width = max(x2 - x1, SPINE_PAD)
            box = (middle - width / 2, rail_y - half, middle + width / 2, rail_y + half)
            for layer in ("Metal3", "Metal4", "Metal5"):
                canvas.box(layer, *box)
            count = min(cuts(canvas, "Via3", *box), cuts(canvas, "Via4", *box))
            rails.spans[net].append(middle)
            for left, right in zip([middle] + xs, xs):
                ohm = strap_ohm("Metal3", right - left, rails.widths[net])
                self.links.append(((net, rail_y, left), (net, rail_y, right), ohm))
            spine = (net, "spine", rail_y)
            self.links.append(((net, rail_y, middle), spine, 2 * vias_ohm("Via3", count)))
            self.taps[net].append(rail_y)

    def spines(self, canvas):
        """Draw each Metal5 spine from its plate to the top row and add its segments."""
        for net, (x1, x2, top, counts) in self.plates.items():
            heights = sorted(self.taps[net])
            canvas.box("Metal5", x1, top - 0.5, x2, heights[-1] + 0.5)
            plate = sum(vias_ohm(via, count) for via, count in counts.items())
            self.links.append(((net, "plate"), (net, "spine", heights[0]),
                               strap_ohm("Metal5", heights[0] - top, x2 - x1) + plate))
            for low, high in zip(heights, heights[1:]):
                ohm = strap_ohm("Metal5", high - low, x2 - x1)
                self.links.append(((net, "spine", low), (net, "spine", high), ohm))

    def check(self):
        """Mean source voltage of each device's units over its switch's drain, with 2 uA from every unit."""
        mean = {}
        for net, units in self.units.items():
            links = [link for link in self.links if link[0][0] == net]
            nodes = sorted({node for first, second, _ in links for node in (first, second)} - {(net, "plate")},
                           key=str)
            index = {node: place for place, node in enumerate(nodes)}
            currents = [0.0] * len(nodes)
            for node in units:
                currents[index[node]] = UNIT_CURRENT
            voltages = solve(conductance_matrix(links, index), currents)
            mean[net] = sum(voltages[index[node]] for node in units) / len(units)
        offset = mean["sinks"] - mean["refs"]
        print(f"layout: source wiring {mean['refs'] * 1e6:.1f} uV under the diode units, "
              f"{mean['sinks'] * 1e6:.1f} uV under the sink units, {offset * 1e6:+.1f} uV apart", flush=True)
        if abs(offset) > OFFSET_LIMIT:
            raise RuntimeError(f"the source wiring sets the sink {offset * 1e6:+.1f} uV off the diode, "
                               f"beyond {OFFSET_LIMIT * 1e6:.0f} uV")


def draw():
    canvas = Canvas("lna_dac")
    nets = ["hold", "vss", "vdd", "iref", "sinkd", "pref", "ibias", "half", "idle0", "idle1", "bit0", "bit1",
            "bit2", "bit3", "bit4", "code0", "code1", "code2", "code3", "code4", "codeb0", "codeb1", "codeb2",
            "codeb3", "codeb4", "sense_en", "senseb", "sensed", "b"]
    left = 0.6 + len(nets) * RAIL_PITCH + 3.0
    floor = Floor(canvas, nets, left)

    # draw the source switch pair and the NMOS switches and inverters, vss rail first and wide
    # Hold's rails go last beside a supply and the sense gates' rails first, so that their drops run short
    # beside hold's. Coupling from nets that switch with sense_en steps the held reference (3 mV is one code).
    pins = row_nets(pins_of(NMOS_OTHERS) + ["vdd", "sensed"])
    for net in ("vss", "senseb", "sensed", "hold"):
        pins.remove(net)
    nmos_rails, y = floor.row(["vss", "senseb", "sensed"] + pins + ["hold"], widths={"vss": 1.0},
                              top=PLATE_LOW + SINK_PLATE[2] + 0.2)
    tie(canvas, nmos_rails, "ptap1", left - 0.76, y + 0.5, "vss")
    plates, x = draw_switch_pair(canvas, nmos_rails, y, left + 0.78 + DEVICE_GAP)
    nmos_right = draw_others(canvas, nmos_rails, y, x, NMOS_OTHERS, "nmos")

    # draw the PMOS switches and inverters in one well
    pins = row_nets(pins_of(PMOS_OTHERS) + ["vdd"])
    for net in ("sensed", "senseb", "hold"):
        pins.remove(net)
    pmos_rails, pmos_y = floor.row(["sensed", "senseb"] + pins + ["hold", "vss"])
    pmos_right = draw_others(canvas, pmos_rails, pmos_y, left, PMOS_OTHERS, "pmos")
    canvas.box("NWell", left - 1.5, pmos_y - 0.9, pmos_right - DEVICE_GAP + 0.5, pmos_y + 2.6)

    # place the hold capacitor right of the switch rows, top plate to hold and bottom plate to vss
    cap_x = max(nmos_right, pmos_right) + 6.0
    cap_y = min(nmos_rails.y.values()) - 1.0
    # two units side by side, their plates joined on the rails' lines
    second_x = cap_x + HOLD_CAP_SIDE + HOLD_CAP_GAP
    for x in (cap_x, second_x):
        canvas.place(canvas.pcell("cmim", **HOLD_CAP), x, cap_y)
    for net, layer in (("hold", "TopMetal1"), ("vss", "Metal5")):
        rail_y = nmos_rails.y[net]
        stack_x = cap_x - 3.0 if net == "hold" else nmos_right
        upper_stack(canvas, stack_x, rail_y, layer)
        nmos_rails.spans[net].append(stack_x)
        half = 1.0 if layer == "TopMetal1" else 0.5
        canvas.box(layer, stack_x - half, rail_y - half, cap_x + 1.0, rail_y + half)
        canvas.box(layer, second_x - HOLD_CAP_GAP - 1.0, rail_y - half, second_x + 1.0, rail_y + half)
    print(f"layout: hold capacitor at x = {cap_x:.2f} um", flush=True)

    # shield both hold rails over their whole run, with vdd above in the NMOS row and vss below in the PMOS row
    nmos_rails.spans["vdd"] += [floor.trunk_x["hold"], cap_x - 3.0]
    pmos_rails.spans["vss"] += [floor.trunk_x["hold"], max(pmos_rails.spans["hold"])]

    # draw the long unit array, bottom row first
    # Every row of an array gets the same rails, so that its rows keep one pitch.
    array_nets = list(ARRAY_RAILS)
    row_pitch = floor.pitch(array_nets, ARRAY_RAILS)
    plan = nmos_plan(row_pitch)
    terminals = {"diode": ("iref", "iref", "refs"), "sink": ("sinkd", "iref", "sinks"),
                 "dummy": ("vss", "vss", "vss")}
    points = {"diode": [], "sink": []}
    array_left = left + 1.6
    wiring = Wiring(plates)
    for row in range(NMOS_ROWS):
        devices = [plan.get((row, column), "dummy") for column in range(NMOS_COLUMNS + 2)]
        rails, y = floor.row(array_nets, widths=ARRAY_RAILS)
        for column, device in enumerate(devices):
            x = array_left + column * NMOS_PITCH
            tie(canvas, rails, "ptap1", x - 0.76 - TIE_GAP - 0.78, y + 0.6, "vss")
            mos = Mos(canvas, "nmos", x, y, **NMOS_UNIT)
            drain, gate, source = terminals[device]
            rails.drop(gate, *mos.gate)
            rails.drop(source, *mos.source)
            rails.drop(drain, *mos.drain)
            if device in points:
                points[device].append((x + NMOS_WIDTH / 2, y + 1.0))
                wiring.unit(source, rails, *mos.source)
        x = array_left + (NMOS_COLUMNS + 2) * NMOS_PITCH
        tie(canvas, rails, "ptap1", x - 0.76 - TIE_GAP - 0.78, y + 0.6, "vss")
        wiring.tap(canvas, rails)
    wiring.spines(canvas)

    # check that the sink and the diode share one centroid
    centres = {name: centroid(where) for name, where in points.items()}
    for name, (x, y) in centres.items():
        print(f"layout: {name} centroid at ({x:.3f}, {y:.3f}) um, {len(points[name])} units", flush=True)
    offset_x = abs(centres["sink"][0] - centres["diode"][0])
    offset_y = abs(centres["sink"][1] - centres["diode"][1])
    if offset_x > 0.1 * NMOS_PITCH or offset_y > 0.1 * row_pitch:
        raise RuntimeError("the sink and the reference diode do not share one centroid")

    # draw the PMOS array, every unit in one well with a tie in every gap
    array_nets = ["pref", "ibias", "half", "idle0", "idle1", "bit0", "bit1", "bit2", "bit3", "bit4", "vdd"]
    row_pitch = floor.pitch(array_nets, {})
    plan = pmos_plan(row_pitch)
    terminals = {name: (drain, source) for name, _, drain, source in PMOS_GROUPS}
    terminals["dummy"] = ("vdd", "vdd")
    points = {name: [] for name, _, _, _ in PMOS_GROUPS}
    used = {"half": 0, "idle": 0}
    well_low = well_high = None
    for row in range(PMOS_ROWS):
        groups = [plan.get((row, column), "dummy") for column in range(PMOS_COLUMNS + 2)]
        pins = []
        for group in groups:
            if group in STACKS:
                pins.append(STACKS[group][used[group]])
                used[group] += 1
            else:
                pins.append(terminals[group])
        gates = ["vdd" if group == "dummy" else "pref" for group in groups]
        rails, y = floor.row(array_nets)
        for column, (group, gate, (drain, source)) in enumerate(zip(groups, gates, pins)):
            x = array_left + column * PMOS_PITCH
            tie(canvas, rails, "ntap1", x - 0.76 - TIE_GAP - 1.0, y + 0.5, "vdd")
            mos = Mos(canvas, "pmos", x, y, **PMOS_UNIT)
            rails.drop(gate, *mos.gate)
            rails.drop(source, *mos.source)
            rails.drop(drain, *mos.drain)
            if group in points:
                points[group].append((x + PMOS_WIDTH / 2, y + 1.0))
        x = array_left + (PMOS_COLUMNS + 2) * PMOS_PITCH
        tie(canvas, rails, "ntap1", x - 0.76 - TIE_GAP - 1.0, y + 0.5, "vdd")
        well_low = y - 0.9 if well_low is None else well_low
        well_high = y + 2.6
    canvas.box("NWell", array_left - 0.76 - TIE_GAP - 1.5, well_low,
               array_left + (PMOS_COLUMNS + 2) * PMOS_PITCH - 0.76 - TIE_GAP + 0.5, well_high)

    # check that every PMOS group of two or more units shares the diode's centroid
    centres = {name: centroid(where) for name, where in points.items()}
    for name, (x, y) in centres.items():
        print(f"layout: {name} centroid at ({x:.3f}, {y:.3f}) um, {len(points[name])} units", flush=True)
    for name, (x, y) in centres.items():
        if len(points[name]) < 2:
            continue
        if abs(x - centres["pref"][0]) > 0.1 * PMOS_PITCH or abs(y - centres["pref"][1]) > 0.1 * row_pitch:
            raise RuntimeError(f"the {name} units do not share the PMOS diode's centroid")

    # check that the source wiring moves the diode and the sink alike
    wiring.check()

    floor.finish()
    return canvas
