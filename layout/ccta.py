# ==============================================================================
# ccta.py  Layout of the integrating CCTA with its capacitor
# ==============================================================================

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/ccta.gds")

# ------------------------------------------------------------------------------
# Devices of spice/ccta.spice
# ------------------------------------------------------------------------------

# name      mos  drain  gate   source  w     l
DEVICES = """
XMe1        n    ead    xs     eas     4     1
XMe2        n    vg     y      eas     4     1
XMet        n    eas    vbn    vss     3     2
XMxnc       n    x      vcn    nx      16    1
XMxn1       n    nx     vbn    vss     8     2
XMxn2       n    nx     vbn    vss     8     2
XMznc       n    z      bng    nz      8     1
XMzn1       n    nz     vbn    vss     8     2
XMzn2       n    nz     vbn    vss     8     2
XMbna       n    bno    sfn    vss     0.6   4
XMbpf       n    vdd    pz     sfp     20    1
XMbps       n    sfp    vbn    vss     4     2
XMbpl       n    bpo    vbn    vss     4     2
XMn1        n    n1     d1     vss     7     1.4
XMn1c       n    d1     vcn    n1      8     1
XMn2        n    n2     d2     vss     7     1.4
XMn2c       n    d2     vcn    n2      8     1
XMk11       n    k11    d1     vss     7     1.4
XMk11c      n    op1    vcn    k11     8     1
XMk12       n    k12    d1     vss     7     1.4
XMk12c      n    op2    vcn    k12     8     1
XMk13       n    k13    d1     vss     7     1.4
XMk13c      n    pt1    vcn    k13     8     1
XMk21       n    k21    d2     vss     7     1.4
XMk21c      n    on1    vcn    k21     8     1
XMk22       n    k22    d2     vss     7     1.4
XMk22c      n    pt2    vcn    k22     8     1
XMel1       p    ead    ead    vdd     4     1
XMel2       p    vg     ead    vdd     4     1
XMxp        p    px     vg     vdd     17    1.2
XMxpc       p    x      vcp    px      28    1
XMzp        p    pz     vg     vdd     17    1.2
XMzpc       p    z      bpg    pz      14    1
XMbnf       p    vss    nz     sfn     20    1
XMbns       p    sfn    vbp    vdd     7     2
XMbnl       p    bno    vbp    vdd     7     2
XMbpa       p    bpo    sfp    vdd     1.2   4
XMtd        p    itail  itail  vdd     8     2
XMt         p    gt     itail  vdd     8     2
XMg1        p    d1     zr     gt      4.4   1
XMg2        p    d2     vref   gt      4.4   1
XMp1        p    p1     pt1    vdd     8     1
XMp1c       p    pt1    vcp    p1      14    1
XMs31       p    s31    pt1    vdd     8     1
XMs31c      p    on1    vcp    s31     14    1
XMp2        p    p2     pt2    vdd     8     1
XMp2c       p    pt2    vcp    p2      14    1
XMs11       p    s11    pt2    vdd     8     1
XMs11c      p    op1    vcp    s11     14    1
XMs12       p    s12    pt2    vdd     8     1
XMs12c      p    op2    vcp    s12     14    1
"""
DEVICES = {f[0]: (f[1], f[2], f[3], f[4], float(f[5]), float(f[6]))
           for f in (line.split() for line in DEVICES.strip().splitlines())}

# name      top    bottom  w      l
CAPS = [("XCint", "z",    "vss",  47.15, 47.15),
        ("XCc",   "vg",   "vc",   10,    10),
        ("XCbn",  "bno",  "vss",  10,    10),
        ("XCbp",  "vdd",  "bpo",  10,    10)]
RESISTOR = ("XRc", "vc", "x", 0.5, 70)

PORTS = ("vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp "
         "bpo bpg bno bng").split()

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run bottom to top, each a list of well groups (well net, pieces). A
# piece is (device, fingers, finger width), and a dummy is ("dummy", 1, w, l)
# with every terminal on its well net, so LVS drops it. Every NMOS is on vss.


