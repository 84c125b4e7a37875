# ==============================================================================
# ccta_in.py  Layout of the input CCTA
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Devices of spice/ccta_in.spice
# ------------------------------------------------------------------------------

# name      mos  drain  gate   source  w      l
DEVICES = """
XMe1        n    ead    xs     eas     4      1
XMe2        n    vg     y      eas     4      1
XMet        n    eas    vbn    vss     8      2
XMxnc       n    x      vcn    nx      72     1
XMxn1       n    nx     vbn    vss     8      2
XMxn2       n    nx     vbn    vss     8      2
XMxn3       n    nx     vbn    vss     8      2
XMxn4       n    nx     vbn    vss     8      2
XMxn5       n    nx     vbn    vss     8      2
XMxn6       n    nx     vbn    vss     8      2
XMxn7       n    nx     vbn    vss     8      2
XMxn8       n    nx     vbn    vss     8      2
XMxn9       n    nx     vbn    vss     8      2
XMxn10      n    nx     vbn    vss     6.8    2
XMpd        n    x      pd     vss     1      1
XMznc       n    z      bng    nz      4      0.5
XMzn1       n    nz     vbn    vss     8      2
XMzn2       n    nz     vbn    vss     8      2
XMzn3       n    nz     vbn    vss     8      2
XMzn4       n    nz     vbn    vss     8      2
XMzn5       n    nz     vbn    vss     8      2
XMzn6       n    nz     vbn    vss     8      2
XMzn7       n    nz     vbn    vss     8      2
XMzn8       n    nz     vbn    vss     8      2
XMzn9       n    nz     vbn    vss     8      2
XMbna       n    bno    sfn    vss     0.6    4
XMbpf       n    vdd    pz     sfp     20     1
XMbps       n    sfp    vbn    vss     4      2
XMbpl       n    bpo    vbn    vss     4      2
XMn1        n    n1     d1     n1s     2.5    0.5
XMn1c       n    d1     vcn    n1      8      0.5
XMn2        n    n2     d2     n2s     2.5    0.5
XMn2c       n    d2     vcn    n2      8      0.5
XMk11       n    k11    d1     k11s    2.5    0.5
XMk11c      n    op1    vcn    k11     8      0.5
XMk12       n    k12    d1     k12s    2.5    0.5
XMk12c      n    op2    vcn    k12     8      0.5
XMk13       n    k13    d1     k13s    2.5    0.5
XMk13c      n    pt1    vcn    k13     8      0.5
XMk21       n    k21    d2     k21s    2.75   0.5
XMk21c      n    on1    vcn    k21     8      0.5
XMk22       n    k22    d2     k22s    2.5    0.5
XMk22c      n    pt2    vcn    k22     8      0.5
XMel1       p    ead    ead    vdd     4      1
XMel2       p    vg     ead    vdd     4      1
XMxp        p    px     vg     vdd     32     0.5
XMxpc       p    x      vcp    px      126    1
XMzp        p    pz     vg     vdd     32     0.5
XMzpc       p    z      bpg    pz      8      0.5
XMbnf       p    vss    nz     sfn     20     1
XMbns       p    sfn    vbp    vdd     7      2
XMbnl       p    bno    vbp    vdd     7      2
XMbpa       p    bpo    sfp    vdd     1.2    4
XMtd        p    itail  itail  vdd     8      2
XMt         p    gt     itail  vdd     8      2
XMg1        p    d1     zr     gt      4      0.5
XMg2        p    d2     vref   gt      4      0.5
XMp1        p    p1     pt1    p1s     4      0.5
XMp1c       p    pt1    vcp    p1      14     0.5
XMs31       p    s31    pt1    s31s    4.4    0.5
XMs31c      p    on1    vcp    s31     14     0.5
XMp2        p    p2     pt2    p2s     4      0.5
XMp2c       p    pt2    vcp    p2      14     0.5
XMs11       p    s11    pt2    s11s    4      0.5
XMs11c      p    op1    vcp    s11     14     0.5
XMs12       p    s12    pt2    s12s    4      0.5
XMs12c      p    op2    vcp    s12     14     0.5
"""
DEVICES = {f[0]: (f[1], f[2], f[3], f[4], float(f[5]), float(f[6]))
           for f in (line.split() for line in DEVICES.strip().splitlines())}

