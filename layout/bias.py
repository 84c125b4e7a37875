# ==============================================================================
# bias.py  Layout of the constant-gm bias with its start-up
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, snap, um  # noqa: E402

# ------------------------------------------------------------------------------
# Devices of spice/bias.spice
# ------------------------------------------------------------------------------

# name      mos  drain    gate     source  body   w     l
DEVICES = """
XMP1        p    pa       vbp      vdd     vdd    14    2
XMPC1       p    vbp      vcp      pa      vdd    14    1
XMNC1       n    vbp      vcn      na      vss    8     1
XMN1        n    na       vbn      vss     vss    8     2
XMP2A       p    pb       vbp      ps      ps     14    2
XMP2B       p    pb       vbp      ps      ps     14    2
XMP2C       p    pb       vbp      ps      ps     14    2
XMP2D       p    pb       vbp      ps      ps     14    2
XMPC2       p    vbn      vcp      pb      vdd    14    1
XMNC2       n    vbn      vcn      nb      vss    8     1
XMN2        n    nb       vbn      vss     vss    8     2
XMP3        p    vcn      vbp      vdd     vdd    14    2
XMN3        n    vcn      vcn      xn      vss    8     1
XMP4        p    vcp      vcp      xp      vdd    14    1
XMNC4       n    vcp      vcn      n4      vss    8     1
XMN4        n    n4       vbn      vss     vss    8     2
XMP5        p    p5       vbp      vdd     vdd    14    2
XMPC5       p    iref     vcp      p5      vdd    14    1
XMIPE       p    en_b     en       vdd_d   vdd_d  1     0.45
XMINE       n    en_b     en       vss     vss    0.5   0.45
XMPNE       n    latch_n  en       vss     vss    4     0.45
XMPPE       n    latch_p  en_b     vss     vss    4     0.45
XMLNE       p    latch_n  latch_p  vdd     vdd    0.3   2
XMLPE       p    latch_p  latch_n  vdd     vdd    0.3   2
XMWE        p    latch_n  vss      vdd     vdd    0.3   100
XMRP        p    run      latch_n  vdd     vdd    1     0.45
XMRN        n    run      latch_n  vss     vss    0.5   0.45
XMDP        p    pd       run      vdd     vdd    1     0.45
XMDN        n    pd       run      vss     vss    0.5   0.45
XMHBP       p    vbp      run      vdd     vdd    1     0.45
XMHCP       p    vcp      run      vdd     vdd    1     0.45
XMHBN       n    vbn      pd       vss     vss    0.5   0.45
XMHCN       n    vcn      pd       vss     vss    0.5   0.45
XMV         p    top      pd       vdd     vdd    20    0.45
"""


def parse(table):
    return {f[0]: (f[1], f[2], f[3], f[4], f[5], float(f[6]), float(f[7]))
            for f in (line.split() for line in table.strip().splitlines())}


DEVICES = parse(DEVICES)

# Resistor arrays, each a stack of equal straight segments along x. Segments
# of one net on the same side of neighbouring rows are joined by a Metal1
# strap, so a serpentine needs no wiring of its own. A dummy has both ends
# on vss.

# Each array is (pcell, w, l, rows), a row being (segment, left end, right
# end), bottom first.

# vref divider, the tap at 9/20 from vss
TAPS = ["top"] + [f"v{index:02d}" for index in range(1, 11)] + ["vref"] \
    + [f"v{index:02d}" for index in range(12, 20)] + ["vss"]
DIVIDER = ("rppd", 1, 138, [("dummy", "vss", "vss")]
           + [(f"XRV{index:02d}", TAPS[index - 1], TAPS[index]) if index % 2 else
              (f"XRV{index:02d}", TAPS[index], TAPS[index - 1]) for index in range(1, 21)]
           + [("dummy", "vss", "vss")])

# R1 as its two segments XR1A and XR1B
REFERENCE = ("rppd", 1, 51.85, [("dummy", "vss", "vss"),
                                ("XR1A", "vdd", "r1m"),
                                ("XR1B", "ps", "r1m"),
                                ("dummy", "vss", "vss")])
# rhigh drops of the cascode biases
CASCODE_DROPS = ("rhigh", 1, 56, [("XR3", "xn", "vss"),
                                  ("XR4", "xp", "vdd")])
ARRAYS = {"divider": DIVIDER, "reference": REFERENCE, "drops": CASCODE_DROPS}

# Resistor lengths of the schematic, for the check after drawing
RESISTORS = {"XR1A": 51.85, "XR1B": 51.85, "XR3": 56, "XR4": 56,
             **{f"XRV{index:02d}": 138 for index in range(1, 21)}}

# name      top    bottom  w   l
CAPS = [("XCBN", "vbn",  "vss",  26, 26),
        ("XCCN", "vcn",  "vss",  26, 26),
        ("XCBP", "vdd",  "vbp",  26, 26),
        ("XCCP", "vdd",  "vcp",  26, 26),
        ("XCRF", "vref", "vss",  26, 26)]

