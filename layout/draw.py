import klayout.db as db

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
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
UPPER = 0.3         # met3 and met4 wires


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYER.items()}
        self.trans = db.DTrans()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(self.trans * db.DBox(x0, y0, x1, y1))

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


def via2(canvas, x, y):
    """met2 to met3 at (x, y)."""
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(canvas, x, y):
    """met3 to met4 at (x, y)."""
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(canvas, x, y):
    """met1 up to met4 at one point; the met3 pad is held to the layer's least area."""
    via(canvas, x, y)
    via2(canvas, x, y)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via3(canvas, x, y)


def mos(canvas, x, y, w, l, kind):
    """A one-finger MOS, gate vertical, lower-left diffusion corner at (x, y).

    kind is n, nlvt, p or plvt. Returns the x of the left and right contact columns, their met1's
    y extent, the gate pad's centre and the diffusion box.
    """
    right = x + 2 * SD + l
    canvas.box("diff", x, y, right, y + w)
    implant = "nsdm" if kind in ("n", "nlvt") else "psdm"
    canvas.box(implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + w + IMPLANT)
    if kind in ("nlvt", "plvt"):
        canvas.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    left_x, right_x = x + SD / 2, right - SD / 2
    for column in (left_x, right_x):
        extent = contact_column(canvas, column, y, y + w)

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
        "box": (x, y, right, y + w), "top": gate_y + 0.16, "column": extent,
    }


def tap_row(canvas, x0, x1, y, kind):
    """A horizontal tap strip from x0 to x1 at height y, met1 over its whole length. Returns the
    strip's centre line."""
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
    canvas.box("met1", x0, cy - COLUMN / 2, x1, cy + COLUMN / 2)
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


def ring(canvas, x0, y0, x1, y1, kind):
    """A closed tap ring TAP wide whose outer edge is the box given, with licon, li, mcon and met1 all
    round. Returns the centre lines of its bottom and top sides."""
    dbu = canvas.layout.dbu

    def frame(inset, half_width):
        outside = db.DBox(x0 + inset - half_width, y0 + inset - half_width, x1 - inset + half_width,
                          y1 - inset + half_width)
        inside = db.DBox(x0 + inset + half_width, y0 + inset + half_width, x1 - inset - half_width,
                         y1 - inset - half_width)
        return db.Region(outside.to_itype(dbu)) - db.Region(inside.to_itype(dbu))

    centre = TAP / 2
    canvas.region("tap", frame(centre, TAP / 2))
    canvas.region("psdm" if kind == "ptap" else "nsdm", frame(centre, TAP / 2 + IMPLANT))
    canvas.region("li", frame(centre, CUT / 2))
    canvas.region("met1", frame(centre, COLUMN / 2))

    # cuts stay 0.6 from the corners, where two sides meet
    half = CUT / 2
    bottom, top = y0 + centre, y1 - centre
    for y in (bottom, top):
        for pitch, layer in ((CUT_PITCH, "licon"), (0.36, "mcon")):
            for c in cuts_along(x0 + 0.6, x1 - 0.6, pitch=pitch):
                canvas.box(layer, c - half, y - half, c + half, y + half)
    for x in (x0 + centre, x1 - centre):
        for pitch, layer in ((CUT_PITCH, "licon"), (0.36, "mcon")):
            for c in cuts_along(y0 + 0.6, y1 - 0.6, pitch=pitch):
                canvas.box(layer, x - half, c - half, x + half, c + half)
    return bottom, top
