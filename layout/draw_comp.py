from drawing import (M1, M2, NWELL, PITCH, STUB, WIRE, Block, Box, channel, height, run, snap, wire)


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


if __name__ == "__main__":
    run("badro_comp", draw_comp)
