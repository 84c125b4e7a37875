# ==============================================================================
# tune_dac.py  Layout of the binary tail DAC
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Devices of spice/tune_dac.spice
# ------------------------------------------------------------------------------

W_UNIT = 1.5
L_UNIT = 12
I_REF  = 5.0
I_UNIT = 0.987

TAILS  = (1, 2, 3)
GROUPS = (("on", 9, "vdd"), ("b0", 1, "switch0"), ("b1", 2, "switch1"),
          ("b2", 4, "switch2"), ("b3", 8, "switch3"))

# name        mos  drain          gate           source         w       l
DEVICES = f"""
XMD           n    iref           iref           vss            {W_UNIT * I_REF / I_UNIT:.4f}  {L_UNIT}
XMB1          n    pbias          iref           vss            {W_UNIT}     {L_UNIT}
XMB2          p    pbias          pbias          vdd            1       4
XMB3          p    vcasc          pbias          vdd            1       4
XMB4          n    vcasc          vcasc          bstack         1       1
XMB5          n    bstack         bstack         vss            {W_UNIT}     {L_UNIT}
"""
for bit in range(4):
    DEVICES += f"""
XMIP{bit}         p    code{bit}_b        code{bit}          vdd_d          1       0.45
XMIN{bit}         n    code{bit}_b        code{bit}          vss            0.5     0.45
XMPN{bit}         n    latch{bit}_n       code{bit}          vss            4       0.45
XMPP{bit}         n    latch{bit}_p       code{bit}_b        vss            4       0.45
XMLN{bit}         p    latch{bit}_n       latch{bit}_p       vdd            0.3     2
XMLP{bit}         p    latch{bit}_p       latch{bit}_n       vdd            0.3     2
XMW{bit}          p    latch{bit}_n       pbias          vdd            0.5     8
XMOP{bit}         p    switch{bit}        latch{bit}_n       vdd            0.5     4
XMON{bit}         n    switch{bit}        latch{bit}_n       vss            0.3     4
"""
for tail in TAILS:
    for group, count, gate in GROUPS:
        DEVICES += f"""
XMS{tail}{group}        n    sink{tail}_{group}       {gate}        casc{tail}_{group}       {0.5 * count}     0.45
XMC{tail}{group}        n    itail{tail}         vcasc          casc{tail}_{group}       {1.0 * count}     1
"""
        for unit in range(1, count + 1):
            DEVICES += f"XMU{tail}{group}_{unit}    n    sink{tail}_{group}       iref           vss            {W_UNIT}     {L_UNIT}\n"
DEVICES = {f[0]: (f[1], f[2], f[3], f[4], float(f[5]), float(f[6]))
           for f in (line.split() for line in DEVICES.strip().splitlines() if line.strip())}

# name          top      bottom  w    l
CAPS = [("XCd_iref",  "iref",  "vss", 20,  20),
        ("XCd_vcasc", "vcasc", "vss", 20,  20)]

PORTS = "vdd vss vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3".split()

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# Every row of the array holds 2 units of each tail for one group, in the
# order a b c c b a, so the three tails of each row share one centroid. The
# rows of b2, b3 and the always-on groups lie symmetrically about the middle
# of the array, and b1 and the shared row take the two middle rows. The
# shared row holds the odd unit of every always-on group beside the b0
# units, so there the tails share a centroid whenever b0 is on, and at code 0
# they differ by at most 2/9 of a unit pitch.

ARRAY_ROWS = ["b3", "on", "b2", "on", "b3", "b1", "odd", "b3", "on", "b2", "on", "b3"]
ARRAY_GAP  = 1.5      # last track to the next row of the array


def dummy(width, length):
    return ("dummy", 1, width, length)


used = {}


def unit(tail, group):
    used[(tail, group)] = used.get((tail, group), 0) + 1
    return (f"XMU{tail}{group}_{used[(tail, group)]}", 1, W_UNIT)


def array_row(index, group):
    order = TAILS + TAILS[::-1] if index % 2 == 0 else TAILS[::-1] + TAILS
    if group == "odd":
        units = [unit(tail, "on") for tail in order[:3]] + [unit(tail, "b0") for tail in order[3:]]
    else:
        units = [unit(tail, group) for tail in order]
    edge = [dummy(W_UNIT, L_UNIT)]
    return ("n", [("vss", edge + units + edge)], ARRAY_GAP)


