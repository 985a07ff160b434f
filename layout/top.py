# ------------------------------------------------------------------------------------------
# top.py: umafold leaves placed and wired on fixed tracks
# ------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import Cell, ROOT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, picture  # noqa: E402
import klayout.db as db  # noqa: E402

VIA1    = (19, 0)
VIA2    = (29, 0)
VIA3    = (49, 0)
VIA4    = (66, 0)
TOPVIA1 = (125, 0)
TEXT3   = (30, 25)
TEXT_TM = (126, 25)

# wiring
# stubs run vertically in Metal3 and tracks horizontally in Metal4, one track a net in each
# channel, with a via only where a stub meets its own track; supplies are Metal5 rails over the
# leaves' tap strips, joined by TopMetal1 straps at both edges
WIRE  = 0.3     # Metal3 stub and Metal4 track width
# tracks at 1.6 um: at 0.8 um a pair's P and N tracks coupled 15-28 fF over their runs, twice
# that as a differential load, against the 3 fF that a string node's estimate allows
PITCH = 1.6
CUT   = 0.19
PAD   = 0.6     # landing pad of a supply stack on Metal2 to Metal4
RAIL  = 1.0     # Metal5 rail
STRAP = 3.0     # TopMetal1 strap


class Leaf:
    """A drawn leaf read from build/gds, its Metal1 and Metal2 kept for checking landings."""

    def __init__(self, top, name):
        source = db.Layout()
        source.read(ROOT + "/build/gds/%s.gds" % name)
        cell = top.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        # the leaf's own labels go: twelve preamps' OUTP labels would join by name in the flat
        # extraction, and the top labels its ports itself
        for index in top.layout.layer_indexes():
            if top.layout.get_info(index).datatype == 25:
                for child in [cell.cell_index()] + list(cell.called_cells()):
                    top.layout.cell(child).shapes(index).clear()
        self.cell = cell
        self.name = name
        self.metal = {}
        for layer in (METAL1, METAL2, METAL3):
            shapes = source.top_cell().begin_shapes_rec(source.layer(*layer))
            self.metal[layer] = db.Region(shapes).merged()
        self.labels = {}
        for index in source.layer_indexes():
            if source.get_info(index).datatype != 25:
                continue
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    t = shape.dtext
                    self.labels.setdefault(t.string, []).append((round(t.x, 3), round(t.y, 3)))
        self.bbox = source.top_cell().dbbox()

    def label(self, net, index=0):
        return self.labels[net][index]

    def strip(self, net):
        """Extent (x1, x2, y) of the Metal1 shape under the net's label: a tap strip or a bar."""
        x, y = self.label(net)
        for polygon in self.metal[METAL1].each():
            if polygon.inside(db.Point(round(x * 1000), round(y * 1000))):
                box = polygon.bbox()
                return box.left / 1000, box.right / 1000, y
        raise ValueError("%s: no Metal1 under %s" % (self.name, net))

    def holds(self, layer, x, y):
        """True when the leaf's metal on layer encloses a cut at x, y: 0.05 um on the left and
        right, 0.01 um above and below (V1.c, Vn.c1)."""
        wide, tall = CUT / 2 + 0.05, CUT / 2 + 0.01
        probe = db.Region(db.Box(round((x - wide) * 1000), round((y - tall) * 1000),
                                 round((x + wide) * 1000), round((y + tall) * 1000)))
        return (probe - self.metal[layer]).is_empty()


class Place:
    """One instance of a leaf at x, y, upside down if flip."""

    def __init__(self, top, leaf, x, y, flip=False):
        self.leaf, self.x, self.y, self.flip = leaf, x, y, flip
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        top.top.insert(db.DCellInstArray(leaf.cell.cell_index(), trans))

    def at(self, x, y):
        return round(self.x + x, 3), round(self.y + (-y if self.flip else y), 3)


