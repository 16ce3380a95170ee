"""LNA replica layout"""

from layout.common import SHEET_OHM, VIA_OHM, Canvas, conductance_matrix, solve
from layout.core import VIAS, CascodeArray, boxes, check_tie_distance, cuts, snap, tie

# source resistor units and their rows
RESISTOR = {"w": "25.0u", "l": "0.5u", "b": "0"}
ROWS, COLUMNS = 5, 1
ROW_PITCH = 2.45
COLUMN_PITCH = 28.6
WIRING_LIMIT = 0.100

# A Metal1 plate starts 0.37 um above one row's origin and ends 0.13 um above the next one's, so
# plates of the two nets stay 0.24 um apart over every resistor body.
PLATE_LOW, PLATE_HIGH = 0.37, 0.13
PLATE_SPACE = 0.24

# interdigitated fingers, source first from the left
FINGER_PAIRS = 9
FINGER_GAP = 0.26
FINGER_LAYERS = ("Metal2", "Metal3", "Metal4")

# source pin bar and vss tie row, um
SOURCE_BAR_HEIGHT = 1.0
TIE_OFFSET, TIE_HEIGHT = 1.7, 0.8
VSS_BAR_TOP = 3.5
ARRAY_CLEARANCE = 2.5


def stack_cuts(canvas, x1, y1, x2, y2):
    """Vias between the finger layers over one finger or bar box, and their counts."""
    return [cuts(canvas, VIAS[layer], x1, y1, x2, y2) for layer in FINGER_LAYERS[:-1]]


def ladder_ohm(positions, currents, width, field, bar_field, ground_ohm):
    """Loss of one finger, solved as a ladder of its layers, for plate currents given as shares of the
    total current, so the result is in ohm.

    Spot 0 is the bar end, where the bar's own via field joins the layers and Metal2 reaches the pin
    through ground_ohm. Each plate feeds its current into Metal2 at its spot, and each level's vias
    along the finger are shared out by length."""
    layers = len(FINGER_LAYERS)
    spots = len(positions)
    number = lambda layer, spot: layer * spots + spot
    pin = layers * spots
    links = [(number(0, 0), pin, ground_ohm)] if ground_ohm > 0 else []
    for layer, name in enumerate(FINGER_LAYERS):
        for spot in range(1, spots):
            length = abs(positions[spot] - positions[spot - 1])
            links.append((number(layer, spot - 1), number(layer, spot), SHEET_OHM[name] * length / width))
    for layer, name in enumerate(FINGER_LAYERS[:-1]):
        via = VIA_OHM[VIAS[name]]
        for spot in range(spots):
            reach = sum(abs(positions[other] - positions[spot]) / 2 for other in (spot - 1, spot + 1)
                        if 0 <= other < spots)
            count = field[layer] * reach + (bar_field[layer] if spot == 0 else 0)
            links.append((number(layer, spot), number(layer + 1, spot), via / count))

    # solve with the pin held at 0 V, which is Metal2 at the bar end when there is no ground path
    reference = pin if ground_ohm > 0 else number(0, 0)
    nodes = [node for node in range(pin + (1 if ground_ohm > 0 else 0)) if node != reference]
    index = {node: place for place, node in enumerate(nodes)}
    conductance = conductance_matrix(links, index)
    injected = [0.0] * len(nodes)
    for spot, current in enumerate(currents):
        if number(0, spot) in index:
            injected[index[number(0, spot)]] = current
    solved = solve(conductance, injected)
    voltages = {node: solved[index[node]] if node in index else 0.0 for node in range(pin + 1)}
    return sum(current * voltages[number(0, spot)] for spot, current in enumerate(currents))


