import itertools
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_ramp  # noqa: E402
from drawing import (LABEL, M1, M2, M3, M4, M5, NWELL, PITCH, REACH, STUB, TM1, TOP_VIA,  # noqa: E402
                     TOP_WIRE, TV1, V1, V2, V3, V4, WIRE, Block, Box, boxes, channel, height, run, snap, union, wire)


# BADRO_RAMP
# The units stand in 12 rows of 6, in blocks of 2 x 2 whose plates are strapped on Metal5 over one
# switch at the block's centre. The blocks form three columns; the middle one is shifted up by a
# row, so that its centre block (bit 2) sits on the array's centre and every other block has a
# point-symmetric partner. Bits 0 and 1 have a block each, on either side of the centre, and
# their spare places are dummies, as are the middle column's ends. Dummies close the array on
# three sides and C0, whose plate and MIM edge sit at the units' own spacing, closes the fourth.
# Six trim lines and a substrate tie run under every row of units, so every unit has the same
# wiring under its plate.
COLUMNS, ROWS = 6, 12
MIM_MARGIN = 0.6                               # MIM.c
GAP = 1.8                                      # Metal5 between plates (0.6 lengthened the low steps by 8%)
PLATE = gen_ramp.UNIT_SIDE_UM + 2 * MIM_MARGIN
UNIT_PITCH = PLATE + GAP
BRIDGE = 2.0                                   # TopMetal1 between dummies
OVERLAP = 0.1                                  # bridge onto a top plate
STRAP = 0.6                                    # strap onto the corner of a plate
TAB = 0.3                                      # strap beyond a block's centre

# under each row of plates, from its lower edge
LINES = 0.28                                   # lowest trim line
LINE_PITCH = 0.47
RAIL = 3.55                                    # substrate tie along the row, above the lines
ROW_BRIDGE = 2.765                             # lower edge of the bridges along a row, above the lines

# steering and discharge: the channel of each net, and the column from the bottom up
BAND_LEFT = ["iramp", "VSS", "ramp", "VSS"]
BAND_RIGHT = ["sm", "dm", "charge", "dis"]
COLUMN_ORDER = ["xninv", "xns1", "xns2", "xnd1", "xnd2"]
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


# PLACEMENT
def block_places(origin):
    return [(origin[0] + dx, origin[1] + dy) for dy in (0, 1) for dx in (0, 1)]


def partner(origin):
    """The block point-symmetric to the one at origin, its lower-left place."""
    return COLUMNS - 2 - origin[0], ROWS - 2 - origin[1]


def floorplan():
    """Blocks as (origin, bit, unit places), the spare places of bits 0 and 1, and the dummies at
    the middle column's ends."""
    centre = (COLUMNS / 2, ROWS / 2)

    def distance(place):
        return math.hypot(place[0] + 0.5 - centre[0], place[1] + 0.5 - centre[1])

    # middle column: bit 2 on the centre, bits 1 and 0 below and above it
    middle = [(2, row) for row in range(1, ROWS - 1, 2)]
    sides = [(column, row) for row in range(0, ROWS, 2) for column in (0, COLUMNS - 2)]
    blocks = {middle[2]: (2, block_places(middle[2]))}
    for bit, origin in ((1, middle[1]), (0, middle[3])):
        places = sorted(block_places(origin), key=lambda place: (distance(place), place))
        blocks[origin] = (bit, places[:2 ** bit])
    ends = [(column, row) for row in (0, ROWS - 1) for column in (2, 3)]
    spares = [place for origin in (middle[1], middle[3]) for place in block_places(origin)
              if place not in blocks[origin][1]]

    # A unit side facing a dummy or C0 belongs to an off plate's share of VSS. The pairs of blocks
    # left are dealt to bits 3 to 5 so that every bit's units have about the same share of such
    # sides, and then about the same spread of distances from the centre.
    def outside(place):
        column, row = place
        return not (0 <= column < COLUMNS and 0 <= row < ROWS) or place in ends + spares

    def edges(origin):
        own = block_places(origin)
        return sum(outside((column + dx, row + dy)) for column, row in own
                   for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)) if (column + dx, row + dy) not in own)

    pairs = [origin for origin in sides + [middle[0]] if origin < partner(origin)]
    fixed = {2: (edges(middle[2]), 4, sum(map(distance, block_places(middle[2]))))}

    def spread(deal):
        shares = dict(fixed)
        for bit, chosen in deal.items():
            origins = [o for pair in chosen for o in (pair, partner(pair))]
            shares[bit] = (sum(map(edges, origins)), 4 * len(origins),
                           sum(distance(p) for o in origins for p in block_places(o)))
        edge = [count / units for count, units, _ in shares.values()]
        reach = [total / units for _, units, total in shares.values()]
        return max(edge) - min(edge), max(reach) - min(reach)

    deals = []
    for third in pairs:
        rest = [p for p in pairs if p != third]
        for fourth in itertools.combinations(rest, 2):
            fifth = tuple(p for p in rest if p not in fourth)
            deals.append({3: (third,), 4: fourth, 5: fifth})
    best = min(deals, key=spread)
    for bit, chosen in best.items():
        for origin in chosen:
            for placed in (origin, partner(origin)):
                blocks[placed] = (bit, block_places(placed))

    # A dummy on VSS beside a unit lowers the unit's step by about as much as one on the ramp
    # raises it, and a neighbour of the unit's own bit, as inside a full block, does neither.
    # The spares in column 3 go on the ramp and those in column 2 on VSS, so that the unit of
    # bit 0 has one of each beside it and each unit of bit 1 one of them below it.
    spares = {place: "ramp" if place[0] % 2 else "VSS" for place in spares}
    return blocks, spares, ends


