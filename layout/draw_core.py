import argparse
import atexit
import os
import pathlib
import shutil
import sys
import tempfile

import gdstk

# The kit's PCell library writes each preprocessed module to one fixed name in the temp folder
# and removes it, so two drawings at once (the faults' builds run in parallel) delete each
# other's files. Each run gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="badro-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

KIT_PYTHON = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
M1 = (8, 0)
M2 = (10, 0)
PSD = (14, 0)
V1 = (19, 0)
SALBLOCK = (28, 0)
V2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
EXTBLOCK = (111, 0)
TV1 = (125, 0)
TM1 = (126, 0)
PIN, LABEL = 2, 25

# RULES AND WIRE SIZES (um)
GRID = 0.005
CUT = 0.16          # contact
VIA = 0.19          # Via1 to Via4
STUB = 0.22         # Metal1 stub, 0.015 beside a via
WIRE = 0.26         # Metal2 and Metal3
END = 0.05          # metal beyond the end of a cut
REACH = VIA / 2 + END
PITCH = 0.5         # Metal2 tracks in a channel
TOP_VIA = 0.42
TOP_WIRE = 1.64     # TopMetal1 minimum width


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(x0), snap(y0), snap(x1), snap(y1)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2


def union(boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def boxes(cell, layer):
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


# KIT PCELLS
class Kit:
    """SG13_dev PCells, each variant drawn once by KLayout and read into the gdstk library."""

    def __init__(self, library):
        self.library = library
        self.variants = {}
        self.scratch = tempfile.TemporaryDirectory()

    def __call__(self, kind, ng=1, **params):
        if ng > 1:
            params["ng"] = ng
        name = "_".join([kind, *(f"{key}{value}" for key, value in params.items())]).replace(".", "p")
        if name not in self.variants:
            layout = kdb.Layout()
            layout.dbu = 0.001
            # sizes in um; the finger count is a plain number
            values = {key: value if key == "ng" else f"{value}u" for key, value in params.items()}
            pcell = layout.create_cell(kind, "SG13_dev", values)
            options = kdb.SaveLayoutOptions()
            options.add_cell(pcell.cell_index())
            options.write_context_info = False
            path = pathlib.Path(self.scratch.name, name + ".gds")
            layout.write(str(path), options)
            cell = gdstk.read_gds(str(path)).top_level()[0].flatten()
            cell.name = name
            self.library.add(cell)
            self.variants[name] = cell
        return self.variants[name]

    def width(self, specs):
        return max(union(boxes(self(spec[1], fingers(spec), w=spec[2], l=spec[3]), ACTIV)).x1 for spec in specs)


def fingers(spec):
    return spec[8] if len(spec) > 8 else 1


class Mos:
    def __init__(self, name, nets, pins, body, implant, top=None, ng=1):
        self.name, self.nets, self.ng = name, nets, ng
        self.left, self.gate, self.right = pins
        self.body, self.implant = body, implant
        self.top = self.gate.y1 if top is None else top  # highest Metal1


# BLOCK
class Block:
    def __init__(self, library, kit, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.kit = kit
        self.tracks = {}    # (net, x): y of each cut on a Metal2 track
        self.landings = {}  # (net, x): y of each Via1

    def box(self, layer, box):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        return box

    def cut(self, layer, x, y, size=VIA):
        return self.box(layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, box, net):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=PIN))
        self.cell.add(gdstk.Label(net, (box.xc, box.yc), layer=layer[0], texttype=LABEL))

    # WIRES
    def via1(self, net, x, y):
        """Via1 onto the Metal2 track of net at x; each track is drawn at the end over all its cuts."""
        key, y = (net, snap(x)), snap(y)
        near = [other for other in self.landings.get(key, []) if abs(other - y) < VIA + 0.22]
        if near:
            # Two stubs that meet the track closer than V1.b share one via through a Metal1 patch.
            self.box(M1, Box(x - REACH, min(y, *near) - STUB / 2, x + REACH, max(y, *near) + STUB / 2))
            return
        self.cut(V1, x, y)
        self.landings.setdefault(key, []).append(y)
        self.tracks.setdefault(key, []).append(y)

    def via2(self, net, x, y):
        self.cut(V2, x, y)
        self.tracks.setdefault((net, snap(x)), []).append(snap(y))

    def stub(self, net, pin, x, y=None):
        """Metal1 from a pin across to the track at x."""
        y = pin.yc if y is None else y
        x0, x1 = min(pin.x0, x - REACH), max(pin.x1, x + REACH)
        if x1 - x0 < 0.4:  # a track right over the pin: a pad large enough for M1.d
            x0, x1 = x - 0.2, x + 0.2
        self.box(M1, Box(x0, y - STUB / 2, x1, y + STUB / 2))
        self.via1(net, x, y)

    def link(self, net, y, *xs):
        """Metal3 across the tracks at xs."""
        self.box(M3, Box(min(xs) - REACH, y - WIRE / 2, max(xs) + REACH, y + WIRE / 2))
        for x in xs:
            self.via2(net, x, y)

    def draw_tracks(self):
        for (net, x), ys in self.tracks.items():
            y0, y1 = min(ys) - REACH, max(ys) + REACH
            if y1 - y0 < 0.56:  # M2.d area
                y0, y1 = (y0 + y1) / 2 - 0.28, (y0 + y1) / 2 + 0.28
            self.box(M2, Box(x - WIRE / 2, y0, x + WIRE / 2, y1))

    # DEVICES
    def mos(self, name, kind, w, l, x, y, left, gate, right, contact="center", ng=1):
        """A kit MOS at (x, y), channel along x, with a gate contact drawn above it."""
        if ng > 1:
            return self.comb(name, kind, w, l, ng, x, y, left, gate, right, contact)
        cell = self.kit(kind, w=w, l=l)
        self.place(cell, x, y)
        strips = sorted((b.moved(x, y) for b in boxes(cell, M1)), key=lambda b: b.x0)
        active = union(boxes(cell, ACTIV)).moved(x, y)
        poly = union(boxes(cell, POLY)).moved(x, y)

        # gate contact clear of the channel (Cnt.e) and of the strips (M1.b)
        cy = snap(max(active.y1 + 0.14, strips[0].y1 + 0.18 + 0.03) + GRID / 2)
        if poly.x1 - poly.x0 < 0.3 or contact == "center":
            cx = poly.xc
        else:
            cx = poly.x0 + 0.15 if contact == "left" else poly.x1 - 0.15
        self.box(POLY, Box(max(poly.x0, cx - 0.15), poly.y1 - 0.01, min(poly.x1, cx + 0.15), cy))
        self.box(POLY, Box(cx - 0.15, cy - 0.07, cx + 0.15, cy + CUT + 0.07))
        self.cut(CONT, cx, cy + CUT / 2, size=CUT)
        pad = self.box(M1, Box(cx - 0.21, cy - 0.03, cx + 0.21, cy + CUT + 0.03))

        body = Box(min(poly.x0, active.x0), min(poly.y0, strips[0].y0), max(poly.x1, active.x1), cy + CUT + 0.07)
        implant = boxes(cell, PSD)
        implant = union(implant).moved(x, y) if implant else None
        return Mos(name, (left, gate, right), (strips[0], pad, strips[-1]), body, implant)

    def comb(self, name, kind, w, l, ng, x, y, source, gate, drain, contact="center"):
        """A multi-finger kit MOS: sources joined below, drains and the gate bar above, each free to leave either way."""
        cell = self.kit(kind, ng, w=w, l=l)
        self.place(cell, x, y)
        strips = sorted({b.x0: b for b in (b.moved(x, y) for b in boxes(cell, M1))}.values(), key=lambda b: b.x0)
        active = union(boxes(cell, ACTIV)).moved(x, y)
        poly = union(boxes(cell, POLY)).moved(x, y)
        top = active.y1

        # gate bar over the finger ends, its contact raised above the drain bar
        self.box(POLY, Box(poly.x0, top + 0.1, poly.x1, top + 0.84))
        cx = {"left": poly.x0 + 0.21, "right": poly.x1 - 0.21}.get(contact, poly.xc)
        self.cut(CONT, cx, top + 0.69, size=CUT)
        pad = self.box(M1, Box(cx - 0.21, top + 0.58, cx + 0.21, top + 0.8))

        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            self.box(M1, Box(strip.x0, active.y0 - 0.4, strip.x1, strip.y1))
        for strip in drains:
            self.box(M1, Box(strip.x0, strip.y0, strip.x1, top + 0.4))
        low = self.box(M1, Box(sources[0].x0, active.y0 - 0.4, sources[-1].x1, active.y0 - 0.18))
        high = self.box(M1, Box(drains[0].x0, top + 0.18, drains[-1].x1, top + 0.4))

        body = Box(min(poly.x0, active.x0), active.y0 - 0.4, max(poly.x1, active.x1), top + 0.84)
        implant = boxes(cell, PSD)
        implant = union(implant).moved(x, y) if implant else None
        return Mos(name, (source, gate, drain), (low, pad, high), body, implant, top=pad.y1, ng=ng)

    def column(self, x, y, specs):
        """Devices stacked upwards from y, each spec (name, kind, w, l, left, gate, right[, contact[, ng]])."""
        placed = []
        for spec in specs:
            ng = fingers(spec)
            cell = self.kit(spec[1], ng, w=spec[2], l=spec[3])
            reach = 0.4 if ng > 1 else 0  # source bar below the fingers
            if placed:
                below = placed[-1]
                y = max(below.body.y1 + 0.18 - union(boxes(cell, POLY)).y0,
                        below.top + 0.18 - union(boxes(cell, M1)).y0 + reach)
            else:
                y += reach
            placed.append(self.mos(*spec[:4], x, y, *spec[4:8], ng=ng))
        return placed

    def implant(self, devices):
        # one pSD over a PMOS stack, whose own regions would sit closer than pSD.b
        self.box(PSD, union([mos.implant for mos in devices]))

    def dummy(self, mos, x):
        """Every terminal of a dummy on one net, taken to the track at x."""
        net, pad = mos.nets[0], mos.gate
        for strip in (mos.left, mos.right):
            self.box(M1, Box(strip.x0, strip.y1 - 0.01, strip.x1, pad.y1))
        self.box(M1, Box(mos.left.x0, pad.y0, mos.right.x1, pad.y1))
        self.stub(net, mos.left if x < mos.left.xc else mos.right, x)

    def tie(self, kind, x, y, length, width):
        cell = self.kit(kind, w=length, l=width)
        self.place(cell, x, y)
        return union(boxes(cell, M1)).moved(x, y)

    def mim(self, x, y, size, top_net, bottom_net, top_x, bottom_x, island="left", corner="right"):
        """A cap_cmim whose plates are taken down to the Metal2 tracks at top_x and bottom_x."""
        cell = self.kit("cmim", w=size, l=size)
        self.place(cell, x, y)
        plate = union(boxes(cell, M5)).moved(x, y)
        top = union(boxes(cell, TM1)).moved(x, y)

        # top plate: a TopMetal1 tab to TopVia1 on a Metal5 island clear of the bottom plate
        margin = 0.6 + 0.31
        if island == "left":
            xc, yc = plate.x0 - margin, top.y0 + TOP_WIRE / 2
            self.box(TM1, Box(xc - TOP_WIRE / 2, top.y0, top.x0 + 1.0, top.y0 + TOP_WIRE))
        else:
            xc, yc = top.x0 + TOP_WIRE / 2, plate.y0 - margin
            self.box(TM1, Box(top.x0, yc - TOP_WIRE / 2, top.x0 + TOP_WIRE, top.y0 + 1.0))
        self.cut(TV1, xc, yc, size=TOP_VIA)
        self.box(M5, Box(xc - 0.31, yc - 0.31, xc + 0.31, yc + 0.31))
        self.stack(top_net, xc, yc, top_x)

        # bottom plate: from its margin beside the MIM
        self.stack(bottom_net, plate.x1 - 0.3 if corner == "right" else plate.x0 + 0.3, plate.y0 + 0.3, bottom_x)
        return plate

    def stack(self, net, x, y, track_x):
        """Via4 and Via3 down from Metal5 at (x, y), then Metal3 across to the track at track_x."""
        self.cut(V4, x, y)
        self.box(M4, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))  # M4.d area
        self.cut(V3, x, y)
        self.box(M3, Box(x - REACH, y - REACH, x + REACH, y + REACH))
        self.link(net, y, track_x)
        self.box(M3, Box(min(x, track_x) - REACH, y - WIRE / 2, max(x, track_x) + REACH, y + WIRE / 2))


