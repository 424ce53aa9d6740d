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
    """Straight wires collected by net: Metal3 columns at one x, Metal4 or Metal5 lines at one y."""

    def __init__(self):
        self.columns = {}
        self.lines = {}

    def column(self, net, x, y):
        self.columns.setdefault((net, snap(x)), []).append(y)

    def line(self, net, y, x, metal=4):
        self.lines.setdefault((net, snap(y), metal), []).append(x)

    def draw(self, cell):
        for (net, x), ys in self.columns.items():
            if max(ys) > min(ys):
                wire(cell, 3, x, min(ys), x, max(ys), TRACK_WIDTH)
        for (net, y, metal), xs in self.lines.items():
            if max(xs) > min(xs):
                wire(cell, metal, min(xs), y, max(xs), y, LINE_WIDTH)


def drop(cell, tracks, net, x, y_from, y_to, metal=4):
    """A Metal3 column from a Metal3 pad down or up to the Metal4 or Metal5 line of its net."""
    tracks.column(net, x, y_from)
    tracks.column(net, x, y_to)
    tracks.line(net, y_to, x, metal)
    via(cell, x, y_to, 3, metal)


TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
LINE_WIDTH = 0.4
LINE_PITCH = 1.0
TRUNK_FIRST = 4.5    # channel centre to the first pair of trunks
TRUNK_PITCH = 2.0
ROW_SHIFT = 4.0      # keeps the two rows' output tracks apart where both cross the channel
TURN_PITCH = 3.0     # the turn's two preamp outputs swing opposite


# STAGE COLUMNS
UNIT_PITCH = 7.6
PATTERN = {1: "AB", 2: "ABBA", 3: "ABBAAB", 4: "ABBABAAB"}   # A and B units from the row's first slot, common centroid
# The preamp outputs run next to the units, beside nets that move with them, with a wide gap between the
# two, whose swings are opposite. The tracks left of them carry no Metal4 pads in the row, so the averaging
# lines from the next column can cross them.
TRACK_ORDER = ["OUTB", "PB", "PA", "INB", "INA", "EA", "EB", "FA", "FB", "TFOLD", "TPRE", "PT", "VCC"]
SPACING = {"OUTB": 1.2, "PB": 1.8, "PA": 1.2}   # to the next track
LEFT_TRACK = -3.6   # OUTA, over the gap to the next column, far from OUTB
FIRST_TRACK = 3.9
RESISTOR_GAP = 0.5   # pSD to pSD
BODY_FIRST = -2.7
NEXT_UNIT = 0.2 + 0.31 + 3.35 + 0.14   # EXTBlock edge to the next column's npn pSD, EXTB.c


