# ==============================================================================
# draw.py  Drawing steps shared by the layout scripts
# ==============================================================================

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers and drawing rules
# ------------------------------------------------------------------------------

LAYERS = {"activ": (1, 0),   "poly": (5, 0),     "cont": (6, 0),    "m1": (8, 0),
          "m2": (10, 0),     "psd": (14, 0),     "via1": (19, 0),   "via2": (29, 0),
          "m3": (30, 0),     "m3pin": (30, 2),   "m3text": (30, 25), "nwell": (31, 0),
          "via3": (49, 0),   "m4": (50, 0),      "m4pin": (50, 2),  "m4text": (50, 25),
          "via4": (66, 0),   "m5": (67, 0),      "topvia1": (125, 0), "tm1": (126, 0)}

TRACK_WIDTH = 0.3
DROP_WIDTH  = 0.2
VIA         = 0.19
GRID        = 0.005


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One flat top cell, drawn from the kit's PCells one at a time."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    # ---- shapes --------------------------------------------------------------

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev",
                                       {key: str(value) for key, value in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))
        return cell

    def bbox(self):
        return self.top.dbbox()

    # ---- devices -------------------------------------------------------------

    def mos(self, kind, x, y, fingers, width, length, drain, gate, source):
        """A MOS piece with a gate bar above it.

        Returns the right edge of its Activ and the drops (x, y, net) of its
        strips and gate. The kit's MOS PCells draw no gate contact, so a poly
        bar with one contact per finger joins the fingers above the piece.
        """
        cell = self.place("nmosHV" if kind == "n" else "pmosHV",
                          {"w": um(fingers * width), "l": um(length), "ng": fingers}, x, y)
        strips = sorted(shape.dbox.center().x for shape in cell.shapes(self.layer["m1"]).each())
        polys = sorted(shape.dbox for shape in cell.shapes(self.layer["poly"]).each())

        drops = []
        for index, strip_x in enumerate(strips):
            net = source if index % 2 == 0 else drain
            self.box("m1", x + strip_x - 0.145, y + width - 0.345,
                     x + strip_x + 0.145, y + width - 0.055)
            drops.append((x + strip_x, y + width - 0.2, net))

        bar = y + width + 0.33
        self.box("poly", x + polys[0].left, bar - 0.15, x + polys[-1].right, bar + 0.15)
        for poly in polys:
            self.square("cont", x + poly.center().x, bar, 0.16)
        self.box("m1", x + polys[0].center().x - 0.2, bar - 0.13,
                 x + polys[-1].center().x + 0.2, bar + 0.13)
        drops.append((x + polys[fingers // 2].center().x, bar, gate))
        return x + cell.dbbox_per_layer(self.layer["activ"]).right, drops

    def rppd(self, x, y, width, length, end_a, end_b):
        """A straight rppd lying along x, end_b at the left."""
        self.place("rppd", {"w": um(width), "l": um(length), "b": 0}, x + length + 0.61, y + 0.18, 1)
        drops = [(x + 0.33, y + 0.43, end_b), (x + length + 0.89, y + 0.43, end_a)]
        return x + length + 1.22, drops

    def cmim(self, x, y, width, length):
        """A cap_cmim with its corner at (x, y); returns the top plate's left edge."""
        cell = self.place("cmim", {"w": um(width), "l": um(length)}, x + 0.6, y + 0.6)
        return x + 0.6 + cell.dbbox_per_layer(self.layer["tm1"]).left

    def tie(self, kind, x0, x1, y):
        """A substrate (kind n) or well (kind p) tie strip centred on y."""
        self.box("activ", x0, y - 0.25, x1, y + 0.25)
        self.box("m1", x0, y - 0.25, x1, y + 0.25)
        for index in range(int((x1 - x0 - 0.2) / 0.36)):
            self.square("cont", x0 + 0.18 + index * 0.36, y, 0.16)
        if kind == "n":
            self.box("psd", x0 - 0.05, y - 0.3, x1 + 0.05, y + 0.3)

    # ---- wiring --------------------------------------------------------------

    def drop(self, x, y, track):
        """Via1 at (x, y), Metal2 up or down to a Metal3 track at y = track."""
        self.square("via1", x, y, VIA)
        self.box("m2", x - DROP_WIDTH / 2, min(y, track) - 0.145,
                 x + DROP_WIDTH / 2, max(y, track) + 0.145)
        self.square("via2", x, track, VIA)

    def track(self, y, x0, x1):
        self.box("m3", x0 - 0.15, y - TRACK_WIDTH / 2, max(x1 + 0.15, x0 + 0.85), y + TRACK_WIDTH / 2)

    def spine(self, x, y0, y1, vias=()):
        """A Metal4 spine with a Via3 at every y in vias."""
        for y in vias:
            self.square("via3", x, y, VIA)
        self.box("m4", x - 0.15, y0 - 0.15, x + 0.15, max(y1 + 0.15, y0 + 0.85))

    def plate_strap(self, x, y, metal, end):
        """From a spine at x to a capacitor plate edge at end, on Metal5 or TopMetal1."""
        self.square("via4", x, y, VIA)
        if metal == "m5":
            self.box("m5", x - 0.3, y - 0.5, end, y + 0.5)
        else:
            self.square("m5", x, y, 0.62)
            self.square("topvia1", x, y, 0.42)
            self.box("tm1", x - 0.85, y - 0.85, end, y + 0.85)

    def label(self, net, x, y, metal="m4"):
        """A port or probed inner net, labelled on metal in the top cell."""
        self.box(metal + "pin", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        self.top.shapes(self.layer[metal + "text"]).insert(db.DText(net, db.DTrans(x, y)))

    # ---- output --------------------------------------------------------------

    def write(self):
        path = os.path.join(ROOT, f"build/gds/{self.name}.gds")
        self.top.flatten(True)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)
        box = self.top.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