def channel(x, nets, shields=()):
    """Track x of each net. A shield track takes no stubs and is listed as NET:shieldN; None leaves a track free."""
    return {(f"{net}:shield{index}" if index in shields else net): x + PITCH * index for index, net in enumerate(nets) if net}


# BADRO_BIAS
BIAS_LEFT = ["VSS", "ns2", "nsu", "n1s", "VDD"]
BIAS_MIDDLE = ["VDD", "vbp", "VDD", "vbn", "x", "cok", "n1k", "n1q", "nsw", "y", "VDD", "pdb", "n1m", "n2", "n3",
               "bias_ok", "VSS"]
BIAS_RIGHT = ["ft", "nsu", "n1s", "n1", "n7", "ny", "pd", "VSS", "VDD"]

# 1:8 pair in common centroid: xm1 in the middle, four units each side, a dummy at each end
PAIR = [("dummy_n0", "nmos", 1, 8, "VSS", "VSS", "VSS"),
        *((f"xm2{unit}", "nmos", 1, 8, "ns2", "vbn", "vbp") for unit in "abcd"),
        ("xm1", "nmos", 1, 8, "VSS", "vbn", "vbn"),
        *((f"xm2{unit}", "nmos", 1, 8, "ns2", "vbn", "vbp") for unit in "efgh"),
        ("dummy_n1", "nmos", 1, 8, "VSS", "VSS", "VSS"),
        ("xm5l", "nmos", 0.6, 8, "n1s", "vbn", "n1q"),
        ("xmsv", "nmos", 0.15, 8, "nsu", "y", "nsw", "right")]
