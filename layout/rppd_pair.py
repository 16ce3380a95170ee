"""Sense resistor pair cell"""

from layout.bias_mirror import STRAP, Mos, Rails, resistor, tie
from layout.common import Canvas, conductance_matrix, solve, strap_ohm, vias_ohm

UNIT = dict(w="4u", l="22.88u", b="0")
UNIT_OHM = 1500.0
PITCH = 5.0
MATCHED_RAIL = 1.5
RATIO_LIMIT = 0.05

# lower and upper terminal nets of each unit, left to right
ROW = [
    ("vss", "vss"),
    ("top", "a"),
    ("top", "mid"),
    ("top", "a"),
    ("mid", "b"),
    ("top", "a"),
    ("vss", "vss"),
]


def wiring_ratio(rails, units, feed, sense):
    """R_b over R_a with the drawn vias, Metal2 drops and Metal3 rails, from the header's feed point
    to each sense point, measured as the testbench does (one sink stepped at a time)."""
    resistors = []
    taps = {}
    for index, ends in enumerate(units):
        for end, (net, x, y) in zip(("lower", "upper"), ends):
            path = vias_ohm("Via1", 1) + strap_ohm("Metal2", abs(y - rails.y[net]), STRAP) + vias_ohm("Via2", 1)
            resistors.append(((index, end), (net, x), path))
            taps.setdefault(net, set()).add(x)
        resistors.append(((index, "lower"), (index, "upper"), UNIT_OHM))
    for net, x in [feed, *sense.values()]:
        taps[net].add(x)
    for net, xs in taps.items():
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            resistors.append(((net, left), (net, right), strap_ohm("Metal3", right - left, rails.widths[net])))

    # hold the feed point at 0 V and sink 1 A at one sense point at a time
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {feed}, key=str)
    number = {node: index for index, node in enumerate(nodes)}
    conductances = conductance_matrix(resistors, number)
    drops = {}
    for name, point in sense.items():
        currents = [0.0] * len(nodes)
        currents[number[point]] = -1.0
        voltages = solve(conductances, currents)
        drops[name] = {other: voltages[number[where]] for other, where in sense.items()}
    r_a = drops["a"]["b"] - drops["a"]["a"]
    r_b = drops["b"]["a"] - drops["b"]["b"]
    return r_a, r_b


def draw():
    canvas = Canvas("lna_rppd_pair")
    matched = {net: MATCHED_RAIL for net in ("a", "b", "mid", "top")}
    rails = Rails(canvas, ["a", "b", "mid", "top", "vss", "gate", "vdd_cal", "sense_en"], top=-2.0,
                  widths=matched)

    # place the row, every unit upright with the same straps over it
    units = []
    for index, (lower_net, upper_net) in enumerate(ROW):
        x = index * PITCH
        lower, upper = resistor(canvas, "rppd", x, 0.0, **UNIT)
        rails.drop(lower_net, x + 1.0, lower.center().y)
        rails.drop(upper_net, x + 3.0, upper.center().y)
        if lower_net != "vss":
            units.append(((lower_net, x + 1.0, lower.center().y), (upper_net, x + 3.0, upper.center().y)))

    # check that both resistors share one centroid
    centroids = {}
    for name, nets in (("R_a", {"a"}), ("R_b", {"mid", "b"})):
        xs = [index * PITCH for index, pair in enumerate(ROW) if nets & set(pair)]
        centroids[name] = sum(xs) / len(xs)
        print(f"layout: {name} centroid at x = {centroids[name]:.3f} um", flush=True)
    if abs(centroids["R_a"] - centroids["R_b"]) > 0.1 * PITCH:
        raise RuntimeError("R_a and R_b do not share one centroid")

    # Place the header at x = 4.15 um, so its gate, source and middle drain drops pass between the
    # row's drops at 1 and 3 um modulo the pitch, and it feeds top near the row's centre.
    header = Mos(canvas, "pmos", 4.15, -14.0, w="144u", l="0.2u", ng="36")
    feed_x = header.drain_xs[len(header.drain_xs) // 2]
    rails.drop("gate", *header.gate)
    rails.drop("vdd_cal", *header.source)
    rails.drop("top", feed_x, header.drain[1])
    tap = tie(canvas, rails, "ntap1", header.active.right + 1.2, -12.5, "vdd_cal")

    # add a second well tie on the left, because the header is wider than the 20 um that LU.a allows
    tap += tie(canvas, rails, "ntap1", 1.5, -12.5, "vdd_cal")

    # place the header drive inverter
    pull_up = Mos(canvas, "pmos", 29.5, -14.0, w="2u", l="0.13u", ng="1")
    rails.drop("sense_en", *pull_up.gate)
    rails.drop("vdd_cal", *pull_up.source)
    rails.drop("gate", *pull_up.drain)
    pull_down = Mos(canvas, "nmos", 34.5, -14.0, w="1u", l="0.13u", ng="1")
    rails.drop("sense_en", *pull_down.gate)
    rails.drop("vss", *pull_down.source)
    rails.drop("gate", *pull_down.drain)
    tie(canvas, rails, "ptap1", 36.5, -13.5, "vss")

    # draw one well for the header, its ties and the inverter's PMOS, all at vdd_cal
    well = header.nwell + tap + pull_up.nwell
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    # Check the ratio with the wiring, because the extraction keeps capacitance only and every
    # wire then simulates as a short. The sense points are the labels at the rails' centres.
    sense = {net: (net, (min(rails.spans[net]) + max(rails.spans[net])) / 2) for net in ("a", "b")}
    r_a, r_b = wiring_ratio(rails, units, ("top", feed_x), sense)
    error = (r_b / r_a / 6 - 1) * 100
    print(f"layout: R_a {r_a:.2f} ohm, R_b {r_b:.2f} ohm with wiring, ratio off by {error:+.3f}%", flush=True)
    if abs(error) > RATIO_LIMIT:
        raise RuntimeError(f"the wiring moves R_b/R_a by {error:+.3f}%, beyond {RATIO_LIMIT}%")

    rails.draw(labels=("vdd_cal", "sense_en", "a", "b", "vss"))
    return canvas