def mirrored(names, width):
    half = [(name, 1, width) for name in names]
    return half + half[::-1]


def dummy(width, length=1):
    return ("dummy", 1, width, length)


ROWS = [
    # NMOS mirrors of d1 and d2, error pair
    ("n", [("vss", [dummy(3.5, 1.4)]
            + mirrored(["XMk11", "XMk21", "XMn1", "XMk12", "XMn2", "XMk13", "XMk22"], 3.5)
            + [dummy(3.5, 1.4), ("XMe1", 1, 4), ("XMe2", 1, 4), ("XMbna", 1, 0.6)])]),
    # mirror cascodes, X and Z sinks interleaved
    ("n", [("vss", [(name, 2, 4) for name in
                    ["XMk11c", "XMk21c", "XMn1c", "XMk12c", "XMn2c", "XMk13c", "XMk22c",
                     "XMxn1", "XMzn1", "XMzn2", "XMxn2"]])]),
    # sink cascodes, PMOS booster
    ("n", [("vss", [("XMxnc", 4, 4), ("XMznc", 2, 4), ("XMet", 1, 3), ("XMbps", 1, 4),
                    ("XMbpl", 1, 4), ("XMbpf", 5, 4)])]),
    # Miller resistor
    ("n", [("vss", [("XRc", 0, 0)])]),
    # PMOS mirrors of pt1 and pt2, error loads, NMOS booster
    ("p", [("vdd", [dummy(4)]
            + mirrored(["XMp1", "XMs11", "XMp2", "XMs31", "XMs12"], 4)
            + [dummy(4), ("XMel1", 1, 4), ("XMel2", 1, 4), ("XMbns", 2, 3.5),
               ("XMbnl", 2, 3.5), ("XMbpa", 1, 1.2)])]),
    # mirror cascodes, X and Z sources in common centroid, tail
    ("p", [("vdd", [(name, 4, 3.5) for name in ["XMp1c", "XMs11c", "XMp2c", "XMs31c", "XMs12c"]]
            + [dummy(4.25, 1.2)]
            + [(name, 1, 4.25) for name in ["XMxp", "XMzp", "XMzp", "XMxp", "XMzp", "XMxp", "XMxp", "XMzp"]]
            + [dummy(4.25, 1.2), ("XMtd", 2, 4), ("XMt", 2, 4)])]),
    # source cascodes, transconductor pair, booster follower
    ("p", [("vdd", [("XMxpc", 8, 3.5), ("XMzpc", 4, 3.5)]),
           ("gt", [dummy(2.2)] + mirrored(["XMg1", "XMg2"], 2.2) + [dummy(2.2)]),
           ("sfn", [("XMbnf", 5, 4)])]),
]

# ------------------------------------------------------------------------------
# Layers and drawing rules
# ------------------------------------------------------------------------------

