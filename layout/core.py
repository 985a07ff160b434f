# ------------------------------------------------------------------------------------------
# core.py: umafold leaf cells drawn from the kit's PCells
# ------------------------------------------------------------------------------------------
import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layers
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
TEXT      = (8, 25)
METAL3_TEXT = (30, 25)

# wiring
# stubs run vertically in Metal1 and tracks horizontally in Metal2, with a via only where a stub
# meets its own track, so a stub crosses other tracks freely
PITCH    = 0.8     # track pitch, leaves 0.5 um of Metal2 space
STUB     = 0.2     # Metal1 stub width
TRACK    = 0.3     # Metal2 track width


class Cell:
    """A top cell and its pins, (net, x, y, width) where a stub may leave a device."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, x, y):
        stack = {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}
        self.pcell("via_stack", stack, x, y)

    def label(self, net, x, y):
        self.top.shapes(self.layout.layer(*TEXT)).insert(db.DText(net, db.DTrans(x, y)))

    def track(self, net, y, pins=None):
        """Stubs from every pin of net (or the pins given) to one horizontal track at y."""
        pins = pins if pins is not None else [p for p in self.pins if p[0] == net]
        xs = []
        for _, x, ypin, width in pins:
            self.box(METAL1, x - width / 2, ypin, x + width / 2, y)
            self.via(x, y)
            xs.append(x)
        self.box(METAL2, min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2)

    def side(self, net, side):
        """Pins of net on the bottom (below y = 0) or top side."""
        return [p for p in self.pins if p[0] == net and (p[2] <= 0) == (side == "bot")]

    def riser(self, net, x, y1, y2):
        """Metal1 from a bottom track to a top track of the same net, in a free column."""
        self.box(METAL1, x - STUB / 2, y1, x + STUB / 2, y2)
        self.pins += [(net, x, y1, STUB), (net, x, y2, STUB)]

    def tie(self, net, y, pins=None):
        """Stubs straight into a tap strip whose Metal1 lies at y."""
        pins = pins if pins is not None else [p for p in self.pins if p[0] == net]
        for _, x, ypin, width in pins:
            self.box(METAL1, x - width / 2, ypin, x + width / 2, y)

    def save(self):
        os.makedirs(ROOT + "/build/gds", exist_ok=True)
        path = ROOT + "/build/gds/%s.gds" % self.name
        self.layout.write(path)
        return path


# ---- Devices -----------------------------------------------------------------------------

def resistor_row(c, w, l, pitch, nets, x0=0.0, y0=0.0):
    """Unit rppd segments side by side; nets[i] = (bottom, top); None marks a dummy; l is one
    length or a length for each place."""
    lengths = l if isinstance(l, list) else [l] * len(nets)
    for i, pair in enumerate(nets):
        x = x0 + i * pitch
        l = lengths[i]
        c.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y0)
        if pair is None:
            # dummy: both heads strapped, tied to the substrate below
            c.box(METAL1, x + 0.02, y0 - 0.43, x + w - 0.02, y0 + l + 0.43)
            c.pins.append(("VSS", x + w / 2, y0 - 0.43, w - 0.04))
            continue
        c.pins.append((pair[0], x + w / 2, y0 - 0.43, w - 0.04))
        c.pins.append((pair[1], x + w / 2, y0 + l + 0.43, w - 0.04))


def serpentine(names):
    """(bottom, top) nets of a string folded into a row: nodes alternate bottom and top."""
    return [(names[i], names[i + 1]) if i % 2 == 0 else (names[i + 1], names[i])
            for i in range(len(names) - 1)]


def mos(c, kind, wf, l, gates, stripes, x0=0.0, y0=0.0):
    """One multi-finger PCell; gates[k] is finger k's gate net, stripes[k] its left diffusion.

    Source and drain stripes leave downward; each gate gets a poly head and leaves upward,
    but for None, reached through poly another way. A gate whose net is that of a
    neighbouring stripe (dummies, diodes) is strapped to it.
    """
    ng = len(gates)
    c.pcell(kind, {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": ng}, x0, y0)
    # the PCell widens a finger under 0.3 um to 0.3 um at its contacts, further apart
    narrow = wf < 0.3
    step = l + (0.44 if narrow else 0.38)
    for k, net in enumerate(stripes):
        c.pins.append((net, x0 + 0.15 + k * step, y0, 0.16))
        if narrow:
            c.box(METAL1, x0 + 0.07 + k * step, y0, x0 + 0.23 + k * step, y0 + 0.1)
    top = y0 + max(wf, 0.3)
    for k, net in enumerate(gates):
        px = x0 + (0.37 if narrow else 0.34) + k * step
        if net is None:
            continue
        c.box(GATPOLY, px, top, px + l, top + 0.56)
        if l < 0.3:
            # a short finger takes no contact: widen its head clear of the active edge
            c.box(GATPOLY, px + l / 2 - 0.15, top + 0.14, px + l / 2 + 0.15, top + 0.56)
        count = max(1, int((l - 0.14 + 0.18) / 0.34))
        span = count * 0.16 + (count - 1) * 0.18
        for n in range(count):
            cx = px + (l - span) / 2 + n * 0.34
            c.box(CONT, cx, top + 0.30, cx + 0.16, top + 0.46)
        pad = (px + (l - span) / 2 - 0.05, px + (l + span) / 2 + 0.05)
        c.box(METAL1, pad[0], top + 0.25, pad[1], top + 0.51)
        for side in (k, k + 1):
            if stripes[side] == net:
                sx = x0 + 0.07 + side * step
                c.box(METAL1, sx, y0, sx + 0.16, top + 0.51)
                c.box(METAL1, min(sx, pad[0]), top + 0.25, max(sx + 0.16, pad[1]), top + 0.51)
                break
        else:
            c.pins.append((net, (pad[0] + pad[1]) / 2, top + 0.51, 0.2))
    return x0 + ng * step + 0.38


def crossed(c, kind, wf, l, fingers, source, drain, gate, rail, x):
    """Two devices of `fingers` fingers each on one source, ordered A B B A A B B A ... so
    each is split and crossed about the centre; a dummy finger on the rail at each end."""
    stripes, gates = [], []
    for _ in range(fingers // 2):
        stripes += [drain["A"], source, drain["B"], source]
        gates += [gate["A"], gate["B"], gate["B"], gate["A"]]
    x = mos(c, kind, wf, l, [rail], [rail, rail], x) + 0.3
    x = mos(c, kind, wf, l, gates, stripes + [drain["A"]], x) + 0.3
    return mos(c, kind, wf, l, [rail], [rail, rail], x)


def ptap(c, x1, x2, y):
    """Substrate tap strip with its Metal1 centred on y."""
    c.pcell("ptap1", {"w": "%gu" % (x2 - x1), "l": "0.6u"}, x1, y - 0.3)


def ntap(c, x1, x2, y):
    """Well tap strip, 1 um tall (NBL.a), Metal1 centred on y."""
    c.pcell("ntap1", {"w": "%gu" % (x2 - x1), "l": "1u"}, x1, y - 0.5)


# ---- Cells -------------------------------------------------------------------------------

# tap capacitors: PMOS gate fingers 10u wide and 20u long on each tap, as in cells/ladder.spice
LADDER_CAPS = (("T3", 4), ("T5", 5), ("T13", 1), ("T15", 3), ("T17", 4), ("T19", 3))


def ladder():
    # 20 segments of 1u x 2.2u between VRB and VRT, a dummy at each end; above them the tap
    # capacitors, four fingers a row in one n-well on VSS
    c = Cell("ladder")
    nodes = ["VRB"] + ["T%d" % n for n in range(1, 20)] + ["VRT"]
    pitch = 2.0
    resistor_row(c, 1.0, 2.2, pitch, [None] + serpentine(nodes) + [None])
    # taps strapped head to head in Metal1 and labelled at the strap's middle: a strap through
    # two vias and a track put about 20 Ohm in series with each segment and moved the taps
    # by up to 0.44 mV
    for net, x, y, _ in c.pins:
        if net in ("VRB", "VRT"):
            c.label(net, x, y + 0.15)
    straps = {}
    for net in nodes[1:-1]:
        pins = sorted((q for q in c.pins if q[0] == net), key=lambda q: q[1])
        (_, x1, y, _), (_, x2, _, _) = pins
        y1 = y if y < 0 else y - 0.3
        c.box(METAL1, x1 - 0.48, y1, x2 + 0.48, y1 + 0.3)
        c.label(net, (x1 + x2) / 2, y1 + 0.15)
        straps[net] = ((x1 + x2) / 2, y1 + 0.3)
    dummies = [q for q in c.pins if q[0] == "VSS"]

    # tap tracks: Metal2 from each capacitor's tap, on the row's top side, to its Metal3 column
    # at the left
    spine = {net: -1.5 - k * PITCH for k, (net, _) in enumerate(LADDER_CAPS)}
    reach = {}
    for level, (net, _) in enumerate(LADDER_CAPS, 1):
        x, y0 = straps[net]
        y = y0 + level * PITCH
        c.track(net, y, pins=[(net, x, y0, STUB)])
        c.box(METAL2, spine[net] - 0.15, y - TRACK / 2, x, y + TRACK / 2)
        c.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}, spine[net], y)
        reach[net] = [y, y]

    # capacitor rows: fingers packed in table order, each net's PCell on its own track level
    width, length, per_row = 10.0, 20.0, 4
    rows, row = [], []
    for net, count in LADDER_CAPS:
        while count:
            take = min(count, per_row - sum(n for _, n in row))
            row.append((net, take))
            count -= take
            if sum(n for _, n in row) == per_row:
                rows.append(row)
                row = []
    if row:
        rows.append(row)
    yn = straps["T3"][1] + (len(LADDER_CAPS) + 1) * PITCH + 2.0
    taps_y, right = [], 0.0
    for row in rows:
        taps_y.append(yn)
        ya = yn + 1.5
        x = 0.0
        first = len(c.pins)
        for level, (net, count) in enumerate(row, 1):
            start = len(c.pins)
            x = mos(c, "pmos", width, length, [net] * count, ["VSS"] * (count + 1), x, ya) + 0.3
            gates = [q for q in c.pins[start:] if q[0] == net]
            y = ya + width + 0.51 + level * PITCH
            c.track(net, y, pins=gates)
            c.box(METAL2, spine[net] - 0.15, y - TRACK / 2, gates[0][1], y + TRACK / 2)
            c.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                                  "vn_columns": 1, "vn_rows": 1}, spine[net], y)
            reach[net][1] = max(reach[net][1], y)
        # one implant over the row: PCells 0.38 um apart leave pSD gaps under pSD.b
        c.box(PSD, -0.18, ya - 0.3, x - 0.12, ya + width + 0.3)
        c.tie("VSS", yn, pins=[q for q in c.pins[first:] if q[0] == "VSS"])
        right = max(right, x)
        # the next row's well tap 1 um above this row's last track
        yn = ya + width + 0.51 + (len(row) + 1) * PITCH + 0.2
    bar = right + 1.0
    for yn in taps_y:
        ntap(c, -0.5, bar + 0.5, yn)
    c.box(NWELL, -1.0, taps_y[0] - 1.0, bar + 1.5, taps_y[-1] + 1.5 + width + 0.8)
    for net, (y1, y2) in reach.items():
        c.box(METAL3, spine[net] - 0.15, y1 - 0.15, spine[net] + 0.15, y2 + 0.15)

    # VSS: the ladder's substrate strip, and a Metal1 bar from it to every row's well tap
    ptap(c, -1.0, bar + 0.5, -2.6)
    c.tie("VSS", -2.6, pins=dummies)
    c.box(METAL1, bar - 0.25, -2.6, bar + 0.25, taps_y[-1])
    c.label("VSS", 0.0, -2.6)
    return c


def pair_string(c, p, n, w, l, pitch, ends=None):
    """P and N strings of unit segments interleaved, so each P node sits beside its N node and
    a gradient along the row moves both alike; a dummy at each end; P straps on the inner
    track, N straps on the outer. ends: another length for each string's end segments."""
    row = [None] + [seg for pair in zip(serpentine(p), serpentine(n)) for seg in pair] + [None]
    lengths = [l] * len(row)
    if ends is not None:
        lengths[1:3] = lengths[-3:-1] = [ends, ends]
    resistor_row(c, w, lengths, pitch, row)
    for string, level in ((p, 1), (n, 2)):
        for net in string:
            for side in ("bot", "top"):
                heads = [q for q in c.side(net, side) if q[3] == w - 0.04]
                if len(heads) == 2 and abs(heads[0][1] - heads[1][1]) < 3 * pitch:
                    top = max(lengths) + 0.43 + level * PITCH
                    y = -0.43 - level * PITCH if side == "bot" else top
                    c.track(net, y, pins=c.side(net, side))
    return len(row)


