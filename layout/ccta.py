# ==============================================================================
# ccta.py  Layout of the integrating CCTA with its capacitor
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, snap  # noqa: E402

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

# The running-state check reads the tail node.
PROBED = ["gt"]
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
# Transistors, resistor and well ties
# ------------------------------------------------------------------------------

# Every terminal becomes a drop, carried up on Metal2 into the channel above
# its row.

PIECE_GAP   = 0.5     # Activ to Activ inside one well
WELL_GAP    = 5.0     # NWell groups of different nets, NW.b1 with margin
TAP_OFFSET  = 1.0     # room for the tie drop left of a group
ROW_GAP     = 3.0     # last track to the next row
TRACK_PITCH = 0.6

cell = Drawing("ccta")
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
    right, piece_drops = cell.mos(kind, x, y, fingers, width, length, drain, gate, source)
    drops.extend((row,) + drop for drop in piece_drops)
    return right


def resistor_piece(row, x, y):
    _, end_a, end_b, width, length = RESISTOR
    right, piece_drops = cell.rppd(x, y, width, length, end_a, end_b)
    drops.extend((row,) + drop for drop in piece_drops)
    return right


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
        cell.tie(kind, left, right, y - 1.15)
        drops.append((row, left + 0.4, y - 1.15, well))
        if kind == "p":
            well_top = y + max(piece[2] for piece in pieces) + 0.7
            cell.box("nwell", left - 0.6, y - 1.9, right + 0.7, well_top)
            cell.box("psd", left + TAP_OFFSET - 0.2, y - 0.42, right + 0.2, well_top - 0.1)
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

block = cell.bbox()
cap_x = block.right + 3.0
cap_y = block.bottom
straps = []         # (net, y, metal, plate edge)
for name, top_net, bottom_net, w, l in CAPS:
    top_plate = cell.cmim(cap_x, cap_y, w, l)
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
                    | set(PORTS) | set(PROBED) | {strap[0] for strap in straps}, key=mean_drop)
pitch = (block.width() - 2.0) / len(spine_nets)
assert pitch >= TRACK_PITCH
spine_x = {net: snap(block.left + 1.0 + pitch * (index + 0.5))
           for index, net in enumerate(spine_nets)}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

for row, x, y, net in drops:
    cell.drop(x, y, tracks[(row, net)])

for (row, net), y in tracks.items():
    ends = [drop[1] for drop in drops if drop[0] == row and drop[3] == net]
    if net in spine_x:
        ends.append(spine_x[net])
    cell.track(y, min(ends), max(ends))

for net, y, metal, end in straps:
    cell.plate_strap(spine_x[net], y, metal, end)

# spines, with the ports and the probed tail node labelled at their top ends
for net, x in spine_x.items():
    vias = [y for (row, name), y in tracks.items() if name == net]
    ends = vias + [strap[1] for strap in straps if strap[0] == net]
    cell.spine(x, min(ends), max(ends), vias)
    if net in PORTS or net in PROBED:
        cell.label(net, x, max(max(ends) + 0.15, min(ends) + 0.85) - 0.3)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

cell.write()