LAYERS = {"activ": (1, 0),   "poly": (5, 0),     "cont": (6, 0),    "m1": (8, 0),
          "m2": (10, 0),     "psd": (14, 0),     "via1": (19, 0),   "via2": (29, 0),
          "m3": (30, 0),     "nwell": (31, 0),   "via3": (49, 0),   "m4": (50, 0),
          "m4pin": (50, 2),  "m4text": (50, 25), "via4": (66, 0),   "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}

PIECE_GAP   = 0.5     # Activ to Activ inside one well
WELL_GAP    = 5.0     # NWell groups of different nets, NW.b1 with margin
TAP_OFFSET  = 1.0     # room for the tie drop left of a group
ROW_GAP     = 3.0     # last track to the next row
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
DROP_WIDTH  = 0.2
VIA         = 0.19
GRID        = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ccta")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))
    return cell


def um(value):
    return f"{value:g}u"


# ------------------------------------------------------------------------------
# Transistors, resistor and well ties
# ------------------------------------------------------------------------------

# Every terminal becomes a drop, a Via1 at (x, y) carried up on Metal2 into the
# channel above its row. The kit's MOS PCells draw no gate contact, so a poly
# bar with one contact per finger is added above every piece.

drops = []          # (row, x, y, net)
row_tops = []
drawn = {name: 0.0 for name in DEVICES}


def mos_piece(row, kind, well, piece, x, y):
    name, fingers, width = piece[:3]
    if name == "dummy":
        drain = gate = source = well
        length = piece[3]
    else:
        _, drain, gate, source, _, length = DEVICES[name]
        drawn[name] += fingers * width
    cell = place("nmosHV" if kind == "n" else "pmosHV",
                 {"w": um(fingers * width), "l": um(length), "ng": fingers}, x, y)
    strips = sorted(shape.dbox.center().x for shape in cell.shapes(layer["m1"]).each())
    fingers_poly = sorted(shape.dbox for shape in cell.shapes(layer["poly"]).each())

    for index, strip_x in enumerate(strips):
        net = source if index % 2 == 0 else drain
        box("m1", x + strip_x - 0.145, y + width - 0.345, x + strip_x + 0.145, y + width - 0.055)
        drops.append((row, x + strip_x, y + width - 0.2, net))

    bar = y + width + 0.33
    box("poly", x + fingers_poly[0].left, bar - 0.15, x + fingers_poly[-1].right, bar + 0.15)
    for poly in fingers_poly:
        square("cont", x + poly.center().x, bar, 0.16)
    box("m1", x + fingers_poly[0].center().x - 0.2, bar - 0.13,
        x + fingers_poly[-1].center().x + 0.2, bar + 0.13)
    drops.append((row, x + fingers_poly[fingers // 2].center().x, bar, gate))
    return x + cell.dbbox_per_layer(layer["activ"]).right


def resistor_piece(row, x, y):
    _, end_a, end_b, width, length = RESISTOR
    place("rppd", {"w": um(width), "l": um(length), "b": 0}, x + length + 0.61, y + 0.18, 1)
    drops.append((row, x + 0.33, y + 0.43, end_b))
    drops.append((row, x + length + 0.89, y + 0.43, end_a))
    return x + length + 1.22


def tie(kind, x0, x1, y):
    box("activ", x0, y - 0.25, x1, y + 0.25)
    box("m1", x0, y - 0.25, x1, y + 0.25)
    for index in range(int((x1 - x0 - 0.2) / 0.36)):
        square("cont", x0 + 0.18 + index * 0.36, y, 0.16)
    if kind == "n":
        box("psd", x0 - 0.05, y - 0.3, x1 + 0.05, y + 0.3)


y = 0.0
for row, (kind, groups) in enumerate(ROWS):
    x = 0.0
    height = 0.0
    for well, pieces in groups:
        left = x
        x += TAP_OFFSET
        for piece in pieces:
            if piece[0] == "XRc":
                x = resistor_piece(row, x + 0.5, y) + PIECE_GAP
            else:
                x = mos_piece(row, kind, well, piece, x, y) + PIECE_GAP
                height = max(height, piece[2])
        right = x - PIECE_GAP

        # tie under the group, fed from its left end
        tie(kind, left, right, y - 1.15)
        drops.append((row, left + 0.4, y - 1.15, well))
        if kind == "p":
            well_top = y + max(piece[2] for piece in pieces) + 0.7
            box("nwell", left - 0.6, y - 1.9, right + 0.7, well_top)
            box("psd", left + TAP_OFFSET - 0.2, y - 0.42, right + 0.2, well_top - 0.1)
        x = right + WELL_GAP

    row_tops.append(y + height + 0.6)
    nets = {drop[3] for drop in drops if drop[0] == row}
    y = row_tops[-1] + 1.0 + TRACK_PITCH * len(nets) + ROW_GAP

for name, device in DEVICES.items():
    assert abs(drawn[name] - device[4]) < 1e-6, f"{name}: {drawn[name]} um drawn, {device[4]} um wanted"

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# One Metal3 track per net above each row, in order of the net's first drop.


def first_drop(row, net):
    return min(drop[1] for drop in drops if drop[0] == row and drop[3] == net)


tracks = {}         # (row, net) -> y
for row, base in enumerate(row_tops):
    nets = sorted({drop[3] for drop in drops if drop[0] == row}, key=lambda net: first_drop(row, net))
    for index, net in enumerate(nets):
        tracks[(row, net)] = base + 1.0 + TRACK_PITCH * index

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# The capacitors stand in one column right of the transistors. Each plate is
# led left to its net's spine, the bottom plate on Metal5 and the top plate on
# TopMetal1.

block = top.dbbox()
cap_x = block.right + 3.0
cap_y = block.bottom
straps = []         # (net, y, metal, plate edge)
for name, top_net, bottom_net, w, l in CAPS:
    cell = place("cmim", {"w": um(w), "l": um(l)}, cap_x + 0.6, cap_y + 0.6)
    top_plate = cap_x + 0.6 + cell.dbbox_per_layer(layer["tm1"]).left
    straps.append((bottom_net, cap_y + 2.0, "m5", cap_x + 0.6))
    straps.append((top_net, cap_y + l - 2.0, "tm1", top_plate + 1.0))
    cap_y += l + 4.2

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

# A net that reaches more than one channel, a capacitor or a port gets a
# vertical Metal4 spine, spread over the block in order of its mean drop.


def mean_drop(net):
    return sum(drop[1] for drop in drops if drop[3] == net) / sum(1 for drop in drops if drop[3] == net)


channels = {}
for row, net in tracks:
    channels[net] = channels.get(net, 0) + 1
spine_nets = sorted({net for net, count in channels.items() if count > 1}
                    | set(PORTS) | {strap[0] for strap in straps}, key=mean_drop)
pitch = (block.width() - 2.0) / len(spine_nets)
assert pitch >= TRACK_PITCH
spine_x = {net: round((block.left + 1.0 + pitch * (index + 0.5)) / GRID) * GRID
           for index, net in enumerate(spine_nets)}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# drops
for row, x, y, net in drops:
    track = tracks[(row, net)]
    square("via1", x, y, VIA)
    box("m2", x - DROP_WIDTH / 2, y - 0.145, x + DROP_WIDTH / 2, track + 0.145)
    square("via2", x, track, VIA)

# tracks
for (row, net), y in tracks.items():
    ends = [drop[1] for drop in drops if drop[0] == row and drop[3] == net]
    if net in spine_x:
        ends.append(spine_x[net])
        square("via3", spine_x[net], y, VIA)
    left = min(ends) - 0.15
    right = max(max(ends) + 0.15, left + 1.0)
    box("m3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

# plate straps
for net, y, metal, end in straps:
    x = spine_x[net]
    square("via4", x, y, VIA)
    if metal == "m5":
        box("m5", x - 0.3, y - 0.5, end, y + 0.5)
    else:
        square("m5", x, y, 0.62)
        square("topvia1", x, y, 0.42)
        box("tm1", x - 0.85, y - 0.85, end, y + 0.85)

# spines and port labels
for net, x in spine_x.items():
    ends = [y for (row, name), y in tracks.items() if name == net]
    ends += [strap[1] for strap in straps if strap[0] == net]
    low = min(ends) - 0.15
    high = max(max(ends) + 0.15, low + 1.0)
    box("m4", x - 0.15, low, x + 0.15, high)
    if net in PORTS:
        box("m4pin", x - 0.15, high - 0.6, x + 0.15, high)
        top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(x, high - 0.3)))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

top.flatten(True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUT, options)
print(f"{OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