# 1:1 mirror: xm3 and xm4 side by side between a dummy and the start-up copy
MIRROR = [("dummy_p0", "pmos", 0.6, 8, "VDD", "VDD", "VDD"),
          ("xm3", "pmos", 0.6, 8, "VDD", "vbp", "vbp"),
          ("xm4", "pmos", 0.6, 8, "VDD", "vbp", "vbn"),
          ("xmc", "pmos", 0.6, 8, "VDD", "vbp", "x"),
          ("dummy_p1", "pmos", 0.6, 8, "VDD", "VDD", "VDD"),
          ("xmok", "pmos", 0.15, 8, "VDD", "vbp", "cok"),
          ("xm5k", "pmos", 0.15, 8, "VDD", "vbp", "n1k")]
# start-up and bias_ok logic; the last field is the channel of the gate's track
LOGIC_N = [("xmft", "nmos", 0.3, 0.13, "VSS", "pdb", "ft", "L"),
           ("xmsw", "nmos", 0.15, 0.13, "nsw", "y", "ft", "L"),
           ("xmsu", "nmos", 0.15, 0.13, "vbp", "y", "nsu", "L"),
           ("xmy3", "nmos", 0.15, 0.13, "y", "pd", "VSS", "R"),
           ("xmy4", "nmos", 0.15, 0.13, "y", "x", "VSS", "L"),
           ("xmoy", "nmos", 0.15, 0.13, "cok", "y", "VSS", "L"),
           ("xmor", "nmos", 0.15, 0.13, "cok", "pd", "VSS", "R"),
           ("xmxr", "nmos", 0.15, 0.13, "x", "pd", "VSS", "R"),
           ("xmpn", "nmos", 0.15, 0.13, "vbn", "pd", "VSS", "R"),
           ("xmin", "nmos", 0.15, 0.13, "pdb", "pd", "VSS", "R"),
           ("xm5q", "nmos", 0.15, 0.13, "n1q", "vbp", "VSS", "L"),
           ("xm5m", "nmos", 0.15, 0.13, "n1m", "cok", "n1s", "L"),
           ("xm5n", "nmos", 0.15, 0.13, "n1m", "cok", "n1", "L"),
           ("xm6n", "nmos", 0.15, 0.13, "n2", "n1", "VSS", "R"),
           ("xm7d", "nmos", 0.15, 0.13, "VSS", "n2", "n7", "L"),
           ("xm7c", "nmos", 0.15, 0.13, "n3", "pdb", "n7", "L"),
           ("xm8n", "nmos", 0.15, 0.13, "bias_ok", "n3", "VSS", "L")]
