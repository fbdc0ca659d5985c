from drawing import (EXTBLOCK, M1, M2, NSD, NWELL, PSD, SALBLOCK, WIRE, Block, Box, boxes, channel,
                     run, snap, union)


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


if __name__ == "__main__":
    run("badro_bias", draw_bias)