class Column:
    """One stage: its units in a column at x0, one Metal3 track a net, its resistors stacked on the right.

    The lower row stacks units and resistors upward from y0, the upper row downward.
    """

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
        self.tracks = {self.net("OUTA"): LEFT_TRACK}
        x = FIRST_TRACK
        for node in named + rest:
            if self.net(node) != "VSS" and self.net(node) not in self.tracks:
                self.tracks[self.net(node)] = x
                x += SPACING.get(node, TRACK_PITCH)
        self.pairs = []
        for collector, _, _ in self.units:
            if not any(collector in pair for pair in self.pairs):
                if self.pairs and len(self.pairs[-1]) == 1:
                    self.pairs[-1].append(collector)
                else:
                    self.pairs.append([collector])
        self.extra = []
        self.x0, self.y0, self.sign, self.far = 0.0, 0.0, 1, 0.0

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

    def draw(self, cell, unit, sizes, tracks, columns, turns):
        """Units, stubs, resistors and their head lines.

        A head whose track lies in the other row goes to `turns`, with the height of the same place in the
        owner's stack, which is free there.
        """
        used = set()
        for slot, (collector, base, emitter) in self.slots(sizes):
            y = self.y0 + self.sign * slot * UNIT_PITCH
            used.add(slot)
            cell.add(gdstk.Reference(unit, (self.x0, y)))
            for net, level, (low, high), centre in ((collector, 1, (1.02, 1.26), 1.14),
                                                    (base, 1, (-1.25, -1.01), -1.13),
                                                    (emitter, 2, (-0.2, 0.2), 0.0)):
                tx = self.x0 + self.tracks[net]
                start = self.x0 + 0.5
                if tx < self.x0:
                    # the Metal1 VSS strap lies to the left, so the stub goes over it on Metal2
                    start, level = self.x0 - 0.6, 2
                    via(cell, start, y + centre, 1, 2)
                rect(cell, METAL[level], start, y + low, tx, y + high)
                via(cell, tx, y + centre, level, 3)
                tracks.column(net, tx, y + centre)
        for slot in range(sum(sizes)):
            if slot not in used:
                dummy_unit(cell, unit, self.x0, self.y0 + self.sign * slot * UNIT_PITCH)
        # both output tracks start at the collector of the folding unit farthest from the channel
        self.far = self.y0 + self.sign * sum(sizes[:-1]) * UNIT_PITCH + 1.14

        x = self.x0 + self.resistor_x()
        along = BODY_FIRST
        for low_net, high_net, w, l in self.resistors + self.extra:
            y = self.y0 + along if self.sign > 0 else self.y0 - along - l
            heads = rppd(cell, x, y, w, l)
            for net, (hx, hy) in zip((low_net, high_net), heads):
                owner = self if net in self.tracks else next(c for c in columns if net in c.tracks)
                via(cell, hx, hy, 1, 4)
                if owner.sign != self.sign:
                    turns.append((net, hx, hy, owner, owner.y0 + owner.sign * self.sign * (hy - self.y0)))
                    continue
                tx = owner.x0 + owner.tracks[net]
                wire(cell, 4, hx, hy, tx, hy, TRACK_WIDTH)
                via(cell, tx, hy, 3, 4)
                tracks.column(net, tx, hy)
            along += l + 2 * (RPPD_HEAD + 0.18) + RESISTOR_GAP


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
    half = len(stages) // 2
    upper, lower = stages[:half], stages[half:]

    # averaging resistors in the left column of their two, the turn's in the lower row
    inner = {net for column in stages for net in column.tracks} - set(ports)
    for name, a, b, w, l in resistors:
        if a in inner and b in inner:
            holders = [c for c in stages if a in c.tracks or b in c.tracks]
            owner = holders[0] if all(c in upper for c in holders) else holders[-1]
            owner.extra.append((a, b, w, l))
    sizes = [max(column.counts()[index] if index < len(column.pairs) else 0 for column in stages)
             for index in range(max(len(column.pairs) for column in stages))]
    span = (sum(sizes) - 1) * UNIT_PITCH

    # ROWS
    # The upper row runs left to right and the lower one back from the right, both with their folding
    # pairs next to the channel between them, so that every output track is short.
    outputs = sorted({tuple(sorted(c.pairs[-1], key=natural)) for c in stages}, key=lambda pair: natural(pair[0]))
    reach = TRUNK_FIRST + (len(outputs) - 1) * TRUNK_PITCH + 0.5
    centre = span + NPN["outline"][3] + reach
    row_width = max(sum(c.width() for c in row) for row in (upper, lower))
    x = 0.0
    for column in upper:
        column.x0, column.y0, column.sign = x, centre + reach - NPN["outline"][1] + span, -1
        x += column.width()
    x = row_width - ROW_SHIFT
    for column in lower:
        x -= column.width()
        column.x0 = x
    dummy_pitch = 2 * NPN["outline"][2] + 0.5
    rows = []
    for row in (upper, lower):
        ordered = sorted(row, key=lambda c: c.x0)
        ends = [ordered[0].x0 - dummy_pitch, ordered[-1].x0 + ordered[-1].width()]
        rows.append((row, ends, row[0].sign))
        for x in ends:
            for slot in range(sum(sizes)):
                dummy_unit(top, unit, x, row[0].y0 + row[0].sign * slot * UNIT_PITCH)
    turns = []
    for column in stages:
        column.draw(top, unit, sizes, tracks, stages, turns)

    # VSS straps, VSS lines and shared taps
    y_outer = {-1: upper[0].y0 + NPN["outline"][3], 1: NPN["outline"][1]}
    uses = {}
    for column in stages:
        for net in column.tracks:
            if net in ports and not net.startswith("M"):
                uses.setdefault(net, set()).add(column.sign)
    shared = sorted((net for net in uses if sum(net in c.tracks for c in stages) > 1), key=natural)
    strap = sum(NPN["strap"]) / 2
    y_line = {}
    for row, ends, sign in rows:
        out = -sign
        y_vss = y_outer[sign] + out * 0.8
        y_edge = y_vss + out * 1.0
        y_line[("VSS", sign)] = y_vss
        for index, net in enumerate(shared):
            y_line[(net, sign)] = y_edge + out * (1.0 + index * LINE_PITCH)
        y_inner = centre - sign * (reach + 0.2)
        for x in [c.x0 for c in row] + ends:
            rect(top, METAL[1], x + NPN["strap"][0], y_vss - out * VIA_PAD / 2, x + NPN["strap"][1], y_inner)
            via(top, x + strap, y_vss, 1, 4)
            tracks.line("VSS", y_vss, x + strap)
        for column in row:
            for net, tx in column.tracks.items():
                if net not in uses:
                    continue
                tracks.column(net, column.x0 + tx, y_edge)
                if net in shared:
                    drop(top, tracks, net, column.x0 + tx, y_edge, y_line[(net, sign)])
                else:
                    label(top, 3, column.x0 + tx, y_edge - out * 0.2, net)

    # turn and row joins at the right end
    right = max(ends[1] for _, ends, _ in rows) + NPN["outline"][2] + 1.0
    for index, (net, hx, hy, owner, y_other) in enumerate(turns):
        x = right + index * TURN_PITCH
        tx = owner.x0 + owner.tracks[net]
        wire(top, 4, hx, hy, x, hy, TRACK_WIDTH)
        wire(top, 4, x, y_other, tx, y_other, TRACK_WIDTH)
        for point, y in ((x, hy), (x, y_other), (tx, y_other)):
            via(top, point, y, 3, 4)
            tracks.column(net, point, y)
    both = ["VSS"] + [net for net in shared if len(uses[net]) == 2]
    for index, net in enumerate(both):
        x = right + len(turns) * TURN_PITCH + index * LINE_PITCH
        for sign in (-1, 1):
            via(top, x, y_line[(net, sign)], 3, 4)
            tracks.column(net, x, y_line[(net, sign)])
            tracks.line(net, y_line[(net, sign)], x)
    label(top, 4, rows[1][1][0] + strap, y_line[("VSS", 1)], "VSS")
    for net in shared:
        sign = 1 if 1 in uses[net] else -1
        y = y_line[(net, sign)]
        label(top, 4, min(tracks.lines[(net, snap(y), 4)]), y, net)

    # FOLDER OUTPUTS
    # Metal5 trunks in the channel, each folder's two mirrored about its centre line. Two partners stay
    # 9 um apart, beyond the extractor's 8 um coupling halo, since their swings are opposite.
    y_trunk = {}
    for index, (first, second) in enumerate(outputs):
        offset = TRUNK_FIRST + index * TRUNK_PITCH
        y_trunk[first], y_trunk[second] = centre + offset, centre - offset
    stubs = dict.fromkeys(y_trunk, 0.0)
    for column in stages:
        for net in column.pairs[-1]:
            drop(top, tracks, net, column.x0 + column.tracks[net], column.far, y_trunk[net], 5)
            stubs[net] += abs(y_trunk[net] - column.far)

    ring = [r for r in resistors if all(net in ports and net.startswith("M") for net in (r[1], r[2]))]
    loads = [r for r in resistors if r not in ring and (r[1] in y_trunk or r[2] in y_trunk)]
    supplies = [r for r in resistors if r not in ring and r not in loads and not (r[1] in inner and r[2] in inner)]
    left = min(ends[0] for _, ends, _ in rows) - NPN["outline"][2] - 3.0
    draw_passives(top, tracks, ring, loads, supplies, outputs, y_trunk, stubs, centre, left,
                  y_line[("VCC", -1)])

    # a folder's two trunks run the same length
    for pair in outputs:
        xs = [x for net in pair for x in tracks.lines[(net, snap(y_trunk[net]), 5)]]
        for net in pair:
            tracks.line(net, y_trunk[net], min(xs), 5)
            tracks.line(net, y_trunk[net], max(xs), 5)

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


