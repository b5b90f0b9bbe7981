import pathlib
import sys

import klayout.db as db

# device sizes, as in the schematic
PAIR_W = 36.0
PAIR_L = 0.35
PAIR_FINGERS = 2  # per side, so each pair is one quad A B B A
TAIL_W = 27.0
TAIL_L = 8.0  # one finger
CASCODE_W = 40.0
CASCODE_L = 0.15
CASCODE_FINGERS = 4  # fingers of 7 um and more keep the schematic's model bin
BLEED_W = 20.0
BLEED_L = 8.0
BLEED_UNITS = 4  # per side
BIAS_W = 13.5  # one finger, since two of 6.75 um would fall in another model bin
BIAS_L = 8.0
CMREF_CASCODE_W = 20.0
CMREF_CASCODE_FINGERS = 2
CMREF_SINK_W = 6.75
CMREF_SINK_L = 8.0
CMREF_SINKS = 7
CMREF_BLEED_W = 10.0
CMREF_BLEEDS = 4
LOAD_W = 2.85
LOAD_L = 24.0
RING_W = 1.41
RING_L = 10.2
DELAY_W = 0.69
DELAY_L = 6.7
DROP_W = 1.41
DROP_L = 32.0
DECOUPLE_W = 20.0
DECOUPLE_L = 20.0

# stages of each folder as (PG, NG, stage OUTP, stage OUTN, tail gate)
FOLDERS = [
    [
        ("P24", "N1", "SUMN", "SUMP", "NB"),
        ("P20", "N5", "SUMP", "SUMN", "NB"),
        ("P16", "N9", "SUMN", "SUMP", "NB"),
        ("P12", "N13", "SUMP", "SUMN", "NB"),
        ("P8", "N17", "SUMN", "SUMP", "NB"),
        ("P4", "N21", "SUMP", "SUMN", "NB"),
        ("P0", "N25", "SUMN", "SUMP", "NB"),
    ],
    [
        ("P23", "N2", "SUMN", "SUMP", "NB"),
        ("P19", "N6", "SUMP", "SUMN", "NB"),
        ("P15", "N10", "SUMN", "SUMP", "NB"),
        ("P11", "N14", "SUMP", "SUMN", "NB"),
        ("P7", "N18", "SUMN", "SUMP", "NB"),
        ("P3", "N22", "SUMP", "SUMN", "NB"),
        ("P0", "N25", "SUMN", "SUMN", "NB"),
        ("P0", "N25", "SUMP", "SUMP", "VSS"),
    ],
    [
        ("P22", "N3", "SUMN", "SUMP", "NB"),
        ("P18", "N7", "SUMP", "SUMN", "NB"),
        ("P14", "N11", "SUMN", "SUMP", "NB"),
        ("P10", "N15", "SUMP", "SUMN", "NB"),
        ("P6", "N19", "SUMN", "SUMP", "NB"),
        ("P2", "N23", "SUMP", "SUMN", "NB"),
        ("P25", "N0", "SUMN", "SUMN", "NB"),
        ("P25", "N0", "SUMP", "SUMP", "VSS"),
    ],
    [
        ("P25", "N0", "SUMP", "SUMN", "NB"),
        ("P21", "N4", "SUMN", "SUMP", "NB"),
        ("P17", "N8", "SUMP", "SUMN", "NB"),
        ("P13", "N12", "SUMN", "SUMP", "NB"),
        ("P9", "N16", "SUMP", "SUMN", "NB"),
        ("P5", "N20", "SUMN", "SUMP", "NB"),
        ("P1", "N24", "SUMP", "SUMN", "NB"),
    ],
]

# bleed units of a folder, interdigitated
BLEED_ORDER = ["SUMP", "SUMN", "SUMN", "SUMP", "SUMP", "SUMN", "SUMN", "SUMP"]

TAPS = [f"P{k}" for k in range(26)] + [f"N{k}" for k in range(26)]
RING = [f"S{k}P" for k in range(16)] + [f"S{k}N" for k in range(16)]
PORTS = ["VDD", "VSS", "NB", "VCMD"] + TAPS + RING

