import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "velin_core.gds")

# DEVICE SIZES
# As in cells/*.spice: w and l in um, with the number of parallel copies or series units
Q1_COUNT, Q2_COUNT = 16, 128  # npn13G2 Nx=1
RESISTORS = {  # rppd b=0
    "XR1": (1.0, 38.4, 11),
    "XR2": (1.0, 38.4, 41),
    "XR2_42": (1.0, 30.72, 1),
    "XRT": (1.0, 38.4, 9),
    "XRT_10": (1.0, 36.67, 1),
    "XRB": (1.0, 38.4, 7),
    "XRB_8": (1.0, 40.86, 1),
    "XRZ": (1.0, 150.0, 2),
}
CAPACITORS = {  # cap_cmim
    "XCC": (70.0, 70.0),
    "XCY": (20.0, 20.0),
}
TRANSISTORS = {  # sg13_lv_nmos and sg13_lv_pmos, ng=1
    "XMB": (2.0, 8.0, 1),
    "XMT": (2.0, 8.0, 1),
    "XM1": (16.0, 16.0, 1),
    "XM2": (16.0, 16.0, 1),
    "XM3": (4.0, 8.0, 1),
    "XM4": (4.0, 8.0, 1),
    "XM6": (4.0, 8.0, 8),
    "XM7": (2.0, 8.0, 4),
    "XMSD": (2.0, 64.0, 1),
    "XMSA": (2.0, 64.0, 1),
    "XMSB": (2.0, 64.0, 1),
    "XMN1": (4.0, 8.0, 1),
    "XMN2": (4.0, 2.0, 1),
    "XMSW": (2.0, 0.5, 1),
}

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA = [None, "Via1", "Via2", "Via3", "Via4"]
WIRE = 0.36   # every routed wire below TopMetal1
PITCH = 0.8   # between parallel tracks
GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("velin_core")
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def pcell(name, **params):
    # Each variant is made once and placed as often as needed
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


