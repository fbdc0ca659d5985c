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
            # sizes in um; the finger and bend counts are plain numbers
            values = {key: value if key in ("ng", "b") else f"{value}u" for key, value in params.items()}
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


def run(name, draw):
    """Draw one cell into the GDS file named on the command line."""
    parser = argparse.ArgumentParser(description=f"Draw {name} from the kit's PCells.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    block = draw(library, Kit(library))
    block.draw_tracks()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.gds))
