import math

import gdstk

from drawing import (EXTBLOCK, M1, M2, NSD, NWELL, POLY, PSD, SALBLOCK, WIRE, Block, Box, boxes, channel, run,
                     snap, union, wire)


# BADRO_MIRROR
# vth runs in the left channel between two VSS shields, straight down onto the first rppd bar. iramp and
# hold keep to the far side of the vth cascode's well, pd and the switching gates to the right of the units.
BETWEEN_CASCODES = ["nt", "vcas", "iramp"]
INNER = ["hold", "nh", "nr", "nt", "na", "pdb"]
OUTER = ["VDD", "vbp", "pd", "VSS", "foot"]
SINK = ["VSS", "pdb", "na", "vcas"]

# units between dummies, with the 5 nA copy and the pd inverter's PMOS below them
UNITS = [("xpib", "pmos", 0.15, 1, "pdb", "pd", "VDD"),
         ("xpa", "pmos", 0.15, 20, "na", "vbp", "VDD"),
         ("dummy_p0", "pmos", 2.2, 24, "VDD", "VDD", "VDD"),
         ("xpt", "pmos", 2.2, 24, "nt", "vbp", "VDD"),
         ("xpr", "pmos", 2.2, 24, "nr", "vbp", "VDD"),
         ("dummy_p1", "pmos", 2.2, 24, "VDD", "VDD", "VDD")]
# cascode-bias sink, its foot and the power-down switches
SINK_N = [("xnft", "nmos", 0.3, 0.13, "foot", "pdb", "VSS"),
          ("xnib", "nmos", 0.15, 0.13, "VSS", "pd", "pdb"),
          ("xnpd", "nmos", 0.15, 0.13, "VSS", "pd", "na"),
          ("xncl", "nmos", 0.15, 0.13, "VSS", "pd", "vcas"),
          ("xna", "nmos", 0.3, 4, "foot", "na", "na"),
          ("xnb", "nmos", 0.3, 4, "foot", "na", "vcas")]
HOLD = [("xnh2", "nmos", 0.3, 0.13, "VSS", "hold", "nh"),
        ("xnh1", "nmos", 0.3, 0.13, "iramp", "hold", "nh")]
XPTC = ("xptc", "pmos", 9.6, 1, "vth", "vcas", "nt")
XPRC = ("xprc", "pmos", 9.6, 1, "iramp", "vcas", "nr")
XPCD = ("xpcd", "pmos", 0.3, 78, "vcas", "vcas", "ncd", "left")
FILTER = 14.1  # side of the cap_cmim on vth
XPCS = ("xpcs", "pmos", 0.6, 1, "ncd", "pd", "VDD")

# THRESHOLD RESISTOR
# Each rppd of the schematic is one PCell of eleven stripes (l 102.34 um, b 10: the model's 1133 um),
# every other one mirrored, so that the string runs from vth at the top left to the rhigh tail at the top
# right. Straight bars would each leave a floating body node in Magic's netlist, and a hundred of them made
# every simulation of the mirror four times slower.
RPPD = {"w": 0.5, "l": 102.34}
BENDS = 10
STRIPES = 0.18  # the PCell's own poly space, kept between PCells too
RHIGH_L = 61
TAIL_GAP = 1.1  # clear of the rhigh's nSD


def mirrored(box, x):
    """A box of a cell placed mirrored about its left edge at x."""
    return Box(x - box.x1, box.y0, x - box.x0, box.y1)


def well_tie(block, mos, gap=0.6):
    """A cascode's own well with an ntap on its source side, the source strip run across it."""
    active = Box(mos.left.x0 - 0.07, mos.left.y0, mos.right.x1 + 0.07, mos.left.y1)
    tap = block.tie("ntap1", active.x1 + gap, active.y0, 1.0, active.y1 - active.y0)
    block.box(M1, Box(mos.right.x0, mos.right.yc - 0.5, tap.x1, mos.right.yc + 0.5))
    well = Box(active.x0 - 0.31, active.y0 - 0.31, tap.x1 + 0.45, mos.body.y1 + 0.31)
    block.box(NWELL, well)
    return well