class Top(Cell):
    """A level drawn from placed leaves; every shape it adds is kept by net for its own check."""

    def __init__(self, name):
        super().__init__(name)
        self.drawn = {}
        self.obstacles = []

    def add(self, net, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.drawn.setdefault(layer, []).append((net, x1, y1, x2, y2))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def land(self, net, place, x, y, layer):
        """Via from a leaf's Metal1 or Metal2 at x, y (leaf units) up to Metal3."""
        if not place.leaf.holds(layer, x, y):
            raise ValueError("%s %s: no room for a via at %g, %g" % (place.leaf.name, net, x, y))
        ax, ay = place.at(x, y)
        if layer is METAL1:
            self.cut(VIA1, ax, ay)
            self.add(net, METAL2, ax - 0.2, ay - 0.2, ax + 0.2, ay + 0.2)
        if layer is not METAL3:
            self.cut(VIA2, ax, ay)
        return ax, ay

    def stub(self, net, x, y1, y2):
        self.add(net, METAL3, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2,
                 max(y1, y2) + WIRE / 2)

    def jog(self, net, y, x1, x2):
        """A Metal4 piece between two stubs of one net."""
        for x in (x1, x2):
            self.cut(VIA3, x, y)
        self.add(net, METAL4, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2,
                 y + WIRE / 2)

    def stack(self, net, x, y, top=METAL5):
        """Supply via stack from a leaf's Metal1 up to Metal5, with pads on the layers between."""
        layers = (METAL2, METAL3, METAL4)
        for via in (VIA1, VIA2, VIA3, VIA4)[:[METAL2, METAL3, METAL4, METAL5].index(top) + 1]:
            self.cut(via, x, y)
        for layer in layers[:[METAL2, METAL3, METAL4, METAL5].index(top)]:
            self.add(net, layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def rail(self, net, y, x1, x2):
        self.add(net, METAL5, x1, y - RAIL / 2, x2, y + RAIL / 2)

    def strap(self, net, x, y1, y2):
        """TopMetal1 strap at x, with two TopVia1 on every rail of its net that reaches it."""
        self.add(net, TOPMETAL1, x - STRAP / 2, y1, x + STRAP / 2, y2)
        for other, x1, r1, x2, r2 in self.drawn[METAL5]:
            if other == net and x1 <= x - STRAP / 2 and x2 >= x + STRAP / 2:
                for dx in (-0.45, 0.45):
                    self.cut(TOPVIA1, x + dx, (r1 + r2) / 2, 0.42)

    def pin(self, net, layer, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(net, db.DTrans(x, y)))

    def check(self):
        """Shapes of different nets on one layer at least 0.24 um apart, the leaves' own metal
        in self.obstacles (layer, region) included."""
        problems = []
        for layer, shapes in self.drawn.items():
            nets = {}
            for net, x1, y1, x2, y2 in shapes:
                box = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
                nets.setdefault(net, db.Region()).insert(box)
            blocked = db.Region()
            for other_layer, region in self.obstacles:
                if other_layer == layer:
                    blocked += region
            for net, region in nets.items():
                others = blocked.dup()
                for other, r in nets.items():
                    if other != net:
                        others += r
                clash = region.sized(120) & others.sized(120)
                for box in clash.each():
                    b = box.bbox()
                    problems.append("%s: %s near another net at %.2f, %.2f" % (
                        layer, net, b.center().x / 1000, b.center().y / 1000))
        if problems:
            raise ValueError("\n".join(sorted(set(problems))[:40]))


class Channel:
    """Metal4 tracks between two rows, one a net in the order of TRACKS, top first, each with
    the stubs that leave it up or down."""

    def __init__(self, top, name, y_bottom, pitch=PITCH):
        self.top, self.name = top, name
        order = TRACKS[name]
        self.height = (len(order) - 1) * pitch
        self.y = {net: round(y_bottom + self.height - k * pitch, 3) for k, net in enumerate(order)}
        self.ends = {net: [] for net in order}

    def end(self, net, x, y):
        """A stub of net from its track to x, y (a landing or a pin)."""
        self.ends[net].append((round(x, 3), round(y, 3)))

    def draw(self):
        for net, ends in self.ends.items():
            if not ends:
                raise ValueError("%s: track %s has no stubs" % (self.name, net))
            y = self.y[net]
            for x, yend in ends:
                self.top.stub(net, x, y, yend)
            # stubs of one net closer than a via pitch share one via and are joined in Metal3,
            # which closes the notch between them
            xs = sorted({x for x, _ in ends})
            first = xs[0]
            for a, b in zip(xs, xs[1:] + [None]):
                if b is not None and b - a < 0.54:
                    self.top.add(net, METAL3, a, y - WIRE / 2, b, y + WIRE / 2)
                    continue
                self.top.cut(VIA3, first, y)
                first = b
            left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            self.top.add(net, METAL4, left, y - WIRE / 2, right, y + WIRE / 2)


# ---- Preprocessor ------------------------------------------------------------------------

# preamp columns: row A holds k = -8 .. 28 left to right and row B k = 72 .. 36, so the two
# quads on one pair of ladder taps (REFP of one is REFN of the other) share a column
ROW_A = ("pe0", "p0", "p1", "p2", "p3", "p4")
ROW_B = ("pe1", "p9", "p8", "p7", "p6", "p5")
COLUMN = 64.0
# where each row's stubs land on a preamp's tracks (leaf x): the rows differ by 1 um, so row B's
# stubs pass row A clear of its own; outputs land left of the loads
LANDING_A = {"VBN": 4.0, "INP": 20.0, "REFP": 22.0, "REFN": 40.0, "INN": 42.0, "OUTP": 52.0, "OUTN": 53.0}
LANDING_B = {"VBN": 5.0, "INP": 21.0, "REFP": 23.0, "REFN": 41.0, "INN": 43.0, "OUTP": 46.0, "OUTN": 47.0}
PREAMP_Y  = {"VBN": 7.31, "INP": 7.31, "REFP": 8.11, "REFN": 7.31, "INN": 8.11, "OUTP": -3.63, "OUTN": -2.83}

# folder inputs: eight stubs at 0.8 um in each pair's track span, in the order P0 P1 N0 N1 P2
# N3 N2 P3, so that no stub runs beside its own pair's other half; side by side, the P and N
# stubs down to F3 coupled 13 fF
FOLDER_P  = (0.3, 1.1, 3.5, 5.9)
FOLDER_N  = (1.9, 2.7, 5.1, 4.3)
FOLDER_IN = (("A1", "B5", "B9", "B13", "A17"),
             ("D2", "D6", "D10", "D14", "D18"),
             ("A3", "A7", "A11", "A15", None),
             ("D0", "D4", "D8", "D12", "D16"))
# folder outputs: eight stubs at 1.1 um in the gap between the ring's F1N and F2P landings
FOLDER_OUT = 119.4

# the string's odd nodes land at these x (leaf), N 1 um right of P, clear of the D taps' stubs
# and the coarse taps' pads
ODD_X = {1: 8.5, 3: 17.0, 5: 24.5, 7: 33.5, 9: 40.5, 11: 48.5, 13: 57.0, 15: 64.5, 17: 72.5}

# ring: F landings between the S stubs; S stubs on the top heads jog 1.5 um right and pass down
RING_F = {"FD0P": (1.9, -3.63), "FD0N": (46.75, -2.83), "FD1P": (10.8, -1.23), "FD1N": (13.75, -2.03),
          "FD2P": (22.8, -1.23), "FD2N": (25.75, -2.03), "FD3P": (34.8, -1.23), "FD3N": (37.75, -2.03)}

# coarse outputs (string K taps) and their columns past the folders, 2.4 um apart: they run
# about 150 um side by side
COARSE = (("A5P", 12.5), ("A5N", 22.5), ("A9P", 32.5), ("A9N", 42.5), ("A13P", 52.5), ("A13N", 62.5))
COARSE_X = 220.0
COARSE_PITCH = 2.4
STRING_X = 139.5

# tracks of each channel, top first; a net whose stub rises past another net's falling stub
# lies above it, and matched pairs lie side by side
TRACKS = {
    "ch0": ["VRB", "VRT", "T1", "T19", "T7", "T13", "T3", "T17", "T9", "T11", "VINP", "VINN",
            "T5", "T15", "VBN", "VBP", "VBC", "VBF"],
    "ch2": ["AE0P", "AE0N", "A0P", "A0N", "A2P", "A2N", "A4P", "A4N", "A6P", "A6N", "A8P", "A8N",
            "A10P", "A10N", "A12P", "A12N", "A14P", "A14N", "A16P", "A16N", "A18P", "A18N",
            "AE1P", "AE1N"],
    "ch3": ["D6P", "D6N", "D4P", "D4N", "D0P", "D0N", "A3N", "A3P", "D2N", "D2P", "A1P", "A1N",
            "B5N", "B5P", "A7P", "A7N", "B9P", "B9N", "A11P", "A11N", "D14P", "D14N", "D18P", "D18N",
            "B13P", "B13N", "A17P", "A17N", "A5P", "A5N", "A9P", "A9N", "D8P", "D8N", "D10P", "D10N",
            "A13P", "A13N", "D12P", "D12N", "A15P", "A15N", "D16P", "D16N"],
    "ch7": ["FD0P", "FD0N", "FD1P", "FD1N", "FD2P", "FD2N", "FD3P", "FD3N"],
    "ch8": ["S0P", "S0N", "S1P", "S1N", "S2P", "S2N", "S3P", "S3N", "S4P", "S4N", "S5P", "S5N",
            "S6P", "S6N", "S8P", "S8N", "S9P", "S9N", "S10P", "S10N", "S11P", "S11N", "S12P", "S12N",
            "S7P", "S7N", "S13P", "S13N", "S14P", "S14N", "S15P", "S15N", "A5P", "A5N", "A9P", "A9N",
            "A13P", "A13N"],
    "ch9": ["FINE0", "FINE1", "FINE2", "FINE3", "FINE4", "FINE5", "FINE6", "FINE7", "FINE8", "FINE9",
            "FINE11", "FINE10", "FINE12", "FINE13", "FINE14", "FINE15", "COARSE0", "COARSE1",
            "COARSE2", "CLK"],
}


def folder_nets(f):
    """(pin, net) of folder f's inputs and outputs, as cells/preproc.spice connects them."""
    pins = []
    for i, node in enumerate(FOLDER_IN[f]):
        if node is not None:
            pins += [("I%dP" % i, node + "P"), ("I%dN" % i, node + "N")]
    outputs = ("FD%dN" % f, "FD%dP" % f) if f == 3 else ("FD%dP" % f, "FD%dN" % f)
    return pins + list(zip(("OUTP", "OUTN"), outputs))


def preamp_nets(name):
    """Port to net of quad pe0, pe1 or p0 .. p9, as cells/preamp_array.spice connects them."""
    if name == "pe0":
        refp, refn, out = "VRB", "VRT", "AE0"
    elif name == "pe1":
        refp, refn, out = "VRT", "VRB", "AE1"
    else:
        q = int(name[1:])
        refp, refn, out = "T%d" % (1 + 2 * q), "T%d" % (19 - 2 * q), "A%d" % (2 * q)
    return {"INP": "VINP", "INN": "VINN", "REFP": refp, "REFN": refn, "VBN": "VBN",
            "OUTP": out + "P", "OUTN": out + "N"}


def draw_preproc(t, base):
    """The preprocessor with its bottom edge at y = base; returns the x of each output at that
    edge (ring and coarse taps) and the top edge's y."""
    leaf = {name: Leaf(t, name) for name in ("ladder", "bias", "preamp", "string", "folder", "ring")}
    outputs = {}

    # rows from the bottom: ring, folders F3 .. F0, string, preamp rows B and A, ladder and bias
    ring = Place(t, leaf["ring"], 105.0, base + 20.0)
    ch7 = Channel(t, "ch7", base + 35.0)
    folders = {}
    y = ch7.y[TRACKS["ch7"][0]] + 18.0
    for f in (3, 2, 1, 0):
        folders[f] = Place(t, leaf["folder"], 0.0, y)
        y += 25.5
    ch3 = Channel(t, "ch3", folders[0].y + 14.3)
    string = Place(t, leaf["string"], STRING_X, ch3.y[TRACKS["ch3"][0]] + 29.0)
    ch2 = Channel(t, "ch2", string.y + 54.4)
    row_b = [Place(t, leaf["preamp"], 8.0 + COLUMN * c, ch2.y[TRACKS["ch2"][0]] + 6.4) for c in range(6)]
    row_a = [Place(t, leaf["preamp"], p.x, p.y + 25.0) for p in row_b]
    ch0 = Channel(t, "ch0", row_a[0].y + 19.8)
    bias = Place(t, leaf["bias"], 70.0, ch0.y[TRACKS["ch0"][0]] + 9.5)
    ladder = Place(t, leaf["ladder"], 150.0, bias.y - 2.0)
    top_y = round(ladder.y + leaf["ladder"].bbox.top + 1.5, 3)

    # ---- ladder, bias and preamp inputs: channel ch0 ----
    for net in ["VRB", "VRT"] + ["T%d" % n for n in range(1, 20, 2)]:
        ch0.end(net, *t.land(net, ladder, *leaf["ladder"].label(net), METAL1))
    ch0.end("VRT", *t.land("VRT", bias, *leaf["bias"].label("VRT"), METAL1))
    for net, x, y in (("VBN", 10.0, -2.03), ("VBP", 29.5, -2.83), ("VBC", 16.0, -6.03),
                      ("VBF", 40.0, -3.63)):
        ch0.end(net, *t.land(net, bias, x, y, METAL2))
    for net, x in (("VRB", 130.0), ("VRT", 131.0), ("VINP", 239.0), ("VINN", 240.0)):
        ch0.end(net, x, top_y - WIRE / 2)
        t.pin(net, TEXT3, x, top_y - WIRE / 2)
    for row, names, landing in ((row_a, ROW_A, LANDING_A), (row_b, ROW_B, LANDING_B)):
        for place, name in zip(row, names):
            nets = preamp_nets(name)
            for port in ("VBN", "INP", "REFP", "REFN", "INN"):
                ch0.end(nets[port], *t.land(nets[port], place, landing[port], PREAMP_Y[port], METAL2))

    # bias lines to the folders: one stub each through every folder, a via on each folder's track
    for net, x in (("VBP", 3.5), ("VBC", 137.0), ("VBF", 340.0)):
        for f in (0, 1, 2, 3):
            end = t.land(net, folders[f], x, 10.31, METAL2)
        ch0.end(net, *end)

    # ---- preamp outputs to the string: channel ch2 ----
    for row, names, landing in ((row_a, ROW_A, LANDING_A), (row_b, ROW_B, LANDING_B)):
        for place, name in zip(row, names):
            nets = preamp_nets(name)
            for port in ("OUTP", "OUTN"):
                ch2.end(nets[port], *t.land(nets[port], place, landing[port], PREAMP_Y[port], METAL2))
    for j in range(10):
        xp, xn = (76.5, 77.5) if j == 9 else (5.5 + 8 * j, 6.5 + 8 * j)
        ch2.end("A%dP" % (2 * j), *t.land("A%dP" % (2 * j), string, xp, 32.58, METAL2))
        ch2.end("A%dN" % (2 * j), *t.land("A%dN" % (2 * j), string, xn, 33.38, METAL2))
    for net in ("AE0P", "AE0N", "AE1P", "AE1N"):
        ch2.end(net, *t.land(net, string, *leaf["string"].label(net), METAL1))

    # ---- string to folders: channel ch3 ----
    for j in range(0, 19, 2):
        for side in "PN":
            net = "D%d%s" % (j, side)
            ch3.end(net, *t.land(net, string, *leaf["string"].label(net), METAL1))
    for k, x in ODD_X.items():
        name = "B%d" % k if k in (5, 9, 13) else "A%d" % k
        ch3.end(name + "P", *t.land(name + "P", string, x, -1.23, METAL2))
        ch3.end(name + "N", *t.land(name + "N", string, x + 1.0, -2.03, METAL2))
    for f in range(4):
        for i, node in enumerate(FOLDER_IN[f]):
            if node is None:
                continue
            span = leaf["folder"].label("I%dP" % i)[0] - 0.14
            ch3.end(node + "P", *t.land(node + "P", folders[f], span + FOLDER_P[f], 10.31, METAL2))
            ch3.end(node + "N", *t.land(node + "N", folders[f], span + FOLDER_N[f], 11.11, METAL2))
    coarse_pads = []
    for i, (net, x) in enumerate(COARSE):
        ch3.end(net, *t.land(net, string, x, -19.49, METAL3))
        coarse_pads.append(string.at(x, -19.49))
        ch3.end(net, COARSE_X + COARSE_PITCH * i, base + WIRE / 2)
        outputs[net] = COARSE_X + COARSE_PITCH * i

    # the held pair of F2: gates on VSS and VDD
    span = leaf["folder"].label("I4P")[0] - 0.14
    x, y = t.land("VSS", folders[2], span + FOLDER_P[2], 10.31, METAL2)
    t.stub("VSS", x, y, t.land("VSS", folders[2], span + FOLDER_P[2], -9.63, METAL1)[1])
    x, y = t.land("VDD", folders[2], span + FOLDER_N[2], 11.11, METAL2)
    tie_y = folders[2].y + 13.9
    t.stub("VDD", x, y, tie_y)
    t.cut(VIA3, x, tie_y)
    t.cut(VIA4, x, tie_y)
    t.add("VDD", METAL4, x - PAD / 2, tie_y - PAD / 2, x + PAD / 2, tie_y + PAD / 2)
    t.rail("VDD", tie_y, x - PAD / 2, RIGHT["VDD"] + STRAP / 2)

    # ---- folders to ring: channel ch7 ----
    for f in range(4):
        for n, (port, net) in enumerate(folder_nets(f)[-2:]):
            y = -2.83 if port == "OUTP" else -3.63
            ch7.end(net, *t.land(net, folders[f], FOLDER_OUT + 2.2 * f + 1.1 * n, y, METAL2))
    for net, (x, y) in RING_F.items():
        ch7.end(net, *t.land(net, ring, x, y, METAL2))

    # ---- ring outputs to the bottom edge ----
    jog = ring.y + 13.5
    for s in range(16):
        for side in "PN":
            net = "S%d%s" % (s, side)
            x, y = t.land(net, ring, *leaf["ring"].label(net), METAL1)
            if y > ring.y:
                t.stub(net, x, y, jog)
                t.jog(net, jog, x, x + 1.5)
                x, y = x + 1.5, jog
            t.stub(net, x, y, base + WIRE / 2)
            outputs[net] = x

    for channel in (ch0, ch2, ch3, ch7):
        channel.draw()

    # ---- supplies ----
    supplies(t, ladder, bias, row_a + row_b, string, folders, ring)

    for place in (ladder, string):
        for layer in (METAL3,):
            region = place.leaf.metal[layer].moved(round(place.x * 1000), round(place.y * 1000))
            touched = db.Region([db.Box(round(x * 1000) - 1, round(y * 1000) - 1,
                                        round(x * 1000) + 1, round(y * 1000) + 1) for x, y in coarse_pads])
            t.obstacles.append((layer, region - region.interacting(touched)))
    return outputs, top_y


def preproc():
    t = Top("preproc")
    outputs, top_y = draw_preproc(t, 0.0)
    for net, x in outputs.items():
        t.pin(net, TEXT3, x, WIRE / 2)
    straps(t, 0.0, top_y)
    t.check()
    return t


# supply straps at both edges, TopMetal1 over the Metal5 rails
LEFT  = {"VSS": -13.5, "VDD": -8.5}
RIGHT = {"VDD": 406.0, "VSS": 411.0}
X_MIN, X_MAX = LEFT["VSS"] - STRAP / 2, RIGHT["VSS"] + STRAP / 2


def straps(t, y1, y2):
    for net in ("VSS", "VDD"):
        t.strap(net, LEFT[net], y1, y2)
        t.strap(net, RIGHT[net], y1, y2)
        t.pin(net, TEXT_TM, LEFT[net], y2 - 1.0)


def supplies(t, ladder, bias, preamps, string, folders, ring):
    """Metal5 rails over every tap strip and bar, each joined to its straps at both edges or at
    the near edge where the other supply shares the strip's row."""
    x_min, x_max = X_MIN, X_MAX

    def feed(net, place, xs, y, side="both"):
        for x in xs:
            if not place.leaf.holds(METAL1, x, y):
                raise ValueError("%s: no %s strip at %g, %g" % (place.leaf.name, net, x, y))
            t.stack(net, *place.at(x, y))
        _, ay = place.at(0.0, y)
        x1 = x_min if side in ("both", "left") else place.at(min(xs), 0.0)[0] - PAD / 2
        x2 = x_max if side in ("both", "right") else place.at(max(xs), 0.0)[0] + PAD / 2
        t.rail(net, ay, x1, x2)

    feed("VSS", ladder, (0.0, 50.0, 65.0, 80.0), -2.6)
    feed("VSS", bias, (5.0, 22.0, 35.0), -7.23, "left")
    feed("VDD", bias, (46.0, 52.0), -7.23, "right")
    for rows in (preamps[:6], preamps[6:]):
        for place in rows:
            for x in (10.0, 30.0):
                t.stack("VSS", *place.at(x, -4.83))
            t.stack("VDD", *place.at(57.2, 18.28))
        t.rail("VSS", rows[0].y - 4.83, x_min, x_max)
        t.rail("VDD", rows[0].y + 18.28, x_min, x_max)
    feed("VSS", string, (0.0, 83.0), -27.49)
    for place in folders.values():
        feed("VDD", place, (10.0, 50.0, 100.0), -9.63, "left")
        feed("VSS", place, (145.0, 235.0, 290.0, 380.0), -9.63, "right")
    feed("VSS", ring, (-0.25, 50.25), -17.82)


# ---- Macro -------------------------------------------------------------------------------

TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)

# macro rows from the bottom edge: the clock buffer (upside down, CLK at the bottom edge) beside
# the encoder, channel ch9, the comparator row, channel ch8, the preprocessor
CLOCK      = (-13.0, 14.0)
ENCODER    = (34.0, 3.0)
COMPARATOR = (-10.0, 53.0)
PREPROC_Y  = 150.0
# comparator row, left to right: the 16 fine ones on the ring's outputs, the 3 coarse ones on
# the string's coarse taps
ROW = [("comparator_fine", "S%d" % s, "FINE%d" % s) for s in range(16)] + \
      [("comparator_coarse", tap, "COARSE%d" % i) for i, tap in enumerate(("A5", "A9", "A13"))]
# encoder pins (leaf x, Metal4 on the north or south edge), as the routed block fixes them
ENCODER_PINS = dict([("CLK", (1.92, "north"))] +
                    [("FINE%d" % k, (11.04 + 18.24 * k, "north")) for k in range(16)] +
                    [("COARSE%d" % k, (302.88 + 18.24 * k, "north")) for k in range(3)] +
                    [("RST_N", (147.84, "south"))] +
                    [("DOUT%d" % k, (156.96 + 9.12 * k, "south")) for k in range(6)])
ENCODER_SIZE = (350.4, 30.24)


def macro():
    t = Top("umafold_adc")
    outputs, top_y = draw_preproc(t, PREPROC_Y)
    leaf = {name: Leaf(t, name) for name in ("comparator_fine", "comparator_coarse", "clkbuf", "encoder")}
    width = leaf["comparator_fine"].bbox.width()
    clock = Place(t, leaf["clkbuf"], *CLOCK, flip=True)
    encoder = Place(t, leaf["encoder"], *ENCODER)
    row = [Place(t, leaf[cell], COMPARATOR[0] + width * i, COMPARATOR[1]) for i, (cell, _, _) in enumerate(ROW)]
    # the cells' substrate-tap actives stop 0.03 um short of their sides, 0.06 um apart when
    # abutted (Act.b): the top joins them into one strip
    for i in range(1, len(row)):
        x = COMPARATOR[0] + width * i
        for layer in ((1, 0), (40, 0)):
            t.box(layer, x - 0.03, COMPARATOR[1] + 0.2, x + 0.03, COMPARATOR[1] + 0.8)
    # where the last fine cell meets the first coarse one, a well of each ends 0.46 um apart in
    # height (NW.b): the top joins them
    x = COMPARATOR[0] + width * 16
    t.box((31, 0), x - 1.0, COMPARATOR[1] + 12.52, x + 1.0, COMPARATOR[1] + 16.075)
    ch9 = Channel(t, "ch9", ENCODER[1] + ENCODER_SIZE[1] + 3.0, pitch=0.8)
    ch8 = Channel(t, "ch8", COMPARATOR[1] + leaf["comparator_fine"].bbox.height() + 2.0)
    pins = []

    # ---- encoder pins: Metal4 carried out of the block, then a Metal3 stub ----
    ends = {}
    for net, (x, edge) in ENCODER_PINS.items():
        ax = encoder.x + x
        if edge == "north":
            y0, y1 = encoder.y + ENCODER_SIZE[1] - 0.8, encoder.y + ENCODER_SIZE[1] + 1.5
            ends[net] = (ax, y1 - 0.15)
        else:
            y0, y1 = encoder.y - 1.5, encoder.y + 0.8
            ends[net] = (ax, y0 + 0.15)
        t.add(net, METAL4, ax - WIRE / 2, y0, ax + WIRE / 2, y1)
        t.cut(VIA3, *ends[net])
    for net in ["RST_N"] + ["DOUT%d" % k for k in range(6)]:
        x, y = ends[net]
        t.stub(net, x, y, WIRE / 2)
        pins.append((net, x, "south"))

    # ---- comparators: inputs from ch8, outputs to ch9, clock on the row's own track ----
    for place, (cell, source, net) in zip(row, ROW):
        for port, side in (("INP", "P"), ("INN", "N")):
            x, y = place.leaf.label(port)
            ch8.end(source + side, *t.land(source + side, place, x, y, METAL3))
        x, y = place.leaf.label("Q")
        ch9.end(net, *t.land(net, place, x, y, METAL3))
        ch9.end(net, *ends[net])
    for net, x in outputs.items():
        ch8.end(net, x, PREPROC_Y + WIRE / 2)

    # clock: CLK up from the bottom edge to the clock buffer and on along ch9 to the encoder,
    # CKC straight up to the comparators' clock track
    x, y = t.land("CLK", clock, *leaf["clkbuf"].label("CLK"), METAL3)
    t.stub("CLK", x, y, WIRE / 2)
    pins.append(("CLK", x, "south"))
    ch9.end("CLK", x, y)
    ch9.end("CLK", *ends["CLK"])
    x, y = t.land("CKC", clock, *leaf["clkbuf"].label("CKC"), METAL3)
    first = row[0]
    y_clock = first.leaf.label("CLK")[1]
    t.stub("CKC", x, y, t.land("CKC", first, x - first.x, y_clock, METAL2)[1])

    for channel in (ch8, ch9):
        channel.draw()

    # ---- supplies ----
    for net in ("VSS", "VDD"):
        x, y = leaf["comparator_fine"].label(net)
        for place in row:
            t.stack(net, *place.at(3.0, y))
        t.rail(net, row[0].at(0.0, y)[1], X_MIN, X_MAX)
        x, y = leaf["clkbuf"].label(net)
        for xs in (2.0, 13.0, 19.0):
            t.stack(net, *clock.at(xs, y))
        # the clock row's rails stop short of the encoder, whose router may use Metal5
        t.rail(net, clock.at(0.0, y)[1], X_MIN, ENCODER[0] - 1.0)
    # encoder: its TopMetal1 straps (VSS, VDD, ... from the left) joined by TopMetal2 rails
    region = db.Region(leaf["encoder"].cell.begin_shapes_rec(t.layout.layer(*TOPMETAL1))).merged()
    straps_x = sorted(round(p.bbox().center().x / 1000, 3) for p in region.each())
    for net, y in (("VSS", 10.0), ("VDD", 24.0)):
        ay = encoder.y + y
        t.add(net, TOPMETAL2, X_MIN, ay - 1.5, X_MAX, ay + 1.5)
        xs = [encoder.x + x for k, x in enumerate(straps_x) if (k % 2 == 0) == (net == "VSS")]
        xs += [LEFT[net], RIGHT[net]]
        for x in xs:
            t.cut(TOPVIA2, x, ay, 0.9)

    t.size = (X_MIN, 0.0, X_MAX, top_y)
    straps(t, 0.0, top_y)
    for net, x in (("VRB", 130.0), ("VRT", 131.0), ("VINP", 239.0), ("VINN", 240.0)):
        pins.append((net, x, "north"))
    for net, x, edge in pins:
        t.pin(net, TEXT3, x, top_y - WIRE / 2 if edge == "north" else WIRE / 2)
    t.check()

    # the abstract, with the outline's lower left corner at the origin
    t.top.transform(db.DTrans(db.DVector(-X_MIN, 0.0)))
    shift = -X_MIN
    lef_pins, keepout = [], []
    for net, x, edge in pins:
        y1, y2 = (top_y - 1.0, top_y) if edge == "north" else (0.0, 1.0)
        kind = ("OUTPUT", "SIGNAL") if net.startswith("DOUT") else ("INPUT", "CLOCK") \
            if net == "CLK" else ("INPUT", "SIGNAL") if net == "RST_N" else ("INPUT", "ANALOG")
        lef_pins.append((net, METAL3, (x + shift - WIRE / 2, y1, x + shift + WIRE / 2, y2)) + kind)
    keepout += [(METAL3, (0.0, 0.0, X_MAX + shift, 1.0)), (METAL3, (0.0, top_y - 1.0, X_MAX + shift, top_y))]
    for side in (LEFT, RIGHT):
        for net, x in side.items():
            box = (x + shift - STRAP / 2, 0.0, x + shift + STRAP / 2, top_y)
            lef_pins.append((net, TOPMETAL1, box, "INOUT", "GROUND" if net == "VSS" else "POWER"))
            keepout.append((TOPMETAL1, box))
    t.size = (0.0, 0.0, X_MAX + shift, top_y)
    lef(t, ROOT + "/build/lef/umafold_adc.lef", lef_pins, keepout)
    return t


# ---- Abstract -----------------------------------------------------------------------------

LEF_LAYERS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
              METAL5: "Metal5", TOPMETAL1: "TopMetal1", (134, 0): "TopMetal2"}