LOGIC_P = [("xm8p", "pmos", 0.3, 1, "bias_ok", "n3", "VDD", "L"),
           ("xm7a", "pmos", 0.15, 1, "n3", "pdb", "VDD", "L"),
           ("xm7b", "pmos", 0.15, 1, "n3", "n2", "VDD", "L"),
           ("xm6p", "pmos", 0.15, 1, "n2", "n1", "VDD", "R"),
           ("xm5p", "pmos", 0.15, 1, "VDD", "cok", "n1", "L"),
           ("xm5f", "pmos", 0.15, 1, "n1k", "n2", "n1", "L"),
           ("xmy1", "pmos", 0.15, 1, "VDD", "pd", "ny", "R"),
           ("xmy2", "pmos", 0.15, 1, "y", "x", "ny", "L"),
           ("xmip", "pmos", 0.15, 1, "pdb", "pd", "VDD", "R"),
           ("xmpu", "pmos", 0.15, 1, "vbp", "pdb", "VDD", "L")]


def draw_bias(library, kit):
    block = Block(library, kit, "badro_bias")

    # FLOORPLAN
    bar_pitch, bars = 0.8, 10
    left = channel(bars * bar_pitch + 0.8, BIAS_LEFT)
    col1 = max(left.values()) + 0.6
    # vbp runs between two VDD tracks past the switching nets of the middle channel
    middle = channel(col1 + kit.width(PAIR + MIRROR) + 0.6, BIAS_MIDDLE, shields=(0, 2))
    col2 = max(middle.values()) + 0.6
    right = channel(col2 + kit.width(LOGIC_N + LOGIC_P) + 0.6, BIAS_RIGHT)
    edge = max(right.values()) + 0.5
    bottom_tie, start = -2.0, -0.4

    # RHIGH STRING
    rhigh = kit("rhigh", w=0.5, l=57.8)
    heads = sorted(boxes(rhigh, M1), key=lambda b: b.y0)
    ends = []
    for index in range(bars):
        x = (bars - 1 - index) * bar_pitch  # ns2 on the bar nearest the pair
        block.place(rhigh, x, 0)
        ends.append([head.moved(x, 0) for head in heads])
    # One implant and block region over the whole string: the bars' own leave gaps under pSD.b and Sal.b.
    for layer in (PSD, NSD, EXTBLOCK, SALBLOCK):
        extent = union(boxes(rhigh, layer))
        block.box(layer, Box(extent.x0, extent.y0, extent.x1 + (bars - 1) * bar_pitch, extent.y1))
    for first in range(1, bars - 2):
        a, b = ends[first][first % 2], ends[first + 1][first % 2]
        block.box(M1, Box(min(a.x0, b.x0), a.y0, max(a.x1, b.x1), a.y1))
    for index in (0, bars - 1):
        for end in ends[index]:
            block.via1("VSS", end.xc, end.yc)
        block.via1("VSS", ends[index][0].xc, bottom_tie + 0.39)

    # string ends: ns2 beside the pair, ft along the bottom
    head = ends[1][0]
    block.via1("ns2", head.xc, head.yc)
    block.link("ns2", head.yc - 0.6, head.xc, left["ns2"])
    head = ends[bars - 2][0]
    block.via1("ft", head.xc, head.yc)
    block.link("ft", bottom_tie - 0.6, head.xc, right["ft"])

    # COLUMN 1: PAIR, THEN MIRROR IN THE WELL
    pair = block.column(col1, start, PAIR)
    line = pair[1].gate.xc
    for mos in pair:
        if mos.name.startswith("dummy"):
            block.dummy(mos, left["VSS"])
            continue
        block.stub(mos.nets[0], mos.left, left[mos.nets[0]])
        block.stub(mos.nets[2], mos.right, middle[mos.nets[2]])
        if mos.name == "xmsv":
            block.stub("y", mos.gate, middle["y"])
        else:
            block.via1("vbn", line, mos.gate.yc)
        if mos.name == "xm1":
            block.link("vbn", mos.right.yc - 0.3, line, middle["vbn"])
    middle_tie = pair[-1].body.y1 + 0.5
    well = middle_tie + 0.78 + 0.5

    mirror = block.column(col1, well + 0.6, MIRROR)
    block.implant(mirror)
    for mos in mirror:
        if mos.name.startswith("dummy"):
            block.dummy(mos, left["VDD"])
            continue
        block.stub("VDD", mos.left, left["VDD"])
        block.stub(mos.nets[2], mos.right, middle[mos.nets[2]])
        block.via1("vbp", line, mos.gate.yc)
        if mos.name == "xm3":
            block.stub("vbp", mos.gate, middle["vbp"])

    # COLUMN 2: START-UP AND BIAS_OK LOGIC
    logic = block.column(col2, start, [spec[:7] for spec in LOGIC_N])
    logic += block.column(col2, well + 0.6, [spec[:7] for spec in LOGIC_P])
    block.implant(logic[len(LOGIC_N):])
    for mos, spec in zip(logic, LOGIC_N + LOGIC_P):
        block.stub(mos.nets[0], mos.left, middle[mos.nets[0]])
        block.stub(mos.nets[2], mos.right, right[mos.nets[2]])
        block.stub(mos.nets[1], mos.gate, (middle if spec[7] == "L" else right)[mos.nets[1]])

    # nets that leave column 1 on its far side
    block.link("nsu", pair[-1].body.y1 + 0.05, left["nsu"], right["nsu"])
    block.link("n1s", pair[-3].body.y0 - 0.1, left["n1s"], right["n1s"])

    # TIES
    # Substrate ties below and above the NMOS keep every N+ area within LU.b's 20 um.
    ground = block.tie("ptap1", -0.5, bottom_tie, edge + 0.5, 0.78)
    tie = block.tie("ptap1", left["VSS"] - 0.5, middle_tie, edge - left["VSS"] + 0.5, 0.78)
    for x in (left["VSS"], middle["VSS"], right["VSS"]):
        for y in (ground.yc, tie.yc):
            block.via1("VSS", x, y)
    top = max(mos.body.y1 for mos in mirror + logic)
    ntap = block.tie("ntap1", left["VDD"] - 0.4, top + 0.5, edge - left["VDD"] + 0.2, 1.0)
    block.box(NWELL, Box(left["VDD"] - 0.7, well, edge + 0.5, ntap.y1 + 0.3))
    for name, x in [*left.items(), *middle.items(), *right.items()]:
        if name.startswith("VDD"):
            block.via1("VDD", x, ntap.yc)
        if name.startswith("VDD:shield"):
            block.tracks[("VDD", snap(x))].append(pair[1].body.y0)

    # CAPACITORS ABOVE THE WELL
    row = ntap.y1 + 2.5
    small = block.mim(left["VSS"] + 2.0, row, 3.65, "x", "VSS", middle["x"], left["VSS"], corner="left")
    block.mim(small.x1 + 3.0, row + 1.0, 15, "cok", "VSS", middle["cok"], middle["VSS"], island="below")

    # PORTS
    block.label(M1, Box(2.0, ground.y0, 4.0, ground.y1), "VSS")
    block.label(M1, Box(col1, ntap.y0, col1 + 2.0, ntap.y1), "VDD")
    for net, x in (("vbp", middle["vbp"]), ("bias_ok", middle["bias_ok"]), ("pd", right["pd"])):
        y = max(block.tracks[(net, snap(x))])
        block.label(M2, Box(x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.1), net)
    return block