def draw_mirror(library, kit):
    block = Block(library, kit, "badro_mirror")

    # FLOORPLAN
    # The cell is as wide as the 78 um diode along the top of the device band.
    dummy_x = 0.6
    stripe = RPPD["w"] + STRIPES
    vth_x = dummy_x + stripe + RPPD["w"] / 2
    shields = (dummy_x + RPPD["w"] / 2, vth_x + stripe)
    xptc_x = shields[1] + 0.6
    active = kit.width([XPTC])
    wall = xptc_x + active + 0.6 + 1.0 + 0.45  # right edge of xptc's well
    between = channel(wall + 0.3, BETWEEN_CASCODES)
    xprc_x = max(max(between.values()) + 0.6, wall + 1.8 + 0.31)
    inner = channel(xprc_x + active + 0.6 + 1.0 + 0.35, INNER)
    units_x = max(max(inner.values()) + 0.6, xprc_x + active + 0.6 + 1.0 + 0.45 + 1.8 + 0.5)
    outer = channel(units_x + kit.width(UNITS) + 0.6, OUTER)
    sink_x = max(outer.values()) + 0.6
    sink = channel(sink_x + kit.width(SINK_N) + 0.6, SINK)
    xpcs_x = dummy_x + kit.width([XPCD]) + 0.5
    edge = xpcs_x + kit.width([XPCS]) + 0.8

    # RPPD STRING
    rppd = kit("rppd", **RPPD, b=BENDS)
    poly = union(boxes(rppd, POLY))
    heads = sorted(boxes(rppd, M1), key=lambda b: b.y0)  # bottom on the first stripe, top on the last
    top_y = heads[1].y0 - 0.13
    pitch = poly.x1 - poly.x0 + STRIPES
    ends = []
    for index in range(10):
        x = dummy_x + stripe + index * pitch
        if index % 2:
            block.place(rppd, x, 0)
            ends.append([head.moved(x, 0) for head in heads])
        else:
            block.cell.add(gdstk.Reference(rppd, (snap(x + poly.x1), 0), rotation=math.pi, x_reflection=True))
            ends.append([mirrored(head, x + poly.x1) for head in heads])
    for first in range(9):
        a, b = ends[first][first % 2], ends[first + 1][first % 2]
        block.box(M1, Box(min(a.x0, b.x0), a.y0, max(a.x1, b.x1), a.y1))
    last = dummy_x + stripe + 9 * pitch + poly.x1  # right edge of the string's poly

    # left dummy: a straight bar as tall as the PCells
    dummy = kit("rppd", w=RPPD["w"], l=snap(top_y))
    block.place(dummy, dummy_x, 0)
    dummy_heads = [head.moved(dummy_x, 0) for head in sorted(boxes(dummy, M1), key=lambda b: b.y0)]
    # One implant and block region over the field: the PCells' own leave gaps under pSD.b and Sal.b.
    for layer in (PSD, EXTBLOCK):
        extent = union(boxes(rppd, layer) + boxes(dummy, layer))
        block.box(layer, Box(dummy_x + extent.x0, extent.y0, last + extent.x1 - poly.x1, extent.y1))
    block.box(SALBLOCK, Box(dummy_x - 0.2, 0, last + 0.2, top_y))

    # RHIGH TAIL AND ITS DUMMY
    rhigh = kit("rhigh", w=0.5, l=RHIGH_L)
    spots, tail_y = (last + TAIL_GAP, last + TAIL_GAP + 0.8), top_y - RHIGH_L
    tail = []
    for x in spots:
        block.place(rhigh, x, tail_y)
        tail.append([head.moved(x, tail_y) for head in sorted(boxes(rhigh, M1), key=lambda b: b.y0)])
    for layer in (PSD, NSD, EXTBLOCK, SALBLOCK):
        extent = union(boxes(rhigh, layer))
        block.box(layer, Box(spots[0] + extent.x0, tail_y + extent.y0, spots[1] + extent.x1, tail_y + extent.y1))
    a, b = ends[9][1], tail[0][1]
    block.box(M1, Box(a.x0, a.y0, b.x1, a.y1))
    a, b = tail[0][0], tail[1][0]
    block.box(M1, Box(a.x0, a.y0, b.x1, a.y1))

    # SUBSTRATE TIES ABOVE AND BELOW
    bottom = block.tie("ptap1", 0, -2.0, edge, 0.78)
    top = block.tie("ptap1", 0, top_y + 1.22, edge, 0.78)
    start = top.y1 + 0.7
    for head in dummy_heads:
        block.via1("VSS", shields[0], head.yc)
    for y in (bottom.yc, top.yc):
        block.via1("VSS", shields[0], y)
    block.via1("VSS", shields[1], top.yc)
    for head in tail[1]:
        block.via1("VSS", head.xc, head.yc)
    block.via1("VSS", tail[1][0].xc, bottom.yc)
    block.via1("vth", vth_x, ends[0][1].yc)

    # FILTER CAP ON VTH
    # over the rppd field, its bottom plate on the left shield, so vth stays between the shields
    block.mim(xptc_x + 1.5, top_y - FILTER - 2.0, FILTER, "vth", "VSS", vth_x, shields[0], corner="left")
    block.tracks[("VSS", snap(shields[1]))].append(min(block.tracks[("vth", snap(vth_x))]) - 0.6)

    # CASCODES, EACH IN A WELL OF ITS OWN
    hold = block.column(xprc_x, start, HOLD)
    casc_y = max(mos.body.y1 for mos in hold) + 0.6 + 0.31
    xptc = block.mos(*XPTC[:4], xptc_x, casc_y, *XPTC[4:7])
    xprc = block.mos(*XPRC[:4], xprc_x, casc_y, *XPRC[4:7])
    well_t, well_r = well_tie(block, xptc), well_tie(block, xprc)
    block.implant([xptc])
    block.implant([xprc])

    block.stub("vth", xptc.left, vth_x)
    block.stub("nt", xptc.right, between["nt"], xptc.right.yc)
    block.stub("vcas", xptc.gate, between["vcas"])
    block.stub("iramp", xprc.left, between["iramp"])
    block.stub("nr", xprc.right, inner["nr"], xprc.right.yc)
    block.stub("vcas", xprc.gate, between["vcas"])

    # hold stack: xnh2 straight onto the substrate tie
    xnh2 = hold[0]
    block.box(M1, Box(xnh2.left.x0, top.y1 - 0.2, xnh2.left.x1, xnh2.left.y1))
    wire(block, hold, between, inner)

    # UNITS IN THE VDD WELL
    units = block.column(units_x, start + 0.6, UNITS)
    block.implant(units)
    for mos in units:
        if mos.name.startswith("dummy"):
            block.dummy(mos, outer["VDD"])
    wire(block, [mos for mos in units if not mos.name.startswith("dummy")], inner, outer)

    # SINK COLUMN
    sink_n = block.column(sink_x, start, SINK_N)
    wire(block, sink_n, outer, sink)

    # DIODE AND ITS PD SWITCH ALONG THE TOP
    row_y = max(well_t.y1, well_r.y1) + 1.8 + 0.31
    xpcd = block.mos(*XPCD[:4], dummy_x, row_y, *XPCD[4:8])
    xpcs = block.mos(*XPCS[:4], xpcs_x, row_y, *XPCS[4:7])
    block.implant([xpcd, xpcs])
    block.stub("vcas", xpcd.left, between["vcas"])
    block.stub("vcas", xpcd.gate, between["vcas"])
    block.box(M1, Box(xpcd.right.x0, xpcd.right.y0 + 0.04, xpcs.left.x1, xpcd.right.y1 - 0.04))
    ntap = block.tie("ntap1", 0, max(xpcd.body.y1, xpcs.body.y1) + 0.5, edge, 1.0)
    block.box(M1, Box(xpcs.right.x0, xpcs.right.y0, xpcs.right.x1, ntap.y0 + 0.1))
    block.via1("pd", xpcs.gate.xc, xpcs.gate.yc)
    block.link("pd", xpcs.gate.yc + 0.6, outer["pd"], xpcs.gate.xc)
    block.box(NWELL, Box(units_x - 0.5, start + 0.1, units_x + kit.width(UNITS) + 0.5, ntap.y1 + 0.3))
    block.box(NWELL, Box(0, row_y - 0.31, edge, ntap.y1 + 0.3))

    # LINKS ACROSS THE BAND
    block.link("nt", xptc.right.yc - 1.0, between["nt"], inner["nt"])
    block.link("vcas", casc_y + 1.0, between["vcas"], sink["vcas"])
    block.link("na", units[1].left.yc, inner["na"], sink["na"])
    block.link("pdb", units[0].left.yc, inner["pdb"], sink["pdb"])

    # CAP ON VCAS
    cap_x = sink["vcas"] + 2.5
    supply_x = cap_x + 11.5 + 0.6 + 0.6
    block.mim(cap_x, start + 0.6, 11.5, "vcas", "VDD", sink["vcas"], supply_x)

    # SUPPLY TRACKS
    for x in (outer["VSS"], sink["VSS"]):
        block.via1("VSS", x, top.yc)
    for x in (outer["VDD"], supply_x):
        block.via1("VDD", x, ntap.yc)

    # PORTS, AND NR AND NT FOR THE BENCHES' PROBES
    block.label(M1, Box(2.0, bottom.y0, 4.0, bottom.y1), "VSS")
    block.label(M1, Box(2.0, ntap.y0, 4.0, ntap.y1), "VDD")
    for net, x in (("vth", vth_x), ("iramp", between["iramp"]), ("hold", inner["hold"]), ("pd", outer["pd"]),
                   ("vbp", outer["vbp"]), ("nr", inner["nr"]), ("nt", inner["nt"])):
        y = max(block.tracks[(net, snap(x))])
        block.label(M2, Box(x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.1), net)
    # the shields reach past the top of vth
    reach = max(block.tracks[("vth", snap(vth_x))]) + 0.6
    for x in shields:
        block.tracks[("VSS", snap(x))].append(reach)
    return block


if __name__ == "__main__":
    run("badro_mirror", draw_mirror)