# name      top    bottom  w     l
RESISTORS = """
XRn1        n1s    vss     1     50
XRn2        n2s    vss     1     50
XRk11       k11s   vss     1     50
XRk12       k12s   vss     1     50
XRk13       k13s   vss     1     50
XRk21       k21s   vss     1     44.77
XRk22       k22s   vss     1     50
XRp1        p1s    vdd     1     30
XRs31       s31s   vdd     1     26.86
XRp2        p2s    vdd     1     30
XRs11       s11s   vdd     1     30
XRs12       s12s   vdd     1     30
"""
RESISTORS = {f[0]: (f[1], f[2], float(f[3]), float(f[4]))
             for f in (line.split() for line in RESISTORS.strip().splitlines())}

# The Miller resistor is short and narrow, so it lies along x.
MILLER = ("XRc", "vc", "x", 0.5, 4)

# name      top    bottom  w      l
MILLER_CAP = ("XCc", "vg",   "vc",   22,    22)
CAPS = [("XCz",   "z",    "vss",  10,    10),
        ("XCbn",  "bno",  "vss",  10,    10),
        ("XCbp",  "vdd",  "bpo",  10,    10)]

# The running-state check reads the tail node.
PROBED = ["gt"]
PORTS = ("vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp "
         "bpo bpg bno bng pd").split()

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run bottom to top, each a list of well groups (well net, pieces). A MOS
# piece is (device, fingers, finger width), and a dummy is ("dummy", 1, w, l)
# with every terminal on its well net, so LVS drops it. A resistor piece is
# ("R", name), a resistor dummy ("R", None, w, l) with both ends on vss.


def mirrored(names, width, widths=None):
    half = [(name, 1, (widths or {}).get(name, width)) for name in names]
    return half + [(name, 1, (widths or {}).get(name + "/2", w)) for name, _, w in half[::-1]]


def dummy(width, length):
    return ("dummy", 1, width, length)


def resistor(name):
    return ("R", name)


def resistor_dummy(length):
    return ("R", None, 1, length)


NMOS_FAMILY = ["XMk11", "XMk21", "XMn1", "XMk12", "XMn2", "XMk13", "XMk22"]
PMOS_FAMILY = ["XMp1", "XMs11", "XMp2", "XMs31", "XMs12"]

# X and Z sinks with equal centroids, the pre-cancel unit in the middle
SINKS = [f"XM{side}n{index}" for side, index in
         zip("xzxzxzzxzxxzxzxxzxz", [1, 1, 2, 2, 3, 3, 4, 4, 5, 10, 5, 6, 6, 7, 7, 8, 8, 9, 9])]

