from drawing import M1, M2, NWELL, WIRE, Block, Box, channel, height, run, snap


# BADRO_LATCH
# Three columns, each with its NMOS hanging from the well edge and its PMOS above: the bit and
# the counter's clock gate on vdd_sw, the always-on reset and dis gates, and the output drivers
# with the header. The vdd_sw well stops in the channel after the bit, 1.8 um clear of the VDD
# well. The decoupling cap lies over all three columns.
LATCH_LEFT = ["VSS", "ok_raw", "sa", "sb", "nck", "b1", "q2", "vdd_sw"]
# bit side first, then the nets that both columns reach, then the reset side; a free track
# between q and qb halves their coupling, which each edge charges twice from vdd_sw
LATCH_MIDDLE = ["vdd_sw", "q1", "ctl_clk", "okb", "rst", "q", None, "qb", "VDD", "VSS", "rsm", "nda", "na3", "ndb",
                "nb5"]
LATCH_RIGHT = ["pdb", "dis_a", "dis_b", "na1", "nb1", "bias_ok", "VSS", "rst", "pd", "vdd_sw", "c1", "o1", "qb",
               "okb"]
LATCH_EDGE = ["clk", "clk_ok", "VDD"]

# stored bit and counter clock gate, on vdd_sw; the last field is the channel of the gate's track
BIT_N = [("xnok", "nmos", 0.3, 0.13, "VSS", "ok_raw", "okb", "L"),
         ("xnck2", "nmos", 0.3, 0.13, "VSS", "ok_raw", "ctl_clk", "L"),
         ("xnck1", "nmos", 0.3, 0.13, "VSS", "qb", "ctl_clk", "R"),
         ("xnb1", "nmos", 0.3, 0.13, "VSS", "sa", "qb", "L"),
         ("xnb2", "nmos", 0.3, 0.13, "VSS", "q", "qb", "R"),
         ("xnq3", "nmos", 0.3, 0.13, "VSS", "qb", "q", "R"),
         ("xnq1", "nmos", 0.3, 0.13, "VSS", "sb", "q", "L"),
         ("xnq2", "nmos", 0.3, 0.13, "VSS", "rst", "q", "R")]
BIT_P = [("xpb1", "pmos", 0.6, 0.13, "b1", "sa", "vdd_sw", "L"),
         ("xpb2", "pmos", 0.6, 0.13, "b1", "q", "qb", "R"),
         ("xpq3", "pmos", 0.6, 0.13, "q2", "qb", "q", "R"),
         ("xpck2", "pmos", 0.6, 0.13, "nck", "qb", "ctl_clk", "R"),
         ("xpck1", "pmos", 0.6, 0.13, "nck", "ok_raw", "vdd_sw", "L"),
         ("xpq2", "pmos", 0.6, 0.13, "q2", "rst", "q1", "R"),
         ("xpq1", "pmos", 0.6, 0.13, "vdd_sw", "sb", "q1", "L"),
         ("xpok", "pmos", 0.6, 0.13, "vdd_sw", "ok_raw", "okb", "L")]
# always-on reset, pd inverter and the dis gates
RESET_N = [("xnpdb", "nmos", 0.15, 0.13, "VSS", "pd", "pdb", "R"),
           ("xnrs2", "nmos", 0.3, 0.13, "rsm", "pdb", "VSS", "R"),
           ("xnrs1", "nmos", 0.3, 0.13, "rsm", "bias_ok", "rst", "R"),
           ("xnb6", "nmos", 0.15, 0.13, "nb5", "ndb", "VSS", "L"),
           ("xnb5", "nmos", 0.15, 0.13, "nb5", "ndb", "dis_b", "L"),
           ("xnb4", "nmos", 0.15, 0.13, "ndb", "qb", "VSS", "L"),
           ("xnb3", "nmos", 0.15, 0.13, "ndb", "rst", "VSS", "R"),
           ("xna4", "nmos", 0.15, 0.13, "na3", "nda", "VSS", "L"),
           ("xna3", "nmos", 0.15, 0.13, "na3", "nda", "dis_a", "L"),
           ("xna2", "nmos", 0.15, 0.13, "nda", "q", "VSS", "L"),
           ("xna1", "nmos", 0.15, 0.13, "nda", "rst", "VSS", "R")]
RESET_P = [("xpa2", "pmos", 0.3, 0.5, "nda", "q", "na1", "L"),
           ("xpa3", "pmos", 0.6, 0.5, "VDD", "nda", "dis_a", "L"),
           ("xpa1", "pmos", 0.3, 0.5, "VDD", "rst", "na1", "R"),
           ("xpb5", "pmos", 0.6, 0.5, "VDD", "ndb", "dis_b", "L"),
           ("xpb4", "pmos", 0.3, 0.5, "ndb", "qb", "nb1", "L"),
           ("xpb3", "pmos", 0.3, 0.5, "VDD", "rst", "nb1", "R"),
           ("xprs2", "pmos", 0.3, 0.5, "VDD", "pdb", "rst", "R"),
           ("xprs1", "pmos", 0.3, 0.5, "VDD", "bias_ok", "rst", "R"),
           ("xppdb", "pmos", 0.3, 0.5, "VDD", "pd", "pdb", "R")]
# clk and clk_ok drivers and the vdd_sw header
DRIVER_N = [("xnc1", "nmos", 0.5, 0.13, "VSS", "rst", "clk", "L"),
            ("xnc2", "nmos", 0.5, 0.13, "VSS", "qb", "clk", "L"),
            ("xno1", "nmos", 0.5, 0.13, "VSS", "rst", "clk_ok", "L"),
            ("xno2", "nmos", 0.5, 0.13, "VSS", "okb", "clk_ok", "L")]
