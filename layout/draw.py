import klayout.db as db

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met1_pin": (68, 16), "met2_pin": (69, 16),
}

GRID = 0.005
SD = 0.5            # diffusion beyond the gate, one contact column
CUT = 0.17          # licon and mcon
CUT_PITCH = 0.34
VIA = 0.15
COLUMN = 0.32       # met1 over a contact column
TAP = 0.5
IMPLANT = 0.125
TRACK = 0.3         # met1 and met2 wires


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYER.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))

    def write(self, path):
        self.layout.write(path)


def cuts_along(start, stop, size=CUT, pitch=CUT_PITCH, most=None):
    """Centres of contact cuts spread over [start, stop]."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    if most:
        count = min(count, most)
    span = (count - 1) * pitch
    first = 0.5 * (start + stop) - 0.5 * span
    return [snap(first + k * pitch) for k in range(count)]


def contact_column(canvas, x, y0, y1, plug="li"):
    """licon, li, mcon and met1 up a diffusion from y0 to y1, centred on x."""
    half = CUT / 2
    centres = cuts_along(y0 + 0.06, y1 - 0.06)
    for c in centres:
        canvas.box("licon", x - half, c - half, x + half, c + half)
    canvas.box("li", x - half, centres[0] - half - 0.08, x + half, centres[-1] + half + 0.08)
    mcons = cuts_along(centres[0] - half, centres[-1] + half, pitch=0.36)
    for c in mcons:
        canvas.box("mcon", x - half, c - half, x + half, c + half)
    canvas.box("met1", x - COLUMN / 2, mcons[0] - half - 0.06, x + COLUMN / 2, mcons[-1] + half + 0.06)
    return mcons[0] - half - 0.06, mcons[-1] + half + 0.06


def via(canvas, x, y):
    """met1 to met2 at (x, y), with pads on both."""
    canvas.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    pad = VIA / 2 + 0.085
    canvas.box("met1", x - pad, y - pad, x + pad, y + pad)
    canvas.box("met2", x - pad, y - pad, x + pad, y + pad)


def mos(canvas, x, y, w, l, kind):
    """A one-finger MOS, gate vertical, lower-left diffusion corner at (x, y).

    kind is n, nlvt, p or plvt. Returns the x of the left and right contact columns, the gate pad's
    centre and the diffusion box.
    """
    right = x + 2 * SD + l
    canvas.box("diff", x, y, right, y + w)
    implant = "nsdm" if kind in ("n", "nlvt") else "psdm"
    canvas.box(implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + w + IMPLANT)
    if kind in ("nlvt", "plvt"):
        canvas.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    left_x, right_x = x + SD / 2, right - SD / 2
    for column in (left_x, right_x):
        contact_column(canvas, column, y, y + w)

    # gate with its contact row above the diffusion
    gx0, gx1 = x + SD, x + SD + l
    cut_y = y + w + 0.5
    canvas.box("poly", gx0, y - 0.2, gx1, cut_y + CUT + 0.08)
    centres = cuts_along(gx0 + 0.08, gx1 - 0.08, most=3)
    half = CUT / 2
    for c in centres:
        canvas.box("licon", c - half, cut_y, c + half, cut_y + CUT)
    canvas.box("npc", centres[0] - half - 0.1, cut_y - 0.1, centres[-1] + half + 0.1, cut_y + CUT + 0.1)
    canvas.box("li", centres[0] - half - 0.08, cut_y, centres[-1] + half + 0.08, cut_y + CUT)
    mcons = cuts_along(centres[0] - half, centres[-1] + half, pitch=0.36)
    for c in mcons:
        canvas.box("mcon", c - half, cut_y, c + half, cut_y + CUT)
    gate_y = cut_y + half
    canvas.box("met1", mcons[0] - half - 0.06, gate_y - 0.16, mcons[-1] + half + 0.06, gate_y + 0.16)
    return {
        "left": left_x, "right": right_x, "gate": (0.5 * (gx0 + gx1), gate_y),
        "box": (x, y, right, y + w), "top": gate_y + 0.16,
    }


def width_of(l):
    return 2 * SD + l


def tap(canvas, x, y, h, kind):
    """A tap strip, lower-left corner at (x, y); kind ptap or ntap. Returns its column's x."""
    canvas.box("tap", x, y, x + TAP, y + h)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.box(implant, x - IMPLANT, y - IMPLANT, x + TAP + IMPLANT, y + h + IMPLANT)
    centre = x + TAP / 2
    contact_column(canvas, centre, y, y + h)
    return centre


def tap_row(canvas, x0, x1, y, kind):
    """A horizontal tap strip from x0 to x1 at height y. Returns its met1 box."""
    canvas.box("tap", x0, y, x1, y + TAP)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.box(implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP + IMPLANT)
    half = CUT / 2
    centres = cuts_along(x0 + 0.06, x1 - 0.06)
    cy = y + TAP / 2
    for c in centres:
        canvas.box("licon", c - half, cy - half, c + half, cy + half)
    canvas.box("li", centres[0] - half - 0.08, cy - half, centres[-1] + half + 0.08, cy + half)
    mcons = cuts_along(centres[0] - half, centres[-1] + half, pitch=0.36)
    for c in mcons:
        canvas.box("mcon", c - half, cy - half, c + half, cy + half)
    canvas.box("met1", mcons[0] - half - 0.06, cy - COLUMN / 2, mcons[-1] + half + 0.06, cy + COLUMN / 2)
    return cy


def wire(canvas, layer, x0, y0, x1, y1, width=TRACK):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        canvas.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x1 - x0) < 1e-9:
        canvas.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("wire must be horizontal or vertical")