def draw_passives(cell, tracks, ring, loads, supplies, outputs, y_trunk, stubs, centre, right, y_vcc_line):
    x_first, x_end, taken = draw_ring(cell, tracks, ring, right, centre, y_trunk)

    # folder loads above the channel, common centroid, a dummy at each end
    by_net = {(a if a in y_trunk else b): (a, b, w, l) for _, a, b, w, l in loads}
    order = [pair[0] for pair in outputs] + [pair[1] for pair in reversed(outputs)]
    w, l = by_net[order[0]][2:]
    row = [None] + [by_net[net] for net in order] + [None]
    pitch = w + 1.2
    left = (x_first + x_end) / 2 - (len(row) * pitch - 1.2) / 2
    y = max(y_trunk.values()) + 2.0
    upper_nets = sorted({b if a in y_trunk else a for a, b, _, _ in by_net.values()}, key=natural)
    y_top = {net: y + l + 1.5 + index * LINE_PITCH for index, net in enumerate(upper_nets)}
    partner = {a: b for pair in outputs for a, b in (pair, pair[::-1])}
    for index, load in enumerate(row):
        x = left + index * pitch
        heads = rppd(cell, x, y, w, l)
        if load is None:
            rect(cell, METAL[1], x + 0.02, heads[0][1] - 0.15, x + w - 0.02, heads[1][1] + 0.15)
            continue
        a, b = load[:2]
        output, upper = (a, b) if a in y_trunk else (b, a)

        # Both loads of a folder drop past the lower of its two trunks, and the one with the shorter
        # stubs in the array goes further by the difference, so the two outputs carry the same wire.
        hx = clear_x(x + 0.3, x + w - 0.3, taken)
        via(cell, hx, heads[0][1], 1, 3)
        drop(cell, tracks, output, hx, heads[0][1], y_trunk[output], 5)
        bottom = min(y_trunk[output], y_trunk[partner[output]])
        tracks.column(output, hx, bottom - max(0.0, stubs[partner[output]] - stubs[output]))
        via(cell, heads[1][0], heads[1][1], 1, 3)
        drop(cell, tracks, upper, heads[1][0], heads[1][1], y_top[upper])

    # common-mode resistors from VCC
    y = max(y_top.values()) + 1.5
    x = left
    w, l = max((r[3], r[4]) for r in supplies)
    y_vcc = y + w + 1.5
    for _, a, b, _, _ in sorted(supplies, key=lambda r: natural(r[1] if r[1] in y_top else r[2])):
        lower, vcc = (a, b) if a in y_top else (b, a)
        heads = rppd(cell, x, y, w, l, along="x")
        for net, (hx, hy), target in ((lower, heads[0], y_top), (vcc, heads[1], {vcc: y_vcc})):
            via(cell, hx, hy, 1, 3)
            drop(cell, tracks, net, hx, hy, target[net])
        x += l + 2 * (RPPD_HEAD + 0.18) + 1.0
    feed = x_first - 2.0
    for y in (y_vcc, y_vcc_line):
        via(cell, feed, y, 3, 4)
        tracks.column("VCC", feed, y)
        tracks.line("VCC", y, feed)
    tracks.line("VCC", y_vcc, x)