# BADRO_COMP
# o1 integrates the pair's current, so every femtofarad on it adds delay. It has a track of its own
# between the core's drain strips and the second stage, and the tracks beside it in the inner
# channel are held to heights where o1 has none. The output chain has a column of its own, with
# its inverters' NMOS and PMOS facing each other across the well edge. vbp sits between two VDD
# tracks, and the switching nets (o2, y1, y2, out) keep to the right with free tracks between them.
COMP_LEFT = ["fm", "n3q", "n9q", "vbn", "VDD", "vbp", "VDD", "hv", "pdb", "pd"]
COMP_MIDDLE = ["VSS", "vbl", "vbq", None, "tail", None, "pdm", "VDD", "pd", "ft"]
COMP_PAIR = ["VSS", "VDD", None, None, "c1", None, None, "c2"]
# stage channel: each place holds nets that share no height
COMP_STAGE = [["n3t", "vbq"], ["en"], ["af"], ["s2", "y2", "vbl"], ["o2"], ["VSS", "a2"], ["a1"], ["VDD"]]
COMP_RIGHT = ["y1", None, "y2", None, "out", "s3", "en", "pd", "pdb", "VSS", "VDD"]

# bias copies, foot, header, tail sources and the power-down inverter
BIAS_N = [("xfu", "nmos", 0.3, 0.13, "fm", "pdb", "VSS"),
          ("xft", "nmos", 0.3, 0.13, "fm", "pdb", "ft"),
          ("xq3s", "nmos", 0.3, 0.13, "n3q", "pdb", "ft"),
          ("xq3", "nmos", 1, 16, "n3q", "vbn", "vbl"),
          ("xq9s", "nmos", 0.3, 0.13, "n9q", "pdb", "ft"),
          ("xq9", "nmos", 0.3, 0.8, "n9q", "vbn", "vbq"),
          ("xq2", "nmos", 1, 0.4, "vbn", "vbn", "ft"),
          ("xpdv", "nmos", 0.15, 0.13, "vbn", "pd", "ft"),
          ("xpdn", "nmos", 0.15, 0.13, "pdb", "pd", "VSS")]