class Pen:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    def hline(self, metal, x1, x2, y, width=WIRE):
        self.rect(METAL[metal], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=WIRE):
        self.rect(METAL[metal], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, low, high):
        for metal in range(low, high):
            self.rect(VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in range(low, high + 1):
            # A pad inside a stack is 0.4 um wide to meet the metal's minimum area
            half = WIRE / 2 if metal in (low, high) else 0.2
            self.rect(METAL[metal], x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def label(self, net, metal, x, y):
        number, _ = LAYERS[METAL[metal]]
        self.cell.shapes(layout.layer(number, 25)).insert(pya.DText(net, snap(x), snap(y)))


class Block(Pen):
    """A cell of its own, with the ends of its M3 columns where other blocks join them."""

    def __init__(self, name):
        super().__init__(layout.create_cell(name))
        self.exits = {}
        self.origin = (0.0, 0.0)

    def put(self, x, y):
        self.origin = (snap(x), snap(y))
        Pen(top).place(self.cell, x, y)

    def exit(self, net):
        x, y = self.exits[net]
        return self.origin[0] + x, self.origin[1] + y

    @property
    def box(self):
        return self.cell.dbbox().moved(*self.origin)


def tie(pen, x, y, width, height, well=False):
    """A substrate or NWell tie; returns the middle of its Metal1."""
    pen.place(pcell("ntap1" if well else "ptap1", w=um(width), l=um(height)), x, y)
    return x + width / 2, y + height / 2


# BIPOLAR ARRAY
# 14 x 14 npn13G2 at the pitch where neighbours share the p+ ring. The outer ring is
# dummies. Q1 sits on a 4 x 4 lattice with its centroid at the array centre, and Q2
# fills the other slots from the centre out.

def bipolar_array():
    block = Block("bipolar_array")
    npn = pcell("npn13G2", Nx=1)
    size, dx, dy = 14, 5.8, 6.21
    x0, y0 = 1.3 + 3.35, 0.8 + 3.33
    q1 = {(i, j) for i in (2, 5, 8, 11) for j in (2, 5, 8, 11)}
    assert Q1_COUNT == len(q1)
    middle = (size - 1) / 2
    rest = sorted(((i, j) for i in range(1, size - 1) for j in range(1, size - 1) if (i, j) not in q1),
                  key=lambda slot: ((slot[0] - middle) ** 2 + (slot[1] - middle) ** 2, slot))
    q2 = set(rest[:Q2_COUNT])
    assert len(q2) == Q2_COUNT

    # The kit cell's p+ ring spans -3.15 to 3.15 and -3.13 to 3.58 about the emitter
    left_tie = 0.0
    right_tie = x0 + (size - 1) * dx + 3.15 + 0.72
    bottom, height = y0 - 3.13, (size - 1) * dy + 6.71
    columns = {net: right_tie + 0.78 + 1.0 + k * PITCH for k, net in enumerate(("VSS", "C", "A"))}
    for x in (left_tie, right_tie):
        tie(block, x, bottom, 0.78, height)

    tracks = {"C": 2.35, "A": 3.55}
    reach = {"C": [], "A": []}
    for j in range(size):
        yc = y0 + j * dy
        # Emitter rail
        block.rect("Metal2", left_tie, yc - 0.785, columns["VSS"] + WIRE / 2, yc + 0.77)
        for x in (left_tie + 0.39, right_tie + 0.39):
            block.via(x, yc, 1, 2)
        block.via(columns["VSS"], yc, 2, 3)
        for i in range(size):
            xc = x0 + i * dx
            block.place(npn, xc, yc)
            if (i, j) in q1 or (i, j) in q2:
                net = "A" if (i, j) in q1 else "C"
                # Collector to base on both sides of the emitter
                for side in (-1, 1):
                    block.rect("Metal1", xc + side * 0.6, yc - 1.26, xc + side * 0.925, yc + 1.25)
                block.rect("Metal1", xc - WIRE / 2, yc + 1.0, xc + WIRE / 2, yc + tracks[net])
                block.via(xc, yc + tracks[net], 1, 2)
                reach[net].append((xc, yc + tracks[net]))
            else:
                # Dummy, collector, base and emitter shorted
                block.rect("Metal1", xc - 0.925, yc - 1.26, xc + 0.925, yc + 1.25)
    for net, points in reach.items():
        for y in sorted({y for _, y in points}):
            start = min(x for x, row_y in points if row_y == y)
            block.hline(2, start, columns[net], y)
            block.via(columns[net], y, 2, 3)
        block.vline(3, columns[net], 0.0, max(y for _, y in points))
        block.exits[net] = (columns[net], 0.0)
    block.vline(3, columns["VSS"], 0.0, y0 + (size - 1) * dy)
    block.exits["VSS"] = (columns["VSS"], 0.0)
    return block


# RESISTOR ARRAY
# R1, R2 and both string segments interleave in one row of rppd units, mirrored about
# the middle so that every resistor has its centroid there. Two dummies close each end,
# and the three trim units follow on the right. Series links alternate between a track of
# each resistor above the row and one below; ends run to M3 risers on the left.

def interleave(counts):
    half = {name: count // 2 for name, count in counts.items()}
    total = sum(half.values())
    left, placed = [], dict.fromkeys(counts, 0)
    for k in range(total):
        name = max(counts, key=lambda r: (half[r] * (k + 1) / total - placed[r], half[r]))
        left.append(name)
        placed[name] += 1
    odd = sorted((name for name in counts if counts[name] % 2), key=counts.get)
    centre = odd[1::2][::-1] + odd[0::2]
    return left + centre + left[::-1]


def resistor_array():
    block = Block("resistor_array")
    width, length, _ = RESISTORS["XR1"]
    chains = {"XR1": ("B", "C"), "XR2": ("X", "VSS"), "XRT": ("VREF", "TAP"), "XRB": ("TAP", "VSS")}
    assert all(RESISTORS[name][:2] == (width, length) for name in chains)
    unit = pcell("rppd", w=um(width), l=um(length), b=0)
    order = interleave({name: RESISTORS[name][2] for name in chains})
    trims = [name for name in RESISTORS if name.split("_")[0] in chains and "_" in name]
    slots = ["dummy"] * 2 + order + ["dummy"] * 2 + trims
    risers = {net: 0.4 + k * PITCH for k, net in enumerate(("C", "B", "X", "VREF", "TAP", "VSS"))}
    first, step, body = 6.4, 1.2, 5.9
    # The trims stand apart from the row, because their shorter or longer SalBlock would leave notches
    places = [first + k * step for k in range(len(slots) - len(trims))]
    places += [places[-1] + (k + 1) * (step + 0.8) for k in range(len(trims))]
    right_tie = places[-1] + step + 0.8

    below = ["XR1", "XR2", "XRT", "XRB", "VSS", "C"]
    above = ["XR1", "XR2", "XRT", "XRB", "VSS", "TAP", "B", "X", "VREF"]
    track_y = {("bottom", name): body - 1.21 - k * PITCH for k, name in enumerate(below)}
    track_y.update({("top", name): body + length + 1.21 + k * PITCH for k, name in enumerate(above)})
    reach = {key: [] for key in track_y}

    def connect(x, piece_length, side, track):
        y = track_y[side, track]
        head = body - 0.13 if side == "bottom" else body + piece_length + 0.13
        block.rect("Metal1", x + 0.32, head, x + 0.68, y + (WIRE / 2 if side == "top" else -WIRE / 2))
        block.via(x + 0.5, y, 1, 2)
        return x + 0.5

    pieces = {name: [] for name in chains}
    for x, name in zip(places, slots):
        piece_length = RESISTORS[name][1] if name in RESISTORS else length
        block.place(pcell("rppd", w=um(width), l=um(piece_length), b=0) if piece_length != length else unit, x, body)
        if name == "dummy":
            reach["top", "VSS"].append(connect(x, length, "top", "VSS"))
            reach["bottom", "VSS"].append(connect(x, length, "bottom", "VSS"))
        else:
            pieces[name.split("_")[0]].append((x, piece_length))
    for name, (start, end) in chains.items():
        chain = pieces[name]
        reach["top", start].append(connect(*chain[0], "top", start))
        for k in range(len(chain) - 1):
            side = "bottom" if k % 2 == 0 else "top"
            block.hline(2, connect(*chain[k], side, name), connect(*chain[k + 1], side, name), track_y[side, name])
        side = "bottom" if (len(chain) - 1) % 2 == 0 else "top"
        reach[side, end].append(connect(*chain[-1], side, end))

    # The ties reach past the top tracks, which join the bottom VSS track to the top one
    longest = max(RESISTORS[name][1] for name in trims + ["XR1"])
    bottom, top_edge = body - 1.21 - len(below) * PITCH, max(body + longest, track_y["top", above[-1]]) + 0.6
    for x in (first - 1.4, right_tie):
        tie(block, x, bottom + 0.4, 0.78, top_edge - bottom - 0.8)
        for side in ("top", "bottom"):
            reach[side, "VSS"].append(x + 0.39)
            block.via(x + 0.39, track_y[side, "VSS"], 1, 2)
    for (side, track), xs in reach.items():
        if track in risers and side == ("bottom" if track == "C" else "top"):
            xs.append(risers[track])
        if xs:
            block.hline(2, min(xs), max(xs), track_y[side, track])
    for net, x in risers.items():
        side = "bottom" if net == "C" else "top"
        block.via(x, track_y[side, net], 2, 3)
        block.vline(3, x, track_y[side, net], top_edge)
        block.exits[net] = (x, top_edge)
    return block


# TRANSISTOR ROWS
# Sources and drains are tapped below each row and gates above it. The gap between two
# rows holds M2 tracks, first those of the gates below and then those of the taps above,
# so no two stubs meet. An M3 column for each net joins its tracks at one side.
# A row holds ("n" or "p", w, l, source, gate, drain), ("tie", width, net) or
# ("space", width); ("bar", net) is a row of one substrate tie as wide as the block.

def gate_head(pen, x, base, width, length):
    top = base + width
    pen.rect("GatPoly", x + 0.34, top, x + length + 0.34, top + 0.63)
    count = max(1, min(4, int((length + 0.04) / 0.34)))
    for k in range(count):
        pen.rect("Cont", x + 0.41 + k * 0.34, top + 0.4, x + 0.57 + k * 0.34, top + 0.56)
    pen.rect("Metal1", x + 0.34, top + 0.33, x + max(0.7, 0.64 + (count - 1) * 0.34), top + 0.63)
    return x + 0.52, top + 0.33


def transistor_rows(name, rows, columns, exports, side="left"):
    block = Block(name)
    start = 0.4 + len(columns) * PITCH + 0.6 if side == "left" else 0.6

    # Horizontal places
    placed = []
    for row in rows:
        x, items = start, []
        for item in row:
            if item[0] in ("n", "p"):
                items.append((x, item))
                x += item[2] + 0.68 + 1.2
            elif item[0] == "tie":
                items.append((x, item))
                x += item[1] + 1.2
            elif item[0] == "space":
                x += item[1]
            else:
                items.append((x, item))
        placed.append(items)
    right = max(x + (item[2] + 0.68 if item[0] in ("n", "p") else item[1] if item[0] == "tie" else 0)
                for items in placed for x, item in items)
    first_column = 0.4 if side == "left" else right + 1.0
    column_x = {net: first_column + k * PITCH for k, net in enumerate(columns)}

    # Vertical places
    def height(items):
        return max(item[1] if item[0] in ("n", "p") else 0.78 for _, item in items)

    def nets_below(items):
        nets = []
        for _, item in items:
            for net in ([item[3], item[5]] if item[0] in ("n", "p") else [item[-1]]):
                if net not in nets:
                    nets.append(net)
        return nets

    def nets_above(items):
        return list(dict.fromkeys(item[4] for _, item in items if item[0] in ("n", "p")))

    gaps, bases, y = [], [], 0.0
    for k, items in enumerate(placed + [[]]):
        lower = nets_above(placed[k - 1]) if k else []
        upper = nets_below(items) if items else []
        tracks = [("above", k - 1, net) for net in lower] + [("below", k, net) for net in upper]
        first = y + 0.4 + WIRE / 2
        gaps.append({key: first + n * PITCH for n, key in enumerate(tracks)})
        y = first + (len(tracks) - 1) * PITCH + WIRE / 2 + 0.4 if tracks else y + 0.4
        if items:
            bases.append(y)
            tall = height(items)
            y += tall + (0.63 if any(item[0] in ("n", "p") for _, item in items) else 0)
    top_edge = y
    track_y = {key: value for gap in gaps for key, value in gap.items()}
    reach = {key: [] for key in track_y}

    def stub(x, from_y, key):
        y = track_y[key]
        block.rect("Metal1", x - WIRE / 2, from_y, x + WIRE / 2, y + (WIRE / 2 if y > from_y else -WIRE / 2))
        block.via(x, y, 1, 2)
        reach[key].append(x)

    # Devices
    for k, (items, base) in enumerate(zip(placed, bases)):
        for x, item in items:
            if item[0] in ("n", "p"):
                kind, width, length, source, gate, drain = item
                model = "nmos" if kind == "n" else "pmos"
                block.place(pcell(model, w=um(width), l=um(length), ng=1), x, base)
                gate_x, gate_y = gate_head(block, x, base, width, length)
                stub(gate_x, gate_y, ("above", k, gate))
                stub(x + 0.15, base + 0.1, ("below", k, source))
                stub(x + length + 0.53, base + 0.1, ("below", k, drain))
            elif item[0] == "tie":
                _, width, net = item
                well = any(other[0] == "p" for _, other in items)
                tall = height(items)
                middle, _ = tie(block, x, base, width, tall, well)
                stub(middle, base + tall / 2, ("below", k, net))
            else:
                tie(block, start, base, right - start, 0.78)
                for x in (start + 1.0, right - 1.0):
                    stub(x, base + 0.39, ("below", k, item[1]))

    # NWell over the PMOS rows and their gaps
    wells = [k for k, items in enumerate(placed) if any(item[0] == "p" for _, item in items)]
    if wells:
        low = (bases[wells[0]] + max(y for key, y in track_y.items() if key[1] == wells[0] - 1 and key[0] == "above")) / 2
        high = max(y for key, y in track_y.items() if key[1] == wells[-1] and key[0] == "above") + 0.6
        block.rect("NWell", start - 0.6, low, right + 0.6, high)

    # Tracks and columns
    spans = {}
    for key, xs in reach.items():
        if not xs:
            continue
        net, y = key[2], track_y[key]
        block.hline(2, min(xs + [column_x[net]]), max(xs + [column_x[net]]), y)
        block.via(column_x[net], y, 2, 3)
        spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        low, high = min(ys), max(max(ys), min(ys) + 0.4)
        way = exports.get(net, "")
        if way in ("down", "both"):
            low = 0.0
            block.exits[net] = (column_x[net], low)
        if way in ("up", "both"):
            high = top_edge
            block.exits[net + (" up" if way == "both" else "")] = (column_x[net], high)
        block.vline(3, column_x[net], low, high)
        block.exits.setdefault(net, (column_x[net], high))
    return block


def device(kind, name, source, gate, drain, split=1):
    width, length, _ = TRANSISTORS[name]
    return (kind, width / split, length, source, gate, drain)


# OTA
# XM7 flanks XMB in one row and XMT in the next. The input pair is a cross-quad of half
# devices, the load an ABBA row of half devices, and XM6 fills rows of four.

def amplifier():
    assert TRANSISTORS["XM7"][2] % 4 == 0 and TRANSISTORS["XM6"][2] % 4 == 0
    bias = [device("n", "XM7", "VSS", "IBIAS", "GP")] * (TRANSISTORS["XM7"][2] // 4)
    output = [device("p", "XM6", "VDD", "OUT1", "GP")] * 4
    one, two = device("n", "XM1", "TAIL", "A", "N1", 2), device("n", "XM2", "TAIL", "B", "OUT1", 2)
    three, four = device("p", "XM3", "VDD", "N1", "N1", 2), device("p", "XM4", "VDD", "N1", "OUT1", 2)
    substrate, well = ("tie", 0.78, "VSS"), ("tie", 1.0, "VDD")
    rows = [
        [substrate, *bias, device("n", "XMB", "VSS", "IBIAS", "IBIAS"), *bias, substrate],
        [substrate, *bias, device("n", "XMT", "VSS", "IBIAS", "TAIL"), *bias, substrate],
        [substrate, one, two, substrate],
        [substrate, two, one, substrate],
        [well, three, four, four, three, well],
    ]
    rows += [[well, *output, well]] * (TRANSISTORS["XM6"][2] // 4)
    columns = ["TAIL", "N1", "IBIAS", "VDD", "VSS", "A", "B", "OUT1", "GP"]
    exports = {"A": "up", "B": "up", "VSS": "up", "GP": "up", "OUT1": "down"}
    return transistor_rows("amplifier", rows, columns, exports, side="right")


# CTAT SINKS AND MN1
# The three sinks and MN1 share one orientation, with dummies and ties above and below.
# MN2 and the RSEL switch sit in a row of their own past the upper tie.

def sinks():
    dummy = device("n", "XMSD", "VSS", "VSS", "VSS")
    spare = device("n", "XMN1", "VSS", "VSS", "VSS")
    rows = [
        [("bar", "VSS")],
        [spare, device("n", "XMN1", "VSS", "X", "Y"), spare],
        [dummy],
        [device("n", "XMSD", "VSS", "ISNK", "ISNK")],
        [device("n", "XMSA", "VSS", "ISNK", "A")],
        [device("n", "XMSB", "VSS", "ISNK", "B")],
        [dummy],
        [("bar", "VSS")],
        [device("n", "XMN2", "X", "YG", "GC"), device("n", "XMSW", "VSS", "RSEL", "TAP")],
    ]
    columns = ["VSS", "ISNK", "A", "B", "X", "TAP", "Y", "GC", "YG", "RSEL"]
    exports = {"VSS": "both", "A": "down", "B": "down", "X": "down", "TAP": "down", "YG": "up"}
    return transistor_rows("sinks", rows, columns, exports)


# NULLING RESISTOR
# An even number of units side by side, linked at alternate ends, so CZ and OUT1 both
# leave at the bottom.

def nulling_resistor():
    block = Block("nulling_resistor")
    width, length, count = RESISTORS["XRZ"]
    assert count % 2 == 0
    unit = pcell("rppd", w=um(width), l=um(length), b=0)
    body, step = 2.2, 1.2
    for k in range(count):
        block.place(unit, k * step, body)
    for k in range(count - 1):
        y = body + length + 0.13 if k % 2 == 0 else body - 0.43
        block.rect("Metal1", k * step + 0.02, y, (k + 1) * step + 0.98, y + 0.3)
    for net, k, y in (("CZ", 0, 1.1), ("OUT1", count - 1, 0.3)):
        block.rect("Metal1", k * step + 0.32, body - 0.13, k * step + 0.68, y - WIRE / 2)
        block.via(k * step + 0.5, y, 1, 2)
        block.exits[net] = (k * step + 0.5, y)
    return block


# CAPACITORS
# The top plate leaves on a TopMetal1 strip to a via stack down to M3; the bottom plate
# (Metal5) goes down to M4 through Via4 in its margin.

def capacitor(name, x, y):
    width, length = CAPACITORS[name]
    Pen(top).place(pcell("cmim", w=um(width), l=um(length)), x, y)
    return pya.DBox(x, y, x + width, y + length)


def top_plate(pen, plate, x, y):
    pen.via(x, y, 3, 5)
    pen.rect("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    pen.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    edge = plate.left + 2.0 if x < plate.left else plate.right - 2.0
    pen.rect("TopMetal1", min(x - 1.0, edge), y - 1.0, max(x + 1.0, edge), y + 1.0)


def bottom_plate(pen, plate, x, y):
    edge = plate.left - 0.3 if x < plate.left else plate.right + 0.3
    pen.via(edge, y, 4, 5)
    pen.hline(4, x, edge, y)
    pen.via(x, y, 3, 4)


def build():
    bipolar = bipolar_array()
    resistors = resistor_array()
    ota = amplifier()
    ctat = sinks()
    rz = nulling_resistor()
    pen = Pen(top)

    # BOTTOM ROW
    resistors.put(0, 0)
    # The GP and CZ columns rise right of the sinks and of XCC above them
    ctat_x = bipolar.box.right + 2
    clear = max(ctat_x + ctat.cell.dbbox().right, ctat_x + ctat.exits["YG"][0] + 3.0 + CAPACITORS["XCC"][0])
    ota.put(max(resistors.box.right + 2, clear + 2.0 - ota.exits["GP"][0]), 0)
    gp_x = ota.exit("GP")[0]
    cz_x = gp_x + PITCH
    rz.put(cz_x + 1.0, 0)

    # CHANNEL
    # VSS runs between A and B, the OTA inputs
    channel = ["VREF", "C", "X", "TAP", "B", "VSS", "A"]
    floor = max(resistors.box.top, ota.box.top) + 0.5
    track = {net: floor + WIRE / 2 + k * PITCH for k, net in enumerate(channel)}
    ceiling = track[channel[-1]] + WIRE / 2 + 0.7
    bipolar.put(0, ceiling)
    ctat.put(ctat_x, ceiling)
    ends = {net: [] for net in channel}
    joins = {resistors: "C B X VREF TAP VSS", ota: "A B VSS", bipolar: "VSS C A", ctat: "VSS A B X TAP"}
    for block, nets in joins.items():
        for net in nets.split():
            x, y = block.exit(net)
            pen.vline(3, x, y, track[net])
            pen.via(x, track[net], 2, 3)
            ends[net].append(x)
    ends["VREF"].append(ends["VREF"][0] + 3.0)
    for net, xs in ends.items():
        pen.hline(2, min(xs), max(xs), track[net])

    # CAPACITORS
    # XCY sits over the bipolar array, left of the VSS and YG columns, and XCC over the sinks
    yg_x, yg_y = ctat.exit("YG")
    vss_x, vss_y = ctat.exit("VSS up")
    small = capacitor("XCY", vss_x - 1.5 - CAPACITORS["XCY"][0], bipolar.box.top + 1.5)
    large = capacitor("XCC", yg_x + 3.0, ctat.box.top + 1.5)
    assert large.right + 1.5 < gp_x
    pen.vline(3, yg_x, yg_y, small.center().y)
    top_plate(pen, small, yg_x, small.center().y)
    pen.vline(3, vss_x, vss_y, small.bottom + 2.0)
    bottom_plate(pen, small, vss_x, small.bottom + 2.0)
    pen.vline(3, gp_x, ota.exit("GP")[1], large.top - 3.0)
    top_plate(pen, large, gp_x, large.top - 3.0)
    rz_x, rz_y = rz.exit("CZ")
    pen.hline(2, rz_x, cz_x, rz_y)
    pen.via(cz_x, rz_y, 2, 3)
    pen.vline(3, cz_x, rz_y, large.bottom + 2.0)
    bottom_plate(pen, large, cz_x, large.bottom + 2.0)
    out_x, out_y = ota.exit("OUT1")
    rz_x, rz_y = rz.exit("OUT1")
    pen.vline(3, out_x, out_y, rz_y)
    pen.via(out_x, rz_y, 2, 3)
    pen.hline(2, out_x, rz_x, rz_y)

    # PORTS
    for net in ("A", "B", "VREF", "VSS"):
        pen.label(net, 2, min(ends[net]), track[net])
    for block, nets in ((ota, "VDD IBIAS GP"), (ctat, "ISNK Y GC YG RSEL")):
        for net in nets.split():
            x, y = block.exit(net)
            pen.label(net, 3, x, y - 0.2 if y > block.origin[1] else y + 0.2)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)


# PICTURE
# Run with -rd png=FILE to draw the written cell into FILE as well

def picture(path):
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 770)


build()
if "png" in globals():
    picture(png)