# The biquad's running-state check reads the drop on R1.
PROBED = ["ps"]
PORTS = "vdd vss vdd_d en vref vbn vcn vbp vcp iref pd".split()

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run bottom to top. A row holds groups, each either a resistor array
# or (mos, well net, pieces). A piece is (device, fingers, finger width), and
# a dummy is ("dummy", 1, w, l) with every terminal on its well net, so LVS
# drops it.


def dummy(width, length):
    return ("dummy", 1, width, length)


MULTIPLIER = ["XMP2A", "XMP2B", "XMP2C", "XMP2D"]

ROWS = [
    # vref divider
    [("array", "divider")],
    # R1 and the cascode drops
    [("array", "reference"), ("array", "drops")],
    # NMOS pair interleaved, cascodes, level shifter and clamps
    [("n", "vss", [dummy(4, 2), ("XMN1", 1, 4), ("XMN2", 1, 4), ("XMN2", 1, 4), ("XMN1", 1, 4),
                   dummy(4, 2), ("XMN4", 2, 4), ("XMNC1", 2, 4), ("XMNC2", 2, 4), ("XMN3", 2, 4),
                   ("XMNC4", 2, 4), ("XMPNE", 1, 4), ("XMPPE", 1, 4), ("XMINE", 1, 0.5),
                   ("XMRN", 1, 0.5), ("XMDN", 1, 0.5), ("XMHBN", 1, 0.5), ("XMHCN", 1, 0.5)])],
    # 1 : 4 multiplier in common centroid, XMP1 in its own well between
    # the halves of the K = 4 units on ps
    [("p", "ps", [dummy(3.5, 2)] + [(name, 2, 3.5) for name in MULTIPLIER]),
     ("p", "vdd", [("XMP1", 4, 3.5)]),
     ("p", "ps", [(name, 2, 3.5) for name in MULTIPLIER[::-1]] + [dummy(3.5, 2)]),
     ("p", "vdd", [("XMP3", 4, 3.5), ("XMP5", 4, 3.5)])],
    # PMOS cascodes, divider switch, level shifter and clamps
    [("p", "vdd", [("XMPC1", 4, 3.5), ("XMPC2", 4, 3.5), ("XMP4", 4, 3.5), ("XMPC5", 4, 3.5),
                   ("XMV", 4, 5), ("XMHBP", 1, 1), ("XMHCP", 1, 1), ("XMRP", 1, 1), ("XMDP", 1, 1),
                   ("XMLNE", 1, 0.3), ("XMLPE", 1, 0.3), ("XMWE", 1, 0.3)]),
     ("p", "vdd_d", [("XMIPE", 1, 1)])],
]

# ---- start-up branch ---------------------------------------------------------
STARTUP = """
XMS1        p    s1       vss      vdd     vdd    0.3   10
XMS2        p    s2       vss      s1      vdd    0.3   10
XMS3        p    s3       vss      s2      vdd    0.3   10
XMS4        p    s4       vss      s3      vdd    0.3   10
XMS5        p    s5       vss      s4      vdd    0.3   10
XMS6        p    st       pd       s5      vdd    0.3   10
XMS7        n    st       vcn      s7      vss    8     1
XMS8        n    s7       vbn      vss     vss    8     2
XMS9        n    vbp      st       vbn     vss    0.3   4
XMS10       n    vcp      st       vbn     vss    0.3   4
XMS11       n    vbp      st       vcn     vss    0.3   16
XMS12       n    st       pd       vss     vss    0.5   0.45
"""
DEVICES.update(parse(STARTUP))
ROWS.append([("n", "vss", [("XMS7", 2, 4), ("XMS8", 2, 4), ("XMS9", 1, 0.3), ("XMS10", 1, 0.3),
                           ("XMS11", 1, 0.3), ("XMS12", 1, 0.5)]),
             ("p", "vdd", [(f"XMS{index}", 1, 0.3) for index in range(1, 7)])])

# ------------------------------------------------------------------------------
# Transistors, resistors and ties
# ------------------------------------------------------------------------------

# Every terminal becomes a drop, carried up on Metal2 into the channel above
# its row.

PIECE_GAP   = 0.5     # Activ to Activ inside one well
WELL_GAP    = 5.0     # groups of different wells, NW.b1 with margin
TAP_OFFSET  = 1.0     # room for the tie drop left of a group
ROW_GAP     = 3.0     # last track to the next row
TRACK_PITCH = 0.6
SEGMENT_PITCH = 2.0   # resistor rows of one array
STUB_PITCH  = 0.6     # drops beside an array

cell = Drawing("bias")
drops = []          # (row, x, y, net)
row_tops = []
drawn = {name: 0.0 for name in DEVICES}
lengths = {name: 0.0 for name in RESISTORS}
elsewhere = ({net for device in DEVICES.values() for net in device[1:5]}
             | {net for cap in CAPS for net in cap[1:3]} | set(PORTS) | set(PROBED))