def taps(c, strings, sizes, seg_w, pitch, top_row, bot_row):
    """An rppd from string nodes to outputs, sizes[node] = (output, w, l), in a row above the
    strings for nodes strapped on top and below for the rest, each beside its node's strap."""
    for index, string in enumerate(strings):
        for m, node in enumerate(string[:-1]):
            if node not in sizes:
                continue
            out, w, l = sizes[node]
            if m == 0:
                slot, top = (1.5 if index == 0 else 2 * (len(string) - 1) - 0.5), False
            else:
                slot, top = (2 * m - 0.5 if index == 0 else 2 * m + 1.5), m % 2 == 1
            xc = slot * pitch + seg_w / 2
            y0 = top_row + 0.43 if top else bot_row - 0.43 - l
            c.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l}, xc - w / 2, y0)
            near, far = (y0 - 0.43, y0 + l + 0.43) if top else (y0 + l + 0.43, y0 - 0.43)
            c.pins.append((node, xc, near, 0.2))
            c.label(out, xc, far + (-0.15 if top else 0.15))


def ring():
    # 16 segments a side, 0.5u x 4.93u; from every node a tap to its output, longer where the
    # node is a folder output so that every fine signal sees one delay
    c = Cell("ring")
    p = ["F0P", "Q1P", "Q2P", "Q3P", "F1P", "Q5P", "Q6P", "Q7P", "F2P",
         "Q9P", "Q10P", "Q11P", "F3P", "Q13P", "Q14P", "Q15P", "F0N"]
    n = [name[:-1] + "N" for name in p[:-1]] + ["F0P"]
    length, pitch = 4.93, 1.5
    tap = {0: (0.5, 11.33), 1: (0.5, 3.67), 2: (1.0, 0.5), 3: (0.5, 3.67)}
    sizes = {}
    for j in range(16):
        sizes[p[j]] = ("S%dP" % j,) + tap[j % 4]
        sizes[n[j]] = ("S%dN" % j,) + tap[j % 4]
    bot_row = -0.43 - 5 * PITCH
    taps(c, (p, n), sizes, 0.5, pitch, length + 0.43 + 3 * PITCH, bot_row)
    size = pair_string(c, p, n, 0.5, length, pitch)
    for net in ("F0P", "F0N", "F1P", "F1N", "F2P", "F2N", "F3P", "F3N"):
        pin = c.side(net, "bot")[0] if c.side(net, "bot") else c.side(net, "top")[0]
        c.label(net, pin[1], pin[2] + (0.15 if pin[2] < 0 else -0.15))

    # the twist: F0N joins the P string's end to the N string's start, F0P the reverse
    c.track("F0N", -0.43 - 3 * PITCH, pins=c.side("F0N", "bot"))
    c.track("F0P", -0.43 - 4 * PITCH, pins=c.side("F0P", "bot"))
    ground = bot_row - max(l for _, _, l in sizes.values()) - 0.86 - 1.2
    ptap(c, -1.0, size * pitch, ground)
    c.tie("VSS", ground)
    c.label("VSS", 0.0, ground)
    return c


def string():
    # 20 segments a side: the 1u x 5.1u termination segment, the 18 string segments of
    # 1u x 31.35u, the termination segment; a half segment from each preamp output to the
    # folder that reads it; under the row the six coarse taps and their MIMs (coarse())
    c = Cell("string")
    p = ["AE0P"] + ["A%dP" % k for k in range(19)] + ["AE1P"]
    n = [name[:-1] + "N" for name in p]
    length, pitch = 31.35, 2.0
    sizes = {}
    for k in range(0, 19, 2):
        for side in "PN":
            sizes["A%d%s" % (k, side)] = ("D%d%s" % (k, side), 1.0, 18.0)
    taps(c, (p, n), sizes, 1.0, pitch, length + 0.43 + 3 * PITCH, 0.0)
    # coarse taps leave their bottom-strapped node from the gap beside it (P left, N right)
    anchors = {}
    for k in (5, 9, 13):
        m = k + 1
        anchors["A%dP" % k] = 4 * m - 0.5
        anchors["A%dN" % k] = 4 * m + 3.5
    for level, (net, x) in enumerate(anchors.items()):
        c.pins.append((net, x, -0.43 - (3 + level) * PITCH, STUB))
    size = pair_string(c, p, n, 1.0, length, pitch, ends=5.1)
    for net, x, y, width in list(c.pins):
        if net != "VSS" and width != 0.2:
            c.label(net, x, y + (0.15 if y < 0 else -0.15))
    ground = coarse(c, anchors, pitch) - 1.3
    ptap(c, -1.0, size * pitch, ground)
    c.tie("VSS", ground)
    c.label("VSS", 0.0, ground)
    return c


