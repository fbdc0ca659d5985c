from drawing import (M1, M2, NWELL, PITCH, STUB, WIRE, Block, Box, height, run, snap, wire)


# BADRO_COMP
# o1 integrates the pair's current, so every femtofarad on it adds delay. It has a track of its own
# between the core's drain strips and the second stage, and ends below the pair. The output chain
# has a column of its own, with its inverters' NMOS and PMOS facing each other across the well
# edge. vbp sits between two VDD tracks, and the switching nets (o2, y1, y2, out) keep to the right
# with free tracks between them. idle runs beside static lines only.
COMP_LEFT = ["pd", "pdb", "hv", "VDD", "vbp", "VDD", "vbn", ["fm", "n3q", "n9q", "ht"]]
COMP_MIDDLE = ["VSS", "vbl", "vbq", "VDD", "idle", "pd", ["ft", "tail"]]
# stage channel: each place holds nets that share no height
COMP_STAGE = [["n3t", "vbq"], ["en"], ["af"], ["s2", "y2", "vbl"], ["o2"], ["VSS", "a2"], ["a1"], ["VDD"]]
COMP_RIGHT = ["y1", None, "y2", None, "out", "s3", "en", "pd", "pdb", "VSS", "VDD"]

# bias copies and foot; above the well the long copy of vbp, the tail sources and the header
BIAS_N = [("xfu", "nmos", 0.3, 0.13, "fm", "pdb", "VSS"),
          ("xft", "nmos", 0.3, 0.13, "fm", "pdb", "ft"),
          ("xq3s", "nmos", 0.3, 0.13, "n3q", "pdb", "ft"),
          ("xq3", "nmos", 2, 16, "n3q", "vbn", "vbl"),
          ("xq9s", "nmos", 0.3, 0.13, "n9q", "pdb", "ft"),
          ("xq9", "nmos", 0.3, 0.8, "n9q", "vbn", "vbq"),
          ("xq2", "nmos", 1, 0.4, "vbn", "vbn", "ft"),
          ("xpdv", "nmos", 0.15, 0.13, "vbn", "pd", "ft")]
# xq1 is four devices in series, folded: each joins the next at alternate ends
XQ1 = [("xq1d", "pmos", 0.15, 16, "VDD", "vbp", "q1c"),
       ("xq1c", "pmos", 0.15, 16, "q1b", "vbp", "q1c"),
       ("xq1b", "pmos", 0.15, 16, "q1b", "vbp", "q1a"),
       ("xq1a", "pmos", 0.15, 16, "vbn", "vbp", "q1a")]
# xpu's 20 fingers in two combs; xts in two fingers, so both its ends reach the left channel
TAIL = [("xpu0", "pmos", 3.0, 1, "ht", "vbl", "tail", "right", 10),
        ("xpu1", "pmos", 3.0, 1, "ht", "vbl", "tail", "right", 10),
        ("xts", "pmos", 2, 0.5, "hv", "idle", "ht", "right", 2)]
HEADER = [("xph", "pmos", 3, 1, "hv", "pd", "VDD"),
          ("xq4", "pmos", 0.3, 2, "hv", "vbl", "vbl"),
          ("xq10", "pmos", 0.15, 8, "hv", "vbq", "vbq"),
          ("xpdl", "pmos", 0.15, 1, "VDD", "pdb", "vbl"),
          ("xpdq", "pmos", 0.15, 1, "VDD", "pdb", "vbq")]
BIAS_P = XQ1 + TAIL + HEADER

# mirror load and input pair finger by finger, ABBA between dummies
MIRROR_LOAD = [("dummy_n0", "nmos", 0.4, 17, "VSS", "VSS", "VSS"),
               ("xn1a", "nmos", 0.4, 17, "ft", "dm", "dm"),
               ("xn2a", "nmos", 0.4, 17, "ft", "dm", "o1"),
               ("xn2b", "nmos", 0.4, 17, "ft", "dm", "o1"),
               ("xn1b", "nmos", 0.4, 17, "ft", "dm", "dm"),
               ("dummy_n1", "nmos", 0.4, 17, "VSS", "VSS", "VSS")]
CLAMPS = [("xpd1", "nmos", 0.15, 0.13, "ft", "pd", "o1"),
          ("xoc", "nmos", 0.15, 0.13, "ft", "idle", "o1")]
CASCODES = [("xc2", "pmos", 0.5, 1, "c2", "VSS", "o1"),
            ("xc1", "pmos", 0.5, 1, "c1", "VSS", "dm")]