def mos_piece(row, kind, well, piece, x, y):
    name, fingers, width = piece[:3]
    if name == "dummy":
        drain = gate = source = well
        length = piece[3]
    else:
        _, drain, gate, source, body, _, length = DEVICES[name]
        assert body == well, f"{name}: body {body} drawn in the {well} well"
        drawn[name] += fingers * width
    right, piece_drops = cell.mos(kind, x, y, fingers, width, length, drain, gate, source)
    drops.extend((row,) + drop for drop in piece_drops)
    return right


def mos_group(row, kind, well, pieces, x, y):
    """One well group with its tie below; returns its right edge."""
    left = x
    x += TAP_OFFSET
    for piece in pieces:
        x = mos_piece(row, kind, well, piece, x, y) + PIECE_GAP
    right = x - PIECE_GAP
    cell.tie(kind, left, right, y - 1.15)
    drops.append((row, left + 0.4, y - 1.15, well))
    if kind == "p":
        well_top = y + max(piece[2] for piece in pieces) + 0.7
        cell.box("nwell", left - 0.6, y - 1.9, right + 0.7, well_top)
        cell.box("psd", left + TAP_OFFSET - 0.2, y - 0.42, right + 0.2, well_top - 0.1)
    return right


def segment(pcell, x, y, width, length):
    """A straight rppd or rhigh along x; returns the (left, right) pad centres.

    The kit's rhigh PCell has the contact heads of rppd, so both are placed
    the same way as draw.rppd places rppd.
    """
    cell.place(pcell, {"w": um(width), "l": um(length), "b": 0}, x + length + 0.61, y + 0.18, 1)
    pad_y = y + 0.18 + width / 2
    return (x + 0.33, pad_y), (x + length + 0.89, pad_y)


def array_group(row, name, x, y):
    """A resistor array with its serpentine straps and one drop per outside net."""
    pcell, width, length, segments = ARRAYS[name]
    inner = {net for _, left, right in segments for net in (left, right)} - elsewhere

    # ends on each side that need a drop, each led out on its own Metal1 stub
    def outside_ends(side):
        ends = []
        for index, ends_of in enumerate(segments):
            net = ends_of[1 + side]
            joined = index > 0 and segments[index - 1][1 + side] == net
            if net not in inner and not joined:
                ends.append(index)
        return ends

    left_ends, right_ends = outside_ends(0), outside_ends(1)
    start = x + 0.6 + STUB_PITCH * len(left_ends)
    pads = []
    for index, (device, _, _) in enumerate(segments):
        pads.append(segment(pcell, start, y + SEGMENT_PITCH * index, width, length))
        if device != "dummy":
            lengths[device] += length

    for side in (0, 1):
        for index in range(len(segments) - 1):
            if segments[index][1 + side] == segments[index + 1][1 + side]:
                (pad_x, low), (_, high) = pads[index][side], pads[index + 1][side]
                cell.box("m1", pad_x - 0.15, low, pad_x + 0.15, high)

    right_edge = start + length + 1.22
    for side, ends in ((0, left_ends), (1, right_ends)):
        for slot, index in enumerate(ends):
            pad_x, pad_y = pads[index][side]
            if side == 0:
                drop_x = start - 0.3 - STUB_PITCH * slot
            else:
                drop_x = right_edge + 0.3 + STUB_PITCH * slot
            cell.box("m1", min(pad_x, drop_x) - 0.15, pad_y - 0.15, max(pad_x, drop_x) + 0.15, pad_y + 0.15)
            drops.append((row, drop_x, pad_y, segments[index][1 + side]))
    return right_edge + STUB_PITCH * len(right_ends), SEGMENT_PITCH * len(segments)


y = 0.0
for row, groups in enumerate(ROWS):
    x = 0.0
    height = 0.0
    for group in groups:
        if group[0] == "array":
            x, array_height = array_group(row, group[1], x, y)
            height = max(height, array_height)
        else:
            kind, well, pieces = group
            x = mos_group(row, kind, well, pieces, x, y)
            height = max(height, max(piece[2] for piece in pieces))
        x += WELL_GAP
    row_tops.append(y + height + 0.6)
    nets = {drop[3] for drop in drops if drop[0] == row}
    y = row_tops[-1] + 1.0 + TRACK_PITCH * len(nets) + ROW_GAP

for name, device in DEVICES.items():
    assert abs(drawn[name] - device[5]) < 1e-6, f"{name}: {drawn[name]} um drawn, {device[5]} um wanted"
for name, length in RESISTORS.items():
    assert abs(lengths[name] - length) < 1e-6, f"{name}: {lengths[name]} um drawn, {length} um wanted"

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

# The decoupling capacitors stand in one column right of the block. Each
# plate is led left to its net's spine, the bottom plate on Metal5 and the
# top plate on TopMetal1.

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

# spines, with the ports and the probed drop on R1 labelled at their top ends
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