# drawing grid
SOURCE_DRAIN = 0.6
COLUMN_GAP = 1.7
COLUMN = 2 * SOURCE_DRAIN + TAIL_L + COLUMN_GAP
RESISTOR_GAP = 1.0
DELAY_GAP = 2.5
CASCODE_GAP = 3.0
ARRAY_GAP = 4.0
RESISTOR_HEAD = 2.08
LINE_PITCH = 1.0
LINE_WIDTH = 0.4
RISER_WIDTH = 0.4
RISER_SPACE = 0.8

# rows, bottom up
RAIL_TOP = 1.0
TAIL_BOTTOM = 1.8
NB_RAIL = TAIL_BOTTOM + TAIL_W + 0.535
QUAD_BOTTOM = NB_RAIL + 1.865
QUAD_TOP = QUAD_BOTTOM + PAIR_W / PAIR_FINGERS
LINE_BASE = QUAD_TOP + 3.3
LEFT = -COLUMN_GAP - 3.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "boundary": (235, 4),
}


class Pin:
    def __init__(self, net, x, y, low, high, kind):
        self.net, self.x, self.y, self.low, self.high = net, x, y, low, high
        self.kind = kind or ("met3" if y < QUAD_TOP + 2.0 else "met4")


def reset():
    global layout, top, layer, pins, obstacles
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    pins = []
    obstacles = []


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