ROWS = [
    # source resistors of both mirror families, Miller resistor
    ("n", [("vss", [resistor_dummy(50)]
            + [resistor("XR" + name[2:]) for name in NMOS_FAMILY]
            + [resistor_dummy(50), resistor_dummy(30)]
            + [resistor("XR" + name[2:]) for name in PMOS_FAMILY]
            + [resistor_dummy(30), ("XRc",)])]),
    # X sink cascode, error tail, PMOS booster
    ("n", [("vss", [("XMxnc", 9, 8), ("XMet", 1, 8), ("XMbps", 1, 4), ("XMbpl", 1, 4),
                    ("XMbpf", 5, 4)])]),
    # NMOS mirrors of d1 and d2, error pair, power-down sink
    ("n", [("vss", [dummy(1.25, 0.5)]
            + mirrored(NMOS_FAMILY, 1.25, {"XMk21": 1.4, "XMk21/2": 1.35})
            + [dummy(1.25, 0.5), ("XMe1", 1, 4), ("XMe2", 1, 4), ("XMbna", 1, 0.6),
               ("XMpd", 1, 1)])]),
    # mirror cascodes, Z sink cascode, X and Z sinks interleaved
    ("n", [("vss", [(name + "c", 2, 4) for name in NMOS_FAMILY] + [("XMznc", 1, 4)]
            + [(name, 1, DEVICES[name][4]) for name in SINKS])]),
    # transconductor pair next to the NMOS mirror rows, tail, booster follower
    ("p", [("gt", [dummy(2, 0.5)] + mirrored(["XMg1", "XMg2"], 2) + [dummy(2, 0.5)]),
           ("vdd", [("XMtd", 2, 4), ("XMt", 2, 4)]),
           ("sfn", [("XMbnf", 5, 4)])]),
    # PMOS mirrors of pt1 and pt2, error loads, NMOS booster
    ("p", [("vdd", [dummy(2, 0.5)]
            + mirrored(PMOS_FAMILY, 2, {"XMs31": 2.2, "XMs31/2": 2.2})
            + [dummy(2, 0.5), ("XMel1", 1, 4), ("XMel2", 1, 4), ("XMbns", 2, 3.5),
               ("XMbnl", 2, 3.5), ("XMbpa", 1, 1.2)])]),
    # PMOS mirror cascodes
    ("p", [("vdd", [(name + "c", 2, 7) for name in PMOS_FAMILY])]),
    # X and Z sources in common centroid, Z source cascode
    ("p", [("vdd", [dummy(8, 0.5)]
            + [(name, 1, 8) for name in ["XMxp", "XMzp", "XMzp", "XMxp",
                                          "XMzp", "XMxp", "XMxp", "XMzp"]]
            + [dummy(8, 0.5), ("XMzpc", 1, 8)])]),
    # X source cascode
    ("p", [("vdd", [("XMxpc", 18, 7)])]),
]

# ------------------------------------------------------------------------------
# Transistors, resistors and well ties
# ------------------------------------------------------------------------------

# Every terminal becomes a drop, carried up on Metal2 into the channel above
# its row.

PIECE_GAP    = 0.5     # Activ to Activ inside one well
RESISTOR_GAP = 0.8     # SalBlock to SalBlock in the resistor arrays
WELL_GAP     = 5.0     # NWell groups of different nets, NW.b1 with margin
TAP_OFFSET   = 1.0     # room for the tie drop left of a group
ROW_GAP      = 3.0     # last track to the next row
TRACK_PITCH  = 0.6

cell = Drawing("ccta_in")
drops = []          # (row, x, y, net)
row_tops = []
row_rights = []
drawn = {name: 0.0 for name in DEVICES}
drawn_resistors = {}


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


def standing_rppd(row, piece, x, y, tie_y):
    """A straight rppd along y, its top end dropped to the channel.

    This step is not in draw.py. An end on vss is joined on Metal1 to the
    substrate tie below the row; any other bottom end is dropped on Metal2
    over the resistor body, beside the drop of the top end.
    """
    if piece[1] is None:
        top, bottom, width, length = "vss", "vss", piece[2], piece[3]
    else:
        top, bottom, width, length = RESISTORS[piece[1]]
        drawn_resistors[piece[1]] = length
    cell.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x + 0.2, y + 0.61)
    drops.append((row, x + 0.2 + width - 0.25, y + length + 0.89, top))
    if bottom == "vss":
        cell.box("m1", x + 0.3, tie_y, x + width + 0.1, y + 0.48)
    else:
        drops.append((row, x + 0.45, y + 0.33, bottom))
    return x + width + 0.4, length + 1.22


def miller_piece(row, x, y):
    _, end_a, end_b, width, length = MILLER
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
                x = miller_piece(row, x + 0.5, y) + PIECE_GAP
            elif piece[0] == "R":
                x, piece_height = standing_rppd(row, piece, x, y, y - 1.15)
                x += RESISTOR_GAP
                height = max(height, piece_height)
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
    row_rights.append(x - WELL_GAP)
    nets = {drop[3] for drop in drops if drop[0] == row}
    y = row_tops[-1] + 1.0 + TRACK_PITCH * len(nets) + ROW_GAP

