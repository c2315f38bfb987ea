#!/usr/bin/env python3
"""Draws lowba_core: both body-driven input pairs, their tails and the two cascode mirrors."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import COLUMN, TAP, Canvas, mos, ring, snap, stack, tap_row, via, via2, via3, wire  # noqa: E402

GAP = 0.65          # item to item in a row, implants 0.4 apart
UNDER = 0.9         # tap strip below a row, 0.4 from its diffusions
OVER = 1.3          # tap strip above a row's gate contacts
GATE_REACH = 0.77   # gate contact beyond the diffusion
END_CAP = 0.2       # poly beyond the diffusion on the other side
DUMMY_W = 0.42
MARGIN = 0.5        # well or isolated p-well beyond its items
WELL_SPACE = 1.3    # n-wells at different potentials
STRIP = 1.0         # n-well between two isolated p-wells
ROW_GAP = 0.5       # rows sharing one well
RING = 1.6          # deep n-well edge to its isolated p-wells
RING_OUT = 0.4      # n-well beyond the deep n-well edge
RING_TAP = 0.6      # deep n-well edge to its n+ ring, inside
GUARD_GAP = 0.3     # n-well to the p+ ring round it
DNW_SPACE = 4.5     # deep n-well to any other n-well
TRACK_PITCH = 0.7   # met3 tracks over a row
TRUNK_PITCH = 1.0   # met4 trunks across the rows
PAD_CLEAR = 0.52    # least distance between two met2 stubs of different nets

# wires as wide as the via pads on them, so that no notch is left between two pads
STUB = 0.37
TRACK = 0.38
TRUNK = 0.33

PORTS = ["INP", "INN", "O1", "SN", "SP", "VGN", "VGP", "VTN", "VTP", "VMN", "VMNC", "VMP", "VMPC",
         "IMP", "BNR", "BNC", "BPR", "VDD", "VSS"]

# met4 trunks left to right, pairs placed symmetrically about the axis and O1 between the supplies
TRUNKS = ["VMP", "BPR", "BNR", "FN2", "SN", "FP1", "INP", "INN", "FP2", "SP", "BNC", "VDD", "O1", "VSS"]


def device(name, w, l, kind, source, drain, gate, mirrored=False):
    return {"name": name, "w": w, "l": l, "kind": kind, "source": source, "drain": drain, "gate": gate,
            "mirrored": mirrored}


def dummy(l, kind, mirrored=False):
    return {"name": None, "w": DUMMY_W, "l": l, "kind": kind, "mirrored": mirrored}


def well(net, *items):
    return {"net": net, "items": items}


def row(wells, turned=False, under=True, over=False):
    return {"wells": wells, "turned": turned, "under": under, "over": over}


def tail_units(path=Path(__file__).resolve().parents[1] / "circuits" / "lowba_tails.inc"):
    """Unit counts of the two tails, from the include that tools/size_tails.py writes."""
    for line in path.read_text().splitlines():
        match = re.match(r"\* tail units of 0.1 uA: n (\d+), p (\d+)", line)
        if match:
            return int(match.group(1)), int(match.group(2))
    raise SystemExit(f"lowba_core.py: no tail unit counts in {path}")


def n_half(name, drain, mirrored=False):
    return device(name, 10, 2, "nlvt", "SN", drain, "VGN", mirrored)


def p_half(name, drain, mirrored=False):
    return device(name, 18, 3, "plvt", "SP", drain, "VGP", mirrored)


def rail(name, drain, mirrored=False):
    return device(name, 4, 12, "plvt", "VDD", drain, "VMP", mirrored)


def tail(prefix, count, kind, source, drain, gate):
    """A row of tail units with end dummies; those right of the axis are mirrored."""
    units = [device(f"XTAIL.{prefix}{k + 1}", 2, 4, kind, source, drain, gate, k >= count / 2)
             for k in range(count)]
    return [dummy(4, kind), *units, dummy(4, kind, True)]


N_UNITS, P_UNITS = tail_units()

# deep n-well rows, bottom up
BOTTOM_CASCODES = row([well("BNC", dummy(4, "n"),
                            device("XMBC1A", 4, 4, "n", "BNR", "BNC", "VMNC"),
                            device("XMBC2A", 4, 4, "n", "FN2", "O1", "VMNC"),
                            device("XMBC2B", 4, 4, "n", "FN2", "O1", "VMNC", True),
                            device("XMBC1B", 4, 4, "n", "BNR", "BNC", "VMNC", True),
                            dummy(4, "n", True))], turned=True)
BOTTOM_RAILS = row([well("BNR", dummy(10, "n"),
                         device("XMB1A", 5, 10, "n", "VSS", "BNR", "VMN"),
                         device("XMB2A", 5, 10, "n", "VSS", "FN2", "VMN"),
                         device("XMB2B", 5, 10, "n", "VSS", "FN2", "VMN", True),
                         device("XMB1B", 5, 10, "n", "VSS", "BNR", "VMN", True),
                         dummy(10, "n", True))], turned=True)
N_PAIR = row([well("INP", dummy(2, "nlvt"), n_half("XMN1A", "FP2")),
              well("INN", dummy(2, "nlvt"), n_half("XMN2A", "FP1")),
              well("INN", n_half("XMN2B", "FP1", True), dummy(2, "nlvt")),
              well("INP", n_half("XMN1B", "FP2", True), dummy(2, "nlvt"))])

# substrate between the deep n-well and the p pair; its tap is the p+ ring below
N_TAIL = row([well("VSS", *tail("xmn", N_UNITS, "n", "VSS", "SN", "VTN"))], turned=True, under=False)

P_PAIR = row([well("INP", dummy(3, "plvt"), p_half("XMP1A", "FN2")),
              well("INN", dummy(3, "plvt"), p_half("XMP2A", "BNR")),
              well("INN", p_half("XMP2B", "BNR", True), dummy(3, "plvt")),
              well("INP", p_half("XMP1B", "FN2", True), dummy(3, "plvt"))], over=True)
P_TAIL = row([well("VDD", *tail("xmp", P_UNITS, "plvt", "VDD", "SP", "VTP"))], turned=True)
TOP_CASCODES = row([well("IMP", dummy(4, "plvt"),
                         device("XMTC1A", 4, 4, "plvt", "FP1", "BNC", "VMPC"),
                         device("XMTC2A", 4, 4, "plvt", "FP2", "O1", "VMPC"),
                         device("XMTC0", 4, 4, "plvt", "BPR", "IMP", "VMPC"),
                         device("XMTC2B", 4, 4, "plvt", "FP2", "O1", "VMPC", True),
                         device("XMTC1B", 4, 4, "plvt", "FP1", "BNC", "VMPC", True),
                         dummy(4, "plvt", True))], turned=True)

# the rail units as a 3 x 3 array in one n-well, a row of narrow dummies above and below
RAIL_DUMMIES = [dummy(12, "plvt")] * 3
TOP_RAILS = [row([well("BPR", *RAIL_DUMMIES)]),
             row([well("BPR", rail("XMT1A", "FP1"), rail("XMT2A", "FP2"), rail("XMT1B", "FP1", True))],
                 under=False),
             row([well("BPR", rail("XMT2B", "FP2"), device("XMT0", 4, 12, "plvt", "VDD", "BPR", "VMP"),
                       rail("XMT2C", "FP2", True))], under=False),
             row([well("BPR", rail("XMT1C", "FP1"), rail("XMT2D", "FP2", True), rail("XMT1D", "FP1", True))],
                 under=False),
             row([well("BPR", *RAIL_DUMMIES)])]


def item_width(item, turned):
    return item["w"] + END_CAP + GATE_REACH if turned else item["l"] + 1.0


def well_width(items, turned):
    return sum(item_width(item, turned) for item in items) + GAP * (len(items) - 1)


def row_reach(spec):
    """Extent of a row below and above its diffusions' bottom edge."""
    items = [item for w in spec["wells"] for item in w["items"]]
    below = UNDER if spec["under"] else 0.2
    if spec["turned"]:
        above = max(item["l"] for item in items) + 1.0 + 0.18
    else:
        above = max(item["w"] for item in items) + GATE_REACH
    if spec["over"]:
        above += OVER
    return below, above