def draw():
    canvas = Canvas("lna_replica")
    width = float(RESISTOR["w"].rstrip("u"))

    # lay out the resistor rows from the source bar upwards
    plate_height = ROW_PITCH - PLATE_SPACE
    base = SOURCE_BAR_HEIGHT + ROW_PITCH - PLATE_LOW
    row_y = [base + row * ROW_PITCH for row in range(ROWS)]
    plates = [(base + (index - 1) * ROW_PITCH + PLATE_LOW, base + index * ROW_PITCH + PLATE_HIGH)
              for index in range(ROWS + 1)]
    last = row_y[-1]
    tie_y = last + TIE_OFFSET
    vss_top = last + VSS_BAR_TOP

    # draw the cascode, 29 units in 6 rows of 5, clear of the resistor's bars
    array = CascodeArray(canvas, 29, 5, 3.0, snap(vss_top + ARRAY_CLEARANCE))
    canvas.label("Metal3", array.drain_bar.center().x, array.drain_bar.center().y, "a")
    canvas.label("Metal3", array.source_bar.center().x, array.source_bar.center().y, "drain")
    canvas.label("Metal1", array.gate_bus.center().x, array.gate_bus.top - 0.5, "vcas")
    canvas.label("Metal1", array.vss_strap.left + 0.5, array.vss_strap.center().y, "vss")

    # place the units under the array, centred
    unit = canvas.pcell("rppd", **RESISTOR)
    span = snap(COLUMN_PITCH * (COLUMNS - 1) + width)
    left = snap((array.left + array.right) / 2 - span / 2)
    right = left + span
    for y in row_y:
        for column in range(COLUMNS):
            canvas.place(unit, left + column * COLUMN_PITCH, y)

    # check that each head lies inside its plate, since the plates assume the PCell's head offsets
    low_head, high_head = sorted(boxes(unit, canvas, "Metal1"), key=lambda box: box.bottom)
    if low_head.bottom < PLATE_LOW - ROW_PITCH or low_head.top > PLATE_HIGH or \
            high_head.bottom < PLATE_LOW or high_head.top > ROW_PITCH + PLATE_HIGH:
        raise RuntimeError(f"layout: rppd heads {low_head} and {high_head} fall outside their plates")

    # Row r's lower head is on plate r and its upper head on plate r + 1. The plates alternate source
    # and vss upwards from the source bar, so every unit sees about the same length of finger.
    nets = ["source" if index % 2 == 0 else "vss" for index in range(ROWS + 1)]
    if nets[-1] != "vss":
        raise RuntimeError("layout: the top plate must be vss, next to the ties")
    for low, high in plates:
        canvas.box("Metal1", left, low, right, high)

    # divide the width into fingers
    count = 2 * FINGER_PAIRS
    finger_width = snap((span - (count - 1) * FINGER_GAP) / count)
    fingers = []
    for index in range(count):
        x = snap(left + index * (finger_width + FINGER_GAP))
        fingers.append(("source" if index % 2 == 0 else "vss", x, x + finger_width))

    # draw the source bar over plate 0, which carries the pin
    source_bar = (0.0, plates[0][1] - 0.06)
    canvas.box("Metal1", left, source_bar[0], right, plates[0][1])
    for layer in FINGER_LAYERS:
        canvas.box(layer, left, source_bar[0], right, source_bar[1])
    bar_via1 = {"source": cuts(canvas, "Via1", left, source_bar[0], right, source_bar[1])}
    bar_stack = {"source": stack_cuts(canvas, left, source_bar[0], right, source_bar[1])}
    canvas.label("Metal2", (left + right) / 2, source_bar[0] + 0.5, "source")

    # draw the vss tie row over the top plate, with its bar on Metal1 to Metal4
    tie(canvas, left, tie_y, span, TIE_HEIGHT)
    vss_bar = (plates[-1][0] + 0.06, vss_top)
    canvas.box("Metal1", left, plates[-1][0], right, vss_top)
    for layer in FINGER_LAYERS:
        canvas.box(layer, left, vss_bar[0], right, vss_bar[1])
    bar_via1["vss"] = cuts(canvas, "Via1", left, vss_bar[0], right, vss_bar[1])
    bar_stack["vss"] = stack_cuts(canvas, left, vss_bar[0], right, vss_bar[1])

    # join the tie row to the array's ring on Metal1
    canvas.box("Metal1", max(left, array.left), vss_top, min(right, array.right), array.vss_strap.bottom + 0.4)

    # run each finger from its own bar across every plate, with Via1 onto its own net's plates
    reach = {"source": (source_bar[0], plates[-2][1]), "vss": (plates[1][0], vss_bar[1])}
    crossing = {}
    finger_stack = {}
    finger_length = {}
    for net, x1, x2 in fingers:
        low, high = reach[net]
        for layer in FINGER_LAYERS:
            canvas.box(layer, x1, low, x2, high)
        for index in range(1, ROWS):
            if nets[index] == net:
                crossing[net] = cuts(canvas, "Via1", x1, plates[index][0], x2, plates[index][1])

        # keep the finger's own via field 0.2 um off the bar's, so the two arrays stay apart
        field = (source_bar[1] + 0.2, high) if net == "source" else (low, vss_bar[0] - 0.2)
        finger_stack[net] = stack_cuts(canvas, x1, field[0], x2, field[1])
        finger_length[net] = field[1] - field[0]

    # Sum the wiring from squares and vias, because the extraction keeps no resistance. The units share
    # the current evenly, every lumped element counts by the square of its share, and each finger is
    # solved as a ladder of its layers.
    share = {index: (1 if index in (0, ROWS) else 2) * COLUMNS / (ROWS * COLUMNS) for index in range(ROWS + 1)}
    section = finger_width + 2 * FINGER_GAP
    ohm = {}
    for net in ("source", "vss"):
        inner = [index for index in range(1, ROWS) if nets[index] == net]
        outer = 0 if net == "source" else ROWS
        if net == "source":
            terms = VIA_OHM["Via1"] / bar_via1[net] * share[outer] ** 2
        else:
            terms = SHEET_OHM["Metal1"] * (tie_y - sum(plates[outer]) / 2) / span * share[outer] ** 2
        for index in inner:
            per_finger = share[index] / FINGER_PAIRS
            terms += FINGER_PAIRS * VIA_OHM["Via1"] / crossing[net] * per_finger ** 2
            terms += FINGER_PAIRS * SHEET_OHM["Metal1"] * section / (12 * plate_height) * per_finger ** 2

        # carry each plate's current along one finger's layers to the bar, and count every finger
        order = sorted(inner, key=lambda index: abs(index - outer))
        edge = source_bar[1] if net == "source" else vss_bar[0]
        positions = [edge] + [sum(plates[index]) / 2 for index in order]
        currents = [0.0] + [share[index] / FINGER_PAIRS for index in order]
        field = [count / finger_length[net] for count in finger_stack[net]]
        bar_field = [count / FINGER_PAIRS for count in bar_stack[net]]
        ground = 0.0 if net == "source" else VIA_OHM["Via1"] / bar_via1[net] * FINGER_PAIRS
        terms += FINGER_PAIRS * ladder_ohm(positions, currents, finger_width, field, bar_field, ground)
        ohm[net] = terms

    # report the wiring in series with the resistor, which capacitance-only extraction leaves out
    total = ohm["source"] + ohm["vss"]
    print(f"layout: lna_replica source wiring {ohm['source'] * 1e3:.1f} mohm, vss wiring "
          f"{ohm['vss'] * 1e3:.1f} mohm, {total * 1e3:.1f} mohm in series with the resistor "
          f"({FINGER_PAIRS} finger pairs {finger_width:.3f} um wide, {crossing['source']} Via1 a crossing)",
          flush=True)
    if total > WIRING_LIMIT:
        raise RuntimeError(f"layout: wiring {total * 1e3:.1f} mohm exceeds {WIRING_LIMIT * 1e3:.0f} mohm")

    check_tie_distance(canvas)
    return canvas