BIAS_P = [("xph", "pmos", 1, 1, "hv", "pd", "VDD"),
          ("xq4", "pmos", 0.3, 2, "hv", "vbl", "vbl"),
          ("xq10", "pmos", 0.15, 8, "hv", "vbq", "vbq"),
          ("xpu", "pmos", 5.1, 1, "hv", "vbl", "tail", "right", 17),
          ("xpt", "pmos", 0.4, 16, "hv", "vbp", "tail"),
          ("xpdp", "pmos", 0.15, 1, "pdb", "pd", "pdm"),
          ("xpdo", "pmos", 0.15, 1, "VDD", "pd", "pdm"),
          ("xpdl", "pmos", 0.15, 1, "VDD", "pdb", "vbl"),
          ("xpdq", "pmos", 0.15, 1, "VDD", "pdb", "vbq")]
# mirror load and input pair finger by finger, ABBA between dummies
MIRROR_LOAD = [("dummy_n0", "nmos", 0.3, 17, "VSS", "VSS", "VSS"),
               ("xn1a", "nmos", 0.3, 17, "ft", "dm", "dm"),
               ("xn2a", "nmos", 0.3, 17, "ft", "dm", "o1"),
               ("xn2b", "nmos", 0.3, 17, "ft", "dm", "o1"),
               ("xn1b", "nmos", 0.3, 17, "ft", "dm", "dm"),
               ("dummy_n1", "nmos", 0.3, 17, "VSS", "VSS", "VSS")]
XPD1 = ("xpd1", "nmos", 0.15, 0.13, "ft", "pd", "o1")
CASCODES = [("xc2", "pmos", 0.5, 1, "c2", "VSS", "o1"),
            ("xc1", "pmos", 0.5, 1, "c1", "VSS", "dm")]
INPUT_PAIR = [("dummy_p0", "pmos", 4, 2, "VDD", "VDD", "VDD"),
              ("xp1a", "pmos", 4, 2, "c1", "inp", "tail", "left"),
              ("xp2a", "pmos", 4, 2, "c2", "inn", "tail"),
              ("xp2b", "pmos", 4, 2, "c2", "inn", "tail"),
              ("xp1b", "pmos", 4, 2, "c1", "inp", "tail", "left"),
              ("dummy_p1", "pmos", 4, 2, "VDD", "VDD", "VDD")]
# second stage and hold at the well; the sources on the local lines above a well tie, finger by finger
STAGE_N = [("xn3s", "nmos", 0.3, 0.13, "n3s", "en", "n3t"),
           ("xn3", "nmos", 0.3, 0.8, "n3s", "o1", "o2", "left")]
STAGE_P = [("xpf", "pmos", 0.15, 1, "o1", "y2", "af"),
           *((f"xp4{unit}", "pmos", 0.3, 2, "VDD", "vbq", "o2") for unit in "ab")]
LIMITERS = [*((f"xpfl{unit}", "pmos", 0.3, 2, "hv", "vbl", "af") for unit in "abc"),
            *((f"xl1{unit}", "pmos", 1, 0.5, "hv", "vbl", "a1") for unit in "abcdef"),
            *((f"xl2{unit}", "pmos", 1, 0.5, "VDD", "vbl", "a2") for unit in "abc"),
            ("xle", "pmos", 0.3, 2, "hv", "vbl", "en")]
# output chain: each inverter's NMOS and PMOS meet at the well edge, power-down devices beyond
CHAIN_N = [("xn3t", "nmos", 0.3, 0.13, "n3t", "en", "VSS"),
           ("xpde", "nmos", 0.15, 0.13, "VSS", "pd", "en"),
           ("xs3n", "nmos", 0.15, 0.13, "VSS", "y2", "out"),
           ("xs2o", "nmos", 0.15, 0.13, "VSS", "y1", "s3"),
           ("xs2m", "nmos", 0.15, 0.13, "s2", "y1", "s3"),
           ("xs2n", "nmos", 0.15, 0.13, "s2", "y1", "y2"),
           ("xpd4", "nmos", 0.15, 0.13, "VSS", "pd", "y1"),
           ("xs1n", "nmos", 0.15, 0.13, "VSS", "o2", "y1")]