def coarse(c, anchors, pitch):
    """The six coarse taps under the string: each 26 kOhm rppd folded into five series
    segments of 0.5u x 10u (A node on top of the last, K node at the bottom of the first),
    one row at the string's pitch between two dummies, and under each its MIM to VSS. Each A
    node reaches its segment through a Metal2 track of its own, levels 3 to 8, and the riser
    placed by string(). The four folds add about 280 Ohm of contact heads, 1.1 % of the
    26 kOhm that sets the coarse delay. Returns the lowest y drawn."""
    count, w, l = 5, 0.5, 10.0
    mim = 4.6
    head = -0.43 - 9 * PITCH
    y0 = head - 0.43 - l
    x0 = 10.25
    rows = []
    for net in anchors:
        out = "K" + net[1:]
        rows += serpentine([out] + ["%s_%d" % (out, j) for j in range(1, count)] + [net])
    first = len(c.pins)
    resistor_row(c, w, l, pitch, [None] + rows + [None], x0=x0, y0=y0)
    pins = c.pins[first:]
    del c.pins[first:]
    c.pins += [q for q in pins if q[0] == "VSS"]
    for net in {n for pair in rows for n in pair if "_" in n}:
        (_, x1, y, _), (_, x2, _, _) = sorted((q for q in pins if q[0] == net), key=lambda q: q[1])
        y1 = y if y < y0 else y - 0.3
        c.box(METAL1, x1 - w / 2 + 0.02, y1, x2 + w / 2 - 0.02, y1 + 0.3)
    low = y0
    for level, (net, xa) in enumerate(anchors.items()):
        ya = -0.43 - (3 + level) * PITCH
        top = [q for q in pins if q[0] == net][0]
        c.track(net, ya, pins=[(net, xa, ya, STUB), (net, top[1], top[2], STUB)])
        # the MIM: top plate up through a via stack to the K node's head, bottom plate (Metal5)
        # across to a via stack that drops to the substrate tap
        out = "K" + net[1:]
        _, xk, yk, width = [q for q in pins if q[0] == out][0]
        yv = yk - 1.0
        c.box(METAL1, xk - width / 2, yv, xk + width / 2, yk)
        c.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                              "vn_columns": 1, "vn_rows": 1}, xk, yv)
        cx, cy = xk - mim / 2, yv - 1.5 - mim
        c.pcell("cmim", {"w": "%gu" % mim, "l": "%gu" % mim}, cx, cy)
        c.box(TOPMETAL1, xk - 0.82, cy + 0.52, xk + 0.82, yv + 0.82)
        xg = cx + mim + 1.5
        yg = cy + mim / 2
        c.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                              "vn_columns": 1, "vn_rows": 1}, xg, yg)
        c.box(METAL5, cx + mim + 0.5, yg - 0.31, xg + 0.35, yg + 0.31)
        c.pins.append(("VSS", xg, yg, 0.2))
        # a stack's own landing pads on Metal2 to Metal4 are under the minimum area (M2.d)
        for layer in (METAL2, METAL3, METAL4):
            for x, y in ((xk, yv), (xg, yg)):
                c.box(layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        c.label(out, xk, yk + 0.15)
        low = min(low, cy - 0.6)
    return low


def bias():
    # each resistor folded into a row of equal series segments, both ends at the bottom; every
    # fold adds two contact heads (about 70 Ohm at 0.5 um), so the six segments of the reference
    # resistor lower its current by 1.2 %, where two segments cost twice the area
    c = Cell("bias")
    x = 0.0
    resistors = (("VRT", "VBN", 6, 111.0), ("DC", "VBC", 4, 43.9), ("VSS", "SF", 2, 23.0))
    resistor_row(c, 0.5, 11.5, 1.5, [None], x0=x)
    x += 1.5
    for first, last, count, total in resistors:
        length = round(total / count, 3)
        nodes = [first] + ["%s_%d" % (first, k) for k in range(1, count)] + [last]
        resistor_row(c, 0.5, length, 1.5, serpentine(nodes), x0=x)
        for k in range(1, count):
            pins = [q for q in c.pins if q[0] == nodes[k]]
            c.track(nodes[k], pins[0][2] + (-PITCH if pins[0][2] < 0 else PITCH), pins=pins)
        if first == "VRT":
            c.label(first, x + 0.25, -0.28)
        x += count * 1.5
    resistor_row(c, 0.5, 11.5, 1.5, [None], x0=x)

    # NMOS mirror row: diode, PMOS-diode feed, cascode feed; then the degenerated diode
    vbn_riser = x + 1.5
    x += 2.5
    mirror = (("VSS", "VSS"), ("VBN", "VBN"), ("VBN", "VBP"), ("VBN", "VBC"), ("VSS", "VSS"))
    for gate, drain in mirror:
        mos(c, "nmos", 4.0, 1.0, [gate], ["VSS", drain], x)
        x += 2.6
    x = mos(c, "nmos", 4.0, 4.0, ["VBF"], ["SF", "VBF"], x) + 0.5
    ptap(c, -1.0, x, -0.43 - 8.5 * PITCH)
    c.tie("VSS", -0.43 - 8.5 * PITCH)
    c.label("VSS", 0.0, -0.43 - 8.5 * PITCH)

    # PMOS row in one well: diode, folder-tail feed, dummies; the cascode-gate diode beside
    vbp_riser = x + 1.0
    x += 3.0
    well = x - 1.0
    # diode and feed (two 4u fingers each) crossed as A B B A in one diffusion
    first = x
    x = mos(c, "pmos", 4.0, 1.0, ["VDD"], ["VDD", "VDD"], x) + 0.3
    x = mos(c, "pmos", 4.0, 1.0, ["VBP"] * 4, ["VBP", "VDD", "VBF", "VDD", "VBP"], x) + 0.3
    x = mos(c, "pmos", 4.0, 1.0, ["VDD"], ["VDD", "VDD"], x) + 0.3
    x = mos(c, "pmos", 4.0, 0.25, ["DC"], ["VDD", "DC"], x)
    c.box(PSD, first - 0.18, -0.3, x + 0.1, 4.3)   # one implant: the devices sit closer than pSD.b
    x += 0.5
    ntap(c, well + 0.5, x, -0.43 - 8.5 * PITCH)
    c.box(NWELL, well, -0.43 - 8.5 * PITCH - 1.0, x + 0.5, 4.0 + 1.0)
    c.tie("VDD", -0.43 - 8.5 * PITCH)
    c.label("VDD", well + 1.0, -0.43 - 8.5 * PITCH)

    # tracks
    top = 4.0 + 0.51
    c.riser("VBN", vbn_riser, -0.43 - 2 * PITCH, top + 2 * PITCH)
    c.riser("VBP", vbp_riser, -0.43 - 3 * PITCH, top + 3 * PITCH)
    for net, level in (("VBN", 2), ("VBP", 3), ("VBF", 4), ("SF", 5), ("DC", 6), ("VBC", 7)):
        c.track(net, -0.43 - level * PITCH, pins=c.side(net, "bot"))
    for net, level in (("VBN", 2), ("VBP", 3)):
        c.track(net, top + level * PITCH, pins=c.side(net, "top"))
    for net in ("VBN", "VBP", "VBF", "VBC"):
        pin = [q for q in c.side(net, "bot") if q[2] == 0.0][0]
        c.label(net, pin[1], 1.0)
    return c


def preamp():
    # one row: tails, pair A (INP against REFP), pair B (REFN against INN), loads; each pair
    # and the tail pair crossed finger by finger
    c = Cell("preamp")
    pair, tail, load = (6.0, 0.5, 8), (4.0, 1.0, 4), (1.0, 18.0)
    x = crossed(c, "nmos", tail[0], tail[1], tail[2], "VSS", {"A": "SA", "B": "SB"},
                {"A": "VBN", "B": "VBN"}, "VSS", 0.0) + 1.0
    x = crossed(c, "nmos", pair[0], pair[1], pair[2], "SA", {"A": "OUTN", "B": "OUTP"},
                {"A": "INP", "B": "REFP"}, "VSS", x) + 1.0
    x = crossed(c, "nmos", pair[0], pair[1], pair[2], "SB", {"A": "OUTN", "B": "OUTP"},
                {"A": "REFN", "B": "INN"}, "VSS", x) + 1.0
    resistor_row(c, load[0], load[1], 2.0, [None, ("OUTP", "VDD"), ("OUTN", "VDD"), None], x0=x)
    x += 8.0

    # tracks, by hand: bottom for sources and drains, top for gates and the supply
    base = -0.43
    for net, level in (("SA", 1), ("SB", 2), ("OUTN", 3), ("OUTP", 4)):
        c.track(net, base - level * PITCH, pins=c.side(net, "bot"))
    crest = max(pair[0], tail[0]) + 0.51
    for net, level in (("VBN", 1), ("INP", 1), ("REFP", 2), ("REFN", 1), ("INN", 2)):
        c.track(net, crest + level * PITCH, pins=c.side(net, "top"))
    # both loads fed from the middle of one bar: a supply fed from one side put 19 Ohm more
    # in one load than the other, 0.8 mV of input offset
    heads = sorted(q[1] for q in c.side("VDD", "top"))
    c.box(METAL1, heads[0] - 0.48, load[1] + 0.13, heads[1] + 0.48, load[1] + 0.43)
    ground = base - 5.5 * PITCH
    ptap(c, -1.0, x, ground)
    c.tie("VSS", ground)
    c.label("VSS", 0.0, ground)
    c.label("VDD", (heads[0] + heads[1]) / 2, load[1] + 0.28)
    for net in ("INP", "INN", "REFP", "REFN", "VBN", "OUTP", "OUTN"):
        pin = c.side(net, "top")[0] if net not in ("OUTP", "OUTN") else [
            q for q in c.side(net, "bot") if q[2] < 0][0]
        c.label(net, pin[1], pin[2] + (-0.1 if pin[2] > 0 else 0.15))
    return c


def folder():
    # one row: PMOS sources and cascodes in one well, then loads, the five input pairs, their
    # tails and the tails' degeneration; every pair and the sources crossed finger by finger
    c = Cell("folder")
    source, cascode, load = (4.0, 1.0, 40), (4.0, 0.25, 9), (0.5, 14.5, 2)
    pair, tail, degeneration = (9.0, 0.5, 4), (4.0, 4.0, 6), (3.0, 23.0, 2)

    # PMOS sources (XP against XN) and cascodes, crossed A B B A
    x, first = 0.0, 0.0
    x = crossed(c, "pmos", source[0], source[1], source[2], "VDD",
                {"A": "XP", "B": "XN"}, {"A": "VBP", "B": "VBP"}, "VDD", x) + 1.0
    for unit in "ABBA" * (cascode[2] // 2) + "AB" * (cascode[2] % 2):
        side = {"A": ("XP", "OUTP"), "B": ("XN", "OUTN")}[unit]
        x = mos(c, "pmos", cascode[0], cascode[1], ["VBC"], list(side), x) + 0.3
    c.box(PSD, first - 0.5, -0.3, x - 0.3, max(source[0], cascode[0]) + 0.3)
    well = x + 0.7

    # loads, each two series segments
    x = well + 2.0
    segment = round(load[1] / load[2], 3)
    rows = []
    for out in ("OUTP", "OUTN"):
        nodes = [out] + ["%s_%d" % (out, k) for k in range(1, load[2])] + ["VSS"]
        rows += serpentine(nodes)
    resistor_row(c, load[0], segment, 1.5, [None] + rows + [None], x0=x)
    for net in {n for pair_ in rows for n in pair_ if "_" in n}:
        c.track(net, segment + 0.43 + PITCH, pins=[q for q in c.pins if q[0] == net])
    x += 1.5 * (len(rows) + 2) + 1.0

    # input pairs: pair i steers its tail to XN on IiP for even i, to XP for odd i
    for i in range(5):
        a, b = ("XN", "XP") if i % 2 == 0 else ("XP", "XN")
        x = crossed(c, "nmos", pair[0], pair[1], pair[2], "T%d" % i, {"A": a, "B": b},
                    {"A": "I%dP" % i, "B": "I%dN" % i}, "VSS", x) + 0.5
    x += 0.5

    # tails, each over its degeneration resistor
    for i in range(5):
        x = mos(c, "nmos", tail[0], tail[1], ["VBF"] * tail[2],
                ["T%d" % i, "R%d" % i] * ((tail[2] + 1) // 2) + ["T%d" % i] * (tail[2] % 2 == 0),
                x) + 0.5
    x += 0.5
    segment = round(degeneration[1] / degeneration[2], 3)
    rows = []
    for i in range(5):
        nodes = ["R%d" % i] + ["R%d_%d" % (i, k) for k in range(1, degeneration[2])] + ["VSS"]
        rows += serpentine(nodes)
    resistor_row(c, degeneration[0], segment, degeneration[0] + 1.5, [None] + rows + [None], x0=x)
    for net in {n for pair_ in rows for n in pair_ if "_" in n}:
        c.track(net, segment + 0.43 + PITCH, pins=[q for q in c.pins if q[0] == net])
    x += (degeneration[0] + 1.5) * (len(rows) + 2)

    # tracks, by hand
    base = -0.43
    levels = {"XP": 1, "XN": 2, "OUTP": 3, "OUTN": 4, "T0": 3, "T1": 4, "T2": 5, "T3": 6, "T4": 7,
              "R0": 1, "R1": 2, "R2": 8, "R3": 9, "R4": 10}
    for net, level in levels.items():
        c.track(net, base - level * PITCH, pins=c.side(net, "bot"))
    crest = max(source[0], cascode[0], pair[0], tail[0]) + 0.51
    for net in ("VBP", "VBC", "VBF") + tuple("I%dP" % i for i in range(5)):
        c.track(net, crest + PITCH, pins=c.side(net, "top"))
    for i in range(5):
        c.track("I%dN" % i, crest + 2 * PITCH, pins=c.side("I%dN" % i, "top"))
    ground = base - 11.5 * PITCH
    ntap(c, first, well - 1.0, ground)
    c.box(NWELL, first - 1.0, ground - 1.0, well, crest + 0.3)
    c.tie("VDD", ground)
    c.label("VDD", first + 0.5, ground)
    ptap(c, well + 1.5, x, ground)
    c.tie("VSS", ground)
    c.label("VSS", well + 2.0, ground)
    for net in ["I%d%s" % (i, s) for i in range(5) for s in "PN"] + ["VBP", "VBC", "VBF"]:
        pin = c.side(net, "top")[0]
        c.label(net, pin[1], pin[2] - 0.1)
    for net in ("OUTP", "OUTN"):
        pin = [q for q in c.side(net, "bot") if q[2] < 0][0]
        c.label(net, pin[1], pin[2] + 0.15)
    return c


def part(c, name):
    """A child cell in c's layout, drawn with the same helpers and placed by place()."""
    p = Cell.__new__(Cell)
    p.layout, p.top, p.name, p.pins = c.layout, c.layout.create_cell(name), name, []
    return p


def place(c, p, x, y, flip=False, mirror=False, nets=None):
    """Part p at (x, y), upside down if flip, left for right if mirror, its pins taken into c
    with nets renamed."""
    kind = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[flip, mirror]
    c.top.insert(db.DCellInstArray(p.top.cell_index(), db.DTrans(kind, db.DVector(x, y))))
    nets = nets or {}
    c.pins += [(nets.get(net, net), x - px if mirror else x + px, y - py if flip else y + py,
                width) for net, px, py, width in p.pins]


# clock buffer heights: rails, drain tracks, devices and the gate track between them
CLK_VSS_TOP   = 0.8     # VSS rail from the bottom edge
CLK_NDRAIN    = 1.5
CLK_NMOS      = 2.1
CLK_GATE      = 5.7     # CLK at the first stage, MID at the second
CLK_PGATE     = 6.2
CLK_PMOS      = CLK_PGATE + 2.51     # PMOS stripe ends, 2u fingers upside down
CLK_PDRAIN    = CLK_PMOS + 0.6
CLK_VDD_FOOT  = CLK_PMOS + 1.09      # VDD rail up to the top edge
CLK_HEIGHT    = CLK_VDD_FOOT + 1.3
CLK_GAP       = 0.6     # between the chain's first stage and the riser where CLK comes down
CLK_CHAIN     = 22.0
CLK_NSHIFT    = 8 * 0.51  # second nmos under the middle of its pmos


def clkbuf_chain(c):
    """One chain IN -> MID -> OUT from its first stage at x = 0: NMOS over the VSS rail, PMOS
    upside down under the VDD rail, gates meeting on Metal2 between them. The second stage's
    drains are joined by a riser at each end of its row, so that its largest currents cross
    half the row at most."""
    chain = part(c, "clkbuf_chain")

    # first stage: pmos 8 x 2u over nmos 2 x 3u
    first = part(c, "clkbuf_pmos_first")
    end = mos(first, "pmos", 2.0, 0.13, ["IN"] * 8, ["VDD", "MID"] * 4 + ["VDD"])
    place(chain, first, 0.0, CLK_PMOS, flip=True)
    mos(chain, "nmos", 3.0, 0.13, ["IN"] * 2, ["VSS", "MID", "VSS"], 0.0, CLK_NMOS)
    mid_riser = end + 0.45
    chain.riser("MID", mid_riser, CLK_NDRAIN, CLK_PDRAIN)

    # second stage: pmos 28 x 2u over nmos 12 x 2u, gates on one pitch, the nmos centred
    left_riser = mid_riser + 1.0
    x = left_riser + 0.5
    start = len(chain.pins)
    second = part(c, "clkbuf_pmos_second")
    end = x + mos(second, "pmos", 2.0, 0.13, ["MID"] * 28, ["VDD", "OUT"] * 14 + ["VDD"])
    place(chain, second, x, CLK_PMOS, flip=True)
    mos(chain, "nmos", 2.0, 0.13, ["MID"] * 12, ["VSS", "OUT"] * 6 + ["VSS"], x + CLK_NSHIFT,
        CLK_NMOS)
    gates = [q for q in chain.pins[start:] if q[0] == "MID"]
    chain.riser("OUT", left_riser, CLK_NDRAIN, CLK_PDRAIN)
    chain.riser("OUT", end + 0.45, CLK_NDRAIN, CLK_PDRAIN)

    # tracks and ties
    chain.track("IN", CLK_GATE)
    chain.track("MID", CLK_GATE, pins=gates + [("MID", mid_riser, CLK_GATE, STUB)])
    for net in ("MID", "OUT"):
        pins = [q for q in chain.pins if q[0] == net and q not in gates]
        chain.track(net, CLK_NDRAIN, pins=[q for q in pins if q[2] < CLK_GATE])
        chain.track(net, CLK_PDRAIN, pins=[q for q in pins if q[2] > CLK_GATE])
    chain.tie("VSS", CLK_VSS_TOP)
    chain.tie("VDD", CLK_VDD_FOOT)
    # an OUT stripe near the middle of the second nmos, where the output leaves the cell
    chain.tap = x + CLK_NSHIFT + 0.15 + 5 * 0.51 + 0.04
    return chain


def clkbuf():
    # the chain placed left for right, its first stage at the right, where CLK comes down from
    # the top edge; CKC goes down to the bottom edge; each port with a Metal3 pad
    c = Cell("clkbuf")
    chain = clkbuf_chain(c)
    place(c, chain, CLK_CHAIN, 0.0, mirror=True, nets={"IN": "CLK", "MID": "CA", "OUT": "CKC"})
    xo = CLK_CHAIN - chain.tap
    c.box(METAL2, xo - 0.3, 0.0, xo + 0.3, CLK_NDRAIN)
    port(c, "CKC", xo, 0.3)
    x_clk = CLK_CHAIN + CLK_GAP
    c.box(METAL2, CLK_CHAIN - 0.5, CLK_GATE - TRACK / 2, x_clk + 0.2, CLK_GATE + TRACK / 2)
    c.box(METAL2, x_clk - 0.2, CLK_GATE, x_clk + 0.2, CLK_HEIGHT)
    port(c, "CLK", x_clk, CLK_HEIGHT - 0.3)
    width = x_clk + 1.0

    # rails at the edges, over their taps, and one well over the PMOS row
    c.box(METAL1, 0.0, 0.0, width, CLK_VSS_TOP)
    ptap(c, 0.3, width - 0.3, CLK_VSS_TOP / 2)
    c.box(METAL1, 0.0, CLK_VDD_FOOT, width, CLK_HEIGHT)
    ntap(c, 0.3, width - 0.3, CLK_VDD_FOOT + 0.5)
    c.box(NWELL, 0.0, CLK_PMOS - 2.31, width, CLK_HEIGHT)
    c.label("VSS", width / 2, CLK_VSS_TOP / 2)
    c.label("VDD", width / 2, (CLK_VDD_FOOT + CLK_HEIGHT) / 2)
    return c


def port(c, net, x, y):
    """A Metal3 landing pad over Metal2 at (x, y), labelled on Metal3."""
    c.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                          "vn_columns": 1, "vn_rows": 1}, x, y)
    c.box(METAL2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.box(METAL3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.top.shapes(c.layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(x, y)))


# ---- Comparators -------------------------------------------------------------------------

# boundary plan of both comparators, abutted side by side in one row
# size          20.0 um wide, COMP_HEIGHT high, origin at the lower left corner
# VDD           Metal1 rail along the top edge over a well tie, the whole width
# VSS           Metal1 rail along the bottom edge over a substrate tie, the whole width
# CLK           Metal2 track at COMP_CLOCK, the whole width, shared by abutted cells
# INP, INN      Metal3 pads at x 9 and 11 on their Metal2 tracks under the VDD rail
# Q, QB         Metal3 pads at x 17 and 18, at COMP_OUTPUT
# Metal3 up     free but for those four pads of 0.6 um
RAIL        = 1.0     # rail width
LEVEL       = 0.6     # track pitch, leaves 0.3 um of Metal2 space
EDGE        = 0.35    # track centre to the edge of its band
HEAD        = 0.56    # gate head past a finger
SPACE       = 0.38    # active to active between devices
COLUMN      = 0.35    # active to the centre of a riser
RISERS      = 0.5     # riser to riser
CLEAR       = 0.44    # stub to a stub of another net beside its via
COMP_HEIGHT = 33.145  # both cells, the fine comparator's stack
COMP_CLOCK  = RAIL + EDGE
COMP_OUTPUT = COMP_CLOCK + 0.9
SLIM        = 0.2     # Metal2 track of a timing net, the rule's least width, for less load


def hung(c, kind, wf, l, gates, stripes, x0, ytop):
    """mos() upside down: the active ends at ytop, sources and drains leave upward and gates
    downward."""
    top, first = c.top, len(c.pins)
    c.top = c.layout.create_cell("%s_hung%d" % (c.name, c.layout.cells()))
    end = mos(c, kind, wf, l, gates, stripes, x0, 0.0)
    hanging, c.top = c.top, top
    top.insert(db.DCellInstArray(hanging.cell_index(),
                                 db.DTrans(db.DTrans.M0, db.DVector(0.0, ytop))))
    c.pins[first:] = [(n, x, ytop - y, w) for n, x, y, w in c.pins[first:]]
    return end


def fingers(item, x):
    """Centre x, length and gate net of each finger of a row item at x."""
    _, _, wf, l, gates, _ = item
    narrow = wf < 0.3
    step = l + (0.44 if narrow else 0.38)
    return [(x + (0.37 if narrow else 0.34) + k * step + l / 2, l, net.lstrip("~"))
            for k, net in enumerate(gates)]


def stack(c, width, rows, bands, contacts=(), reach=None, balance=(), height=None,
          pad=0):
    """Rows of devices between bands of Metal2 tracks, top to bottom between the rails.

    rows[i] lists items left to right: ("up" or "down", kind, finger width, l, gates,
    stripes), gates leaving up or down; ("gap", dx); ("at", x), the next item's left edge;
    ("riser", net), a Metal1 column through the row joining the net's tracks above and
    below; ("ntap" or "ptap", net[, width]), a tie 1 um wide unless given, with its pin in
    the band above if that carries the net, else below. A row with no "at" is centred.
    bands[i] lies above rows[i], one more at the bottom, each a list of levels from the top,
    each level a list of nets that share it. Stubs from the rows reach their net's level in
    the band; stubs of one net at one x join without a track. A finger that stands over a
    hanging finger of the same gate net, across a band, is joined to it by poly.

    contacts lists (band, net) or (band, net, "up" or "down") where a contact on such poly,
    from the fingers of the row above or below, takes the net's level. reach maps (band,
    net) to an x range that its track must cover. balance lists (band, net, net) or (band,
    net, net, "above" or "below") whose stubs from each side, or from the one given, are
    drawn to the farther of the two levels, so that matched nets carry equal tracks and
    stubs. A height given is reached by widening band pad above its levels. VDD in the top
    band and VSS in the bottom one go to the rails.

    Returns the height, each net's track y by band, and each row's bottom, top and items
    with their x and width.
    """
    def tall(item):
        return max(item[2], 0.3) + HEAD

    heights = []
    for row in rows:
        devices = [item for item in row if item[0] in ("up", "down")]
        up = max([tall(item) for item in devices if item[0] == "up"] + [0.0])
        down = max([tall(item) for item in devices if item[0] == "down"] + [0.0])
        level = max([max(item[2], 0.3) for item in devices] +
                    [1.0 for item in row if item[0] in ("ntap", "ptap")])
        heights.append(max(up, down, level) + (HEAD if up and down else 0.0) + 0.1)
    spans = [max(0.8, 2 * EDGE + (len(levels) - 1) * LEVEL) for levels in bands]
    extra = height - 2 * RAIL - sum(spans) - sum(heights) if height else 0.0
    spans[pad] += extra
    height = 2 * RAIL + sum(spans) + sum(heights)

    # vertical places, from the top
    y, tracks, tops = height - RAIL, [], []
    for i, levels in enumerate(bands):
        lift = extra if i == pad else 0.0
        tracks.append({net: y - lift - EDGE - k * LEVEL
                       for k, level in enumerate(levels) for net in level})
        y -= spans[i]
        if i < len(rows):
            tops.append(y)
            y -= heights[i]

    # nets that touch one stripe alone, kept to the Metal1 area rule
    uses = {}
    for row in rows:
        for item in row:
            if item[0] in ("up", "down"):
                for net in item[5] + [g.lstrip("~") for g in item[4]]:
                    uses[net] = uses.get(net, 0) + 1
            elif item[0] != "at":
                uses[item[1]] = uses.get(item[1], 2) + 1

    # devices, each pin with its band
    pins = [[] for _ in bands]
    places = []
    for i, row in enumerate(rows):
        size, gap = [], []
        for k, item in enumerate(row):
            if item[0] in ("up", "down"):
                size.append(len(item[4]) * (item[3] + (0.44 if item[2] < 0.3 else 0.38)) + 0.3)
            else:
                size.append({"gap": item[1], "riser": 0.0, "at": 0.0}.get(
                    item[0], item[2] if item[0] in ("ntap", "ptap") and len(item) > 2 else 1.0))
            if k:
                kinds = (row[k - 1][0] == "riser", item[0] == "riser")
                gap.append(0.0 if "at" in (row[k - 1][0], item[0]) else
                           {(True, True): RISERS, (True, False): COLUMN,
                            (False, True): COLUMN}.get(kinds, SPACE))
        gap.append(0.0)
        x = (width - sum(size) - sum(gap)) / 2
        bottom, top = tops[i] - heights[i], tops[i]
        here = []
        for item, dx, dg in zip(row, size, gap):
            first = len(c.pins)
            span = (bottom + 0.05, bottom + 1.05)
            if item[0] == "at":
                x = item[1]
            elif item[0] in ("up", "down"):
                _, kind, wf, l, gates, stripes = item
                heads = [None if g.startswith("~") else g for g in gates]
                # a stripe between headless fingers also leaves on the heads' side, where that
                # band carries its net; a supply leaves that way alone
                side = i if item[0] == "up" else i + 1
                out = [(net in tracks[side] or (side, net) in ((0, "VDD"), (len(rows), "VSS")))
                       and all(k < 0 or k >= len(gates) or heads[k] is None for k in (j - 1, j))
                       for j, net in enumerate(stripes)]
                if item[0] == "up":
                    base = bottom + (HEAD if any(it[0] == "down" for it in row) else 0.05)
                    mos(c, kind, wf, l, heads, stripes, x, base)
                    span = (base, base + max(wf, 0.3))
                    inner, outer = i + 1, i
                else:
                    base = top - (HEAD if any(it[0] == "up" for it in row) else 0.05)
                    hung(c, kind, wf, l, heads, stripes, x, base)
                    span = (base - max(wf, 0.3), base)
                    inner, outer = i, i + 1
                far = span[1] if base == span[0] else span[0]
                step = l + (0.44 if wf < 0.3 else 0.38)
                for p in c.pins[first:]:
                    if uses.get(p[0]) == 1 and 0.16 * max(wf, 0.3) < 0.09:
                        d = math.ceil((0.09 / 0.16 - max(wf, 0.3)) / 0.005 + 1) * 0.005
                        d = d if far > base else -d
                        c.box(METAL1, p[1] - 0.08, min(far, far + d),
                              p[1] + 0.08, max(far, far + d))
                    if abs(p[2] - base) > 0.001:
                        pins[outer].append(p)
                        continue
                    if not out[round((p[1] - x - 0.15) / step)]:
                        pins[inner].append(p)
                        continue
                    if p[0] not in ("VDD", "VSS"):
                        pins[inner].append(p)
                    pins[outer].append((p[0], p[1], far, p[3]))
                    c.box(METAL1, p[1] - 0.08, min(far, base), p[1] + 0.08, max(far, base))
            elif item[0] == "riser":
                c.box(METAL1, x - STUB / 2, bottom, x + STUB / 2, top)
                pins[i].append((item[1], x, top, STUB))
                pins[i + 1].append((item[1], x, bottom, STUB))
            elif item[0] in ("ntap", "ptap"):
                c.pcell(item[0] + "1", {"w": "%gu" % dx, "l": "1u"}, x, bottom + 0.05)
                if item[1] in tracks[i] or (i, item[1]) == (0, "VDD"):
                    pins[i].append((item[1], x + dx / 2, bottom + 1.02, 0.3))
                else:
                    pins[i + 1].append((item[1], x + dx / 2, bottom + 0.08, 0.3))
            here.append((item, x, dx, span))
            x += dx + dg
        places.append((bottom, top, here))
        del c.pins[:]

    # poly from a finger into the band its sources and drains face: joined to the finger
    # across the band where one stands over the other with the same gate net, and with a
    # contact on the net's level where the net has one in the band
    polys = [[] for _ in bands]
    heads = [[] for _ in bands]
    for i in range(1, len(rows)):
        upper, lower = places[i - 1], places[i]
        ylo = lower[1] - (HEAD if any(item[0] == "up" for item in rows[i]) else 0.05)
        yhi = upper[0] + (HEAD if any(item[0] == "down" for item in rows[i - 1]) else 0.05)
        above = [f for item, x, *_ in upper[2] if item[0] == "up" for f in fingers(item, x)]
        below = [f for item, x, *_ in lower[2] if item[0] == "down" for f in fingers(item, x)]
        for xf, l, net in above + below:
            partner = [g for g in (below if (xf, l, net) in above else above)
                       if g[2] == net and abs(g[0] - xf) < 0.001]
            top = yhi if (xf, l, net) in above else None
            if partner and (xf, l, net) in above:
                w = min(l, partner[0][1])
                c.box(GATPOLY, xf - w / 2, ylo, xf + w / 2, yhi)
                polys[i].append((net, xf, ylo, yhi))
            side = "up" if (xf, l, net) in above else "down"
            if (i, net) in contacts or (i, net, side) in contacts:
                yc = tracks[i][net]
                if not partner:
                    y1, y2 = (yc - 0.15, yhi) if top else (ylo, yc + 0.15)
                    c.box(GATPOLY, xf - l / 2, y1, xf + l / 2, y2)
                    polys[i].append((net, xf, y1, y2))
                if not partner or (xf, l, net) in above:
                    heads[i].append((net, xf, yc, l))
        bad = ["%s at x %.2f, %s at x %.2f" % (a[0], a[1], b[0], b[1])
               for a in polys[i] for b in polys[i]
               if a[0] < b[0] and abs(a[1] - b[1]) < 0.5
               and a[2] < b[3] + 0.2 and b[2] < a[3] + 0.2]
        if bad:
            raise ValueError("%s: poly meets poly in band %d\n  %s"
                             % (c.name, i, "\n  ".join(bad)))

    # stubs: one net's stubs at one x join directly, the rest reach their level
    last = len(bands) - 1
    for i, band in enumerate(pins):
        nets = {}
        for p in band:
            nets.setdefault(p[0], []).append(p)
        segments, jobs = [], []
        for a, b, side in [(e[1], e[2], e[3:]) for e in balance if e[0] == i]:
            ya, yb = tracks[i][a], tracks[i][b]
            for p in band:
                if p[0] in (a, b) and (not side or (p[2] > max(ya, yb)) == (side[0] == "above")):
                    y = min(ya, yb) if p[2] > max(ya, yb) else max(ya, yb)
                    c.box(METAL1, p[1] - p[3] / 2, min(p[2], y), p[1] + p[3] / 2, max(p[2], y))
                    segments.append((p[0], p[1], min(p[2], y), max(p[2], y)))
        for net, group in nets.items():
            if (net, i) in (("VDD", 0), ("VSS", last)):
                edge = height - RAIL / 2 if i == 0 else RAIL / 2
                jobs.append(("tie", net, edge, group))
                segments += [(net, p[1], min(p[2], edge), max(p[2], edge)) for p in group]
            elif net in tracks[i]:
                y = tracks[i][net]
                jobs.append(("track", net, y, group))
                segments += [(net, p[1], min(p[2], y), max(p[2], y)) for p in group]
            elif len(group) > 1 and max(p[1] for p in group) - min(p[1] for p in group) < 0.001:
                ys = [p[2] for p in group]
                jobs.append(("direct", net, None, group))
                segments.append((net, group[0][1], min(ys), max(ys)))
        # a contact on the poly, moved along it clear of passing stubs
        for net, xf, yc, l in heads[i]:
            for dx in (0.0, -0.1, 0.1, -0.19, 0.19):
                if not any(s[0] != net and abs(s[1] - xf - dx) < CLEAR
                           and s[2] < yc + 0.36 and s[3] > yc - 0.36 for s in segments):
                    break
            else:
                raise ValueError("%s: no room for the %s contact at x %.2f in band %d"
                                 % (c.name, net, xf, i))
            x = xf + dx
            c.box(GATPOLY, min(x - 0.15, xf - l / 2), yc - 0.15,
                  max(x + 0.15, xf + l / 2), yc + 0.15)
            c.box(CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            segments.append((net, x, yc, yc))
            job = [job for job in jobs if job[0] == "track" and job[1] == net]
            if job:
                job[0][3].append((net, x, yc, STUB))
            else:
                jobs.append(("track", net, yc, [(net, x, yc, STUB)]))
        # stubs of one net side by side closer than the Metal1 space are filled between
        for a in segments:
            for b in segments:
                if (a[0] == b[0] and 0.001 < b[1] - a[1] < 0.5 and a[2] < b[3] and b[2] < a[3]
                        and a[2] != a[3] and b[2] != b[3]):
                    c.box(METAL1, a[1], max(a[2], b[2]), b[1], min(a[3], b[3]))
        clashes = ["%s at x %.2f, %s at x %.2f" % (a[0], a[1], b[0], b[1])
                   for a in segments for b in segments
                   if a[0] < b[0] and abs(a[1] - b[1]) < CLEAR
                   and a[2] < b[3] + 0.36 and b[2] < a[3] + 0.36]
        if clashes:
            raise ValueError("%s: stubs cross in band %d\n  %s"
                             % (c.name, i, "\n  ".join(sorted(set(clashes)))))
        for kind, net, y, group in jobs:
            if kind == "tie":
                c.tie(net, y, pins=group)
            elif kind == "track":
                lay(c, net, y, group, (reach or {}).get((i, net)))
            else:
                x, w, ys = group[0][1], min(p[3] for p in group), [p[2] for p in group]
                c.box(METAL1, x - w / 2, min(ys), x + w / 2, max(ys))
        # a head left open here keeps the Metal1 area rule
        for net, x, y, w in band:
            if w == 0.2 and not any(net == job[1] for job in jobs):
                dy = 0.2 if y < (places[i - 1][0] if i else height) - 0.01 else -0.2
                c.box(METAL1, x - w / 2, min(y, y + dy), x + w / 2, max(y, y + dy))
    return height, tracks, places


def lay(c, net, y, pins, span=None):
    """Stubs from the pins to a Metal2 track at y: one via for pins closer than a via pitch,
    joined on Metal1 at the track, and the track at least 0.6 um long and over span; slim
    and at least 0.75 um long (area rule) for the cell's timing nets."""
    pins = sorted(pins, key=lambda p: p[1])
    for _, x, ypin, w in pins:
        c.box(METAL1, x - w / 2, min(ypin, y), x + w / 2, max(ypin, y))
    groups = [[pins[0]]]
    for p in pins[1:]:
        if p[1] - groups[-1][-1][1] < 0.5:
            groups[-1].append(p)
        else:
            groups.append([p])
    for group in groups:
        x1, x2 = group[0][1], group[-1][1]
        c.via(round((x1 + x2) / 0.01) * 0.005, y)
        c.box(METAL1, x1 - 0.145, y - 0.17, x2 + 0.145, y + 0.17)
    x1, x2 = pins[0][1] - 0.145, pins[-1][1] + 0.145
    wide, least = (SLIM, 0.75) if net in getattr(c, "slim", ()) else (TRACK, 0.6)
    if x2 - x1 < least:
        x1, x2 = (x1 + x2) / 2 - least / 2, (x1 + x2) / 2 + least / 2
    if span:
        x1, x2 = min(x1, span[0]), max(x2, span[1])
    c.box(METAL2, x1, y - wide / 2, x2, y + wide / 2)


def wells(c, width, height, places, rows, railed=True):
    """pSD over the pmos of each given row and NWell under them and its ties, across the
    width; the first row's well reaches the VDD rail where railed, and takes in the rows
    joined to it."""
    top = height
    for i in rows:
        items = [(x, x + dx, span) for item, x, dx, span in places[i][2]
                 if item[0] in ("up", "down") and item[1] == "pmos"]
        ties = [span for item, x, dx, span in places[i][2] if item[0] == "ntap"]
        low = min(s[0] for _, _, s in items)
        high = max(s[1] for _, _, s in items)
        c.box(PSD, min(p[0] for p in items) - 0.18, low - 0.3,
              max(p[1] for p in items) + 0.18, high + 0.3)
        low = min([low - 0.31] + [s[0] - 0.24 for s in ties])
        high = max([high + 0.31] + [s[1] + 0.24 for s in ties])
        joined = (i == rows[0] and railed) or i - 1 in rows
        c.box(NWELL, 0.0, low, width, top if joined else high)
        top = low


def landing(c, net, x, y, reach=None, drop=None):
    """A Metal3 landing pad on the net's Metal2 track at (x, y), labelled; the track is
    carried on from reach to x, and a Metal1 column takes the pad down to drop if given."""
    if reach is not None:
        wide = SLIM if net in getattr(c, "slim", ()) else TRACK
        c.box(METAL2, min(x, reach) - 0.3, y - wide / 2, max(x, reach) + 0.3, y + wide / 2)
    if drop is not None:
        c.via(x, y)
        c.box(METAL1, x - STUB / 2, drop, x + STUB / 2, y)
        c.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}, x, drop)
        c.box(METAL2, x - 0.3, drop - 0.3, x + 0.3, drop + 0.3)
        y = drop
    else:
        c.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}, x, y)
    c.box(METAL3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    c.top.shapes(c.layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(x, y)))