# The pair stands in two columns, each ABBA between dummies, as one column of ten would be far
# taller than the rest of the cell. The left column is mirrored, so each row's drains face each
# other across c1 and c2 and join there.
PAIR_LEFT = [("dummy_p0", "pmos", 3, 4, "VDD", "VDD", "VDD"),
             ("xp1a", "pmos", 3, 4, "tail", "inp", "c1", "right"),
             ("xp2a", "pmos", 3, 4, "tail", "inn", "c2"),
             ("xp2b", "pmos", 3, 4, "tail", "inn", "c2"),
             ("xp1b", "pmos", 3, 4, "tail", "inp", "c1", "right"),
             ("dummy_p1", "pmos", 3, 4, "VDD", "VDD", "VDD")]
PAIR_RIGHT = [("dummy_p2", "pmos", 3, 4, "VDD", "VDD", "VDD"),
              ("xp1c", "pmos", 3, 4, "c1", "inp", "tail", "left"),
              ("xp2c", "pmos", 3, 4, "c2", "inn", "tail"),
              ("xp2d", "pmos", 3, 4, "c2", "inn", "tail"),
              ("xp1d", "pmos", 3, 4, "c1", "inp", "tail", "left"),
              ("dummy_p3", "pmos", 3, 4, "VDD", "VDD", "VDD")]

# second stage and hold at the well; the sources on the local lines above them, finger by finger
STAGE_N = [("xn3s", "nmos", 0.3, 0.13, "n3s", "en", "n3t"),
           ("xn3", "nmos", 0.3, 0.8, "n3s", "o1", "o2", "left")]
STAGE_P = [("xpf", "pmos", 0.15, 1, "o1", "y2", "af"),
           *((f"xp4{unit}", "pmos", 0.3, 2, "VDD", "vbq", "o2") for unit in "abc")]
LIMITERS = [*((f"xpfl{unit}", "pmos", 0.3, 2, "hv", "vbl", "af") for unit in "ab"),
            *((f"xl1{unit}", "pmos", 1, 0.5, "hv", "vbl", "a1") for unit in "abc"),
            *((f"xl2{unit}", "pmos", 1, 0.5, "VDD", "vbl", "a2") for unit in "ab"),
            ("xle", "pmos", 0.3, 2, "hv", "vbl", "en")]