DRIVER_P = [("xpc2", "pmos", 2, 1, "c1", "qb", "clk", "L"),
            ("xpc1", "pmos", 2, 1, "c1", "rst", "VDD", "L"),
            ("xpo2", "pmos", 2, 1, "o1", "okb", "clk_ok", "L"),
            ("xpo1", "pmos", 2, 1, "o1", "rst", "VDD", "L"),
            ("xphdr", "pmos", 2, 1, "vdd_sw", "pd", "VDD", "L")]


def draw_latch(library, kit):
    block = Block(library, kit, "badro_latch")

    # FLOORPLAN
    left = channel(0.0, LATCH_LEFT)
    col1 = max(left.values()) + 0.6
    middle = channel(col1 + kit.width(BIT_N + BIT_P) + 0.6, LATCH_MIDDLE)
    col2 = max(middle.values()) + 0.6
    right = channel(col2 + kit.width(RESET_N + RESET_P) + 0.6, LATCH_RIGHT)
    col3 = max(right.values()) + 0.6
    edge_channel = channel(col3 + kit.width(DRIVER_N + DRIVER_P) + 0.6, LATCH_EDGE)
    edge = max(edge_channel.values()) + 0.5
    bottom_tie, start = -2.0, -0.4

    # NMOS ROWS
    columns = [(col1, BIT_N, left, middle), (col2, RESET_N, middle, right), (col3, DRIVER_N, right, edge_channel)]
    top = start + max(height(kit, specs) for _, specs, _, _ in columns)
    placed = []
    for x, specs, west, east in columns:
        devices = block.column(x, top - height(kit, specs), [spec[:7] for spec in specs])
        placed.append((devices, specs, west, east))
    # the well edge sits on the highest gate contact, which snapping can raise above top
    well = max(devices[-1].body.y1 for devices, _, _, _ in placed)

    # PMOS ROWS
    pmos = []
    for x, specs, west, east in [(col1, BIT_P, left, middle), (col2, RESET_P, middle, right),
                                 (col3, DRIVER_P, right, edge_channel)]:
        devices = block.column(x, well + 0.36, [spec[:7] for spec in specs])
        block.implant(devices)
        placed.append((devices, specs, west, east))
        pmos.append(devices)

    # WIRING
    for devices, specs, west, east in placed:
        for mos, spec in zip(devices, specs):
            block.stub(mos.nets[0], mos.left, west[mos.nets[0]])
            block.stub(mos.nets[2], mos.right, east[mos.nets[2]])
            block.stub(mos.nets[1], mos.gate, (west if spec[7] == "L" else east)[mos.nets[1]])

    # TIES AND WELLS
    summit_bit = max(mos.body.y1 for mos in pmos[0])
    summit = max(mos.body.y1 for mos in pmos[1] + pmos[2])
    ground = block.tie("ptap1", -0.5, bottom_tie, edge + 0.5, 0.78)
    bit_tie = block.tie("ntap1", left["VSS"] - 0.4, summit_bit + 0.5, middle["vdd_sw"] - left["VSS"] + 0.6, 1.0)
    tie = block.tie("ntap1", middle["VDD"] - 0.4, summit + 0.5, edge - middle["VDD"] + 0.2, 1.0)
    block.box(NWELL, Box(left["VSS"] - 0.7, well, middle["vdd_sw"] + 0.45, bit_tie.y1 + 0.3))
    block.box(NWELL, Box(middle["VDD"] - 0.65, well, edge + 0.5, tie.y1 + 0.3))
    for channel_ in (left, middle, right, edge_channel):
        for name, x in channel_.items():
            if name == "VSS":
                block.via1(name, x, ground.yc)
            elif name == "VDD":
                block.via1(name, x, tie.yc)
            # the right channel's vdd_sw track crosses the VDD tie
            elif name == "vdd_sw" and channel_ is not right:
                block.via1(name, x, bit_tie.yc)

    # LINKS ACROSS THE RESET COLUMN
    # Each link sits where both its tracks already run, so neither reaches down for it.
    block.link("qb", well - 1.2, middle["qb"], right["qb"])
    block.link("rst", well - 0.4, middle["rst"], right["rst"])
    block.link("okb", well + 0.1, middle["okb"], right["okb"])
    block.link("vdd_sw", summit + 0.2, middle["vdd_sw"], right["vdd_sw"])

    # DECOUPLING CAP
    block.mim(left["VSS"] + 1.0, bottom_tie + 0.3, 32.7, "vdd_sw", "VSS", left["vdd_sw"], left["VSS"],
              corner="left")

    # PORTS
    block.label(M1, Box(2.0, ground.y0, 4.0, ground.y1), "VSS")
    block.label(M1, Box(col3, tie.y0, col3 + 1.0, tie.y1), "VDD")
    ports = [("vdd_sw", left), ("sa", left), ("sb", left), ("ok_raw", left), ("ctl_clk", middle), ("rst", right),
             ("pd", right), ("bias_ok", right), ("dis_a", right), ("dis_b", right), ("clk", edge_channel),
             ("clk_ok", edge_channel)]
    for net, channel_ in ports:
        x = channel_[net]
        y = max(block.tracks[(net, snap(x))])
        block.label(M2, Box(x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.1), net)
    return block


if __name__ == "__main__":
    run("badro_latch", draw_latch)