def row_of_cuts(name, x1, x2, y, size, pitch):
    count = int((x2 - x1 - size) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        centred(name, start + i * pitch, y, size, size)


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


def connect(net, x, y, low=None, high=None, kind=None):
    """a point of net on met2, which may move along met2 between low and high to find a free riser"""
    pins.append(Pin(net, x, y, x if low is None else low, x if high is None else high, kind))


def source_drain(x, y1, y2):
    column_of_cuts("licon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.34)
    box("li", x - 0.145, y1, x + 0.145, y2)
    column_of_cuts("mcon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.36)
    box("met1", x - 0.16, y1, x + 0.16, y2)


def fingers(x0, y0, width, length, count, implant="nsdm", dummies=False):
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
    box(implant, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + width + 0.125)
    for x in regions:
        source_drain(x, y0, y0 + width)
    return regions, gates


def tap_strip(x, y1, y2, implant="psdm", cuts=None):
    """vertical tap, contacted between cuts (y from, y to) where it meets a contacted bar"""
    box("tap", x - 0.17, y1, x + 0.17, y2)
    box(implant, x - 0.295, y1 - 0.125, x + 0.295, y2 + 0.125)
    c1, c2 = cuts or (y1, y2)
    column_of_cuts("licon", x, c1 + 0.2, c2 - 0.2, 0.17, 0.34)
    box("li", x - 0.145, y1, x + 0.145, y2)


def tap_bar(x1, x2, y, implant="psdm"):
    """horizontal tap with its first metal, 0.34 um high"""
    box("tap", x1, y - 0.17, x2, y + 0.17)
    box(implant, x1 - 0.125, y - 0.295, x2 + 0.125, y + 0.295)
    box("li", x1, y - 0.145, x2, y + 0.145)
    row_of_cuts("licon", x1 + 0.25, x2 - 0.25, y, 0.17, 0.34)
    row_of_cuts("mcon", x1 + 0.25, x2 - 0.25, y, 0.17, 0.36)
    box("met1", x1, y - 0.2, x2, y + 0.2)


def tail_device(xc, gate_net, width, length):
    """one-finger nfet of the tail row, source on VSS, gate contact under the NB rail"""
    total = 2 * SOURCE_DRAIN + length
    regions, gates = fingers(xc - total / 2, TAIL_BOTTOM, width, length, 1)
    x = gates[0]
    box("poly", x - length / 2, TAIL_BOTTOM - 0.13, x + length / 2, NB_RAIL + 0.185)
    poly_contact(x, NB_RAIL)
    box("met1", regions[0] - 0.16, 0, regions[0] + 0.16, TAIL_BOTTOM)
    if gate_net == "NB":
        via1(x, NB_RAIL)
    else:
        box("met1", regions[0] - 0.16, NB_RAIL - 0.2, x, NB_RAIL + 0.2)
        box("met1", regions[0] - 0.16, TAIL_BOTTOM, regions[0] + 0.16, NB_RAIL + 0.2)
    return regions


def stage(x0, pg, ng, outp, outn, tail_gate):
    """common-centroid quad A B B A with a dummy gate at each end, its tail below"""
    count = 2 * PAIR_FINGERS + 2
    quad_width = (count + 1) * SOURCE_DRAIN + count * PAIR_L
    qx = x0 + (COLUMN - COLUMN_GAP - quad_width) / 2
    regions, gates = fingers(qx, QUAD_BOTTOM, PAIR_W / PAIR_FINGERS, PAIR_L, count, dummies=True)
    half = PAIR_L / 2
    left, right = qx, qx + quad_width

    # dummy gates on VSS, down past the tail to the rail
    for x in (gates[0], gates[-1]):
        box("poly", x - half, QUAD_BOTTOM - 0.85, x + half, QUAD_TOP + 0.13)
        poly_contact(x, QUAD_BOTTOM - 0.665)
        box("met1", x - 0.325, 0, x + 0.325, QUAD_BOTTOM - 0.415)

    # gates A (PG) contacted low, B (NG) high
    side_a = [gates[1], gates[-2]]
    side_b = gates[2:-2]
    y_a, y_b = QUAD_TOP + 0.5, QUAD_TOP + 1.5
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
    connect(pg, (side_a[0] + regions[1]) / 2, y_a, side_a[0], side_a[-1])
    connect(ng, regions[-1] + 0.2, y_b, side_b[0], regions[-1] + 0.2)

    # drains, A outside and B in the middle
    middle = len(regions) // 2
    y_outer, y_inner = QUAD_TOP - 0.6, QUAD_TOP - 2.1
    for x in (regions[0], regions[-1]):
        via1(x, y_outer)
    box("met2", left + 0.1, y_outer - 0.2, right - 0.1, y_outer + 0.2)
    connect(outn, gates[0], y_outer, left + 0.3, right - 0.3)
    via1(regions[middle], QUAD_TOP - 1.6)
    box("met2", regions[middle] - 0.25, y_inner - 0.25, regions[middle] + 0.25, QUAD_TOP - 1.35)
    connect(outp, regions[middle], y_inner, left + 0.3, right - 0.3)

    # sources to the tail drain on met2, which crosses the dummies' drops
    bar = QUAD_BOTTOM - 0.6
    for x in regions[1:-1:2]:
        box("met1", x - 0.16, bar - 0.2, x + 0.16, QUAD_BOTTOM)
        via1(x, bar)
    tail = tail_device(x0 + (COLUMN - COLUMN_GAP) / 2, tail_gate, TAIL_W, TAIL_L)
    box("met1", tail[1] - 0.16, TAIL_BOTTOM + TAIL_W, tail[1] + 0.16, bar + 0.2)
    via1(tail[1], bar)
    box("met2", regions[1] - 0.2, bar - 0.2, tail[1] + 0.2, bar + 0.2)
    tap_strip(x0 - COLUMN_GAP / 2, 0.2, QUAD_TOP, cuts=(1.0, QUAD_TOP))
    return x0 + COLUMN


def sink(x0, width, length, drain):
    """one-finger nfet of the tail row with its drain raised to a pin above the NB rail"""
    regions = tail_device(x0 + (COLUMN - COLUMN_GAP) / 2, "NB", width, length)
    y = QUAD_BOTTOM + 1.0
    box("met1", regions[1] - 0.16, TAIL_BOTTOM + width, regions[1] + 0.16, y + 0.2)
    via1(regions[1], y)
    if drain:
        connect(drain, regions[1], y, regions[1] - 2.0, regions[1])
    tap_strip(x0 - COLUMN_GAP / 2, 0.2, QUAD_TOP, cuts=(1.0, QUAD_TOP))
    return x0 + COLUMN, regions[1], y


def cascode(x0, y0, width, length, count, gate, source, drain):
    """nfet fingers with sources joined below, drains on met2 and gates on a poly bar above"""
    regions, gates = fingers(x0, y0, width / count, length, count)
    top_y = y0 + width / count
    gate_y = top_y + 0.55
    for x in gates:
        box("poly", x - length / 2, y0 - 0.13, x + length / 2, gate_y)
    box("poly", gates[0] - 0.3, gate_y - 0.2, gates[-1] + 0.3, gate_y + 0.2)
    box("npc", gates[0] - 0.4, gate_y - 0.2, gates[-1] + 0.4, gate_y + 0.2)
    for x in gates:
        centred("licon", x, gate_y, 0.17, 0.17)
        centred("li", x, gate_y, 0.33, 0.41)
        centred("mcon", x, gate_y, 0.17, 0.17)
    box("met1", gates[0] - 0.2, gate_y - 0.25, gates[-1] + 0.2, gate_y + 0.25)
    via1(gates[0], gate_y)
    left, right = regions[0] - 1.2, regions[-1] + 1.2
    connect(gate, gates[0], gate_y, left, right)

    sources, drains = regions[::2], regions[1::2]
    for x in sources:
        box("met1", x - 0.16, y0 - 0.7, x + 0.16, y0)
    box("met1", sources[0] - 0.16, y0 - 0.7, sources[-1] + 0.16, y0 - 0.3)
    via1(sources[0], y0 - 0.5)
    connect(source, sources[0], y0 - 0.5, left, right)
    drain_y = y0 + width / count / 2
    for x in drains:
        via1(x, drain_y)
    box("met2", drains[0] - 0.2, drain_y - 0.2, drains[-1] + 0.2, drain_y + 0.2)
    connect(drain, drains[0], drain_y, left, right)
    return regions[-1] + SOURCE_DRAIN / 2


def cascode_pair(x0, y0, devices, finger_width, count):
    """cascodes side by side between substrate tap strips, the taps joined below"""
    x = x0
    strips = [x]
    for gate, source, drain in devices:
        x = cascode(x + CASCODE_GAP / 2, y0, finger_width * count, CASCODE_L, count, gate, source, drain)
        x += CASCODE_GAP / 2
        strips.append(x)
    height = finger_width + 0.8
    for xs in strips:
        tap_strip(xs, y0 - 1.6, y0 + height, cuts=(y0 - 1.2, y0 + height))
    tap_bar(strips[0] - 0.17, strips[-1] + 0.17, y0 - 1.6)
    via1(strips[0] + 0.6, y0 - 1.6)
    connect("VSS", strips[0] + 0.6, y0 - 1.6, strips[0] + 0.6, strips[-1] - 0.6)
    return x + 0.5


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


def resistor_array(x0, y0, width, length, count, gap=RESISTOR_GAP):
    """one implant and marker region over a row of bars with a dummy at each end on VSS"""
    pitch = width + gap
    centres = [x0 + width / 2 + i * pitch for i in range(count)]
    for x in centres:
        bottom, upper = resistor(x, y0, width, length)
    x1, x2 = x0, x0 + (count - 1) * pitch + width
    y1, y2 = y0 - RESISTOR_HEAD, y0 + length + RESISTOR_HEAD
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    for x, reach in ((centres[0], -2.0), (centres[-1], 2.0)):
        via1(x, bottom)
        via1(x, upper)
        box("met2", x - 0.2, bottom, x + 0.2, upper)
        connect("VSS", x, bottom, min(x, x + reach), max(x, x + reach))
    return centres[1:-1], bottom, upper, x2


def head(net, x, y, pitch):
    """a pin on a resistor head, free to move half a pitch on met2"""
    via1(x, y)
    reach = pitch / 2 - 0.35
    connect(net, x, y, x - reach, x + reach)


def join(x1, x2, y):
    box("met1", x1, y - 0.5, x2, y + 0.5)


def folder_loads(x0, y0, outp, outn):
    """the two loads of one folder interdigitated P N N P between dummies"""
    bars, bottom, upper, right = resistor_array(x0, y0, LOAD_W, LOAD_L, 6)
    p1, n1, n2, p2 = bars
    pitch = LOAD_W + RESISTOR_GAP
    join(p1, n1, upper)
    via1(p1, upper)
    connect("VDD", p1, upper, p1, n1)
    join(n1, n2, bottom)
    via1(p1, bottom - 0.7)
    via1(p2, bottom - 0.7)
    box("met2", p1 - 0.2, bottom - 0.9, p2 + 0.2, bottom - 0.5)
    head(outn, n2, upper, pitch)
    head(outp, p2, upper, pitch)
    return right


def delays(x0, y0, pairs):
    """detector delay resistors from each folder output to its ring tap"""
    bars, bottom, upper, right = resistor_array(x0, y0, DELAY_W, DELAY_L, len(pairs) + 2, DELAY_GAP)
    pitch = DELAY_W + DELAY_GAP
    for x, (source, target) in zip(bars, pairs):
        head(source, x, bottom, pitch)
        head(target, x, upper, pitch)
    return right


def ring_node(name):
    """the folder outputs take every fourth place on the ring, the detectors' S0, S4, S8, S12 hang off delays"""
    k = int(name[1:-1])
    return f"F{k // 4}{name[-1]}" if k % 4 == 0 else name


def ring(x0, y0):
    """the 32 ring resistors as one snake, joints alternately at the top and the bottom"""
    bars, bottom, upper, right = resistor_array(x0, y0, RING_W, RING_L, len(RING) + 2)
    for i in range(len(RING) - 1):
        node = ring_node(RING[i + 1])
        y = upper if i % 2 == 0 else bottom
        join(bars[i], bars[i + 1], y)
        xm = (bars[i] + bars[i + 1]) / 2
        if node in PORTS:
            label("met1", node, xm, y)
        else:
            via1(xm, y)
            connect(node, xm, y, xm - 0.5, xm + 0.5)

    # F0P closes the ring from the last bar back to the first
    wrap = bottom - 0.7
    for x in (bars[0], bars[-1]):
        via1(x, wrap)
    box("met2", bars[0] - 0.2, wrap - 0.2, bars[-1] + 0.2, wrap + 0.2)
    connect("F0P", bars[0], wrap, bars[0], bars[-1])
    return right


def cmref_string(x0, y0):
    """four load bars from VDD to VCMD between dummies"""
    bars, bottom, upper, right = resistor_array(x0, y0, LOAD_W, LOAD_L, 6)
    pitch = LOAD_W + RESISTOR_GAP
    head("VDD", bars[0], upper, pitch)
    join(bars[0], bars[1], bottom)
    join(bars[1], bars[2], upper)
    join(bars[2], bars[3], bottom)
    head("VCMD", bars[3], upper, pitch)
    return right


def drop(x0, y0, low_net):
    """cascode gate drop resistor from VDD between dummies"""
    bars, bottom, upper, right = resistor_array(x0, y0, DROP_W, DROP_L, 3)
    pitch = DROP_W + RESISTOR_GAP
    head(low_net, bars[0], bottom, pitch)
    head("VDD", bars[0], upper, pitch)
    return right


def decoupling(x0, y0, top_net, bottom_net):
    """MIM with the bottom plate on met3 and the top plate's met4 brought down beside it"""
    box("met3", x0 - 0.5, y0 - 1.0, x0 + DECOUPLE_W + 0.5, y0 + DECOUPLE_L + 0.5)
    obstacles.append((bottom_net, x0 - 0.5, y0 - 1.0, x0 + DECOUPLE_W + 0.5, y0 + DECOUPLE_L + 0.5))
    box("capm", x0, y0, x0 + DECOUPLE_W, y0 + DECOUPLE_L)
    box("met4", x0 + 0.2, y0 + 0.2, x0 + DECOUPLE_W - 0.2, y0 + DECOUPLE_L - 0.2)
    for i in range(int((DECOUPLE_W - 1.0) / 0.8) + 1):
        for j in range(int((DECOUPLE_L - 1.0) / 0.8) + 1):
            centred("via3", x0 + 0.5 + i * 0.8, y0 + 0.5 + j * 0.8, 0.2, 0.2)
    xb = x0 + 2.0
    via2(xb, y0 - 0.6)
    connect(bottom_net, xb, y0 - 0.6, kind="met3")
    xt = x0 + DECOUPLE_W - 2.0
    box("met4", xt - 0.4, y0 - 2.1, xt + 0.4, y0 + 0.4)
    via3(xt, y0 - 1.9)
    via2(xt, y0 - 1.9)
    connect(top_net, xt, y0 - 1.9, kind="met4")
    return x0 + DECOUPLE_W + 0.5


def pfet(x0, y0, width, rail_y, diode):
    """one-finger pfet, gate contact on the rail below, source up to the VDD rail, drain region x"""
    regions, gates = fingers(x0, y0, width, BLEED_L, 1, implant="psdm")
    x = gates[0]
    box("poly", x - BLEED_L / 2, rail_y - 0.185, x + BLEED_L / 2, y0 + width + 0.13)
    poly_contact(x, rail_y)
    via1(x, rail_y)
    if diode:
        box("met1", regions[1] - 0.16, rail_y - 0.2, regions[1] + 0.16, y0)
        via1(regions[1], rail_y)
    return regions


def pfet_row(x0, y0, rail_y, vdd_y, units):
    """pfets in one n-well, each unit (width, gate net, drain net or None for a diode), drains strapped"""
    x = x0
    drains = {}
    rails = {}
    for width, gate, drain in units:
        regions = pfet(x + COLUMN_GAP / 2, y0, width, rail_y, drain is None)
        box("met1", regions[0] - 0.16, y0 + width, regions[0] + 0.16, vdd_y)
        if drain is not None:
            drains.setdefault(drain, []).append(regions[1])
        rails.setdefault(gate, []).append(regions[0] - 1.0)
        rails[gate].append(regions[1] + 0.5)
        x += COLUMN
        tap_strip(x, y0 - 0.5, vdd_y, implant="nsdm", cuts=(y0 - 0.5, vdd_y - 0.4))
    tap_strip(x0, y0 - 0.5, vdd_y, implant="nsdm", cuts=(y0 - 0.5, vdd_y - 0.4))
    tap_bar(x0 - 0.17, x + 0.17, vdd_y, implant="nsdm")
    box("met1", x0 - 0.17, vdd_y - 0.6, x + 0.17, vdd_y + 0.6)
    box("nwell", x0 - 0.6, y0 - 1.0, x + 0.6, vdd_y + 0.6)

    # drain straps, one height a net
    for i, (net, xs) in enumerate(drains.items()):
        y = y0 + 2.0 + (i % 2) * 1.5
        for xd in xs:
            via1(xd, y)
        box("met2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        connect(net, xs[0], y, min(xs), max(xs))
    for net, xs in rails.items():
        box("met2", min(xs), rail_y - 0.3, max(xs), rail_y + 0.3)
        connect(net, min(xs) + 0.6, rail_y, min(xs) + 0.6, min(xs) + 2.0)
    return x + 0.6


def route(track_count):
    """a met2 line for each net of several pins, met3 risers to it, the lowest lines for the taps"""
    groups = {}
    for pin in pins:
        groups.setdefault(pin.net, []).append(pin)
    for net, members in groups.items():
        if len(members) == 1 and net in PORTS:
            label("met2", net, members[0].x, members[0].y)
    routed = {net: members for net, members in groups.items() if len(members) > 1}

    def rank(net):
        low = [pin.y < QUAD_TOP + 2.0 for pin in routed[net]]
        return (0 if all(low) else 1 if any(low) else 2, min(pin.low for pin in routed[net]))

    tracks, height = [], {}
    for net in sorted(routed, key=rank):
        x1 = min(pin.low for pin in routed[net]) - 0.5
        x2 = max(pin.high for pin in routed[net]) + 0.5
        for i, used in enumerate(tracks):
            if all(x2 + 0.6 < a or x1 - 0.6 > b for a, b in used):
                break
        else:
            tracks.append([])
            i = len(tracks) - 1
        tracks[i].append((x1, x2))
        height[net] = LINE_BASE + i * LINE_PITCH
    if len(tracks) > track_count:
        return len(tracks)

    # risers from the stage row on met3, from above on met4, so that they cross only at line ends
    risers = []
    ends = {}
    # narrow windows first
    for pin in sorted(pins, key=lambda pin: (pin.y > QUAD_TOP + 2.0, pin.high - pin.low)):
        if pin.net not in routed:
            continue
        y = height[pin.net]
        kind = pin.kind
        low, high = min(pin.y, y) - 0.25, max(pin.y, y) + 0.25

        def clear(x):
            for net, other, rx, rl, rh in risers:
                if abs(rx - x) >= RISER_SPACE or (net == pin.net and abs(rx - x) < 0.001):
                    continue
                if other == kind and low < rh + 0.3 and high > rl - 0.3:
                    return False
                if other != kind:
                    pads = (rl + 0.25, rh - 0.25) if other == "met4" else (low + 0.25, high - 0.25)
                    span = (low, high) if other == "met4" else (rl, rh)
                    if any(span[0] - 0.3 < pad < span[1] + 0.3 for pad in pads):
                        return False
            return all(net == pin.net or x + 0.55 < a or x - 0.55 > c or low > d + 0.3 or high < b - 0.3
                       for net, a, b, c, d in obstacles)

        steps = int(round((pin.high - pin.low) / 0.05))
        candidates = sorted((snap(pin.low + k * 0.05) for k in range(steps + 1)), key=lambda c: abs(c - pin.x))
        x = next((c for c in candidates if clear(c)), None)
        if x is None:
            near = [(n, k, round(rx, 2), round(rl, 1), round(rh, 1)) for n, k, rx, rl, rh in risers
                    if abs(rx - pin.x) < 3]
            sys.exit(f"no free riser for {pin.net} at {pin.x:.2f}, {pin.y:.2f}, line {y:.2f}: {near}")
        risers.append((pin.net, kind, x, low, high))
        box("met2", min(x, pin.x) - 0.2, pin.y - 0.2, max(x, pin.x) + 0.2, pin.y + 0.2)
        for end in (pin.y, y):
            via2(x, end)
            if kind == "met4":
                via3(x, end)
        box(kind, x - RISER_WIDTH / 2, low + 0.05, x + RISER_WIDTH / 2, high - 0.05)
        ends.setdefault(pin.net, []).append(x)
    for net, xs in ends.items():
        y = height[net]
        box("met2", min(xs) - 0.3, y - LINE_WIDTH / 2, max(xs) + 0.3, y + LINE_WIDTH / 2)
        if net in PORTS:
            label("met2", net, min(xs), y)
    return len(tracks)


def vss_rail(x1, x2):
    box("tap", x1, 0.2, x2, 0.8)
    box("psdm", x1 - 0.125, 0.075, x2 + 0.125, 0.925)
    box("li", x1, 0.2, x2, 0.8)
    box("met1", x1, 0, x2, RAIL_TOP)
    row_of_cuts("licon", x1 + 0.1, x2 - 0.1, 0.5, 0.17, 0.34)
    row_of_cuts("mcon", x1 + 0.1, x2 - 0.1, 0.5, 0.17, 0.36)
    label("met1", "VSS", x1 + 0.5, 0.5)


def draw(track_count):
    reset()

    # stage row, the folders in order, then the bias and cmref sinks
    x = 0.0
    for k, stages in enumerate(FOLDERS):
        for pg, ng, outp, outn, tail_gate in stages:
            x = stage(x, pg, ng, f"{outp}{k}", f"{outn}{k}", tail_gate)
    for drain in ("PB", "CG", "CMREF_PB", "CMREF_CG"):
        x, _, _ = sink(x, BIAS_W, BIAS_L, drain)
    sinks = []
    for _ in range(CMREF_SINKS):
        x, xd, yd = sink(x, CMREF_SINK_W, CMREF_SINK_L, None)
        sinks.append(xd)
    box("met2", sinks[0] - 0.2, yd - 0.2, sinks[-1] + 0.2, yd + 0.2)
    connect("CMREF_SUM", sinks[0], yd, sinks[0], sinks[-1])
    tap_strip(x - COLUMN_GAP / 2, 0.2, QUAD_TOP, cuts=(1.0, QUAD_TOP))
    row_end = x
    box("met2", -0.5, NB_RAIL - 0.3, row_end - COLUMN_GAP, NB_RAIL + 0.3)
    label("met2", "NB", 0.0, NB_RAIL)

    # cascodes, loads, delays and ring above the lines, the ring in the middle
    middle = LINE_BASE + track_count * LINE_PITCH + 2.5
    body = middle + RESISTOR_HEAD
    casc = middle + 1.8
    x = 0.0
    for k in range(2):
        devices = [("CG", f"SUMP{k}", f"F{k}P"), ("CG", f"SUMN{k}", f"F{k}N")]
        x = cascode_pair(x, casc, devices, CASCODE_W / CASCODE_FINGERS, CASCODE_FINGERS) + ARRAY_GAP
        x = folder_loads(x, body, f"F{k}P", f"F{k}N") + ARRAY_GAP
        x = delays(x, body, [(f"F{k}P", f"S{4 * k}P"), (f"F{k}N", f"S{4 * k}N")]) + ARRAY_GAP
    x = ring(x, body) + ARRAY_GAP
    for k in range(2, 4):
        x = delays(x, body, [(f"F{k}P", f"S{4 * k}P"), (f"F{k}N", f"S{4 * k}N")]) + ARRAY_GAP
        x = folder_loads(x, body, f"F{k}P", f"F{k}N") + ARRAY_GAP
        devices = [("CG", f"SUMP{k}", f"F{k}P"), ("CG", f"SUMN{k}", f"F{k}N")]
        x = cascode_pair(x, casc, devices, CASCODE_W / CASCODE_FINGERS, CASCODE_FINGERS) + ARRAY_GAP

    # core biases and cmref
    x = drop(x, body, "CG") + ARRAY_GAP
    x = cascode_pair(x, casc, [("CMREF_CG", "CMREF_SUM", "VCMD")], CMREF_CASCODE_W / CMREF_CASCODE_FINGERS,
                     CMREF_CASCODE_FINGERS) + ARRAY_GAP
    x = cmref_string(x, body) + ARRAY_GAP
    x = drop(x, body, "CMREF_CG") + ARRAY_GAP
    middle_top = body + DROP_L + RESISTOR_HEAD

    # bleed units in one n-well above, then the decoupling capacitors
    rail_y = middle_top + 1.5
    bottom = rail_y + 1.865
    vdd_y = bottom + BLEED_W + 0.9
    units = []
    for k in range(4):
        units += [(BLEED_W, "PB", f"{side}{k}") for side in BLEED_ORDER]
        if k == 1:
            units.append((BLEED_W, "PB", None))
    units += [(CMREF_BLEED_W, "CMREF_PB", "CMREF_SUM")] * CMREF_BLEEDS
    units.append((BLEED_W, "CMREF_PB", None))
    x = pfet_row(0.0, bottom, rail_y, vdd_y, units) + ARRAY_GAP
    box("met1", LEFT, vdd_y - 0.6, 0.0, vdd_y + 0.6)
    label("met1", "VDD", LEFT + 0.5, vdd_y)
    via1(LEFT + 1.0, vdd_y)
    connect("VDD", LEFT + 1.0, vdd_y, LEFT + 0.3, LEFT + 2.5)
    for top_net, bottom_net in (("PB", "VDD"), ("CG", "VSS"), ("VCMD", "VSS")):
        x = decoupling(x, bottom, top_net, bottom_net) + ARRAY_GAP
    right = max(x, row_end)

    vss_rail(LEFT, right)
    via1(LEFT + 0.5, 0.5)
    connect("VSS", LEFT + 0.5, 0.5, LEFT + 0.3, LEFT + 2.5)
    count = route(track_count)
    box("boundary", LEFT - 0.5, -0.5, right + 0.5, vdd_y + 1.5)
    return count


def main(path):
    count = draw(40)
    if draw(count) != count:
        sys.exit("line count changed")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