def rails(c, width, height):
    """VDD and VSS rails along the top and bottom edges, on their tie strips."""
    c.pcell("ntap1", {"w": "%gu" % (width - 0.48), "l": "0.52u"}, 0.24, height - RAIL + 0.24)
    c.box(METAL1, 0.0, height - RAIL, width, height)
    c.label("VDD", width / 2, height - RAIL / 2)
    ptap(c, 0.03, width - 0.03, RAIL / 2)
    c.box(METAL1, 0.0, 0.0, width, RAIL)
    c.label("VSS", width / 2, RAIL / 2)


def comparator_fine():
    # rows from the top: input pair; release devices, latch and the output stage's gates on OP
    # and ON, pmos standing over nmos with their gates joined in poly, so that OP and ON stay
    # in the band between them; keepers and done detector; the clock logic and enable chain,
    # pmos over nmos again around a band of three levels. Sensitivities of the decision at
    # slow to wiring, with the first sizes: E1 0.24 ns a fF, E2 0.14, EN 0.10, OP and ON 0.05;
    # TAIL coupled unequally to DIP and DIN shifts the threshold by about 10 mV a fF.
    c = Cell("comparator_fine")
    c.slim = ("TG", "E1", "E2", "EN", "LT", "DB", "OP", "ON", "R", "S", "Q", "QB")
    width, mid = 20.0, 10.0
    pair = (1.125, 0.25)
    dummy = ("down", "pmos", pair[0], pair[1], ["VDD"], ["VDD", "VDD"])
    latch_dummy = ("down", "nmos", 2.0, 0.5, ["VSS"], ["VSS", "VSS"])
    # input pair and neutralising devices in one diffusion, 4 + 4 + 2 + 2 fingers of 1.125u
    # (xm1 and xm2 drawn as four fingers where the schematic has three, so that they cross);
    # A B B A about the centre: xm1 xk2 xm1 xm2 xk1 xm2 | xm2 xk1 xm2 xm1 xk2 xm1
    stripes = ["TAIL", "DIP", "DIP", "TAIL", "DIN", "DIN", "TAIL", "DIN", "DIN", "TAIL",
               "DIP", "DIP", "TAIL"]
    gates = ["INP", "INN", "INP", "INN", "INP", "INN", "INN", "INP", "INN", "INP", "INN", "INP"]
    # latch halves mirrored about the middle, the tail riser between them
    xl3 = mid - 1.53
    xl4 = mid + 0.35
    rows = [
        [("at", 1.0), ("riser", "VDD"), ("at", mid - 5.24), dummy,
         ("up", "pmos", pair[0], pair[1], gates, stripes), dummy],
        # the tail split in two halves, one over each integrator reset, its drain straight up
        [("at", 1.0), ("riser", "VDD"),
         ("at", 3.0), ("up", "pmos", 1.0, 0.13, ["~TG"], ["VDD", "TAIL"]),          # xmt, half
         ("at", 4.16), ("riser", "DIP"),
         ("at", 4.51), ("up", "pmos", 1.25, 0.13, ["~OP"], ["VDD", "QB"]),         # xb1
         ("at", 5.70), ("up", "pmos", 1.5, 0.13, ["~OP"], ["R", "VDD"]),           # xi2p
         ("at", 7.535), ("up", "pmos", 2.0, 0.13, ["DIP"], ["VDD", "OP"]),         # xp1
         ("at", xl3 + 0.185), ("up", "pmos", 1.5, 0.13, ["~ON"], ["OP", "VDD"]),   # xl1
         ("at", xl4 + 0.185), ("up", "pmos", 1.5, 0.13, ["~OP"], ["VDD", "ON"]),   # xl2
         ("at", 11.655), ("up", "pmos", 2.0, 0.13, ["DIN"], ["ON", "VDD"]),        # xp2
         ("at", 13.49), ("up", "pmos", 1.5, 0.13, ["~ON"], ["VDD", "S"]),          # xi1p
         ("at", 14.68), ("up", "pmos", 1.25, 0.13, ["~ON"], ["Q", "VDD"]),         # xq1
         ("at", 15.84), ("riser", "DIN"),
         ("at", 16.19), ("up", "pmos", 1.0, 0.13, ["~TG"], ["TAIL", "VDD"])],      # xmt, half
        [("at", 0.5), ("riser", "VDD"),
         ("at", 3.0), ("down", "nmos", 0.3, 0.13, ["TG"], ["VSS", "DIP"]),         # xr1
         ("at", 4.8), ("riser", "QB"),
         ("at", 5.70), ("down", "nmos", 0.3, 0.13, ["~OP"], ["R", "VSS"]),         # xi2n
         ("at", xl3 - 1.56), latch_dummy,
         ("at", xl3), ("down", "nmos", 2.0, 0.5, ["~ON"], ["OP", "LT"]),           # xl3
         ("riser", "LT"),
         ("at", xl4), ("down", "nmos", 2.0, 0.5, ["~OP"], ["LT", "ON"]),           # xl4
         latch_dummy,
         ("at", 13.49), ("down", "nmos", 0.3, 0.13, ["~ON"], ["VSS", "S"]),        # xi1n
         ("at", 15.2), ("riser", "Q"),
         ("at", 16.19), ("down", "nmos", 0.3, 0.13, ["TG"], ["DIN", "VSS"]),       # xr2
         ("at", 19.75), ("riser", "VSS")],
        [("at", 0.5), ("riser", "VDD"), ("riser", "TG"),
         ("at", 2.03), ("up", "pmos", 0.3, 0.13, ["~CLK"], ["DB", "VDD"]),         # xdp
         ("at", 4.3), ("riser", "R"), ("riser", "QB"),
         ("at", 10.46), ("riser", "LT"),
         ("at", 13.0), ("up", "pmos", 0.15, 0.3, ["~QB", "~Q"], ["Q", "VDD", "QB"]),  # xkq1, xkb1
         ("at", 15.2), ("riser", "Q"), ("riser", "S"),
         ("at", 17.0), ("ntap", "VDD"),
         ("at", 19.75), ("riser", "VSS")],
        [("at", 0.5), ("riser", "VDD"), ("riser", "TG"), ("riser", "DB"),
         ("at", 2.0), ("down", "nmos", 0.15, 0.13, ["CLK"], ["VSS", "DM3"]),      # xdk2
         ("at", 3.25), ("down", "nmos", 0.15, 0.5, ["TG"], ["DM3", "DB"]),        # xdk1
         ("at", 6.5), ("down", "nmos", 0.5, 0.13, ["~S", "~QB", "~R", "~S", "~Q", "~R"],
                       ["QB", "VSS", "DM2", "DB", "DM1", "VSS", "Q"]),  # xb2 xd4 xd3 xd1 xd2 xq2
         ("at", 10.46), ("riser", "LT"),
         ("at", 10.81),
         ("down", "nmos", 0.15, 0.5, ["~Q", "~QB"], ["QB", "VSS", "Q"]),           # xkb2, xkq2
         ("at", 19.75), ("riser", "VSS")],
        [("at", 1.0), ("riser", "TG"), ("riser", "DB"),
         ("at", 2.435), ("riser", "CLK"),
         ("at", 4.87), ("up", "pmos", 0.5, 0.13, ["~CLK", "~DB"], ["TG", "VDD", "TG"]),  # xtgp1, 2
         ("at", 6.57), ("up", "pmos", 0.6, 0.13, ["~TG"], ["VDD", "E1"]),          # xe1p
         ("at", 7.76), ("up", "pmos", 0.6, 0.13, ["~E1"], ["VDD", "E2"]),          # xe2p
         ("at", 9.12), ("up", "pmos", 0.6, 0.13, ["~E2"], ["VDD", "EN"]),          # xenp
         ("at", 10.46), ("riser", "LT"),
         ("at", 11.0), ("ntap", "VDD"),
         ("at", 19.75), ("riser", "VSS")],
        [("at", 2.435), ("riser", "CLK"),
         ("at", 3.85),
         ("down", "nmos", 1.0, 0.13, ["~DB", "CLK", "CLK", "~DB"],
                       ["VSS", "TGM2", "TG", "TGM", "VSS"]),                   # xtgn4 3 1 2
         ("at", 6.57), ("down", "nmos", 0.6, 0.13, ["~TG"], ["VSS", "E1"]),        # xe1n
         ("at", 7.76), ("down", "nmos", 0.6, 0.13, ["~E1"], ["VSS", "E2"]),        # xe2n
         ("at", 9.12), ("down", "nmos", 0.6, 0.13, ["~E2"], ["VSS", "EN"]),        # xenn
         ("at", 10.31), ("down", "nmos", 1.0, 0.13, ["~EN"], ["LT", "VSS"]),       # xlt
         ("at", 19.75), ("riser", "VSS")],
    ]
    bands = [
        [["-"], ["INP"], ["INN"], ["-"]],
        [["TAIL"], ["-"], ["DIP"], ["DIN"], ["-"]],
        [["VDD"], ["OP"], ["ON"], ["VSS"], ["DIP", "QB", "LT", "Q", "DIN"]],
        [["TG"], ["LT"], ["R", "S"]],
        [["VDD"], ["R", "DM3"], ["S"], ["Q"], ["QB"], ["DB"], ["VSS"]],
        [["VDD"], ["TG"]],
        [["TG", "E2"], ["DB", "E1", "EN"]],
        [["CLK"]],
    ]
    # matched nets carry equal tracks: each input over all the pair's gates, each integrating
    # node mirrored about the middle
    pair_x = mid - 5.24 + 1.31
    reach = {(0, "INN"): (pair_x + 0.34 - 0.145, pair_x + 11 * 0.63 + 0.59 + 0.145),
             (1, "DIN"): (pair_x + 0.78 - 0.145, width - 4.16 + 0.145)}
    contacts = [(2, "OP"), (2, "ON")]
    contacts += [(4, net) for net in ("R", "S", "Q", "QB")]
    contacts += [(6, net) for net in ("TG", "DB", "E1", "E2", "EN")]
    balance = [(0, "INP", "INN"), (1, "DIP", "DIN", "above"), (2, "OP", "ON")]
    height, tracks, places = stack(c, width, rows, bands, contacts, reach, balance)
    if abs(height - COMP_HEIGHT) > 0.001:
        raise ValueError("comparator_fine: %.3f um high, COMP_HEIGHT says %.3f"
                         % (height, COMP_HEIGHT))
    rails(c, width, height)
    wells(c, width, height, places, [0, 1, 3, 5])

    # VDD shields over and under the inputs, so that each sees the same, and between TAIL
    # and the integrating nodes, which TAIL would kick unequally as it rises
    tail = tracks[1]["TAIL"]
    boundary(c, width, height, tracks, mid, (tail - LEVEL, tail - 4 * LEVEL), (15.2, 12.0))
    return c