def lef(t, path, pins, keepout):
    """LEF abstract of the macro: its outline, each pin (net, layer, box, direction, use) on its
    own metal, and every layer obstructed over the outline less the keep-out boxes (layer, box)
    that leave the pins' ends free."""
    x1, y1, x2, y2 = t.size
    if (x1, y1) != (0.0, 0.0):
        raise ValueError("the outline's lower left corner must be at the origin")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % t.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN %s 0 0 ;" % t.name,
             "  SIZE %.3f BY %.3f ;" % (x2, y2), "  SYMMETRY X Y ;"]
    nets = {}
    for net, layer, box, direction, use in pins:
        nets.setdefault((net, direction, use), []).append((layer, box))
    for (net, direction, use), shapes in nets.items():
        lines += ["  PIN %s" % net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT"]
        for layer, box in shapes:
            lines += ["      LAYER %s ;" % LEF_LAYERS[layer], "        RECT %.3f %.3f %.3f %.3f ;" % box]
        lines += ["    END", "  END %s" % net]
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        region = db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        for other, box in keepout:
            if other == layer:
                region -= db.Region(db.Box(*[round(v * 1000) for v in box]))
        lines.append("    LAYER %s ;" % name)
        for box in region.decompose_trapezoids_to_region().each():
            b = box.bbox()
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (b.left / 1000, b.bottom / 1000,
                                                               b.right / 1000, b.top / 1000))
    lines += ["  END", "END %s" % t.name, "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write("\n".join(lines))


LEVELS = {"preproc": preproc, "umafold_adc": macro}


if __name__ == "__main__":
    pictures = "--png" in sys.argv
    for name in [arg for arg in sys.argv[1:] if arg != "--png"] or list(LEVELS):
        path = LEVELS[name]().save()
        if pictures:
            picture(path, name)
