import os
import sys

import gdstk

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                         "sg13g2_pr.gds")

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

GRID = 0.005
VIA_SIZE = 0.19
VIA_PAD = 0.29  # 0.05 endcap on every side, so no corner rule applies
CONT_SIZE = 0.16
CONT_SPACE = 0.18
WIRE = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def wire(cell, metal, x0, y0, x1, y1, width=WIRE):
    """A straight track on one metal, with square ends half a width past both points."""
    half = width / 2
    if x0 == x1:
        rect(cell, METAL[metal], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif y0 == y1:
        rect(cell, METAL[metal], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError("tracks are straight")


def via(cell, x, y, bottom, top):
    """Via stack at one point from metal `bottom` to metal `top`.

    Every pad is drawn 0.5 um long to meet the 0.144 um2 minimum area of Metal2 and up: along y on
    Metal3, which carries the vertical tracks, and along x on the others.
    """
    for level in range(bottom, top + 1):
        long, short = 0.25, VIA_PAD / 2
        if level == 3:
            rect(cell, METAL[level], x - short, y - long, x + short, y + long)
        else:
            rect(cell, METAL[level], x - long, y - short, x + long, y + short)
    for level in range(bottom, top):
        rect(cell, VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def label(cell, metal, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))


# KIT NPN
def npn_unit(library):
    """The kit's fixed npn13G2 with three contacts on the left side of its substrate ring.

    The ring comes without contacts, and Magic takes the device's substrate from that ring alone,
    so the unit's own contacts must reach the VSS strap that its column draws over them.
    """
    kit = {cell.name: cell for cell in gdstk.read_gds(KIT_CELLS).cells}
    device = kit["npn13G2"]
    for cell in [device] + list(device.dependencies(True)):
        library.add(cell)
    unit = gdstk.Cell("npn13G2_unit")
    unit.add(gdstk.Reference(device))
    for y in NPN["ties"]:
        rect(unit, CONT, NPN["tie_x"] - CONT_SIZE / 2, y - CONT_SIZE / 2, NPN["tie_x"] + CONT_SIZE / 2, y + CONT_SIZE / 2)
    library.add(unit)
    return unit


# Pin and ring places of the kit cell, origin at the emitter
NPN = {
    "collector": (-0.975, 1.02, 0.975, 1.26),  # Metal1
    "base": (-0.925, -1.25, 0.925, -1.01),      # Metal1
    "emitter": (-0.925, -0.77, 0.925, 0.785),   # Metal2
    "outline": (-3.35, -3.33, 3.35, 3.78),      # pSD
    "tie_x": -2.9,                              # middle of the ring's left side
    "ties": (-1.0, 0.0, 1.0),
    "strap": (-3.1, -2.7),                      # Metal1 over the ties
}


# POLY RESISTOR
RPPD_HEAD = 0.43  # body end to poly end: 0.2 to the contacts, 0.16 of contact, 0.07 of poly


def rppd(cell, x, y, w, l, along="y"):
    """An rppd body of w by l with its lower left corner at (x, y), current along `along`.

    Returns the two head centres, on Metal1. The contacts sit exactly 0.2 um from the SalBlock
    edge, which the deck takes as both a minimum and a maximum.
    """
    def place(u0, v0, u1, v1, layer):
        if along == "y":
            rect(cell, layer, x + u0, y + v0, x + u1, y + v1)
        else:
            rect(cell, layer, x + v0, y + u0, x + v1, y + u1)

    place(0, -RPPD_HEAD, w, l + RPPD_HEAD, GATPOLY)
    place(-0.2, 0, w + 0.2, l, SALBLOCK)
    place(0, 0, w, l, POLYRES)
    place(0, 0, w, l, HEATRES)
    place(-0.18, -RPPD_HEAD - 0.18, w + 0.18, l + RPPD_HEAD + 0.18, PSD)
    place(-0.2, -RPPD_HEAD - 0.18, w + 0.2, l + RPPD_HEAD + 0.18, EXTBLOCK)

    count = int((w - 0.14 + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    first = (w - span) / 2
    for v in (-0.36, l + 0.2):
        for index in range(count):
            u = first + index * (CONT_SIZE + CONT_SPACE)
            place(u, v, u + CONT_SIZE, v + CONT_SIZE, CONT)
        place(0.02, v - 0.07, w - 0.02, v + CONT_SIZE + 0.07, METAL[1])

    middle = w / 2
    heads = [(middle, -0.28), (middle, l + 0.28)]
    if along == "y":
        return [(x + u, y + v) for u, v in heads]
    return [(x + v, y + u) for u, v in heads]


def dummy_unit(cell, unit, x, y):
    """A unit with collector, base and emitter strapped to the VSS strap on its left."""
    cell.add(gdstk.Reference(unit, (x, y)))
    strap = NPN["strap"][0]
    rect(cell, METAL[1], x + strap, y + 1.02, x - 0.9, y + 1.26)
    rect(cell, METAL[1], x + strap, y - 1.25, x - 0.9, y - 1.01)
    rect(cell, METAL[1], x + strap, y - 0.2, x - 0.3, y + 0.2)


# SCHEMATIC
def microns(text):
    text = text.lower().rstrip("u")
    return float(text)


def read_netlist(path):
    """{subcircuit: (ports, [(name, nodes, model, params)])}, names as written."""
    lines = []
    with open(path) as source:
        for raw in source:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0] in "Xx":
            plain = [word for word in words if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            cells[current][1].append((plain[0], plain[1:-1], plain[-1], params))
    return cells


def natural(name):
    digits = "".join(ch for ch in name if ch.isdigit())
    return (name.rstrip("0123456789"), int(digits) if digits else -1)


# ROUTING
class Tracks:
    """Straight wires collected by net: Metal3 columns at one x, Metal4 lines at one y."""

    def __init__(self):
        self.columns = {}
        self.lines = {}

    def column(self, net, x, y):
        self.columns.setdefault((net, snap(x)), []).append(y)

    def line(self, net, y, x):
        self.lines.setdefault((net, snap(y)), []).append(x)

    def draw(self, cell):
        for (net, x), ys in self.columns.items():
            if max(ys) > min(ys):
                wire(cell, 3, x, min(ys), x, max(ys), TRACK_WIDTH)
        for (net, y), xs in self.lines.items():
            if max(xs) > min(xs):
                wire(cell, 4, min(xs), y, max(xs), y, LINE_WIDTH)


def drop(cell, tracks, net, x, y_from, y_to):
    """A Metal3 column from a Metal3 pad down or up to the Metal4 line of its net."""
    tracks.column(net, x, y_from)
    tracks.column(net, x, y_to)
    tracks.line(net, y_to, x)
    via(cell, x, y_to, 3, 4)


TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
LINE_WIDTH = 0.4
LINE_PITCH = 1.0


# STAGE COLUMNS
UNIT_PITCH = 7.6
PATTERN = {1: "AB", 2: "ABBA", 3: "ABBAAB", 4: "ABBABAAB"}   # A and B units from the bottom, common centroid
TRACK_ORDER = ["EA", "EB", "INA", "INB", "PA", "PB", "FA", "FB", "OUTA", "OUTB", "TPRE", "TFOLD", "PT", "VCC"]
FIRST_TRACK = 3.9
RESISTOR_GAP = 0.5   # pSD to pSD
BODY_FIRST = -2.7
NEXT_UNIT = 0.2 + 0.31 + 3.35 + 0.14   # EXTBlock edge to the next column's npn pSD, EXTB.c


class Column:
    """One stage: its units in a column at x0, one Metal3 track a net, its resistors stacked on the right."""

    def __init__(self, name, subckt, outside, cells):
        ports, body = cells[subckt]
        self.name = name
        self.outside = dict(zip(ports, outside))
        self.units = [(self.net(c), self.net(b), self.net(e)) for _, (c, b, e, *_), model, _ in body
                      if model.lower() == "npn13g2"]
        self.resistors = [(self.net(a), self.net(b), microns(p["w"]), microns(p["l"]))
                          for _, (a, b, *_), model, p in body if model.lower() == "rppd"]
        named = [node for node in TRACK_ORDER if node in ports or node in self.locals(body)]
        rest = sorted({node for node in self.locals(body) if node not in named and self.net(node) != "VSS"})
        order = [self.net(node) for node in named + rest if self.net(node) != "VSS"]
        self.tracks = {}
        for net in order:
            self.tracks.setdefault(net, FIRST_TRACK + len(self.tracks) * TRACK_PITCH)
        self.pairs = []
        for collector, _, _ in self.units:
            if not any(collector in pair for pair in self.pairs):
                if self.pairs and len(self.pairs[-1]) == 1:
                    self.pairs[-1].append(collector)
                else:
                    self.pairs.append([collector])
        self.extra = []

    def net(self, node):
        return self.outside.get(node, f"{self.name}.{node}")

    @staticmethod
    def locals(body):
        return [node for _, nodes, model, _ in body if model.lower() in ("npn13g2", "rppd") for node in nodes[:3]]

    def counts(self):
        return [sum(1 for c, _, _ in self.units if c in pair) for pair in self.pairs]

    def width(self):
        widest = max(w for _, _, w, _ in self.resistors + self.extra)
        return self.resistor_x() + widest + NEXT_UNIT

    def resistor_x(self):
        return max(self.tracks.values()) + TRACK_WIDTH / 2 + 0.6 + 0.2

    def slots(self, sizes):
        """Slot of every unit, pairs in the slot groups `sizes`, patterns centred in their groups."""
        placed, start = [], 0
        for pair, size in zip(self.pairs, sizes):
            units = [unit for unit in self.units if unit[0] in pair]
            sides = {letter: [unit for unit in units if unit[0] == collector] for letter, collector in zip("AB", pair)}
            pattern = PATTERN[len(sides["A"])]
            first = start + (size - len(pattern)) // 2
            for offset, letter in enumerate(pattern):
                placed.append((first + offset, sides[letter].pop()))
            start += size
        return placed

    def draw(self, cell, unit, x0, sizes, tracks, columns):
        """Units, stubs, resistors and their head lines; returns the top of the column."""
        used = set()
        for slot, (collector, base, emitter) in self.slots(sizes):
            y = slot * UNIT_PITCH
            used.add(slot)
            cell.add(gdstk.Reference(unit, (x0, y)))
            for net, level, (low, high), centre in ((collector, 1, (1.02, 1.26), 1.14),
                                                    (base, 1, (-1.25, -1.01), -1.13),
                                                    (emitter, 2, (-0.2, 0.2), 0.0)):
                tx = x0 + self.tracks[net]
                rect(cell, METAL[level], x0 + 0.5, y + low, tx + VIA_PAD / 2, y + high)
                via(cell, tx, y + centre, level, 3)
                tracks.column(net, tx, y + centre)
        for slot in range(sum(sizes)):
            if slot not in used:
                dummy_unit(cell, unit, x0, slot * UNIT_PITCH)

        x = x0 + self.resistor_x()
        y = BODY_FIRST
        for low_net, high_net, w, l in self.resistors + self.extra:
            heads = rppd(cell, x, y, w, l)
            for net, (hx, hy) in zip((low_net, high_net), heads):
                owner = self if net in self.tracks else next(c for c in columns if net in c.tracks)
                tx = columns[owner] + owner.tracks[net]
                via(cell, hx, hy, 1, 4)
                wire(cell, 4, hx, hy, tx, hy, TRACK_WIDTH)
                via(cell, tx, hy, 3, 4)
                tracks.column(net, tx, hy)
            y += l + 2 * (RPPD_HEAD + 0.18) + RESISTOR_GAP
        return max((sum(sizes) - 1) * UNIT_PITCH + NPN["outline"][3], y - RESISTOR_GAP - RPPD_HEAD - 0.18)


# TOP
def build(netlist, top_name, path):
    cells = read_netlist(netlist)
    ports, body = cells[top_name]
    library = gdstk.Library(top_name)
    unit = npn_unit(library)
    top = gdstk.Cell(top_name)
    tracks = Tracks()

    stages = [Column(name, model, nodes, cells) for name, nodes, model, _ in body if model in cells]
    resistors = [(name, nodes[0], nodes[1], microns(p["w"]), microns(p["l"]))
                 for name, nodes, model, p in body if model.lower() == "rppd"]
    inner = {net for column in stages for net in column.tracks} - set(ports)
    for name, a, b, w, l in resistors:
        if a in inner and b in inner:
            next(c for c in stages if a in c.tracks or b in c.tracks).extra.append((a, b, w, l))
    sizes = [max(column.counts()[index] if index < len(column.pairs) else 0 for column in stages)
             for index in range(max(len(column.pairs) for column in stages))]
    height = (sum(sizes) - 1) * UNIT_PITCH

    # row of columns, a dummy column at each end
    dummy_pitch = 2 * NPN["outline"][2] + 0.5
    x0 = {}
    x = 0.0
    for column in stages:
        x0[column] = x
        x += column.width()
    ends = [-dummy_pitch, x]
    for x in ends:
        for slot in range(sum(sizes)):
            dummy_unit(top, unit, x, slot * UNIT_PITCH)
    column_top = max(column.draw(top, unit, x0[column], sizes, tracks, x0) for column in stages)

    # VSS strap on every column, one line under the row
    strap = (NPN["strap"][0] + NPN["strap"][1]) / 2
    y_vss = NPN["outline"][1] - 0.8
    y_edge = y_vss - 1.0
    for x in list(x0.values()) + ends:
        rect(top, METAL[1], x + NPN["strap"][0], y_vss - VIA_PAD / 2, x + NPN["strap"][1],
             height + NPN["outline"][3] - 0.2)
        via(top, x + strap, y_vss, 1, 4)
        tracks.line("VSS", y_vss, x + strap)
    label(top, 4, ends[0] + strap, y_vss, "VSS")

    # lower channel of supply and folder outputs
    # Every collector track rises to the top line, so that all collectors see one vertical length.
    outputs = []
    for column in stages:
        pair = sorted(column.pairs[-1], key=natural)
        if pair not in outputs:
            outputs.append(pair)
    outputs.sort(key=lambda pair: natural(pair[0]))
    channel = ["VCC"] + [net for pair in outputs for net in pair]
    y_channel = {net: column_top + 1.0 + index * LINE_PITCH for index, net in enumerate(channel)}
    y_reach = max(y_channel.values())

    # taps that more than one column takes, joined under the row
    uses = {}
    for column in stages:
        for net in column.tracks:
            if net in ports and net not in y_channel:
                uses[net] = uses.get(net, 0) + 1
    shared = sorted((net for net, count in uses.items() if count > 1), key=natural)
    y_shared = {net: y_edge - 1.0 - index * LINE_PITCH for index, net in enumerate(shared)}
    for column in stages:
        for net, tx in column.tracks.items():
            if net in y_channel:
                via(top, x0[column] + tx, y_channel[net], 3, 4)
                tracks.column(net, x0[column] + tx, y_channel[net])
                tracks.column(net, x0[column] + tx, y_reach if net != "VCC" else y_channel[net])
                tracks.line(net, y_channel[net], x0[column] + tx)
            elif net in ports:
                tracks.column(net, x0[column] + tx, y_edge)
                if net in y_shared:
                    drop(top, tracks, net, x0[column] + tx, y_edge, y_shared[net])
                else:
                    label(top, 3, x0[column] + tx, y_edge + 0.2, net)
    for net, y in y_shared.items():
        label(top, 4, min(tracks.lines[(net, snap(y))]), y, net)
    for net in channel:
        tracks.line(net, y_channel[net], ends[0])
        label(top, 4, ends[0], y_channel[net], net)

    ring = [r for r in resistors if all(net in ports and net.startswith("M") for net in (r[1], r[2]))]
    loads = [r for r in resistors if r not in ring and (r[1] in channel[1:] or r[2] in channel[1:])]
    supplies = [r for r in resistors if r not in ring and r not in loads and not (r[1] in inner and r[2] in inner)]
    if ring or loads:
        middle = x0[stages[len(stages) // 2]]
        draw_passives(top, tracks, channel, y_channel, middle, y_reach, ring, loads, supplies, outputs)

    tracks.draw(top)
    library.add(top)
    library.write_gds(path)
    return top


# LOADS AND RING
def clear_x(low, high, taken, space=0.8):
    """The point nearest the middle of [low, high] that keeps `space` from every x in `taken`."""
    middle = (low + high) / 2
    steps = int((high - low) / 2 / 0.1)
    for step in range(steps + 1):
        for x in (middle - step * 0.1, middle + step * 0.1):
            if all(abs(x - other) >= space for other in taken):
                return snap(x)
    raise ValueError("no room for a drop")


def draw_passives(cell, tracks, channel, y_channel, middle, y_reach, ring, loads, supplies, outputs):
    # upper channel, joined to the lower one inside the middle column's unit zone
    y_upper = {net: y_reach + 2.0 + index * LINE_PITCH for index, net in enumerate(channel)}
    for index, net in enumerate(channel):
        x = middle - 2.7 + index * TRACK_PITCH
        for y in (y_channel[net], y_upper[net]):
            via(cell, x, y, 3, 4)
            tracks.column(net, x, y)
            tracks.line(net, y, x)
    zone = (middle - 3.2, middle + 2.6)
    y_base = max(y_upper.values()) + 0.2

    # folder loads: each folder's two loads mirrored about the array's centre, a dummy at each end
    by_net = {(a if a in channel[1:] else b): (a, b, w, l) for _, a, b, w, l in loads}
    order = [pair[0] for pair in outputs] + [pair[1] for pair in reversed(outputs)]
    w, l = by_net[order[0]][2:]
    row = [None] + [by_net[net] for net in order] + [None]
    pitch = w + 1.2
    left = zone[0] - 3.0 - len(row) * pitch
    y = y_base + 2.3
    upper_nets = sorted({b if a in channel[1:] else a for a, b, _, _ in by_net.values()}, key=natural)
    y_top = {net: y + l + 1.5 + index * LINE_PITCH for index, net in enumerate(upper_nets)}
    taken = []
    for index, load in enumerate(row):
        x = left + index * pitch
        heads = rppd(cell, x, y, w, l)
        if load is None:
            rect(cell, METAL[1], x + 0.02, heads[0][1] - 0.15, x + w - 0.02, heads[1][1] + 0.15)
            continue
        a, b = load[:2]
        output, upper = (a, b) if a in channel[1:] else (b, a)
        for net, (hx, hy), target in ((output, heads[0], y_upper), (upper, heads[1], y_top)):
            via(cell, hx, hy, 1, 3)
            drop(cell, tracks, net, hx, hy, target[net])
        taken.append(heads[1][0])

    # common-mode resistors from VCC, above the loads
    y = max(y_top.values()) + 2.5
    supplies = sorted(supplies, key=lambda r: natural(r[1] if r[1] in y_top else r[2]))
    x = left + len(row) * pitch - 1.2
    y_vcc = y + max(r[4] for r in supplies) + 1.5 if supplies else None
    for _, a, b, w, l in supplies:
        x -= w
        lower, upper = (a, b) if a in y_top else (b, a)
        heads = rppd(cell, x, y, w, l)
        hx = clear_x(x, x + w, taken)
        via(cell, hx, heads[0][1], 1, 3)
        drop(cell, tracks, lower, hx, heads[0][1], y_top[lower])
        via(cell, heads[1][0], heads[1][1], 1, 3)
        drop(cell, tracks, upper, heads[1][0], heads[1][1], y_vcc)
        x -= 1.2
    feed = min(x, left) - 1.5
    feeds = [y_upper["VCC"]] + ([y_vcc] if supplies else []) + ([y_top["VCC"]] if "VCC" in y_top else [])
    for y in feeds:
        via(cell, feed, y, 3, 4)
        tracks.column("VCC", feed, y)
        tracks.line("VCC", y, feed)

    if ring:
        draw_ring(cell, tracks, ring, y_upper, zone[1] + 3.0, y_base)


def draw_ring(cell, tracks, ring, y_upper, x_first, y_base):
    """The ring in two rows, the first half above the second, so that nodes m and m + N/2 are side by side."""
    links = {}
    for segment in ring:
        links.setdefault(segment[1], []).append(segment)
        links.setdefault(segment[2], []).append(segment)
    nodes = [min(links, key=natural)]
    segments = []
    while len(segments) < len(ring):
        here = nodes[-1]
        options = [s for s in links[here] if s not in segments]
        segment = min(options, key=lambda s: natural(s[2] if s[1] == here else s[1]))
        segments.append(segment)
        nodes.append(segment[2] if segment[1] == here else segment[1])
    nodes.pop()
    half = len(nodes) // 2
    w = max(s[3] for s in ring)
    l = max(s[4] for s in ring)
    pitch = l + 2 * RPPD_HEAD + 0.7   # keeps pSD and EXTBlock of neighbours 0.34 apart
    gap = (pitch - l) / 2

    y_return_low = y_base + 1.2
    y_low = y_return_low + 1.2
    y_high = y_low + w + 2 * 0.18 + 0.8
    y_return_high = y_high + w + 1.2
    pad_high = y_high + w / 2
    for row, y_row, offset, first in ((0, y_high, -0.3, 0), (1, y_low, 0.3, half)):
        names = [nodes[(first + j) % len(nodes)] for j in range(half + 1)]
        for j in range(half):
            x = x_first + j * pitch
            segment = segments[first + j]
            rppd(cell, x + gap, y_row, segment[3], segment[4], along="x")
        for j, net in enumerate(names):
            x = x_first + j * pitch
            rect(cell, METAL[1], x - gap + 0.13, y_row + 0.02, x + gap - 0.13, y_row + w - 0.02)
            via(cell, x + offset, y_row + w / 2, 1, 3)
            tracks.column(net, x + offset, y_row + w / 2)
            if j < half:
                label(cell, 3, x + offset, y_row + w / 2, net)
            if net in y_upper and j < half:
                tracks.column(net, x + offset, pad_high)
                drop(cell, tracks, net, x + offset, y_row + w / 2, y_upper[net])

    # the two wraps, each back along its own row
    end = x_first + half * pitch
    for net, x_from, x_to, y in ((nodes[half], end - 0.3, x_first + 0.3, y_return_high),
                                 (nodes[0], end + 0.3, x_first - 0.3, y_return_low)):
        for x in (x_from, x_to):
            via(cell, x, y, 3, 4)
            tracks.column(net, x, y)
            tracks.line(net, y, x)


def main(path, netlist="spice/fold_core.sp", top_name="fold_core"):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    build(netlist, top_name, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
