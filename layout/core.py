import pathlib
import sys

import klayout.db as db

# device sizes, as in the schematic
PAIR_W = 36.0
PAIR_L = 0.35
PAIR_FINGERS = 2  # per side, so each pair is one quad A B B A
TAIL_W = 6.0
TAIL_L = 2.0
TAIL_FINGERS = 1  # one finger keeps the schematic's model bin (5 to 7 um)
SINK_W = 3.0
SINK_L = 2.0
LOAD_W = 2.0
LOAD_L = 10.0
RING_W = 1.0
RING_L = 15.0
CMREF_W = 2.0  # the same bars as the loads, which cmref copies
CMREF_L = 10.0
CMREF_SEGMENTS = 14
DECOUPLE_W = 20.0
DECOUPLE_L = 20.0

# stages of each folder as (PG, NG, stage OUTP, stage OUTN, tail gate)
FOLDERS = [
    ("S0P", "S0N", [
        ("P24", "N1", "S0N", "S0P", "NB"),
        ("P20", "N5", "S0P", "S0N", "NB"),
        ("P16", "N9", "S0N", "S0P", "NB"),
        ("P12", "N13", "S0P", "S0N", "NB"),
        ("P8", "N17", "S0N", "S0P", "NB"),
        ("P4", "N21", "S0P", "S0N", "NB"),
        ("P0", "N25", "S0N", "S0P", "NB"),
    ]),
    ("S4P", "S4N", [
        ("P23", "N2", "S4N", "S4P", "NB"),
        ("P19", "N6", "S4P", "S4N", "NB"),
        ("P15", "N10", "S4N", "S4P", "NB"),
        ("P11", "N14", "S4P", "S4N", "NB"),
        ("P7", "N18", "S4N", "S4P", "NB"),
        ("P3", "N22", "S4P", "S4N", "NB"),
        ("P12", "N13", "S4N", "S4N", "NB"),
        ("P12", "N13", "S4P", "S4P", "VSS"),
    ]),
    ("S8P", "S8N", [
        ("P22", "N3", "S8N", "S8P", "NB"),
        ("P18", "N7", "S8P", "S8N", "NB"),
        ("P14", "N11", "S8N", "S8P", "NB"),
        ("P10", "N15", "S8P", "S8N", "NB"),
        ("P6", "N19", "S8N", "S8P", "NB"),
        ("P2", "N23", "S8P", "S8N", "NB"),
        ("P12", "N13", "S8N", "S8N", "NB"),
        ("P12", "N13", "S8P", "S8P", "VSS"),
    ]),
    ("S12P", "S12N", [
        ("P25", "N0", "S12P", "S12N", "NB"),
        ("P21", "N4", "S12N", "S12P", "NB"),
        ("P17", "N8", "S12P", "S12N", "NB"),
        ("P13", "N12", "S12N", "S12P", "NB"),
        ("P9", "N16", "S12P", "S12N", "NB"),
        ("P5", "N20", "S12N", "S12P", "NB"),
        ("P1", "N24", "S12P", "S12N", "NB"),
    ]),
]

TAPS = [f"P{k}" for k in range(26)] + [f"N{k}" for k in range(26)]
OUTPUTS = ["S0P", "S0N", "S4P", "S4N", "S8P", "S8N", "S12P", "S12N", "VCMD"]
RING = [f"S{k}P" for k in range(16)] + [f"S{k}N" for k in range(16)]

# drawing grid
SOURCE_DRAIN = 0.6
COLUMN_GAP = 1.7
RESISTOR_GAP = 1.0
ARRAY_GAP = 4.0
RESISTOR_HEAD = 2.08
LINE_PITCH = 1.6
LINE_WIDTH = 0.4
RISER_WIDTH = 0.4