CHAIN_P = [("xs1p", "pmos", 0.15, 0.5, "a1", "o2", "y1", "left"),
           ("xpd2", "pmos", 0.15, 1, "o2", "pdb", "VDD"),
           ("xs2p", "pmos", 0.15, 0.5, "a2", "y1", "y2"),
           ("xs3p", "pmos", 0.3, 1, "VDD", "y2", "out"),
           ("xpd3", "pmos", 0.15, 0.5, "VDD", "pdb", "y2")]
XQ1 = ("xq1", "pmos", 0.15, 64, "vbn", "vbp", "VDD", "left")


def wire(block, devices, left, right, gates="right"):
    """Left pins to the channel on the left, right pins to the one on the right, gates and finger bars to
    either; a pin whose net is in neither (a gate line) is left to the caller."""
    for mos in devices:
        if mos.name.startswith("dummy"):
            block.dummy(mos, left[mos.nets[0]])
            continue
        for net, pin in zip(mos.nets, (mos.left, mos.gate, mos.right)):
            if pin is mos.gate and gates is None:
                continue
            if pin is mos.gate or mos.ng > 1:
                sides = (right, left) if pin is mos.gate and gates == "right" else (left, right)
                side = next((side for side in sides if net in side), None)
            else:
                side = left if pin is mos.left else right
            if side is not None and net in side:
                block.stub(net, pin, side[net])


def height(kit, specs):
    """Top of a column drawn from y = 0."""
    return Block(gdstk.Library(), kit, "scratch").column(0, 0, specs)[-1].body.y1