def boundary(c, width, height, tracks, mid, shields, turns):
    """The comparators' shields, CLK track and port pads: VDD shields at the inputs and at the
    heights given, Q and QB turned down at the x given."""
    top = height - RAIL - EDGE
    for y in (top, top - 3 * LEVEL) + shields:
        c.box(METAL2, 1.0 - 0.145, y - TRACK / 2, width - 1.0 + 0.145, y + TRACK / 2)
        c.via(1.0, y)

    c.box(METAL2, 0.0, COMP_CLOCK - TRACK / 2, width, COMP_CLOCK + TRACK / 2)
    c.top.shapes(c.layout.layer(10, 25)).insert(db.DText("CLK", db.DTrans(width / 2, COMP_CLOCK)))
    landing(c, "INP", mid - 1.0, tracks[0]["INP"])
    landing(c, "INN", mid + 1.0, tracks[0]["INN"])
    landing(c, "Q", 17.0, tracks[4]["Q"], turns[0], COMP_OUTPUT)
    landing(c, "QB", 18.0, tracks[4]["QB"], turns[1], COMP_OUTPUT)


def comparator_coarse():
    # the fine comparator's plan turned about for an nmos pair: input pair and tail halves;
    # reset pmos, latch pmos and the output stage's pmos standing over the latch nmos and
    # buffer nmos, OP and ON kept in the band between; keepers and done detector; clock logic
    # and the EN inverter. EN climbs the left edge to the tail and resets. Sensitivities of the
    # decision at slow, with the first sizes: OP and ON 0.03 ns a fF, TG and EN 0.02, DP and DN
    # 0.01.
    c = Cell("comparator_coarse")
    c.slim = ("TG", "EN", "DB", "OP", "ON", "R", "S", "Q", "QB")
    width, mid = 20.0, 10.0
    dummy = ("up", "nmos", 1.0, 0.25, ["VSS"], ["VSS", "VSS"])
    latch_dummy = ("down", "nmos", 1.5, 0.3, ["VSS"], ["VSS", "VSS"])
    # input pair and neutralising devices in one diffusion, 4 + 4 + 2 + 2 fingers of 1u (xm1
    # and xm2 drawn as four fingers where the schematic has two, the neutralising devices as
    # two where it has one, so that they cross); the order of the fine comparator
    stripes = ["TAIL", "DP", "DP", "TAIL", "DN", "DN", "TAIL", "DN", "DN", "TAIL",
               "DP", "DP", "TAIL"]
    gates = ["INP", "INN", "INP", "INN", "INP", "INN", "INN", "INP", "INN", "INP", "INN", "INP"]
    xdk2, xdk1, nand, inv, done, keep = 2.0, 3.25, 4.87, 6.57, 6.5, 10.81
    rows = [
        # the tail split in two halves at the ends, each beside a substrate tie
        [("at", 1.0), ("riser", "VDD"),
         ("at", 1.35),
         ("up", "nmos", 1.0, 0.13, ["~EN", "~EN"], ["VSS", "TAIL", "VSS"]),         # xmt, half
         ("at", 3.05), ("ptap", "VSS"),
         ("at", mid - 5.24), dummy, ("up", "nmos", 1.0, 0.25, gates, stripes), dummy,
         ("at", 15.95), ("ptap", "VSS"),
         ("at", 17.33),
         ("up", "nmos", 1.0, 0.13, ["~EN", "~EN"], ["VSS", "TAIL", "VSS"])],        # xmt, half
        [("at", 0.5), ("riser", "EN"), ("riser", "VDD"),
         ("at", 1.49),
         ("up", "pmos", 0.75, 0.13, ["~OP", "~OP"], ["VDD", "Q", "VDD"]),          # xq1
         ("at", 3.19), ("up", "pmos", 1.0, 0.13, ["~OP"], ["VDD", "S"]),           # xi1p
         ("at", 4.35), ("riser", "DP"),
         ("at", 4.7), ("up", "pmos", 0.3, 0.13, ["EN"], ["DP", "VDD"]),            # xr3
         ("at", 6.6), ("riser", "VSS"),
         ("at", 7.695), ("up", "pmos", 0.3, 0.13, ["EN"], ["VDD", "OP"]),          # xr1
         ("at", 8.885), ("up", "pmos", 1.18, 0.13, ["~ON"], ["OP", "VDD"]),        # xm5
         ("at", 10.305), ("up", "pmos", 1.18, 0.13, ["~OP"], ["VDD", "ON"]),       # xm6
         ("at", 11.495), ("up", "pmos", 0.3, 0.13, ["EN"], ["ON", "VDD"]),         # xr2
         ("at", 14.49), ("up", "pmos", 0.3, 0.13, ["EN"], ["VDD", "DN"]),          # xr4
         ("at", 15.65), ("riser", "DN"),
         ("at", 16.0), ("up", "pmos", 1.0, 0.13, ["~ON"], ["R", "VDD"]),           # xi2p
         ("at", 17.19),
         ("up", "pmos", 0.75, 0.13, ["~ON", "~ON"], ["VDD", "QB", "VDD"]),         # xb1
         ("at", 18.89), ("ntap", "VDD", 0.6)],
        [("at", 0.5), ("riser", "EN"),
         ("at", 2.15), ("riser", "Q"),
         ("at", 3.19), ("down", "nmos", 0.3, 0.13, ["~OP"], ["VSS", "S"]),         # xi1n
         ("at", 7.44), latch_dummy,
         ("at", 8.8), ("down", "nmos", 1.5, 0.3, ["~ON"], ["OP", "DP"]),           # xm3
         ("at", 10.22), ("down", "nmos", 1.5, 0.3, ["~OP"], ["DN", "ON"]),         # xm4
         latch_dummy,
         ("at", 16.0), ("down", "nmos", 0.3, 0.13, ["~ON"], ["R", "VSS"]),         # xi2n
         ("at", 17.85), ("riser", "QB"),
         ("at", 19.25), ("riser", "VSS"), ("riser", "VDD")],
        [("at", 0.5), ("riser", "EN"), ("riser", "TG"),
         ("at", xdk2 + 0.03), ("up", "pmos", 0.3, 0.13, ["~CLK"], ["DB", "VDD"]),  # xdp
         ("at", 4.3), ("riser", "S"), ("riser", "Q"),
         ("at", 13.0), ("up", "pmos", 0.15, 0.3, ["~QB", "~Q"], ["Q", "VDD", "QB"]),  # xkq1, xkb1
         ("at", 15.2), ("riser", "QB"), ("riser", "R"),
         ("at", 17.0), ("ntap", "VDD"),
         ("at", 19.25), ("riser", "VSS"), ("riser", "VDD")],
        [("at", 0.5), ("riser", "EN"), ("riser", "TG"), ("riser", "DB"),
         ("at", xdk2), ("down", "nmos", 0.15, 0.13, ["CLK"], ["VSS", "DM3"]),      # xdk2
         ("at", xdk1), ("down", "nmos", 0.15, 0.5, ["TG"], ["DM3", "DB"]),         # xdk1
         ("at", done), ("down", "nmos", 0.5, 0.13, ["~S", "~QB", "~R", "~S", "~Q", "~R"],
                        ["QB", "VSS", "DM2", "DB", "DM1", "VSS", "Q"]),  # xb2 xd4 xd3 xd1 xd2 xq2
         ("at", keep),
         ("down", "nmos", 0.15, 0.5, ["~Q", "~QB"], ["QB", "VSS", "Q"]),           # xkb2, xkq2
         ("at", 19.25), ("riser", "VSS"), ("riser", "VDD")],
        [("at", 0.5), ("riser", "EN"), ("riser", "TG"), ("riser", "DB"),
         ("at", xdk2 + 0.435), ("riser", "CLK"),
         ("at", nand), ("up", "pmos", 0.5, 0.13, ["~CLK", "~DB"], ["TG", "VDD", "TG"]),  # xtgp1, 2
         ("at", inv), ("up", "pmos", 2.0, 0.13, ["~TG"], ["VDD", "EN"]),           # xenp
         ("at", 8.0), ("ntap", "VDD"),
         ("at", 19.25), ("riser", "VSS")],
        [("at", xdk2 + 0.435), ("riser", "CLK"),
         ("at", nand - 1.02),
         ("down", "nmos", 1.0, 0.13, ["~DB", "CLK", "CLK", "~DB"],
                       ["VSS", "TGM2", "TG", "TGM", "VSS"]),                   # xtgn4 3 1 2
         ("at", inv), ("down", "nmos", 1.0, 0.13, ["~TG"], ["VSS", "EN"]),         # xenn
         ("at", 19.25), ("riser", "VSS")],
    ]
    bands = [
        [["-"], ["INP"], ["INN"], ["-"]],
        [["TAIL"], ["-"], ["DP"], ["DN"], ["VSS"], ["EN"]],
        [["VDD"], ["OP"], ["ON"], ["VSS"], ["DP", "DN"]],
        [["S", "R"], ["Q", "QB"]],
        [["VDD"], ["R", "DM3"], ["S"], ["Q"], ["QB"], ["DB"], ["VSS"]],
        [["VDD"], ["TG"]],
        [["TG"], ["DB"], ["EN"]],
        [["CLK"]],
    ]
    # matched nets carry equal tracks: each input over all the pair's gates, each integrating
    # node mirrored about the middle
    pair_x = mid - 5.24 + 1.31
    reach = {(0, "INN"): (pair_x + 0.34 - 0.145, pair_x + 11 * 0.63 + 0.59 + 0.145),
             (1, "DN"): (pair_x + 0.78 - 0.145, width - 4.35 + 0.145)}
    contacts = [(1, "EN", "up"), (2, "OP"), (2, "ON")]
    contacts += [(4, net) for net in ("R", "S", "Q", "QB")]
    contacts += [(6, "TG"), (6, "DB")]
    balance = [(0, "INP", "INN"), (1, "DP", "DN", "above"), (2, "OP", "ON")]
    height, tracks, places = stack(c, width, rows, bands, contacts, reach, balance,
                                   COMP_HEIGHT, len(bands) - 1)
    rails(c, width, height)
    wells(c, width, height, places, [1, 3, 5], railed=False)

    # VDD shields over and under the inputs and between TAIL and the integrating nodes
    boundary(c, width, height, tracks, mid, (tracks[1]["TAIL"] - LEVEL,), (13.0, 15.2))
    return c


CELLS = {"ladder": ladder, "string": string, "ring": ring, "bias": bias, "preamp": preamp,
         "folder": folder, "clkbuf": clkbuf, "comparator_fine": comparator_fine,
         "comparator_coarse": comparator_coarse}


# ---- Pictures ----------------------------------------------------------------------------

def picture(path, name):
    """The datasheet's picture of a cell, doc/img/{cell}.png, written with --png."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(160, int(1000 * box.height() / box.width()))
    os.makedirs(ROOT + "/doc/img", exist_ok=True)
    view.save_image(ROOT + "/doc/img/%s.png" % name, 1000, height)


if __name__ == "__main__":
    pictures = "--png" in sys.argv
    names = [arg for arg in sys.argv[1:] if arg != "--png"] or list(CELLS)
    for name in names:
        path = CELLS[name]().save()
        if pictures:
            picture(path, name)