# rows, bottom up
RAIL_TOP = 1.0
TAIL_BOTTOM = 1.8
NB_RAIL = TAIL_BOTTOM + max(TAIL_W / TAIL_FINGERS, SINK_W) + 0.535
QUAD_BOTTOM = NB_RAIL + 1.865
ARRAY_BOTTOM = 4.5
LINE_BASE = QUAD_BOTTOM + PAIR_W / PAIR_FINGERS + 3.3

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "boundary": (235, 4),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
connections = {}
free = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def centred(name, x, y, width, height):
    x, y = snap(x), snap(y)
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(name, text, x, y):
    top.shapes(layer[name + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def column_of_cuts(name, x, y1, y2, size, pitch):
    count = int((y2 - y1 - size) / pitch) + 1
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        centred(name, x, start + i * pitch, size, size)


def poly_contact(x, y):
    centred("licon", x, y, 0.17, 0.17)
    centred("npc", x, y, 0.37, 0.37)
    centred("li", x, y, 0.33, 0.41)
    centred("mcon", x, y, 0.17, 0.17)
    centred("met1", x, y, 0.4, 0.5)


def via1(x, y):
    centred("via1", x, y, 0.15, 0.15)
    centred("met1", x, y, 0.4, 0.4)
    centred("met2", x, y, 0.4, 0.4)


def via2(x, y):
    centred("via2", x, y, 0.2, 0.2)
    centred("met2", x, y, 0.4, 0.4)
    centred("met3", x, y, 0.4, 0.4)


def via3(x, y):
    centred("via3", x, y, 0.2, 0.2)
    centred("met3", x, y, 0.5, 0.5)
    centred("met4", x, y, 0.4, 0.4)


def connect(net, x, y):
    """a point of net on met2, joined later to its line by a met3 riser"""
    connections.setdefault(net, []).append((x, y))


def source_drain(x, y1, y2):
    column_of_cuts("licon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.34)
    box("li", x - 0.145, y1, x + 0.145, y2)
    column_of_cuts("mcon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.36)
    box("met1", x - 0.16, y1, x + 0.16, y2)


def fingers(x0, y0, width, length, count, dummies=False):
    """diffusion under count gates, returning region and gate centres"""
    total = (count + 1) * SOURCE_DRAIN + count * length
    regions = [x0 + SOURCE_DRAIN / 2 + i * (SOURCE_DRAIN + length) for i in range(count + 1)]
    gates = [x0 + SOURCE_DRAIN + length / 2 + i * (SOURCE_DRAIN + length) for i in range(count)]
    x1, x2 = x0, x0 + total

    # dummy gates lie on field oxide just past the diffusion, which keeps the poly pitch at the
    # outer gates and forms no device, since LVS drops a dummy only when all its terminals are shorted
    if dummies:
        regions = regions[1:-1]
        x1, x2 = gates[0] + length / 2 + 0.075, gates[-1] - length / 2 - 0.075
    box("diff", x1, y0, x2, y0 + width)
    box("nsdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + width + 0.125)
    for x in regions:
        source_drain(x, y0, y0 + width)
    return regions, gates


def tail_device(xc, gate_net, width, length, count):
    """tail row device centred at xc, sources on VSS, gate contacts under the NB rail"""
    total = (count + 1) * SOURCE_DRAIN + count * length
    regions, gates = fingers(xc - total / 2, TAIL_BOTTOM, width, length, count)
    for x in gates:
        box("poly", x - length / 2, TAIL_BOTTOM - 0.13, x + length / 2, NB_RAIL + 0.185)
        poly_contact(x, NB_RAIL)
    for i, x in enumerate(regions):
        if i % 2 == 0:
            box("met1", x - 0.16, 0, x + 0.16, TAIL_BOTTOM)
    if gate_net == "NB":
        for x in gates:
            via1(x, NB_RAIL)
    else:
        for x in gates:
            side = min(regions[::2], key=lambda region: abs(region - x))
            box("met1", min(x, side), NB_RAIL - 0.2, max(x, side), NB_RAIL + 0.2)
            box("met1", side - 0.16, TAIL_BOTTOM, side + 0.16, NB_RAIL + 0.2)
    return regions


def stage(x0, pg, ng, outp, outn, tail_gate):
    """common-centroid quad A B B A with a dummy gate at each end, and its tail below"""
    quad_top = QUAD_BOTTOM + PAIR_W / PAIR_FINGERS
    regions, gates = fingers(x0, QUAD_BOTTOM, PAIR_W / PAIR_FINGERS, PAIR_L, 2 * PAIR_FINGERS + 2, dummies=True)
    half = PAIR_L / 2
    left, right = x0, x0 + (2 * PAIR_FINGERS + 3) * SOURCE_DRAIN + (2 * PAIR_FINGERS + 2) * PAIR_L

    # dummy gates on VSS
    for x in (gates[0], gates[-1]):
        box("poly", x - half, QUAD_BOTTOM - 0.85, x + half, quad_top + 0.13)
        poly_contact(x, QUAD_BOTTOM - 0.665)
        box("met1", x - 0.325, 0, x + 0.325, QUAD_BOTTOM - 0.415)

    # gates A (PG) contacted low, B (NG) high
    side_a = [gates[1], gates[-2]]
    side_b = gates[2:-2]
    y_a, y_b = quad_top + 0.5, quad_top + 1.5
    for x in side_a:
        box("poly", x - half, QUAD_BOTTOM - 0.13, x + half, y_a + 0.185)
        poly_contact(x, y_a)
        via1(x, y_a)
    for x in side_b:
        box("poly", x - half, QUAD_BOTTOM - 0.13, x + half, y_b + 0.185)
        poly_contact(x, y_b)
        via1(x, y_b)
    box("met2", side_a[0] - 0.2, y_a - 0.2, side_a[-1] + 0.2, y_a + 0.2)
    box("met2", side_b[0] - 0.2, y_b - 0.2, regions[-1] + 0.4, y_b + 0.2)
    connect(pg, (side_a[0] + regions[1]) / 2, y_a)
    connect(ng, regions[-1] + 0.2, y_b)

    # drains, A outside and B in the middle
    middle = len(regions) // 2
    y_outer = quad_top - 0.6
    for x in (regions[0], regions[-1]):
        via1(x, y_outer)
    box("met2", left + 0.1, y_outer - 0.2, right - 0.1, y_outer + 0.2)
    connect(outn, gates[0], y_outer)
    via1(regions[middle], quad_top - 1.6)
    box("met2", regions[middle] - 0.25, quad_top - 2.35, regions[middle] + 0.25, quad_top - 1.35)
    connect(outp, regions[middle], quad_top - 2.1)

    # met3 tracks that no riser of this column uses, for the resistor arrays above
    next_outn = right + COLUMN_GAP + gates[0] - x0
    free.extend([(regions[middle] + regions[-1] + 0.2) / 2, (regions[-1] + 0.2 + next_outn) / 2])

    # sources to the tail
    sources = regions[1:-1:2]
    bar = QUAD_BOTTOM - 0.6
    for x in sources:
        box("met1", x - 0.16, bar, x + 0.16, QUAD_BOTTOM)
    tail = tail_device((left + right) / 2, tail_gate, TAIL_W / TAIL_FINGERS, TAIL_L, TAIL_FINGERS)
    drains = tail[1::2]
    for x in drains:
        box("met1", x - 0.16, TAIL_BOTTOM, x + 0.16, bar)
    ends = sources + drains
    box("met1", min(ends) - 0.16, bar - 0.2, max(ends) + 0.16, bar + 0.2)
    return right


def sink(x0):
    """cmref sink, a single finger in the tail row"""
    total = 2 * SOURCE_DRAIN + SINK_L
    regions = tail_device(x0 + total / 2, "NB", SINK_W, SINK_L, 1)
    box("met1", regions[1] - 0.16, TAIL_BOTTOM, regions[1] + 0.16, QUAD_BOTTOM)
    via1(regions[1], QUAD_BOTTOM)
    box("met2", regions[1] - 0.2, QUAD_BOTTOM - 0.2, regions[1] + 0.2, QUAD_BOTTOM + 1.0)
    connect("VCMD", regions[1], QUAD_BOTTOM + 0.8)
    return x0 + total


def resistor(xc, y0, width, length):
    """res_high_po bar with its body from y0, returning the head centres"""
    top_y = y0 + length
    box("poly", xc - width / 2, y0 - RESISTOR_HEAD, xc + width / 2, top_y + RESISTOR_HEAD)
    box("polyres", xc - width / 2, y0, xc + width / 2, top_y)
    slots = int((width - 0.2 - 0.19) / 0.54) + 1
    heads = []
    for y1, y2 in ((y0 - 2.0, y0), (top_y, top_y + 2.0)):
        for i in range(slots):
            centred("licon", xc + (i - (slots - 1) / 2) * 0.54, (y1 + y2) / 2, 0.19, 2.0)
        low, high = min(y1, y2) - 0.08, max(y1, y2) + 0.08
        box("li", xc - width / 2, low, xc + width / 2, high)
        mcons = max(1, int((width - 0.3) / 0.36) + 1)
        for i in range(mcons):
            column_of_cuts("mcon", xc + (i - (mcons - 1) / 2) * 0.36, low + 0.1, high - 0.1, 0.17, 0.36)
        box("met1", xc - width / 2 + 0.05, low + 0.025, xc + width / 2 - 0.05, high - 0.025)
        heads.append((y1 + y2) / 2)
    return heads


def resistor_array(x0, y0, width, length, count, tie, tie_y=0.0):
    """one implant and marker region over a row of bars, returning bar centres and head centres"""
    pitch = width + RESISTOR_GAP
    centres = [x0 + width / 2 + i * pitch for i in range(count)]
    for x in centres:
        bottom, upper = resistor(x, y0, width, length)
    x1, x2 = x0, x0 + (count - 1) * pitch + width
    y1, y2 = y0 - RESISTOR_HEAD, y0 + length + RESISTOR_HEAD
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    # dummies at both ends, both heads on one supply
    for x in (centres[0], centres[-1]):
        via1(x, bottom)
        via1(x, upper)
        if tie == "VSS":
            box("met2", x - 0.2, bottom, x + 0.2, upper)
            box("met1", x - 0.25, 0, x + 0.25, bottom)
        else:
            box("met2", x - 0.2, bottom, x + 0.2, tie_y)
            connect(tie, x, tie_y)
    return centres[1:-1], bottom, upper


def join(x1, x2, y):
    box("met1", x1, y - 0.5, x2, y + 0.5)


def track(net, x, y, low, high):
    """met2 from a via1 at (x, y) to the nearest free riser track between low and high"""
    choices = [t for t in free if low <= t <= high]
    if not choices:
        sys.exit(f"no free track for {net} near {x:.2f}")
    target = min(choices, key=lambda t: abs(t - x))
    free.remove(target)
    via1(x, y)
    box("met2", min(x, target) - 0.2, y - 0.2, max(x, target) + 0.2, y + 0.2)
    connect(net, target, y)


def folder_loads(x0, y0, outp, outn, vdd_y):
    """the two loads of one folder interdigitated P N N P between dummies"""
    bars, bottom, upper = resistor_array(x0, y0, LOAD_W, LOAD_L, 6, "VDD", vdd_y)
    p1, n1, n2, p2 = bars
    for x in (p1, n1):
        box("met1", x - 0.3, upper, x + 0.3, vdd_y)
        via1(x, vdd_y)
        connect("VDD", x, vdd_y)
    join(n1, n2, bottom)
    via1(p1, bottom - 0.5)
    via1(p2, bottom - 0.5)
    box("met2", p1, bottom - 0.7, p2, bottom - 0.3)
    low, high = p1 - 1.0, p2 + 1.0
    track(outn, n2, upper + 0.5, low, high)
    track(outp, p2, upper - 0.5, low, high)
    return x0 + 6 * (LOAD_W + RESISTOR_GAP) - RESISTOR_GAP


def cmref_chain(x0):
    """the cmref string from VDD to VCMD, a snake of equal bars"""
    bars, bottom, upper = resistor_array(x0, ARRAY_BOTTOM, CMREF_W, CMREF_L, CMREF_SEGMENTS + 2, "VSS")
    for i in range(len(bars) - 1):
        join(bars[i], bars[i + 1], bottom if i % 2 == 0 else upper)
    for x, net in ((bars[0], "VDD"), (bars[-1], "VCMD")):
        via1(x, upper)
        connect(net, x, upper)
    return bars[-1] + CMREF_W / 2 + RESISTOR_GAP + CMREF_W


def ring(x0, y0, vdd_y):
    """the 32 ring resistors as one snake, joints alternately at the bottom and the top"""
    bars, bottom, upper = resistor_array(x0, y0, RING_W, RING_L, len(RING) + 2, "VDD", vdd_y)
    for i in range(len(RING) - 1):
        node = RING[i + 1]
        y = upper if i % 2 == 0 else bottom
        join(bars[i], bars[i + 1], y)
        xm = (bars[i] + bars[i + 1]) / 2
        label("met1", node, xm, y)
        if node in OUTPUTS:
            track(node, xm, y + 0.25, xm - 3.5, xm + 3.5)

    # S0P closes the ring from the last bar back to the first
    wrap = bottom - 0.5
    for x in (bars[0], bars[-1]):
        via1(x, wrap)
    box("met2", bars[0], wrap - 0.2, bars[-1], wrap + 0.2)
    label("met1", "S0P", bars[0], bottom)
    target = min((t for t in free if bars[0] <= t <= bars[-1]), key=lambda t: abs(t - bars[0]))
    free.remove(target)
    connect("S0P", target, wrap)
    return bars[-1] + RING_W / 2 + RESISTOR_GAP + RING_W


def decoupling(x0, vcmd_y):
    """MIM from VCMD to VSS, the bottom plate on met3"""
    y0 = 2.0
    box("met3", x0 - 0.5, 0.2, x0 + DECOUPLE_W + 0.5, y0 + DECOUPLE_L + 0.5)
    box("capm", x0, y0, x0 + DECOUPLE_W, y0 + DECOUPLE_L)
    box("met4", x0 + 0.2, y0 + 0.2, x0 + DECOUPLE_W - 0.2, y0 + DECOUPLE_L - 0.2)
    count = int((DECOUPLE_W - 1.0) / 0.8) + 1
    for i in range(count):
        for j in range(int((DECOUPLE_L - 1.0) / 0.8) + 1):
            centred("via3", x0 + 0.5 + i * 0.8, y0 + 0.5 + j * 0.8, 0.2, 0.2)
    for i in range(4):
        x = x0 + 2.0 + i * 5.0
        via2(x, 0.5)
        via1(x, 0.5)
    xv = x0 + DECOUPLE_W / 2
    box("met4", xv - 0.4, y0 + DECOUPLE_L - 0.2, xv + 0.4, vcmd_y + 0.2)
    via3(xv, vcmd_y)
    via2(xv, vcmd_y)
    connect("VCMD", xv, vcmd_y)
    return x0 + DECOUPLE_W + 0.5


def shared_taps():
    uses = [net for _, _, stages in FOLDERS for row in stages for net in row[:2]]
    return [net for net in TAPS if uses.count(net) > 1]


def line_y(index):
    return LINE_BASE + index * LINE_PITCH


def lines(vdd_y):
    """one met2 line for each net with several connections, met3 risers to it from each"""
    heights = {net: line_y(i) for i, net in enumerate(OUTPUTS + shared_taps())}
    heights["VDD"] = vdd_y
    for net in TAPS:
        if net not in heights:
            (x, y), = connections[net]
            label("met2", net, x, y)
    for net, y in heights.items():
        if net not in connections:
            sys.exit(f"no connection to {net}")
        xs = [x for x, _ in connections[net]]
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        width = 0.6 if net == "VDD" else LINE_WIDTH
        box("met2", x1, y - width / 2, x2, y + width / 2)
        label("met2", net, x1 + 0.3, y)
        for x, y0 in connections[net]:
            if abs(y0 - y) > 1e-6:
                via2(x, y0)
                box("met3", x - RISER_WIDTH / 2, min(y0, y) - 0.2, x + RISER_WIDTH / 2, max(y0, y) + 0.2)
                via2(x, y)


def vss_rail(x1, x2):
    box("tap", x1, 0.2, x2, 0.8)
    box("psdm", x1 - 0.125, 0.075, x2 + 0.125, 0.925)
    box("li", x1, 0.2, x2, 0.8)
    box("met1", x1, 0, x2, RAIL_TOP)
    count = int((x2 - x1 - 0.5) / 0.34) + 1
    for i in range(count):
        centred("licon", x1 + 0.25 + i * 0.34, 0.5, 0.17, 0.17)
    count = int((x2 - x1 - 0.5) / 0.36) + 1
    for i in range(count):
        centred("mcon", x1 + 0.25 + i * 0.36, 0.5, 0.17, 0.17)
    label("met1", "VSS", x1 + 0.5, 0.5)


def tap_strip(x):
    """substrate tap between columns, for latch-up distance to the tops of the quads"""
    y2 = QUAD_BOTTOM + PAIR_W / PAIR_FINGERS
    box("tap", x - 0.17, 0.2, x + 0.17, y2)
    box("psdm", x - 0.295, 0.075, x + 0.295, y2 + 0.125)
    column_of_cuts("licon", x, 0.8, y2 - 0.1, 0.17, 0.34)
    box("li", x - 0.145, 0.2, x + 0.145, y2)


def main(path):
    # stage row, the folders in order, then the cmref sink
    x = 0.0
    tap_strip(x - COLUMN_GAP / 2)
    for _, _, stages in FOLDERS:
        for pg, ng, outp, outn, tail_gate in stages:
            x = stage(x, pg, ng, outp, outn, tail_gate) + COLUMN_GAP
            tap_strip(x - COLUMN_GAP / 2)
    row_end = sink(x)
    box("met2", -0.5, NB_RAIL - 0.3, row_end, NB_RAIL + 0.3)
    label("met2", "NB", 0.0, NB_RAIL)

    # loads and ring above the lines, the ring in the middle so that every folder output stays short
    count = len(OUTPUTS) + len(shared_taps())
    upper = line_y(count) + 1.0 + RESISTOR_HEAD + 0.5
    vdd_y = upper + max(LOAD_L, RING_L) + RESISTOR_HEAD + 1.0
    ring_width = (len(RING) + 2) * (RING_W + RESISTOR_GAP) - RESISTOR_GAP
    group_width = 6 * (LOAD_W + RESISTOR_GAP) - RESISTOR_GAP
    half = len(FOLDERS) // 2
    start = (row_end - ring_width) / 2 - half * (group_width + ARRAY_GAP)
    for outp, outn, _ in FOLDERS[:half]:
        start = folder_loads(start, upper, outp, outn, vdd_y) + ARRAY_GAP
    start = ring(start, upper, vdd_y) + ARRAY_GAP
    for outp, outn, _ in FOLDERS[half:]:
        start = folder_loads(start, upper, outp, outn, vdd_y) + ARRAY_GAP

    # cmref string and its decoupling beside the row
    x = cmref_chain(row_end + ARRAY_GAP) + ARRAY_GAP
    right = decoupling(x, line_y(OUTPUTS.index("VCMD")))
    vss_rail(-COLUMN_GAP, right)
    lines(vdd_y)
    box("boundary", -COLUMN_GAP - 0.5, -0.5, right + 0.5, vdd_y + 1.0)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
