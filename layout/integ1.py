import os

import klayout.db as db

out = os.environ.get("INTEG1_GDS", "build/gds/integ1.gds")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("integ1")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
index = {name: ly.layer(*spec) for name, spec in layers.items()}
pin_layer = {name: ly.layer(spec[0], 2) for name, spec in layers.items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, layer, x, y, port=True):
    if port:
        shapes = top.shapes(pin_layer[layer])
        shapes.insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    else:
        shapes = top.shapes(index[layer])
    shapes.insert(db.DText(net, db.DTrans(snap(x), snap(y))))


variants = {}


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = variants[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


# via stacks
stack = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
cut = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19),
       "m5": ("tv1", 0.42), "tm1": ("tv2", 0.9)}
pad = {"m5": 0.62, "tm1": 2.0, "tm2": 2.0}


def via(x, y, lower, upper, across=(), bare=()):
    # thin-metal pads are 0.29 x 0.5 (minimum area), along the stub unless named in across;
    # layers in bare are a wire that already encloses the cut
    a, b = stack.index(lower), stack.index(upper)
    for i in range(a, b):
        name, size = cut[stack[i]]
        square(name, x, y, size)
    for i in range(a, b + 1):
        layer = stack[i]
        if layer in bare:
            continue
        if layer in pad:
            square(layer, x, y, pad[layer])
        elif layer in across:
            box(layer, x - 0.25, y - 0.145, x + 0.25, y + 0.145)
        else:
            box(layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


# every connection ends on a vertical Metal3 stub that climbs into the channel above its row;
# a channel gives each of its nets one Metal4 track, and nets in several channels meet on
# Metal3 spines left of the block
stubs = {}


def stub(channel, net, x, y):
    stubs.setdefault(channel, []).append((net, snap(x), snap(y)))


# capacitor array
# 5 x 4 units inside a ring of dummies: columns 1 and 5 hold Ci1p, 2 and 4 Ci1n, column 3
# Cs1p in rows 1 and 4 and Cs1n in rows 2 and 3, so every set shares the array's centre;
# the ring is 6 um wide: the units see the same neighbours at 1.84 um as inside the array
unit = 12.86
ring = 6.0
gap = 1.84
widths = [ring] + [unit] * 5 + [ring]
heights = [ring] + [unit] * 4 + [ring]
x_starts = [sum(widths[:i]) + gap * i for i in range(7)]
y_starts = [sum(heights[:i]) + gap * i for i in range(6)]
columns = {1: ("xp", "vgp"), 2: ("xn", "vgn"), 4: ("xn", "vgn"), 5: ("xp", "vgp")}
middle = {1: ("tp", "csp"), 2: ("tn", "csn"), 3: ("tn", "csn"), 4: ("tp", "csp")}
cap_units = []
for c in range(7):
    for r in range(6):
        if c in (0, 6) or r in (0, 5):
            nets = ("vss", "vss")
        elif c == 3:
            nets = middle[r]
        else:
            nets = columns[c]
        cap_units.append((c, r) + nets)


def site(c, r):
    return x_starts[c], y_starts[r], widths[c], heights[r]


def centre(c, r):
    x, y, w, h = site(c, r)
    return x + w / 2, y + h / 2


for c, r, top_net, bottom_net in cap_units:
    x, y, w, h = site(c, r)
    pcell("cmim", x, y, w=f"{w}u", l=f"{h}u")

# bottom plates of a column joined on Metal5; the ring is one vss plate
nets_at = {(c, r): (t, b) for c, r, t, b in cap_units}
for (c, r), (t, b) in nets_at.items():
    x, y, w, h = site(c, r)
    above = nets_at.get((c, r + 1))
    if above and above[1] == b:
        box("m5", x - 0.6, y + h + 0.6, x + w + 0.6, y + h + gap - 0.6)
    right = nets_at.get((c + 1, r))
    if right and right[1] == b:
        box("m5", x + w + 0.6, y - 0.6, x + w + gap - 0.6, y + h + 0.6)

# dummy top plates tied by TopMetal1 bridges to each other and to the vss plate below
for (c, r), (t, b) in nets_at.items():
    if t != "vss":
        continue
    x, y, w, h = site(c, r)
    above = nets_at.get((c, r + 1))
    if above and above[0] == "vss":
        box("tm1", x + w / 2 - 1.0, y + h / 2, x + w / 2 + 1.0, y + h + gap + heights[r + 1] / 2)
        square("tv1", x + w / 2, y + h + gap / 2, 0.42)
    right = nets_at.get((c + 1, r))
    if right and right[0] == "vss":
        box("tm1", x + w / 2, y + h / 2 - 1.0, x + w + gap + widths[c + 1] / 2, y + h / 2 + 1.0)
        square("tv1", x + w + gap / 2, y + h / 2, 0.42)

# exits: top plates on TopMetal2 straps, bottom plates on Metal4 under the column, both
# climbing over the top dummy row to a via stack above the array
array_top = y_starts[5] + ring + 0.6
exit_y = array_top + 2.2


def top_exit(x, ys, net):
    box("tm2", x - 1.0, min(ys) - 1.0, x + 1.0, exit_y)
    for y in ys:
        square("tv2", x, y, 0.9)
        square("tm1", x, y, 2.0)
    via(x, exit_y, "m3", "tm2")
    stub("array", net, x, exit_y)


def bottom_exit(x, ys, net):
    box("m4", x - 0.2, min(ys) - 0.7, x + 0.2, exit_y)
    for y in ys:
        for dy in (-0.5, 0.0, 0.5):
            square("v4", x, y + dy, 0.19)
    via(x, exit_y, "m3", "m4")
    stub("array", net, x, exit_y)


for c in range(1, 6):
    cx = centre(c, 1)[0]
    if c == 3:
        plan = [("tp", -3.0, "top"), ("tn", 3.0, "top"),
                ("csp", -5.4, "bottom"), ("csn", 5.4, "bottom")]
    else:
        plan = [(columns[c][0], 0.0, "top"), (columns[c][1], 5.0, "bottom")]
    for net, dx, side in plan:
        ys = [centre(c, r)[1] for r in range(1, 5) if net in nets_at[(c, r)]]
        (top_exit if side == "top" else bottom_exit)(cx + dx, ys, net)
bottom_exit(centre(0, 5)[0], [centre(0, 5)[1]], "vss")

# cmfb capacitors beside the array: sense Cc (0.25 pF) and refresh Cr (0.1 pF) per side
cmfb_x = x_starts[6] + ring + 2.2
cmfb_caps = [("cmc", "xp", 12.86), ("cmc", "xn", 12.86), ("rtp", "rbp", 8.11), ("rtn", "rbn", 8.11)]
cmfb_y = array_top - 0.6
placed = []
for t, b, size in cmfb_caps:
    cmfb_y -= size + 1.2 + 0.6
    pcell("cmim", cmfb_x, cmfb_y, w=f"{size}u", l=f"{size}u")
    placed.append((t, b, size, cmfb_y))
straps = {"rtp": 1.5, "rtn": 5.5, "cmc": 10.5}
for net, dx in straps.items():
    top_exit(cmfb_x + dx, [y + size / 2 for t, b, size, y in placed if t == net], net)
for (t, b, size, y), dx in zip(placed, (8.5, 12.5, 3.5, 7.5)):
    bottom_exit(cmfb_x + dx, [y + size / 2], b)

# devices: one table row per PCell; a schematic device drawn in parts (interdigitated or
# common-centroid) has one row per part, with the part's width and fingers, and netgen merges
# the parts back; "dummy" parts have every terminal on one net
switch_n = [
    ("xs1p", 2, 0.13, 1, "tp", "p1", "vcmi"), ("xs2p", 4, 0.13, 1, "tp", "p2", "vgp"),
    ("xs2n", 4, 0.13, 1, "tn", "p2", "vgn"), ("xs1n", 2, 0.13, 1, "tn", "p1", "vcmi"),
    ("xrgp", 1, 0.13, 1, "vgp", "rst", "vcmi"), ("xrgq", 1, 0.13, 1, "vgn", "rst", "vcmi"),
    ("xdpan", 2, 0.13, 1, "csp", "dacp", "vrefp"), ("xdpbn", 2, 0.13, 1, "csp", "dacn", "vrefn"),
    ("xdnan", 2, 0.13, 1, "csn", "dacp", "vrefn"), ("xdnbn", 2, 0.13, 1, "csn", "dacn", "vrefp"),
    ("xrin", 0.5, 0.13, 1, "rstb", "rst", "vss"),
    ("xrpn", 8, 0.13, 1, "xp", "rst", "vcm"), ("xrnn", 8, 0.13, 1, "xn", "rst", "vcm"),
    ("xcmfb.xs1pn", 2, 0.13, 1, "rbp", "p1", "xp"), ("xcmfb.xs2pn", 2, 0.13, 1, "rbp", "p2", "vcm"),
    ("xcmfb.xs2nn", 2, 0.13, 1, "rbn", "p2", "vcm"), ("xcmfb.xs1nn", 2, 0.13, 1, "rbn", "p1", "xn"),
    ("xcmfb.xs1tp", 0.5, 0.13, 1, "rtp", "p1", "cmc"), ("xcmfb.xs2tp", 0.5, 0.13, 1, "rtp", "p2", "vbn"),
    ("xcmfb.xs2tn", 0.5, 0.13, 1, "rtn", "p2", "vbn"), ("xcmfb.xs1tn", 0.5, 0.13, 1, "rtn", "p1", "cmc"),
    ("xcmfb.xsr", 1, 0.13, 1, "cmc", "rst", "vbn"),
]
switch_p = [
    ("xdpap", 4, 0.13, 1, "csp", "dacpb", "vrefp"), ("xdpbp", 4, 0.13, 1, "csp", "dacnb", "vrefn"),
    ("xdnap", 4, 0.13, 1, "csn", "dacpb", "vrefn"), ("xdnbp", 4, 0.13, 1, "csn", "dacnb", "vrefp"),
    ("xrip", 1, 0.13, 1, "rstb", "rst", "vdd"),
    ("xrpp", 16, 0.13, 2, "xp", "rstb", "vcm"), ("xrnp", 16, 0.13, 2, "xn", "rstb", "vcm"),
    ("xcmfb.xs1pp", 4, 0.13, 1, "rbp", "p1b", "xp"), ("xcmfb.xs2pp", 4, 0.13, 1, "rbp", "p2b", "vcm"),
    ("xcmfb.xs2np", 4, 0.13, 1, "rbn", "p2b", "vcm"), ("xcmfb.xs1np", 4, 0.13, 1, "rbn", "p1b", "xn"),
]

# ota nmos: one finger a part where a device has three, so that every sink and the sink replica
# share one centroid (positions 0 to 12, the replica at 6), then cascodes and boosts the same way
sink_fn = ("xota.xmsfn", 8, 2, 1, "fn", "vbn", "vss")
sink_fp = ("xota.xmsfp", 8, 2, 1, "fp", "vbn", "vss")
sink_cn = ("xota.xmscn", 8, 2, 1, "fn", "cmc", "vss")
sink_cp = ("xota.xmscp", 8, 2, 1, "fp", "cmc", "vss")
sink_cp2 = ("xota.xmscp", 16, 2, 2, "fp", "cmc", "vss")
cascode_n = ("xota.xmcn", 8, 0.8, 1, "opn", "gcn", "fn")
cascode_p = ("xota.xmcp", 8, 0.8, 1, "opp", "gcp", "fp")
boost_n = ("xota.xman", 10, 0.5, 1, "gcn", "fn", "vss")
boost_p = ("xota.xmap", 10, 0.5, 1, "gcp", "fp", "vss")
ota_n = [
    ("dummy", 8, 2, 1, "vss", "vss", "vss"),
    sink_fn, sink_fp, sink_cn, sink_cp2, sink_fp, ("xota.xmrs", 8, 2, 1, "rf", "vbn", "vss"),
    sink_cn, sink_fn, sink_cn, sink_fn, sink_cp, sink_fp,
    ("dummy", 8, 2, 1, "vss", "vss", "vss"), ("xota.xmnb3", 8, 5, 1, "vbpc", "vbn", "vss"),
    cascode_n, ("xota.xmcp", 16, 0.8, 2, "opp", "gcp", "fp"),
    ("xota.xmrk", 8, 0.8, 1, "vbn", "grc", "rf"),
    ("xota.xmcn", 16, 0.8, 2, "opn", "gcn", "fn"), cascode_p,
    boost_n, boost_p, ("xota.xmra", 10, 0.5, 1, "grc", "rf", "vss"), boost_p, boost_n,
]

# ota pmos: the mirror units (10 um / 1 um fingers) in one row, the replica's units among the
# bias in the middle, then the cascodes
tail = ("xota.xmt", 60, 1, 6, "tail", "ib", "vdd")
top_n = ("xota.xmtn", 30, 1, 3, "otn", "ib", "vdd")
top_p = ("xota.xmtp", 30, 1, 3, "otp", "ib", "vdd")
pcascode_n = ("xota.xmpcn", 19.5, 0.5, 2, "opn", "vbpc", "otn")
pcascode_p = ("xota.xmpcp", 19.5, 0.5, 2, "opp", "vbpc", "otp")
ota_p = [
    ("dummy", 10, 1, 1, "vdd", "vdd", "vdd"), tail, top_n, top_p,
    ("xota.xmaln", 10, 1, 1, "gcn", "ib", "vdd"), ("xota.xmrt", 10, 1, 1, "rt", "ib", "vdd"),
    ("xota.xmpd", 20, 1, 2, "ib", "ib", "vdd"), ("xota.xmrl", 10, 1, 1, "rl", "ib", "vdd"),
    ("xota.xmrb", 5, 1, 1, "grc", "ib", "vdd"), ("xota.xmalp", 10, 1, 1, "gcp", "ib", "vdd"),
    top_p, top_n, tail, ("dummy", 10, 1, 1, "vdd", "vdd", "vdd"),
    pcascode_n, pcascode_p, pcascode_p, pcascode_n,
    ("xota.xmrc", 6.5, 0.5, 1, "vbn", "vbpc", "rt"),
    ("xota.xmpcd", 6.5, 0.5, 1, "vbpc", "vbpc", "pbpc"),
    ("xota.xmpct", 1.5, 1, 1, "pbpc", "vbpc", "vdd"),
]

# input pair ABBA in its own n-well on the tail, the replica's input halves at the row's ends
pair_a = ("xota.xm1", 30, 0.5, 3, "fn", "vgn", "tail")
pair_b = ("xota.xm2", 30, 0.5, 3, "fp", "vgp", "tail")
pair = [("xota.xmrip", 5, 0.5, 1, "rf", "vgn", "rl"), ("dummy", 10, 0.5, 1, "tail", "tail", "tail"),
        pair_a, pair_b, pair_b, pair_a,
        ("dummy", 10, 0.5, 1, "tail", "tail", "tail"), ("xota.xmrin", 5, 0.5, 1, "rf", "vgp", "rl")]


def shapes_of(cell, layer):
    return sorted((b for b in db.Region(cell.begin_shapes_rec(index[layer])).merged().each()),
                  key=lambda p: p.bbox().left)


def mos(kind, x, y, part, channel):
    name, w, l, ng, d, g, s = part
    wf = w / ng
    cell = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    dbu = ly.dbu
    strips = [x + p.bbox().center().x * dbu for p in shapes_of(cell, "m1")]
    fingers = [(x + p.bbox().left * dbu, x + p.bbox().right * dbu) for p in shapes_of(cell, "poly")]
    active_right = x + cell.dbbox_per_layer(index["activ"]).right
    assert len(strips) == ng + 1 and len(fingers) == ng, name

    # gate: poly bar over the finger ends, contacts, Metal1 bus
    centres = [(a + b) / 2 for a, b in fingers]
    x_gate = strips[2] if ng >= 2 else active_right + 0.45
    y_gate = y + wf + 0.34
    left = min(fingers[0][0], centres[0] - 0.15)
    box("poly", left, y + wf + 0.15, max(fingers[-1][1], centres[-1] + 0.15), y + wf + 0.5)
    for xc in centres:
        square("cont", xc, y_gate, 0.16)
    box("m1", centres[0] - 0.13, y + wf + 0.21, max(centres[-1] + 0.13, x_gate + 0.145), y + wf + 0.47)
    via(x_gate, y_gate, "m1", "m3", across=("m1", "m2"))
    stub(channel, g, x_gate, y_gate)

    # sources and drains
    if ng == 1:
        for xs, net in ((strips[0], s), (strips[1], d)):
            via(xs, y + wf / 2, "m1", "m3")
            stub(channel, net, xs, y + wf / 2)
    else:
        for parity, net in ((0, s), (1, d)):
            ys = y + (0.3 if parity == 0 else 0.7) * wf
            own = strips[parity::2]
            for xs in own:
                via(xs, ys, "m1", "m2")
            box("m2", own[0] - 0.145, ys - 0.145, own[-1] + 0.145, ys + 0.145)
            via(own[0], ys, "m2", "m3")
            stub(channel, net, own[0], ys)
    right = max(active_right, x_gate + 0.145)
    return right, y + wf + 0.5


def tap(kind, x1, x2, y, net, channel=None):
    box("activ", x1, y, x2, y + 0.4)
    if kind == "p":
        box("psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.5)
    box("m1", x1 + 0.05, y + 0.05, x2 - 0.05, y + 0.35)
    n = int((x2 - x1 - 0.46) / 0.5)
    for i in range(n + 1):
        square("cont", x1 + 0.15 + i * 0.5 + 0.08, y + 0.2, 0.16)
    if channel:
        via(x1 + 0.3, y + 0.2, "m1", "m3")
        stub(channel, net, x1 + 0.3, y + 0.2)


supply_taps = []
segment_box = {}


def band(channel, segments, x0, y0):
    # segments side by side, each over its own tap: the first segment's supply tap runs to its
    # spine on Metal1, any other tap climbs into the channel beside the segment's devices
    tops = []
    for k, (kind, parts, tap_net) in enumerate(segments):
        spine_tap = k == 0 and tap_net in ("vdd", "vss")
        x = x0 if spine_tap else x0 + 1.0
        for part in parts:
            right, t = mos("nmos" if kind == "n" else "pmos", x, y0 + 1.2, part, channel)
            tops.append(t)
            x = right + 0.8
        x_end = x - 0.8
        tap_kind = "p" if kind == "n" else "n"
        if spine_tap:
            tap(tap_kind, x0, x_end, y0, tap_net)
            supply_taps.append((tap_net, x0, y0 + 0.2))
        else:
            tap(tap_kind, x0, x_end, y0, tap_net, channel)
        if kind == "p":
            box("nwell", x0 - 0.6, y0 - 0.4, x_end + 0.6, max(tops) + 0.3)
        segment_box[channel, k] = (x0, y0, x_end, max(tops) + 0.5)
        x0 = x_end + 3.4
    return max(tops) + 0.5


def guard(x1, y1, x2, y2, cuts=()):
    # substrate ring, 0.4 um of p+ with Metal1; cuts are y ranges on its left side where a
    # supply strip of another net crosses it on Metal1
    sides = [(x1, y1, x2, y1 + 0.4), (x1, y2 - 0.4, x2, y2),
             (x1, y1, x1 + 0.4, y2), (x2 - 0.4, y1, x2, y2)]
    for a, b, c, d in sides:
        box("activ", a, b, c, d)
        box("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    for k, (a, b, c, d) in enumerate(sides):
        horizontal = k < 2
        length = (c - a) if horizontal else (d - b)
        n = int((length - 0.46) / 0.5)
        pieces = [(b + 0.05, d - 0.05)]
        if k == 2:
            pieces = []
            low = b + 0.05
            for lo, hi in sorted(cuts):
                pieces.append((low, lo))
                low = hi
            pieces.append((low, d - 0.05))
        for lo, hi in pieces:
            box("m1", a + 0.05, lo, c - 0.05, hi)
        for i in range(n + 1):
            t = 0.23 + i * 0.5
            xc, yc = (a + t, (b + d) / 2) if horizontal else ((a + c) / 2, b + t)
            inside = any(lo + 0.13 <= yc <= hi - 0.13 for lo, hi in pieces)
            if not horizontal and not (b + 0.7 <= yc <= d - 0.7 and inside):
                continue
            square("cont", xc, yc, 0.16)


# tracks and spines 0.2 um wide at a 0.5 um pitch: 0.3 um gaps keep the coupling between
# neighbours about a third below that of minimum spacing
track = 0.5
channels = {}
channel_order = ["array"]
y = exit_y + 0.5
channels["array"] = y
y += 0.3 + track * (len({n for n, _, _ in stubs["array"]}) + 2) + 1.0

# bands from the array up: switches at the array's edge with the input pair beside them (short
# virtual grounds), then the ota's nmos and pmos; the free ends right of the pair and of the pmos
# band, next to the folding nodes below it, are kept for an input chopper
bands = [
    ("switch", [("n", switch_n, "vss"), ("p", switch_p, "vdd"), ("p", pair, "tail")]),
    ("ota_n", [("n", ota_n, "vss")]),
    ("ota_p", [("p", ota_p, "vdd")]),
]
for channel, segments in bands:
    y_top = band(channel, segments, 0.0, y)
    channels[channel] = y_top + 0.2
    channel_order.append(channel)
    y = y_top + 0.2 + 0.3 + track * (len({n for n, _, _ in stubs[channel]}) + 2) + 1.5

# guard rings: one round the ota's two bands, crossed by the pmos band's vdd strip, and one
# round the input pair's well, tied to vss through the switch channel
x1, y1, _, _ = segment_box["ota_n", 0]
right = max(segment_box["ota_n", 0][2], segment_box["ota_p", 0][2] + 0.6)
_, y_foot, _, y_high = segment_box["ota_p", 0]
guard(-1.6, y1 - 1.2, right + 1.2, y_high + 0.7, cuts=[(y_foot - 0.35, y_foot + 0.75)])
x1, y1, x2, y_high = segment_box["switch", 2]
guard(x1 - 1.5, y1 - 1.2, x2 + 1.5, y_high + 0.7)
via(x1 - 1.3, y_high + 0.5, "m1", "m3")
stub("switch", "vss", x1 - 1.3, y_high + 0.5)

# track order: nets common to both halves first, then a vss shield, then the differential nets
# mirrored about a common net (p halves inward to the virtual grounds, n halves back out), then a
# second shield, so each p net sees the same neighbours as its n net; each output runs beside
# its own virtual ground, which only adds to Ci1 (about 2 %, and a1 only scales the state), where
# any other neighbour would load the virtual ground and cut the feedback factor
pairs = [("rbp", "rbn"), ("rtp", "rtn"), ("gcp", "gcn"), ("opp", "opn"), ("otp", "otn"),
         ("fp", "fn"), ("csp", "csn"), ("tp", "tn"), ("xp", "xn"), ("vgp", "vgn")]
shield = "shield"


def ordered(nets):
    present = [(a, b) for a, b in pairs if a in nets and b in nets]
    paired = {net for pair in present for net in pair}
    common = [net for net in nets if net not in paired]
    if not present:
        return common
    middle = next((net for net in ("vcmi", "cmc") if net in common), shield)
    if middle in common:
        common.remove(middle)
    if "vss" in common:
        common.remove("vss")
        common.append("vss")
    else:
        common.append(shield)
    return common + [a for a, b in present] + [middle] + [b for a, b in reversed(present)] + [shield]


# channels: one Metal4 track a net, stubs up to it
spine_nets = {}
for channel, pins in stubs.items():
    for net, _, _ in pins:
        spine_nets.setdefault(net, set()).add(channel)
spine_nets = [n for n, chs in spine_nets.items() if len(chs) > 1 or n in ("vdd", "vss")]
spine_list = ["vss"] + [n for n in ordered(sorted(n for n in spine_nets if n != "vss"))]
spine_x = {}
shield_x = []
for i, net in enumerate(reversed(spine_list)):
    if net == shield:
        shield_x.append(-2.0 - track * i)
    else:
        spine_x[net] = -2.0 - track * i
track_y = {}
vss_tracks = []
for channel in channel_order:
    pins = stubs[channel]
    nets = []
    for net, _, _ in sorted(pins, key=lambda p: p[1]):
        if net not in nets:
            nets.append(net)
    base = channels[channel]
    right = max(px for _, px, _ in pins)
    for i, net in enumerate(ordered(nets)):
        yt = base + 0.3 + track * i
        own = [] if net == shield else [(px, py) for n, px, py in pins if n == net]
        if net == shield:
            net = "vss"
        xs = [px for px, _ in own] + ([right] if net == "vss" else [])
        track_y.setdefault(net, []).append(yt)
        if net == "vss":
            vss_tracks.append(yt)
        if net in spine_x:
            xs.append(spine_x[net])
            via(spine_x[net], yt, "m3", "m4", bare=("m4",))
        box("m4", min(xs) - 0.145, yt - 0.1, max(xs) + 0.145, yt + 0.1)
        for px, py in own:
            box("m3", px - 0.145, py, px + 0.145, yt + 0.15)
            via(px, yt, "m3", "m4", bare=("m4",))
for x in shield_x:
    box("m3", x - 0.1, min(vss_tracks) - 0.15, x + 0.1, max(vss_tracks) + 0.15)
    for yt in vss_tracks:
        via(x, yt, "m3", "m4", bare=("m4",))

# spines, with the supply taps hung on them
for net, xt, yt in supply_taps:
    box("m1", spine_x[net] - 0.145, yt - 0.15, xt + 0.1, yt + 0.15)
    via(spine_x[net], yt, "m1", "m3")
    track_y[net].append(yt)
for net, x in spine_x.items():
    ys = track_y[net]
    box("m3", x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)

# labels: ports on their spine or track, and the inner nets that benches probe
ports = ("csp csn vrefp vrefn vcm vcmi opp opn xp xn p1 p1b p2 p2b dacp dacpb dacn dacnb rst ib "
         "vdd vss").split()
for net in ports + ["vgp", "vgn", "cmc", "vbn"]:
    port = net in ports
    if net in spine_x:
        label(net, "m3", spine_x[net], max(track_y[net]), port)
    else:
        xs = [px for ch in stubs.values() for n, px, _ in ch if n == net]
        label(net, "m4", min(xs), track_y[net][0], port)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bbox = top.dbbox()
area = bbox.width() * bbox.height()
print(f"integ1: {bbox.width():.2f} x {bbox.height():.2f} um, {area:.0f} um2 -> {out}")