for name, device in DEVICES.items():
    assert abs(drawn[name] - device[4]) < 1e-6, f"{name}: {drawn[name]} um drawn, {device[4]} um wanted"
for name, (_, _, _, length) in RESISTORS.items():
    assert drawn_resistors.get(name) == length, f"{name} is not drawn at {length} um"

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# One Metal3 track per net above each row, in order of the net's first drop.
# The nodes of the Z3 loop and vg take the lowest tracks, so that their drops
# stay short. The pair drains d1 and d2 swing in opposite directions, so a
# rail track runs between them, and on1 between the copies pt1 and pt2.

FAST_NETS = ["d1", "vss", "vdd", "d2", "pt1", "on1", "pt2", "z", "vg"]


def first_drop(row, net):
    return min(drop[1] for drop in drops if drop[0] == row and drop[3] == net)


tracks = {}         # (row, net) -> y
for row, base in enumerate(row_tops):
    nets = sorted({drop[3] for drop in drops if drop[0] == row},
                  key=lambda net: (FAST_NETS.index(net) if net in FAST_NETS else len(FAST_NETS),
                                   first_drop(row, net)))
    for index, net in enumerate(nets):
        tracks[(row, net)] = base + 1.0 + TRACK_PITCH * index

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# The booster and Z3 capacitors stand in one column right of the transistors.
# Each plate is led left to its net's spine, the bottom plate on Metal5 and
# the top plate on TopMetal1.

block = cell.bbox()
cap_x = block.right + 3.0
cap_y = row_tops[0] + 1.0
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
# vertical Metal4 spine. Spread evenly over the block, the spines of the
# left-aligned rows stood up to 30 um from their drops and the extended
# tracks doubled the mirror node capacitance. Each spine now takes the free
# place that adds the least track to its channels, the nodes of the Z3 loop
# first.

SPINE_PITCH = 1.2
LOOP_NETS = FAST_NETS + ["zr", "k11", "k12", "k13", "k21", "k22", "s31", "s11", "s12", "n1", "n2",
                         "p1", "p2"]


def drop_count(net):
    return sum(1 for drop in drops if drop[3] == net)


def added_track(net, x):
    added = 0.0
    for row in {drop[0] for drop in drops if drop[3] == net}:
        row_x = [drop[1] for drop in drops if drop[0] == row and drop[3] == net]
        added += max(0.0, min(row_x) - x, x - max(row_x))
    return added


channels = {}
for row, net in tracks:
    channels[net] = channels.get(net, 0) + 1
spine_nets = sorted({net for net, count in channels.items() if count > 1}
                    | set(PORTS) | set(PROBED) | {strap[0] for strap in straps}
                    | set(MILLER_CAP[1:3]),
                    key=lambda net: (LOOP_NETS.index(net) if net in LOOP_NETS else len(LOOP_NETS),
                                     -drop_count(net), net))
places = [block.left + 1.0 + SPINE_PITCH * index
          for index in range(int((block.width() - 2.0) / SPINE_PITCH) + 1)]
assert len(places) >= len(spine_nets)
spine_x = {}
for net in spine_nets:
    place = min(places, key=lambda x: (round(added_track(net, x), 3), x))
    places.remove(place)
    spine_x[net] = snap(place)

# The Miller capacitor stands beside XRc, in the free corner right of the
# resistor arrays. It is placed right of the spines of its own two nets, so
# that no other strap or spine of a plate net runs across its plates.

_, top_net, bottom_net, w, l = MILLER_CAP
miller_x = snap(max(row_rights[0], spine_x[top_net], spine_x[bottom_net]) + 2.0)
top_plate = cell.cmim(miller_x, 0.0, w, l)
straps.append((bottom_net, 2.0, "m5", miller_x + 0.6))
straps.append((top_net, l - 2.0, "tm1", top_plate + 1.0))
assert l + 1.2 < row_tops[0]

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