def draw_ring(cell, tracks, ring, right, centre, y_trunk):
    """The ring in two rows about the channel's centre line, M0 to M15 above M16 to M31, so that nodes m
    and m + 16 are side by side; it ends at `right`.

    The nodes that close it, M0 and M16, each sit at both ends, where their trunks, which pass over the
    whole ring, join them. Returns the ring's ends and the x of every Metal3 pad in it.
    """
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
    x_first = right - 2.0 - half * pitch
    rows_apart = 2 * 0.18 + 0.8

    taken = []
    for row, y_row, offset, first in ((0, centre + rows_apart / 2, -0.3, 0),
                                      (1, centre - rows_apart / 2 - w, 0.3, half)):
        names = [nodes[(first + j) % len(nodes)] for j in range(half + 1)]
        for j in range(half):
            x = x_first + j * pitch
            segment = segments[first + j]
            rppd(cell, x + gap, y_row, segment[3], segment[4], along="x")
        for j, net in enumerate(names):
            x = x_first + j * pitch
            # the last pad of the lower row moves out, away from the upper row's, whose drop passes it
            out = 1.2 if (row, j) == (1, half) else 0.0
            rect(cell, METAL[1], x - gap + 0.13, y_row + 0.02, x + gap - 0.13 + out, y_row + w - 0.02)
            pad = y_row + w / 2
            via(cell, x + offset + out, pad, 1, 3)
            taken.append(x + offset + out)
            if j < half:
                label(cell, 3, x + offset, pad, net)
            if net in y_trunk:
                drop(cell, tracks, net, x + offset + out, pad, y_trunk[net], 5)
    return x_first, x_first + half * pitch, taken


def main(path, netlist="spice/fold_core.sp", top_name="fold_core"):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    build(netlist, top_name, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