dummy_row = ("n", [("vss", [dummy(W_UNIT, L_UNIT)] * 8)], ARRAY_GAP)
ARRAY = [dummy_row] + [array_row(index, group) for index, group in enumerate(ARRAY_ROWS)] + [dummy_row]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run bottom to top, each (mos, well groups, space from its last track
# to the next row). A piece is (device, fingers, finger width).

# Every finger is one more device in the extracted netlist and in every
# biquad run, so each switch is one finger. The cascodes keep one 1 um finger
# a unit, the width of their bias copy XMB4, because with 4.5 um fingers
# every tail fell by 0.02%.

ROW_GAP      = 3.0
SECTION_GAP  = 11.0   # level shifters apart from the array
DIODE_FINGER = snap(W_UNIT * I_REF / I_UNIT / 5)


def switched(tail):
    pieces = []
    for group, count, _ in GROUPS:
        pieces += [(f"XMS{tail}{group}", 1, 0.5 * count), (f"XMC{tail}{group}", count, 1.0)]
    return ("n", [("vss", pieces)], ROW_GAP)


ROWS = [
    # level shifter pull-downs and output inverters
    ("n", [("vss", [piece for bit in range(4) for piece in
                    [(f"XMIN{bit}", 1, 0.5), (f"XMPN{bit}", 1, 4), (f"XMPP{bit}", 1, 4),
                     (f"XMON{bit}", 1, 0.3)]])], ROW_GAP),
    # 1.2 V inverters, latch loads, pull-ups, cascode bias
    ("p", [("vdd_d", [(f"XMIP{bit}", 1, 1) for bit in range(4)]),
           ("vdd", [piece for bit in range(4) for piece in
                    [(f"XMLN{bit}", 1, 0.3), (f"XMLP{bit}", 1, 0.3), (f"XMW{bit}", 1, 0.5),
                     (f"XMOP{bit}", 1, 0.5)]]
            + [("XMB2", 1, 1), ("XMB3", 1, 1)])], SECTION_GAP),
    # switches and cascodes, one row for each tail
    switched(1), switched(2), switched(3),
    # reference diode and the unit copies of the cascode bias
    ("n", [("vss", [("XMB5", 1, W_UNIT), ("XMD", 5, DIODE_FINGER), ("XMB1", 1, W_UNIT),
                    ("XMB4", 1, 1)])], ROW_GAP),
] + ARRAY

# ------------------------------------------------------------------------------
# Transistors and well ties
# ------------------------------------------------------------------------------

PIECE_GAP   = 0.5     # Activ to Activ inside one well
WELL_GAP    = 5.0     # NWell groups of different nets, NW.b1 with margin
TAP_OFFSET  = 1.0     # room for the tie drop left of a group
TRACK_PITCH = 0.6

cell = Drawing("tune_dac")
drops = []          # (row, x, y, net)
row_bottoms = []
row_tops = []
row_rights = []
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


y = 0.0
for row, (kind, groups, space) in enumerate(ROWS):
    x = 0.0
    height = 0.0
    for well, pieces in groups:
        left = x
        x += TAP_OFFSET
        for piece in pieces:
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

    row_bottoms.append(y)
    row_tops.append(y + height + 0.6)
    row_rights.append(x - WELL_GAP)
    nets = {drop[3] for drop in drops if drop[0] == row}
    y = row_tops[-1] + 1.0 + TRACK_PITCH * len(nets) + space

# The diode fingers lie on the 5 nm grid, 0.02% wide of the schematic's w,
# which lvs takes within its 1%.
for name, device in DEVICES.items():
    assert abs(drawn[name] - device[4]) <= 1e-3 * device[4] + 1e-6, \
        f"{name}: {drawn[name]} um drawn, {device[4]} um wanted"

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
# Spines
# ------------------------------------------------------------------------------

# A net that reaches more than one channel, a capacitor or a port gets a
# vertical Metal4 spine, spread left of the capacitors in order of its mean
# drop. A spine under a capacitor would land its plate strap on the bottom
# plate. The three tails of a group have the same mean drop, so the name
# breaks the tie, or the order would follow Python's string hashing.

SPINE_PITCH = 1.2


def mean_drop(net):
    return sum(drop[1] for drop in drops if drop[3] == net) / sum(1 for drop in drops if drop[3] == net)


channels = {}
for row, net in tracks:
    channels[net] = channels.get(net, 0) + 1
spine_nets = sorted({net for net, count in channels.items() if count > 1}
                    | set(PORTS) | {cap[1] for cap in CAPS} | {cap[2] for cap in CAPS},
                    key=lambda net: (mean_drop(net), net))

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# The capacitors stand in one column right of the switch rows and the
# spines, inside the width of the array. Each plate is led left to its net's
# spine, the bottom plate on Metal5 and the top plate on TopMetal1.

block = cell.bbox()
cap_x = max(max(row_rights[2:5]), block.left + 2.0 + SPINE_PITCH * len(spine_nets)) + 3.0
cap_y = row_bottoms[2] - 1.0
straps = []         # (net, y, metal, plate edge)
for name, top_net, bottom_net, w, l in CAPS:
    top_plate = cell.cmim(cap_x, cap_y, w, l)
    straps.append((bottom_net, cap_y + 2.0, "m5", cap_x + 0.6))
    straps.append((top_net, cap_y + l - 2.0, "tm1", top_plate + 1.0))
    cap_y += l + 4.2
assert cap_y - 4.2 + 1.0 < row_bottoms[5] - 1.5, "the capacitors reach the reference row"
assert cell.bbox().right <= block.right, "the capacitors stand out of the array"

pitch = (cap_x - 3.0 - block.left - 2.0) / len(spine_nets)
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

# spines, with the ports labelled at their top ends
for net, x in spine_x.items():
    vias = [y for (row, name), y in tracks.items() if name == net]
    ends = vias + [strap[1] for strap in straps if strap[0] == net]
    cell.spine(x, min(ends), max(ends), vias)
    if net in PORTS:
        cell.label(net, x, max(max(ends) + 0.15, min(ends) + 0.85) - 0.3)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

cell.write()