def draw_comp(library, kit):
    block = Block(library, kit, "badro_comp")

    # FLOORPLAN
    left = channel(0.0, COMP_LEFT, shields=(6,))
    col1 = max(left.values()) + 0.6
    middle = channel(col1 + kit.width(BIAS_N + BIAS_P) + 0.6, COMP_MIDDLE)
    col2 = max(middle.values()) + 0.6
    drain = col2 + kit.width(MIRROR_LOAD)  # right end of the core's drain strips
    # dm stays on the load's gate line and tail runs over the drain strips. The inner channel has
    # two places, each shared by nets far apart in height.
    places = [drain + 0.4 + PITCH * index for index in range(2)]
    inner = {"tail": drain - 0.15, "o1": places[0], "hv": places[0], "VDD": places[1]}
    col3 = places[-1] + 0.6
    first = col3 + kit.width(STAGE_N + STAGE_P + LIMITERS) + 0.6
    stage = {net: first + PITCH * index for index, nets in enumerate(COMP_STAGE) for net in nets}
    col4 = max(stage.values()) + 0.6
    right = channel(col4 + kit.width(CHAIN_N + CHAIN_P) + 0.6, COMP_RIGHT)
    edge = max(max(right.values()), col1 + kit.width([XQ1])) + 0.5
    bottom_tie, start = -2.0, -0.4

    # NMOS ROWS
    # The stacks hang from the well, so the load, the second stage and the inverters meet the
    # PMOS across it; the one substrate tie below is within LU.b of every row.
    core = height(kit, [XPD1]) + 0.36 + height(kit, MIRROR_LOAD)
    top = start + max(height(kit, BIAS_N), core, height(kit, CHAIN_N))
    bias_n = block.column(col1, top - height(kit, BIAS_N), BIAS_N)
    xpd1 = block.column(drain - kit.width([XPD1]), top - height(kit, [XPD1]), [XPD1])[0]
    load = block.column(col2, top - core, MIRROR_LOAD)
    stage_n = block.column(col3, top - height(kit, STAGE_N), STAGE_N)
    chain_n = block.column(col4, top - height(kit, CHAIN_N), CHAIN_N)
    well = top

    # PMOS ROWS
    # The cascodes and the pair stand with their drains under the lines of dm and tail.
    low = block.tie("ntap1", left["fm"] - 0.4, well + 0.5, middle["VDD"] - left["fm"] + 0.8, 1.0)
    bias_p = block.column(col1, low.y1 + 0.6, BIAS_P)
    cascodes = block.column(drain - kit.width(CASCODES), well + 0.36, CASCODES)
    col2p = drain - kit.width(INPUT_PAIR)
    pair = block.column(col2p, cascodes[-1].body.y1 + 0.4, INPUT_PAIR)
    pair_side = channel(col2p - 0.6 - PITCH * (len(COMP_PAIR) - 1), COMP_PAIR)
    stage_p = block.column(col3, well + 0.36, STAGE_P)
    mid = block.tie("ntap1", col3, stage_p[-1].body.y1 + 0.5, kit.width(STAGE_P + LIMITERS), 1.0)
    limiters = block.column(col3, mid.y1 + 0.6, LIMITERS)
    chain_p = block.column(col4, well + 0.36, CHAIN_P)
    summit = max(mos.body.y1 for mos in bias_p + pair + limiters)
    xq1 = block.column(col1, summit + 3.0, [XQ1])[0]
    for devices in (bias_p, cascodes + pair, stage_p, limiters, chain_p, [xq1]):
        block.implant(devices)

    # WIRING
    wire(block, bias_n + bias_p, left, middle, gates="left")
    wire(block, load[1:5], middle, inner, gates=None)
    wire(block, [xpd1], middle, inner)
    wire(block, cascodes + pair, pair_side, inner, gates="left")
    wire(block, stage_n + stage_p + limiters, inner, stage)
    wire(block, chain_n + chain_p, stage, right)
    # n3s joins the second stage's source strips by a hook of Metal1 beside them, under o1's stub.
    lower, upper = stage_n[0].left, stage_n[1].left
    hook = col3 - 0.35
    block.box(M1, Box(hook - STUB / 2, lower.yc - STUB / 2, lower.x1, lower.yc + STUB / 2))
    block.box(M1, Box(hook - STUB / 2, lower.yc - STUB / 2, hook + STUB / 2, upper.yc + STUB / 2))
    block.box(M1, Box(hook - STUB / 2, upper.yc - STUB / 2, upper.x1, upper.yc + STUB / 2))
    block.stub("vbn", xq1.left, left["vbn"])
    block.stub("vbp", xq1.gate, left["vbp"])
    block.stub("VDD", mid, inner["VDD"])

    # The load's dummies reach VSS on the pair's channel, which crosses them.
    for mos in (load[0], load[-1]):
        block.dummy(mos, pair_side["VSS"])

    # gate lines over the load and the pair
    # The diode drains reach dm's gate line over their own gates, and xc1 by Metal3 below the pair,
    # so that no part of dm runs beside o1.
    for mos in load[1:5] + pair[1:5]:
        block.via1(mos.nets[1], mos.gate.xc, mos.gate.yc)
    line = load[1].gate.xc
    for mos in (load[1], load[4]):
        block.stub("dm", mos.right, line)
    xc1 = cascodes[1]
    block.stub("dm", xc1.right, xc1.right.xc)
    block.link("dm", xc1.right.yc, line, xc1.right.xc)
    lines = {"inp": pair[1].gate.xc, "inn": pair[2].gate.xc}

    # static nets across the core: below the load, and above the pair
    block.link("pd", load[0].body.y0 - 0.4, left["pd"], middle["pd"], right["pd"])
    block.link("en", min(load[0].body.y0, chain_n[0].body.y0) - 0.9, stage["en"], right["en"])
    # tail crosses over the pair's lower dummy, below the input lines.
    block.link("tail", pair[0].right.yc, middle["tail"], inner["tail"])
    for index, (net, *ends) in enumerate([("hv", left, inner), ("vbl", middle, stage), ("vbq", middle, stage),
                                           ("pdb", left, right)]):
        block.link(net, summit + 0.4 + 0.5 * index, *(end[net] for end in ends))
    block.link("y2", stage_p[0].gate.yc + 0.35, stage["y2"], right["y2"])

    # TIES
    # Well ties under the bias column, beside the pair and in the middle of the stage column keep
    # every PMOS within LU.a.
    ground = block.tie("ptap1", -0.5, bottom_tie, edge + 0.5, 0.78)
    ntap = block.tie("ntap1", left["fm"] - 0.4, xq1.body.y1 + 0.5, edge - left["fm"] + 0.6, 1.0)
    side = block.tie("ntap1", min(pair_side.values()) - 1.6, well + 0.6, 1.0, pair[-1].body.y1 - well - 0.6)
    block.box(NWELL, Box(left["fm"] - 0.7, well, edge + 0.5, ntap.y1 + 0.3))
    for channel_ in (left, middle, pair_side, stage, right):
        for name, x in channel_.items():
            for y in (ground.yc,) if name == "VSS" else (ntap.yc,) if name.startswith("VDD") else ():
                block.via1(name.split(":")[0], x, y)
    block.via1("VDD", inner["VDD"], ntap.yc)
    block.via1("VDD", middle["VDD"], low.yc)
    # vbp's two VDD neighbours reach down as far as vbp does.
    for x in (left["VDD"], left["VDD:shield6"]):
        block.tracks[("VDD", snap(x))].append(min(block.tracks[("vbp", snap(left["vbp"]))]))
    block.box(M1, Box(xq1.right.x0, xq1.right.y0, xq1.right.x1, ntap.y0 + 0.1))
    block.box(M1, Box(side.x0, side.y1 - 0.1, side.x1, ntap.y0 + 0.1))

    # PORTS
    block.label(M1, Box(2.0, ground.y0, 4.0, ground.y1), "VSS")
    block.label(M1, Box(col1, ntap.y0, col1 + 2.0, ntap.y1), "VDD")
    for net, x in (("vbp", left["vbp"]), ("pd", left["pd"]), ("out", right["out"]), *lines.items()):
        y = max(block.tracks[(net, snap(x))])
        block.label(M2, Box(x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.1), net)
    return block


CELLS = {"badro_bias": draw_bias, "badro_comp": draw_comp}


def main():
    parser = argparse.ArgumentParser(description="Draw a BADRO core cell from the kit's PCells.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    block = CELLS[args.cell](library, Kit(library))
    block.draw_tracks()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.gds))


if __name__ == "__main__":
    main()