class Core:
    def __init__(self):
        self.canvas = Canvas("lowba_core")
        self.pins = []          # (row, net, x, lowest y, highest y)
        self.spans = []         # y range of each row's tracks
        self.wells = []         # (net, kind, box)
        self.ring_sides = []    # (net, y, x0, x1) of the tap rings' horizontal sides
        self.track_ends = {}    # (row, net): x0, x1, y of each met3 track

    # devices

    def place(self, item, x, y, turned, tie_y):
        """Draws one item whose extent starts at x, diffusion bottom at y. Returns its diffusion box and
        its pins, each with the y range over which a via can land."""
        w, l = item["w"], item["l"]
        if turned:
            # gate horizontal: the length runs up, the gate contact sits right, or left if mirrored
            if item["mirrored"]:
                trans = db.DTrans(db.DVector(snap(x + GATE_REACH + w), snap(y))) * db.DTrans.R90
            else:
                trans = db.DTrans(db.DVector(snap(x + END_CAP), snap(y))) * db.DTrans.M45
        else:
            trans = db.DTrans(db.DVector(snap(x), snap(y)))
        self.canvas.trans = trans
        drawn = mos(self.canvas, 0, 0, w, l, item["kind"])
        if item["name"] is None:
            self.canvas.box("met1", drawn["left"] - 0.16, drawn["column"][0], drawn["right"] + 0.16, drawn["top"])
        self.canvas.trans = db.DTrans()
        box = trans * db.DBox(*drawn["box"])
        box = (box.left, box.bottom, box.right, box.top)

        if item["name"] is None:
            # a dummy is one met1 plate, dropped to the tap below it
            self.canvas.box("met1", box[0] + 0.09, tie_y, box[0] + 0.35, box[1] + 0.3)
            return box, []

        c0, c1 = drawn["column"]
        source, drain = item["source"], item["drain"]
        left, right = (drain, source) if item["mirrored"] and not turned else (source, drain)
        gate = trans * db.DPoint(*drawn["gate"])
        pins = [(item["gate"], gate.x, gate.y, gate.y)]
        if turned:
            low = trans * db.DPoint(drawn["left"], c0 + 0.16)
            high = trans * db.DPoint(drawn["right"], c1 - 0.16)
            pins += [(left, low.x, low.y, low.y), (right, high.x, high.y, high.y)]
        else:
            pins += [(left, x + drawn["left"], y + c0 + 0.16, y + c1 - 0.16),
                     (right, x + drawn["right"], y + c0 + 0.16, y + c1 - 0.16)]
        return box, pins

    # rows

    def place_row(self, spec, bottom, margin, region):
        """Places a row centred on the axis with its wells' lower edge at bottom. Returns the well boxes
        and the row's top."""
        turned = spec["turned"]
        below, above = row_reach(spec)
        y = bottom + margin + below
        widths = [well_width(w["items"], turned) for w in spec["wells"]]
        space = {"hole": STRIP, "nwell": WELL_SPACE, "substrate": 0, "stacked": 0}[region]
        total = sum(widths) + 2 * margin * len(widths) + space * (len(widths) - 1)
        x = -0.5 * total
        index = len(self.spans)
        self.spans.append((y - below, y + above))
        boxes = []
        tap_kind = "ptap" if region in ("hole", "substrate") else "ntap"
        tie_y = y - UNDER + TAP / 2 - COLUMN / 2
        for spec_well, width in zip(spec["wells"], widths):
            x += margin
            start = x
            lvt = []
            devices = []
            for item in spec_well["items"]:
                box, pins = self.place(item, x, y, turned, tie_y)
                if item["kind"].endswith("lvt"):
                    lvt.append(box)
                if item["name"] is not None:
                    devices.append(box)
                for pin in pins:
                    self.pins.append((index,) + pin)
                x += item_width(item, turned) + GAP
            x += margin - GAP

            # a tap's stub rises between the first device's columns, clear of their stubs
            first = devices[0] if devices else lvt[0]
            tap_x = first[0] + (0.5 * (first[2] - first[0]) if turned else 0.85)
            strips = [y - UNDER] if spec["under"] else []
            if spec["over"]:
                strips.append(y + above - TAP)
            for strip in strips:
                centre = tap_row(self.canvas, start, start + width, strip, tap_kind)
                self.pins.append((index, spec_well["net"], tap_x, centre, centre))
            if lvt:
                self.canvas.box("lvtn", min(b[0] for b in lvt) - 0.18, min(b[1] for b in lvt) - 0.18,
                                max(b[2] for b in lvt) + 0.18, max(b[3] for b in lvt) + 0.18)
            boxes.append((spec_well["net"], (start - margin, bottom, start + width + margin, y + above + margin)))
            x += space
        return boxes, y + above + margin

    # whole cell

    def build(self):
        canvas = self.canvas

        # deep n-well: bottom cascodes, bottom rails and the n pair, each in isolated p-wells
        y = 0.0
        holes = []
        for spec in (BOTTOM_CASCODES, BOTTOM_RAILS, N_PAIR):
            boxes, top = self.place_row(spec, y, MARGIN, "hole")
            holes += boxes
            y = top + STRIP
        hole_region = db.Region()
        for net, box in holes:
            hole_region.insert(to_box(box))
            self.wells.append((net, "p-well in deep n-well", box))
        outer = hole_region.bbox().to_dtype(canvas.layout.dbu)
        dnw = (outer.left - RING, outer.bottom - RING, outer.right + RING, outer.top + RING)
        canvas.box("dnwell", *dnw)
        canvas.region("nwell", db.Region(to_box(grow(dnw, RING_OUT))) - hole_region)
        low, high = ring(canvas, *grow(dnw, -RING_TAP), "ntap")
        self.ring_sides += [("VDD", low, dnw[0], dnw[2]), ("VDD", high, dnw[0], dnw[2])]
        guard = grow(dnw, RING_OUT + GUARD_GAP + TAP)
        low, high = ring(canvas, *guard, "ptap")
        self.ring_sides += [("VSS", low, guard[0], guard[2]), ("VSS", high, guard[0], guard[2])]

        # n tails on the substrate, their diffusions 0.4 above the p+ ring, which is their tap
        _, top = self.place_row(N_TAIL, guard[3] + 0.4 - row_reach(N_TAIL)[0], 0, "substrate")

        # p pair in four n-wells, ringed by p+ clear of the tails' diffusions
        y = max(dnw[3] + DNW_SPACE, top - 0.18 + 0.4 + TAP + GUARD_GAP)
        boxes, top = self.place_row(P_PAIR, y, MARGIN, "nwell")
        for net, box in boxes:
            canvas.box("nwell", *box)
            self.wells.append((net, "n-well", box))
        pair = (boxes[0][1][0], boxes[0][1][1], boxes[-1][1][2], boxes[-1][1][3])
        guard = grow(pair, GUARD_GAP + TAP)
        low, high = ring(canvas, *guard, "ptap")
        self.ring_sides += [("VSS", low, guard[0], guard[2]), ("VSS", high, guard[0], guard[2])]

        # p tails and top cascodes, a well each
        y = top + WELL_SPACE
        for spec in (P_TAIL, TOP_CASCODES):
            boxes, top = self.place_row(spec, y, MARGIN, "nwell")
            for net, box in boxes:
                canvas.box("nwell", *box)
                self.wells.append((net, "n-well", box))
            y = top + WELL_SPACE

        # top rails, every row in the BPR well
        bottom = y
        y += MARGIN
        lefts, rights = [], []
        for spec in TOP_RAILS:
            boxes, top = self.place_row(spec, y, 0, "stacked")
            lefts.append(boxes[0][1][0])
            rights.append(boxes[0][1][2])
            y = top + ROW_GAP
        box = (min(lefts) - MARGIN, bottom, max(rights) + MARGIN, y - ROW_GAP + MARGIN)
        canvas.box("nwell", *box)
        self.wells.append(("BPR", "n-well", box))

        self.route()

    # routing

    def route(self):
        """Pins rise in met2 to one met3 track a net over each row; met4 trunks join the rows."""
        canvas = self.canvas
        nets_of = {}
        for index, net, x, y0, y1 in self.pins:
            nets_of.setdefault(index, {}).setdefault(net, []).append(0.5 * (y0 + y1))
        tracks = {}
        for index, nets in nets_of.items():
            low, high = self.spans[index]
            order = sorted(nets, key=lambda net: sum(nets[net]) / len(nets[net]))
            for j, net in enumerate(order):
                y = low + 0.45 + TRACK_PITCH * j
                if y > high - 0.3:
                    raise SystemExit(f"lowba_core.py: row {index} has no room for {len(order)} tracks")
                tracks[(index, net)] = y

        # stubs
        stubs = []
        reach = {}
        for index, net, x, y0, y1 in self.pins:
            track = tracks[(index, net)]
            y = min(max(track, y0), y1)
            via(canvas, x, y)
            if abs(track - y) > 1e-6:
                wire(canvas, "met2", x, y, x, track, STUB)
            via2(canvas, x, track)
            stubs.append((net, x, min(y, track), max(y, track)))
            reach.setdefault((index, net), []).append(x)
        for k, (net, x, low, high) in enumerate(stubs):
            for other, x2, low2, high2 in stubs[k + 1:]:
                if other != net and abs(x - x2) < PAD_CLEAR and low < high2 + 0.6 and low2 < high + 0.6:
                    raise SystemExit(f"lowba_core.py: stubs of {net} and {other} collide at x = {x:.2f}")

        # trunks
        rows_of = {}
        for index, net in tracks:
            rows_of.setdefault(net, []).append(index)
        trunked = {net for net, rows in rows_of.items() if len(rows) > 1}
        trunked |= {net for net, *_ in self.ring_sides}
        missing = trunked - set(TRUNKS)
        if missing:
            raise SystemExit(f"lowba_core.py: no trunk for {' '.join(sorted(missing))}")
        trunk_x = {net: (j - 0.5 * (len(TRUNKS) - 1)) * TRUNK_PITCH for j, net in enumerate(TRUNKS)}
        ends = {}
        for (index, net), y in tracks.items():
            xs = reach[(index, net)]
            if net in trunked:
                xs = xs + [trunk_x[net]]
                via3(canvas, trunk_x[net], y)
                ends.setdefault(net, []).append(y)
            self.track_ends[(index, net)] = (min(xs), max(xs), y)
            wire(canvas, "met3", min(xs), y, max(xs), y, TRACK)
        for net, y, x0, x1 in self.ring_sides:
            if not x0 + 1 < trunk_x[net] < x1 - 1:
                raise SystemExit(f"lowba_core.py: the {net} trunk misses its ring")
            stack(canvas, trunk_x[net], y)
            ends.setdefault(net, []).append(y)
        for net in trunked:
            wire(canvas, "met4", trunk_x[net], min(ends[net]), trunk_x[net], max(ends[net]), TRUNK)

        # ports: a trunk runs down to the lower edge, a lone track out to the nearer side
        edge = canvas.cell.dbbox()
        labelled = set()
        for net in PORTS:
            if net in trunked:
                x = trunk_x[net]
                wire(canvas, "met4", x, edge.bottom + TRUNK / 2, x, min(ends[net]), TRUNK)
                canvas.label("met4", net, x, edge.bottom + 0.2)
                labelled.add(net)
                continue
            for (index, name), (x0, x1, y) in self.track_ends.items():
                if name != net:
                    continue
                if x0 - edge.left < edge.right - x1:
                    wire(canvas, "met3", edge.left + TRACK / 2, y, x0, y, TRACK)
                    canvas.label("met3", net, edge.left + 0.2, y)
                else:
                    wire(canvas, "met3", x1, y, edge.right - TRACK / 2, y, TRACK)
                    canvas.label("met3", net, edge.right - 0.2, y)
                labelled.add(net)
                break
        missing = [net for net in PORTS if net not in labelled]
        if missing:
            raise SystemExit(f"lowba_core.py: ports without a label: {' '.join(missing)}")
        for (index, net), (x0, x1, y) in self.track_ends.items():
            if net not in PORTS and net not in trunked and len(reach[(index, net)]) < 2:
                raise SystemExit(f"lowba_core.py: {net} ends at one pin")

    def report_wells(self):
        """Area and edge of each well, for the junction capacitance left to lowba_wells."""
        lines = []
        for net, kind, box in self.wells:
            x0, y0, x1, y1 = box
            lines.append((net, kind, (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))))
        return lines


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def to_box(box):
    x0, y0, x1, y1 = (int(round(snap(v) * 1000)) for v in box)
    return db.Box(x0, y0, x1, y1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/lowba_core.gds")
    parser.add_argument("--wells", action="store_true", help="print each well's area and edge")
    args = parser.parse_args(argv)

    core = Core()
    core.build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    core.canvas.write(args.out)
    bbox = core.canvas.cell.dbbox()
    print(f"wrote {args.out}: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2")
    if args.wells:
        totals = {}
        for net, kind, area, edge in core.report_wells():
            area0, edge0 = totals.get((net, kind), (0, 0))
            totals[(net, kind)] = (area0 + area, edge0 + edge)
        print("net   well                    area_um2  edge_um")
        for (net, kind), (area, edge) in sorted(totals.items()):
            print(f"{net:5} {kind:22} {area:9.1f} {edge:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