def steering_specs():
    """Column specs of the steering and discharge NMOS, with the ramp side on the left channel."""
    devices = {device[0]: device for device in gen_ramp.STEERING + gen_ramp.DISCHARGE}
    specs = []
    for name in COLUMN_ORDER:
        _, drain, gate, source, _, model, width, length, _ = devices[name]
        left, right = (drain, source) if drain in BAND_LEFT else (source, drain)
        specs.append((name, KINDS[model], width, length, left, gate, right))
    return specs


def inverter_pmos():
    name, drain, gate, source, _, model, width, length, _ = gen_ramp.STEERING[0]
    return (name, KINDS[model], width, length, drain, gate, source)


# WIRING HELPERS
def climb(block, x, y):
    """Via1 to Via4 stacked at (x, y), from a Metal1 pad up to a Metal5 plate."""
    for cut in (V1, V2, V3, V4):
        block.cut(cut, x, y)
    for metal in (M2, M3, M4):
        block.box(metal, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))


def descend(block, net, x, y):
    """Via4 to Via2 stacked at (x, y), from a Metal5 plate down to the Metal2 track of net."""
    for cut in (V4, V3):
        block.cut(cut, x, y)
    for metal in (M3, M4):
        block.box(metal, Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    block.via2(net, x, y)


def top_via(block, x, y):
    """TopVia1 from TopMetal1 onto Metal5 at (x, y); the caller draws both metals."""
    block.cut(TV1, x, y, size=TOP_VIA)


def m2_label(block, net, x, y):
    """A port on the lower end of its Metal2 track."""
    block.label(M2, Box(x - WIRE / 2, y - REACH, x + WIRE / 2, y + 0.3), net)


def bridge(block, x0, y0, x1, y1):
    """TopMetal1 from one top plate to the next, across the gap between them."""
    if x1 - x0 > y1 - y0:
        block.box(TM1, Box(x0 - OVERLAP, y0, x1 + OVERLAP, y1))
    else:
        block.box(TM1, Box(x0, y0 - OVERLAP, x1, y1 + OVERLAP))


# BLOCKS OF THE DRAWING
def corner(column, row):
    return column * UNIT_PITCH, row * UNIT_PITCH


def group(block, kit, origin, bit, units, net):
    """One block of unit caps, each strapped from its inner corner to the block's centre, and the
    switch under the centre with its gate on the line of its bit in the upper row."""
    side = gen_ramp.UNIT_SIDE_UM
    x0, y0 = corner(*origin)
    half = PLATE + GAP / 2
    cx, cy = x0 + half, y0 + half
    for column, row in units:
        x, y = corner(column, row)
        block.place(kit("cmim", w=side, l=side), x + MIM_MARGIN, y + MIM_MARGIN)
        left, low = x == x0, y == y0
        block.box(M5, Box(x + PLATE - STRAP if left else cx - TAB, y + PLATE - STRAP if low else cy - TAB,
                          cx + TAB if left else x + STRAP, cy + TAB if low else y + STRAP))

    # switch left of the centre, its drain taken right to the via stack on the centre
    width = round(gen_ramp.SWITCH_W_UM * len(units), 2)
    probe = kit("nmosHV", w=width, l=gen_ramp.SWITCH_L_UM)
    drain_x = max(b.x1 for b in boxes(probe, M1))
    switch = block.mos(net, "nmosHV", width, gen_ramp.SWITCH_L_UM, cx - 0.4 - drain_x, cy - width / 2,
                       "VSS", f"trim{bit}", net)
    block.box(M1, Box(switch.right.x0, cy - STUB / 2, cx + REACH, cy + STUB / 2))
    climb(block, cx, cy)

    # source down to the tie of the lower row
    block.box(M1, Box(switch.left.x0, y0 + RAIL + 0.6, switch.left.x1, switch.left.y1))

    # gate up to its line under the upper row
    gate, line = switch.gate, y0 + UNIT_PITCH + LINES + LINE_PITCH * bit
    block.box(M1, Box(gate.xc - STUB / 2, gate.y0, gate.xc + STUB / 2, line + REACH))
    block.cut(V1, gate.xc, line)

    # The plates are named as in the schematic, so that benches can probe them.
    x, y = corner(*units[0])
    block.cell.add(gdstk.Label(net, (x + PLATE / 2, y + PLATE / 2), layer=M5[0], texttype=LABEL))


def dummy(block, kit, column, row, net):
    """A dummy among the units. On VSS, its Metal5 goes down to the tie under it and TopVia1 at its
    outer corner joins its plates; on the ramp, TopVia1 under the bridge on its right does."""
    side = gen_ramp.UNIT_SIDE_UM
    x, y = corner(column, row)
    block.place(kit("cmim", w=side, l=side), x + MIM_MARGIN, y + MIM_MARGIN)
    reach = MIM_MARGIN - 0.15 - TOP_VIA / 2  # TopVia1 clear of the MIM
    if net == "ramp":
        xc, yc = x + PLATE - reach, y + ROW_BRIDGE + TOP_WIRE / 2
        block.box(M5, Box(xc - 0.31, yc - 0.31, x + PLATE + 0.1, yc + 0.31))
        top_via(block, xc, yc)
        return
    climb(block, x + PLATE / 2, y + RAIL + 0.39)
    right = column + 0.5 > COLUMNS / 2
    top = row + 0.5 > ROWS / 2
    xc = x + PLATE - reach if right else x + reach
    yc = y + PLATE - reach if top else y + reach
    block.box(M5, Box(xc - 0.36, yc - 0.36, xc + 0.36, yc + 0.36))
    top_via(block, xc, yc)

    # TopMetal1 over the via and onto the top plate, overlapping it far enough that the neck
    # between the two is no narrower than TM1.a
    size = 2.42
    x0 = xc + 0.63 - size if right else xc - 0.63
    y0 = yc + 0.63 - size if top else yc - 0.63
    block.box(TM1, Box(x0, y0, x0 + size, y0 + size))


def draw_ramp(library, kit):
    block = Block(library, kit, "badro_ramp")
    blocks, spares, ends = floorplan()
    units = {place: bit for bit, places in blocks.values() for place in places}
    plates = set(units) | {place for place, net in spares.items() if net == "ramp"}
    side = gen_ramp.UNIT_SIDE_UM
    inset = union(boxes(kit("cmim", w=side, l=side), TM1)).x0  # top plate inside the MIM
    centre = PLATE / 2

    # FLOORPLAN
    # trim spines under the left dummies, VSS spine under the right ones
    spines = {bit: -UNIT_PITCH + 0.8 + PITCH * bit for bit in range(gen_ramp.BITS)}
    vss_x = snap(corner(COLUMNS, 0)[0] + centre)
    array_right = corner(COLUMNS - 1, 0)[0] + PLATE
    main_width = COLUMNS * UNIT_PITCH - GAP
    main_height = gen_ramp.MAIN_L_UM + 2 * MIM_MARGIN
    main_y = -GAP - main_height

    # UNITS
    count = {bit: 0 for bit in range(gen_ramp.BITS)}
    for origin in sorted(blocks, key=lambda o: (o[1], o[0])):
        bit, places = blocks[origin]
        group(block, kit, origin, bit, places, gen_ramp.plate(bit, count[bit]))
        count[bit] += 1
    for place, net in spares.items():
        dummy(block, kit, *place, net)
    for place in ends:
        dummy(block, kit, *place, "VSS")

    for row in range(ROWS):
        y0 = corner(0, row)[1]

        # trim lines from their spines to the far side of the last unit
        for bit in range(gen_ramp.BITS):
            y = y0 + LINES + LINE_PITCH * bit
            block.box(M2, Box(spines[bit] - REACH, y - WIRE / 2, array_right, y + WIRE / 2))
            block.cut(V2, spines[bit], y)

        # substrate tie along the row, out to the VSS spine
        start = corner(-1, row)[0]
        block.tie("ptap1", start, y0 + RAIL, corner(COLUMNS, 0)[0] + PLATE - start, 0.78)
        block.via1("VSS", vss_x, y0 + RAIL + 0.39)

    # ramp: every top plate bridged to its neighbours, and the bottom row to C0
    # The bridges along a row stay above the trim lines, and those across the gaps between rows
    # pass over no line, so that the ramp sees the lines only through the plates.
    for (column, row) in plates:
        x, y = corner(column, row)
        if (column + 1, row) in plates:
            bridge(block, x + PLATE - MIM_MARGIN - inset, y + ROW_BRIDGE, x + UNIT_PITCH + MIM_MARGIN + inset,
                   y + ROW_BRIDGE + TOP_WIRE)
        if (column, row + 1) in plates:
            bridge(block, x + centre - TOP_WIRE / 2, y + PLATE - MIM_MARGIN - inset, x + centre + TOP_WIRE / 2,
                   y + UNIT_PITCH + MIM_MARGIN + inset)

    # DUMMIES
    # The dummies share one Metal5 plate and one TopMetal1 ring, both on VSS, so their caps are
    # shorted. TopVia1 joins the two in the gaps between dummies.
    ring = [(-1, row) for row in range(-1, ROWS + 1)] + [(column, ROWS) for column in range(COLUMNS)] + \
           [(COLUMNS, row) for row in range(ROWS, -2, -1)]
    for column, row in ring:
        block.place(kit("cmim", w=side, l=side), *(value + MIM_MARGIN for value in corner(column, row)))
    left, top, right = corner(-1, -1), corner(-1, ROWS), corner(COLUMNS, -1)
    block.box(M5, Box(left[0], left[1], left[0] + PLATE, top[1] + PLATE))
    block.box(M5, Box(top[0], top[1], right[0] + PLATE, top[1] + PLATE))
    block.box(M5, Box(right[0], right[1], right[0] + PLATE, top[1] + PLATE))
    for index, (column, row) in enumerate(ring[:-1]):
        (x0, y0), (x1, y1) = corner(column, row), corner(*ring[index + 1])
        low, high = centre - BRIDGE / 2, centre + BRIDGE / 2
        if x0 == x1:
            span = Box(x0 + low, min(y0, y1) + PLATE - MIM_MARGIN - inset, x0 + high,
                       max(y0, y1) + MIM_MARGIN + inset)
        else:
            span = Box(min(x0, x1) + PLATE - MIM_MARGIN - inset, y0 + low, max(x0, x1) + MIM_MARGIN + inset,
                       y0 + high)
        bridge(block, span.x0, span.y0, span.x1, span.y1)
        if index % 3 == 0:
            top_via(block, span.xc, span.yc)

    # dummies and ties down to the VSS spine
    for row in range(-1, ROWS + 1):
        descend(block, "VSS", vss_x, corner(0, row)[1] + centre)

    # MAIN CAPACITOR
    main = kit("cmim", w=gen_ramp.MAIN_W_UM, l=gen_ramp.MAIN_L_UM)
    mim_x = (main_width - gen_ramp.MAIN_W_UM) / 2
    block.place(main, mim_x, main_y + MIM_MARGIN)
    block.box(M5, Box(0, main_y, main_width, main_y + main_height))
    main_top = union(boxes(main, TM1)).moved(mim_x, main_y + MIM_MARGIN)
    for column in range(COLUMNS):
        if (column, 0) in plates:
            # kept within C0's top plate, whose edge would leave a sliver beside the outer columns
            x = min(max(corner(column, 0)[0] + centre - TOP_WIRE / 2, main_top.x0), main_top.x1 - TOP_WIRE)
            bridge(block, x, main_top.y1, x + TOP_WIRE, MIM_MARGIN + inset)
    for y in (main_y + 2.0, main_y + main_height / 2):
        block.stack("VSS", main_width - 0.4, y, vss_x)

    # STEERING AND DISCHARGE
    specs = steering_specs()
    pmos = inverter_pmos()
    band_left = channel(mim_x + 1.5, BAND_LEFT, shields=(3,))
    column_x = max(band_left.values()) + 0.6
    band_right = channel(column_x + kit.width(specs) + 0.6, BAND_RIGHT)
    well_x = max(band_right.values()) + 1.0
    vdd_x = well_x + kit.width([pmos]) + 0.6

    # ramp leaves C0 at its lower edge: TopMetal1 over TopVia1 onto a Metal5 island
    ramp_x = band_left["ramp"]
    island_y = main_y - MIM_MARGIN
    top_via(block, ramp_x, island_y)
    block.box(M5, Box(ramp_x - 0.31, island_y - 0.31, ramp_x + 0.31, island_y + 0.31))
    block.box(TM1, Box(ramp_x - TOP_WIRE / 2, island_y - 0.63, ramp_x + TOP_WIRE / 2, main_top.y0 + 1.0))
    for cut in (V2, V3, V4):
        block.cut(cut, ramp_x, island_y)
    for metal in (M3, M4):
        block.box(metal, Box(ramp_x - 0.2, island_y - 0.2, ramp_x + 0.2, island_y + 0.2))
    block.tracks.setdefault(("ramp", snap(ramp_x)), []).append(snap(island_y))

    devices_top = island_y - 0.8
    devices = block.column(column_x, devices_top - height(kit, specs), specs)
    wire(block, devices, band_left, band_right)
    inverter = block.column(well_x, devices[0].body.y0, [pmos[:7]])
    block.implant(inverter)
    wire(block, inverter, band_right, {"VDD": vdd_x})

    # TIES
    bottom = min(devices[0].body.y0, inverter[0].body.y0) - 0.8
    ground = block.tie("ptap1", band_left["iramp"] - 0.4, bottom - 0.78, vss_x - band_left["iramp"] + 0.9, 0.78)
    for x in (band_left["VSS"], band_left["VSS:shield3"], vss_x):
        block.via1("VSS", x, ground.yc)
    block.tracks[("VSS", snap(band_left["VSS:shield3"]))].append(devices_top)
    ntap = block.tie("ntap1", well_x - 0.1, inverter[0].body.y1 + 0.4, vdd_x + 0.5 - well_x, 1.0)
    block.via1("VDD", vdd_x, ntap.yc)
    block.box(NWELL, Box(well_x - 0.5, inverter[0].body.y0 - 0.4, vdd_x + 0.8, ntap.y1 + 0.4))

    # trim spines from the top row down to the ports, and the inputs down to the same edge
    port_y = ground.y0 - 1.0
    for net, x in (("iramp", band_left["iramp"]), ("dis", band_right["dis"])):
        block.tracks[(net, snap(x))].append(port_y + 0.2)
    top_row = corner(0, ROWS - 1)[1]
    for bit, x in spines.items():
        block.box(M3, Box(x - WIRE / 2, port_y, x + WIRE / 2, top_row + LINES + LINE_PITCH * bit + REACH))

    # PORTS
    block.label(M1, Box(ground.x0 + 0.5, ground.y0, ground.x0 + 2.5, ground.y1), "VSS")
    block.label(M1, ntap, "VDD")
    for bit, x in spines.items():
        block.label(M3, Box(x - WIRE / 2, port_y, x + WIRE / 2, port_y + 0.4), f"trim{bit}")
    for net, x in (("iramp", band_left["iramp"]), ("ramp", ramp_x), ("dis", band_right["dis"])):
        y = min(block.tracks[(net, snap(x))])
        m2_label(block, net, x, y)
    return block


if __name__ == "__main__":
    run("badro_ramp", draw_ramp)