# output chain: each inverter's NMOS and PMOS meet at the well edge; the power-down inverter's
# PMOS sit above a well tie
CHAIN_N = [("xpdn", "nmos", 0.15, 0.13, "VSS", "pd", "pdb"),
           ("xn3t", "nmos", 0.3, 0.13, "n3t", "en", "VSS"),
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
INVERTER = [("xpdp", "pmos", 0.15, 1, "pdm", "pd", "pdb"),
           ("xpdo", "pmos", 0.15, 1, "pdm", "pd", "VDD")]


def tracks(x, places, shields=()):
    """Track x of each net, as channel() gives, where a place may also hold a list of nets that share no height."""
    found = {}
    for index, nets in enumerate(places):
        for net in [nets] if isinstance(nets, str) else nets or []:
            found[f"{net}:shield{index}" if index in shields else net] = x + PITCH * index
    return found


def join(block, lower, upper):
    """Metal1 up a device's end from one strip to the strip of the device above."""
    block.box(M1, Box(lower.x0, lower.y0, lower.x1, upper.y1))


def strap(block, mos, x):
    """A dummy's terminals joined as dummy() joins them, taken to the track at x through the gate bar."""
    for strip in (mos.left, mos.right):
        block.box(M1, Box(strip.x0, strip.y1 - 0.01, strip.x1, mos.gate.y1))
    block.box(M1, Box(mos.left.x0, mos.gate.y0, mos.right.x1, mos.gate.y1))
    block.via1(mos.nets[0], x, mos.gate.yc)


def draw_comp(library, kit):
    block = Block(library, kit, "badro_comp")

    # FLOORPLAN
    left = tracks(0.0, COMP_LEFT, shields=(3,))
    col1 = max(left.values()) + 0.6
    middle = tracks(col1 + kit.width(BIAS_N + BIAS_P) + 0.6, COMP_MIDDLE)
    col2 = max(middle.values()) + 0.6
    drain = col2 + kit.width(MIRROR_LOAD)  # right end of the core's drain strips
    # pair columns: tail over the outer strips, c1 and c2 between the columns
    col2b = drain - kit.width(PAIR_RIGHT)
    centre = tracks(col2b - 0.6 - PITCH, ["c1", "c2"])
    col2a = min(centre.values()) - 0.6 - kit.width(PAIR_LEFT)
    pair_vdd = col2a - 0.6
    tails = [col2a + 0.15, drain - 0.15]
    # o1 and hv share the inner channel's first place at heights far apart
    places = [drain + 0.4 + PITCH * index for index in range(2)]
    inner = {"o1": places[0], "hv": places[0], "VDD": places[1]}
    col3 = places[-1] + 0.6
    stage = tracks(col3 + kit.width(STAGE_N + STAGE_P + LIMITERS) + 0.6, COMP_STAGE)
    col4 = max(stage.values()) + 0.6
    right = tracks(col4 + kit.width(CHAIN_N + CHAIN_P + INVERTER) + 0.6, COMP_RIGHT)
    edge = max(right.values()) + 0.5
    bottom_tie, start = -2.0, -0.4

    # NMOS ROWS
    # The stacks hang from the well, so the load, the second stage and the inverters meet the
    # PMOS across it; the one substrate tie below is within LU.b of every row.
    core = height(kit, CLAMPS) + 0.36 + height(kit, MIRROR_LOAD)
    top = start + max(height(kit, BIAS_N), core, height(kit, CHAIN_N))
    bias_n = block.column(col1, top - height(kit, BIAS_N), BIAS_N)
    clamps = block.column(drain - kit.width(CLAMPS), top - height(kit, CLAMPS), CLAMPS)
    load = block.column(col2, top - core, MIRROR_LOAD)
    stage_n = block.column(col3, top - height(kit, STAGE_N), STAGE_N)
    chain_n = block.column(col4, top - height(kit, CHAIN_N), CHAIN_N)
    well = top

    # PMOS ROWS
    low = block.tie("ntap1", min(left.values()) - 0.4, well + 0.5, max(middle.values()) - min(left.values()) + 0.8, 1.0)
    bias_p = block.column(col1, low.y1 + 0.6, BIAS_P)
    xq1, tail = bias_p[:len(XQ1)], bias_p[len(XQ1):]
    cascodes = block.column(drain - kit.width(CASCODES), well + 0.36, CASCODES)
    base = cascodes[-1].body.y1 + 0.4
    pair_left = block.column(col2a, base, PAIR_LEFT)
    pair_right = block.column(col2b, base, PAIR_RIGHT)
    stage_p = block.column(col3, well + 0.36, STAGE_P + LIMITERS)
    chain_p = block.column(col4, well + 0.36, CHAIN_P)
    mid = block.tie("ntap1", col4, chain_p[-1].body.y1 + 0.5, kit.width(CHAIN_P + INVERTER), 1.0)
    inverter = block.column(col4, mid.y1 + 0.6, INVERTER)
    summit = max(mos.body.y1 for mos in bias_p + pair_left + pair_right + stage_p + inverter)
    for devices in (bias_p, cascodes + pair_left + pair_right, stage_p, chain_p, inverter):
        block.implant(devices)

    # WIRING
    wire(block, bias_n + tail, left, middle, gates="left")
    wire(block, xq1, left, middle, gates=None)
    wire(block, load[1:5], middle, inner, gates=None)
    wire(block, clamps, middle, inner)
    wire(block, cascodes, centre, inner, gates=None)
    wire(block, pair_left[1:5], {"tail": tails[0]}, centre, gates=None)
    wire(block, pair_right[1:5], centre, {"tail": tails[1]}, gates=None)
    wire(block, stage_n + stage_p, inner, stage)
    wire(block, chain_n + chain_p + inverter, stage, right)
    # n3s joins the second stage's source strips by a hook of Metal1 beside them, under o1's stub.
    lower, upper = stage_n[0].left, stage_n[1].left
    hook = col3 - 0.35
    block.box(M1, Box(hook - STUB / 2, lower.yc - STUB / 2, lower.x1, lower.yc + STUB / 2))
    block.box(M1, Box(hook - STUB / 2, lower.yc - STUB / 2, hook + STUB / 2, upper.yc + STUB / 2))
    block.box(M1, Box(hook - STUB / 2, upper.yc - STUB / 2, upper.x1, upper.yc + STUB / 2))
    block.stub("VDD", mid, stage["VDD"])

    # series nodes of xq1 and the power-down inverter
    for lower, upper, side in zip(xq1, xq1[1:], ("right", "left", "right")):
        join(block, getattr(lower, side), getattr(upper, side))
    join(block, inverter[0].left, inverter[1].left)

    # dummies
    # The load's dummies reach VSS on a track of their own over the load's source half, which no
    # stub crosses. The upper one also takes the cascodes' gates, on a short track beside c1.
    dummy_vss = col2 + 1.0
    for mos in (load[0], load[-1]):
        strap(block, mos, dummy_vss)
    cascode_vss = min(centre.values()) - 0.5
    block.via1("VSS", cascode_vss, load[-1].gate.yc)
    for mos in cascodes:
        block.stub("VSS", mos.gate, cascode_vss)
    for mos in (pair_left[0], pair_left[-1], pair_right[0], pair_right[-1]):
        block.dummy(mos, pair_vdd)

    # gate lines over the load, the pair and xq1
    # The diode drains reach dm's gate line over their own gates, and xc1 by Metal3 below the pair,
    # so that no part of dm runs beside o1.
    for mos in load[1:5] + pair_left[1:5] + pair_right[1:5] + xq1:
        block.via1(mos.nets[1], mos.gate.xc, mos.gate.yc)
    line = load[1].gate.xc
    for mos in (load[1], load[4]):
        block.stub("dm", mos.right, line)
    xc1 = cascodes[1]
    block.stub("dm", xc1.right, xc1.right.xc)
    block.link("dm", xc1.right.yc, line, xc1.right.xc)
    block.stub("vbp", xq1[-1].gate, left["vbp"])
    lines = {net: [mos.gate.xc for mos in (pair_left[index], pair_right[index])] for index, net in ((1, "inp"), (2, "inn"))}

    # LINKS
    # static nets across the core: below the load, and across the pair
    block.link("pd", load[0].body.y0 - 0.4, left["pd"], middle["pd"], right["pd"])
    block.link("pdb", load[0].body.y0 - 0.9, left["pdb"], right["pdb"])
    block.link("en", load[0].body.y0 - 1.4, stage["en"], right["en"])
    bottom, ceiling = pair_left[0], pair_left[-1]
    block.link("tail", bottom.body.y0 + 0.5, middle["tail"], *tails)
    block.link("inn", bottom.gate.yc - 0.6, *lines["inn"])
    block.link("inp", ceiling.left.yc, *lines["inp"])
    for index, (net, *ends) in enumerate([("hv", left, inner), ("vbl", middle, stage), ("vbq", middle, stage)]):
        block.link(net, pair_left[3].body.y0 + 0.5 + 0.5 * index, *(end[net] for end in ends))
    block.link("y2", stage_p[0].gate.yc + 0.35, stage["y2"], right["y2"])

    # TIES
    # Well ties under the bias column and in the chain column keep every PMOS within LU.a.
    ground = block.tie("ptap1", -0.5, bottom_tie, edge + 0.5, 0.78)
    ntap = block.tie("ntap1", min(left.values()) - 0.4, summit + 0.5, edge - min(left.values()) + 0.6, 1.0)
    block.box(NWELL, Box(min(left.values()) - 0.7, well, edge + 0.5, ntap.y1 + 0.3))
    for channel_ in (left, middle, stage, right, inner, {"VDD": pair_vdd, "VSS": dummy_vss}):
        for name, x in channel_.items():
            for y in (ground.yc,) if name == "VSS" else (ntap.yc,) if name.startswith("VDD") else ():
                block.via1(name.split(":")[0], x, y)
    block.via1("VDD", middle["VDD"], low.yc)
    # vbp's two VDD neighbours reach down as far as vbp does.
    for x in (left["VDD"], left["VDD:shield3"]):
        block.tracks.setdefault(("VDD", snap(x)), []).append(min(block.tracks[("vbp", snap(left["vbp"]))]))

    # PORTS
    block.label(M1, Box(2.0, ground.y0, 4.0, ground.y1), "VSS")
    block.label(M1, Box(col1, ntap.y0, col1 + 2.0, ntap.y1), "VDD")
    ports = (("vbp", left["vbp"]), ("pd", left["pd"]), ("idle", middle["idle"]), ("out", right["out"]),
             ("inp", lines["inp"][0]), ("inn", lines["inn"][0]))
    for net, x in ports:
        y = max(block.tracks[(net, snap(x))])
        block.label(M2, Box(x - WIRE / 2, y - 0.2, x + WIRE / 2, y + 0.1), net)
    return block


if __name__ == "__main__":
    run("badro_comp", draw_comp)
