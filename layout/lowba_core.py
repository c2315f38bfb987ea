#!/usr/bin/env python3
"""Draws lowba_core: both body-driven input pairs, their tails and the two cascode mirrors."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import COLUMN, TAP, Canvas, mos, snap, tap, tap_row, via, width_of, wire  # noqa: E402

PITCH = 0.6         # track pitch in a channel
GAP = 0.65          # diffusion to diffusion in a row, implants 0.4 apart
TAP_GAP = 0.4       # tap to diffusion, inside the 1 um an isolated p-well allows
WELL_MARGIN = 0.5   # well edge beyond its diffusions
HOLE_MARGIN = 0.5   # isolated p-well (n-well hole) beyond its diffusions
RING = 1.6          # deep n-well edge to its holes, n-well ring with its tap
RING_OUT = 0.4      # n-well beyond the deep n-well edge
STRIP = 1.0         # n-well between two isolated p-wells
WELL_SPACE = 1.3    # n-wells at different potentials
DNW_SPACE = 4.6     # deep n-well to any other n-well
TRUNK_PITCH = 0.7
LEAD = 0.8          # bottom tap row beyond the first column, room for its via
UNDER = TAP_GAP + TAP

PORTS = ["INP", "INN", "O1", "SN", "SP", "VGN", "VGP", "VTN", "VTP", "VMN", "VMNC", "VMP", "VMPC",
         "IMP", "BNR", "BNC", "BPR", "VDD", "VSS"]


def device(name, w, l, kind, left, right, gate):
    return {"type": "mos", "name": name, "w": w, "l": l, "kind": kind,
            "left": left, "right": right, "gate": gate}


def dummy(w, l, kind, net):
    return {"type": "dummy", "w": w, "l": l, "kind": kind, "net": net}


def tap_of(net, kind):
    return {"type": "tap", "net": net, "kind": kind}


def tail_units(path=Path(__file__).resolve().parents[1] / "circuits" / "lowba_tails.inc"):
    """Unit counts of the two tails, from the include that tools/size_tails.py writes."""
    for line in path.read_text().splitlines():
        match = re.match(r"\* tail units of 0.1 uA: n (\d+), p (\d+)", line)
        if match:
            return int(match.group(1)), int(match.group(2))
    raise SystemExit(f"lowba_core.py: no tail unit counts in {path}")


# rows, bottom to top: each well a list of items left to right
N_UNITS, P_UNITS = tail_units()
N_TAIL = [device(f"XTAIL.xmn{k}", 2, 4, "n", "VSS", "SN", "VTN") for k in range(1, N_UNITS + 1)]
P_TAIL = [device(f"XTAIL.xmp{k}", 2, 4, "plvt", "VDD", "SP", "VTP") for k in range(1, P_UNITS + 1)]


def n_half(name, drain, mirrored):
    return device(name, 10, 2, "nlvt", drain if mirrored else "SN", "SN" if mirrored else drain, "VGN")


def p_half(name, drain, mirrored):
    return device(name, 18, 3, "plvt", drain if mirrored else "SP", "SP" if mirrored else drain, "VGP")


def rail(name, drain):
    return device(name, 4, 12, "plvt", "VDD", drain, "VMP")


ROWS = [
    {"name": "n tails", "region": "substrate", "under": "ptap", "wells": [
        {"net": "VSS", "items": [dummy(2, 4, "n", "VSS"), *N_TAIL, dummy(2, 4, "n", "VSS")]}]},
    {"name": "bottom mirror", "region": "dnwell", "under": "ptap", "wells": [
        {"net": "BNR", "items": [dummy(10, 10, "n", "BNR"),
                                 device("XMB1", 10, 10, "n", "VSS", "BNR", "VMN"),
                                 device("XMB2", 10, 10, "n", "FN2", "VSS", "VMN"),
                                 dummy(10, 10, "n", "BNR")]},
        {"net": "BNC", "items": [dummy(8, 4, "n", "BNC"),
                                 device("XMBC1", 8, 4, "n", "BNR", "BNC", "VMNC"),
                                 device("XMBC2", 8, 4, "n", "O1", "FN2", "VMNC"),
                                 dummy(8, 4, "n", "BNC")]}]},
    {"name": "n input", "region": "dnwell", "wells": [
        {"net": "INP", "items": [tap_of("INP", "ptap"), dummy(10, 2, "nlvt", "INP"),
                                 n_half("XMN1A", "FP2", False)]},
        {"net": "INN", "items": [tap_of("INN", "ptap"), n_half("XMN2A", "FP1", False)]},
        {"net": "INN", "items": [n_half("XMN2B", "FP1", True), tap_of("INN", "ptap")]},
        {"net": "INP", "items": [n_half("XMN1B", "FP2", True), dummy(10, 2, "nlvt", "INP"),
                                 tap_of("INP", "ptap")]}]},
    {"name": "p input", "region": "nwell", "wells": [
        {"net": "INP", "items": [tap_of("INP", "ntap"), dummy(18, 3, "plvt", "INP"),
                                 p_half("XMP1A", "FN2", False)]},
        {"net": "INN", "items": [tap_of("INN", "ntap"), p_half("XMP2A", "BNR", False)]},
        {"net": "INN", "items": [p_half("XMP2B", "BNR", True), tap_of("INN", "ntap")]},
        {"net": "INP", "items": [p_half("XMP1B", "FN2", True), dummy(18, 3, "plvt", "INP"),
                                 tap_of("INP", "ntap")]}]},
    {"name": "top cascodes", "region": "nwell", "wells": [
        {"net": "IMP", "items": [tap_of("IMP", "ntap"), dummy(8, 4, "plvt", "IMP"),
                                 device("XMTC1", 8, 4, "plvt", "FP1", "BNC", "VMPC"),
                                 device("XMTC0", 4, 4, "plvt", "BPR", "IMP", "VMPC"),
                                 device("XMTC2", 8, 4, "plvt", "O1", "FP2", "VMPC"),
                                 dummy(8, 4, "plvt", "IMP"), tap_of("IMP", "ntap")]}]},
    {"name": "top rails, lower", "region": "nwell", "under": "ntap", "well_from": "BPR", "wells": [
        {"net": "BPR", "items": [dummy(4, 12, "plvt", "BPR"),
                                 rail("XMT2A", "FP2"), rail("XMT1A", "FP1"),
                                 device("XMT0", 4, 12, "plvt", "VDD", "BPR", "VMP"),
                                 rail("XMT1B", "FP1"), rail("XMT2B", "FP2"),
                                 dummy(4, 12, "plvt", "BPR")]}]},
    {"name": "top rails, upper", "region": "nwell", "under": "ntap", "well_to": "BPR", "wells": [
        {"net": "BPR", "items": [dummy(4, 12, "plvt", "BPR"),
                                 rail("XMT1C", "FP1"), rail("XMT2C", "FP2"),
                                 rail("XMT2D", "FP2"), rail("XMT1D", "FP1"),
                                 dummy(4, 12, "plvt", "BPR")]}]},
    {"name": "p tails", "region": "nwell", "under": "ntap", "wells": [
        {"net": "VDD", "items": [dummy(2, 4, "plvt", "VDD"), *P_TAIL, dummy(2, 4, "plvt", "VDD")]}]},
]

# channel k lies below row k (the last one above the top row): tracks of the gates of the row
# below, bottom up, then tracks of the diffusions and taps of the row above, bottom up
CHANNELS = [
    ([], ["SN", "VSS"]),
    (["VTN"], ["VDD", "VSS", "BNR", "FN2", "O1", "BNC"]),
    (["VMN", "VMNC"], ["FP1", "FP2", "SN", "INN", "INP"]),
    (["VGN"], ["BNR", "FN2", "SP", "INN", "INP"]),
    (["VGP"], ["FP2", "O1", "BPR", "IMP", "BNC", "FP1"]),
    (["VMPC"], ["FP1", "FP2", "VDD", "BPR"]),
    (["VMP"], ["FP1", "FP2", "VDD", "BPR"]),
    (["VMP"], ["SP", "VDD"]),
    (["VTP"], []),
]

# extra height a channel needs for the wells on either side
CHANNEL_MIN = {3: DNW_SPACE + 2 * WELL_MARGIN, 5: WELL_SPACE + 2 * WELL_MARGIN,
               7: WELL_SPACE + 2 * WELL_MARGIN}

# vertical met2 trunks joining a net's tracks, left and right of the rows, inner first
LEFT_TRUNKS = ["INP", "FP1", "BNR", "SN", "VDD", "BPR", "VMP"]
RIGHT_TRUNKS = ["INN", "FP2", "FN2", "SP", "VSS", "BNC", "O1"]


def item_width(item):
    return TAP if item["type"] == "tap" else width_of(item["l"])


def well_width(well, row):
    items = well["items"]
    width = sum(item_width(item) for item in items) + (LEAD if row.get("under") else 0)
    for a, b in zip(items, items[1:]):
        width += TAP_GAP if "tap" in (a["type"], b["type"]) else GAP
    return width


def row_width(row):
    margin = HOLE_MARGIN if row["region"] == "dnwell" else WELL_MARGIN
    space = STRIP if row["region"] == "dnwell" else WELL_SPACE
    if row["region"] == "substrate":
        margin, space = 0, 0
    widths = [well_width(well, row) + 2 * margin for well in row["wells"]]
    return sum(widths) + space * (len(widths) - 1)


def row_height(row):
    tallest = max(item["w"] for well in row["wells"] for item in well["items"] if "w" in item)
    return tallest


class Core:
    def __init__(self):
        self.canvas = Canvas("lowba_core")
        self.pins = []          # (net, x, y, "down" or "up", channel)
        self.wells = []         # (net, kind, box)

    # rows

    def place_row(self, index, row, axis, y):
        margin = {"dnwell": HOLE_MARGIN, "nwell": WELL_MARGIN, "substrate": 0}[row["region"]]
        space = {"dnwell": STRIP, "nwell": WELL_SPACE, "substrate": 0}[row["region"]]
        x = axis - 0.5 * row_width(row)
        top = y + row_height(row) + 0.75
        bottom = y - (UNDER if row.get("under") else 0)
        spans = []
        spans_nets = []
        for well in row["wells"]:
            x0 = x
            x += margin
            if row.get("under"):
                x += LEAD
            previous = None
            lvt = []
            for item in well["items"]:
                if previous is not None:
                    x += TAP_GAP if "tap" in (previous["type"], item["type"]) else GAP
                self.place_item(index, row, well, item, x, y, lvt)
                x += item_width(item)
                previous = item
            if row.get("under"):
                start = x0 + margin
                tap_y = tap_row(self.canvas, start, x, y - UNDER, row["under"])
                self.pins.append((well["net"], start + 0.3, tap_y, "down", index))
            x += margin
            box = (x0, bottom - margin, x, top + margin)
            spans.append(box)
            if lvt:
                self.canvas.box("lvtn", min(b[0] for b in lvt) - 0.18, y - 0.18,
                                max(b[2] for b in lvt) + 0.18, max(b[3] for b in lvt) + 0.18)
            spans_nets.append(well["net"])
            x += space
        return list(zip(spans_nets, spans)), top

    def place_item(self, index, row, well, item, x, y, lvt):
        kind = item["type"]
        if kind == "tap":
            column = tap(self.canvas, x, y, row_height(row), item["kind"])
            self.pin(item["net"], column, y, index)
            return
        drawn = mos(self.canvas, x, y, item["w"], item["l"], item["kind"])
        if item["kind"] in ("nlvt", "plvt"):
            lvt.append(drawn["box"])
        if kind == "dummy":
            self.tie_dummy(drawn, y)
            self.pin(item["net"], drawn["left"], y, index)
            return
        left, right, gate = item["left"], item["right"], item["gate"]
        self.pin(left, drawn["left"], y, index)
        self.pin(right, drawn["right"], y, index)
        gx, gy = drawn["gate"]
        self.pins.append((gate, gx, gy, "up", index + 1))

    def tie_dummy(self, drawn, y):
        """Gate, source and drain of a dummy on one net, its left column."""
        x0, y0, x1, y1 = drawn["box"]
        gx, gy = drawn["gate"]
        half = COLUMN / 2
        self.canvas.box("met1", drawn["left"] - half, gy - 0.16, gx + 0.2, gy + 0.16)
        self.canvas.box("met1", drawn["left"] - half, y0 + 0.1, drawn["left"] + half, gy + 0.16)
        self.canvas.box("met1", drawn["left"] - half, y0 - 0.6, drawn["right"] + half, y0 - 0.28)
        self.canvas.box("met1", drawn["left"] - half, y0 - 0.6, drawn["left"] + half, y0 + 0.5)
        self.canvas.box("met1", drawn["right"] - half, y0 - 0.6, drawn["right"] + half, y0 + 0.5)

    def pin(self, net, x, y, row_index):
        """A diffusion or tap column, reached from the channel below its row."""
        self.pins.append((net, x, y + 0.3, "down", row_index))

    # wells

    def draw_wells(self, placed):
        dnwell_rows = [k for k, row in enumerate(ROWS) if row["region"] == "dnwell"]
        holes = db.Region()
        for k in dnwell_rows:
            for net, box in placed[k][0]:
                holes.insert(to_box(box))
                self.wells.append((net, "p-well in deep n-well", box))
        outer = holes.bbox()
        dnw = (outer.left * 1e-3 - RING, outer.bottom * 1e-3 - RING,
               outer.right * 1e-3 + RING, outer.top * 1e-3 + RING)
        self.canvas.box("dnwell", *dnw)
        ring = db.Region(to_box((dnw[0] - RING_OUT, dnw[1] - RING_OUT, dnw[2] + RING_OUT, dnw[3] + RING_OUT)))
        self.canvas.region("nwell", ring - holes)
        self.dnwell = dnw

        # ring tap along the bottom, met1 out to the channel below
        y = dnw[1] + 0.6
        ring_y = tap_row(self.canvas, dnw[0] + 0.6, dnw[2] - 0.6, y, "ntap")
        self.pins.append(("VDD", dnw[0] + 1.0, ring_y, "down", dnwell_rows[0]))

        # n-wells, the two rail rows in one
        merged = {}
        for k, row in enumerate(ROWS):
            if row["region"] != "nwell":
                continue
            for net, box in placed[k][0]:
                if row.get("well_to") or row.get("well_from"):
                    merged.setdefault(net, []).append(box)
                else:
                    self.canvas.box("nwell", *box)
                    self.wells.append((net, "n-well", box))
        for net, boxes in merged.items():
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes))
            self.canvas.box("nwell", *box)
            self.wells.append((net, "n-well", box))

    # routing

    def route(self, channel_y, left_x, right_x):
        """Stubs in met2 from each pin to its net's track, tracks in met1, trunks in met2."""
        tracks = {}
        for k, (lower, upper) in enumerate(CHANNELS):
            bottom, top = channel_y[k]
            for j, net in enumerate(lower):
                tracks[(k, "up", net)] = bottom + PITCH * (j + 0.5) + 0.2
            for j, net in enumerate(reversed(upper)):
                tracks[(k, "down", net)] = top - PITCH * (j + 0.5) - 0.2

        spans = {}
        for net, x, y, direction, channel in self.pins:
            key = (channel, direction, net)
            if key not in tracks:
                raise SystemExit(f"lowba_core.py: no track for {net} in channel {channel}")
            ty = tracks[key]
            via(self.canvas, x, y)
            wire(self.canvas, "met2", x, y, x, ty)
            via(self.canvas, x, ty)
            spans.setdefault((channel, direction, net), []).append(x)

        trunk_x = {}
        for j, net in enumerate(LEFT_TRUNKS):
            trunk_x[net] = left_x - TRUNK_PITCH * (j + 0.5)
        for j, net in enumerate(RIGHT_TRUNKS):
            trunk_x[net] = right_x + TRUNK_PITCH * (j + 0.5)
        self.edge_left = left_x - TRUNK_PITCH * (len(LEFT_TRUNKS) + 1)
        self.edge_right = right_x + TRUNK_PITCH * (len(RIGHT_TRUNKS) + 1)

        reach = {}
        labelled = set()
        channels_of = {}
        for channel, direction, net in spans:
            channels_of.setdefault(net, set()).add((channel, direction))
        for net, places in channels_of.items():
            if len(places) > 1 and net not in LEFT_TRUNKS + RIGHT_TRUNKS:
                raise SystemExit(f"lowba_core.py: {net} has tracks in {len(places)} channels and no trunk")

        for (channel, direction, net), xs in spans.items():
            ty = tracks[(channel, direction, net)]
            x0, x1 = min(xs), max(xs)
            if net in trunk_x:
                x0, x1 = min(x0, trunk_x[net]), max(x1, trunk_x[net])
                via(self.canvas, trunk_x[net], ty)
                reach.setdefault(net, []).append(ty)
            elif net in PORTS and net not in labelled:
                # a one-channel port runs out to the nearer edge
                if x0 - self.edge_left < self.edge_right - x1:
                    x0 = self.edge_left
                    self.canvas.label("met1", net, x0 + 0.2, ty)
                else:
                    x1 = self.edge_right
                    self.canvas.label("met1", net, x1 - 0.2, ty)
                labelled.add(net)
            wire(self.canvas, "met1", x0, ty, x1, ty)

        bottom_edge = channel_y[0][0]
        for net, x in trunk_x.items():
            if net not in reach:
                raise SystemExit(f"lowba_core.py: trunk {net} joins no track")
            y_top = max(reach[net])
            if net in PORTS:
                wire(self.canvas, "met2", x, bottom_edge, x, y_top)
                self.canvas.label("met2", net, x, bottom_edge + 0.2)
            else:
                wire(self.canvas, "met2", x, min(reach[net]), x, y_top)
            labelled.add(net)
        missing = [net for net in PORTS if net not in labelled]
        if missing:
            raise SystemExit(f"lowba_core.py: ports without a label: {' '.join(missing)}")

    # whole cell

    def build(self):
        axis = 0.0
        widest = max(row_width(row) for row in ROWS)
        y = 0.0
        channel_y = []
        placed = []
        bottom = 0.0
        for k, row in enumerate(ROWS):
            lower, upper = CHANNELS[k]
            height = max((len(lower) + len(upper)) * PITCH + 0.4, CHANNEL_MIN.get(k, 0))
            row_bottom = bottom + height
            channel_y.append((bottom, row_bottom))
            if row["region"] == "dnwell" and (k == 0 or ROWS[k - 1]["region"] != "dnwell"):
                row_bottom += RING + RING_OUT
            y = row_bottom + 1.0 + (UNDER if row.get("under") else 0)
            spans, top = self.place_row(k, row, axis, y)
            placed.append((spans, top))
            bottom = top + 0.6
            if row["region"] == "dnwell" and (k + 1 == len(ROWS) or ROWS[k + 1]["region"] != "dnwell"):
                bottom += RING + RING_OUT
        lower, upper = CHANNELS[len(ROWS)]
        channel_y.append((bottom, bottom + (len(lower) + len(upper)) * PITCH + 0.4))

        self.draw_wells(placed)
        half = 0.5 * widest + RING + RING_OUT + 0.5
        self.route(channel_y, axis - half, axis + half)
        return channel_y

    def report_wells(self):
        """Area and edge of each well, for the junction capacitance left to lowba_wells."""
        lines = []
        for net, kind, box in self.wells:
            x0, y0, x1, y1 = box
            lines.append((net, kind, (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))))
        return lines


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
    print(f"wrote {args.out}: {bbox.width():.1f} x {bbox.height():.1f} um")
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
