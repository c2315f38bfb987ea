#!/usr/bin/env python3
"""Well-junction capacitors of lowba_wells: the kit's junction card less the extracted capacitance and
less the base-collector capacitance of the well's own vertical bipolars."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402

# junction cards of the kit: the rail on the far side, fF/um2 of area and fF/um of edge
CARDS = {
    "p-well in deep n-well": ("VDD", 0.389, 0.374),     # pw2dn
    "n-well": ("VSS", 0.092, 0.58),                     # ps2nw
}

# the column of the bipolars bench that carries each model's collector current
COLLECTOR_COLUMNS = {
    "sky130_fd_pr__npn_05v5_W1p00L2p00": "i(vcn)",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": "i(vcp)",
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": "i(vcs)",
}

# committed values are rounded to the femtofarad
TOLERANCE_FF = 1.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class WellError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)", text.strip())
    if not match:
        raise WellError(f"not a capacitance: {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise WellError(f"not a capacitance: {text!r}") from None
    return value * SUFFIXES.get(match.group(2).lower(), 1.0)


def base_collector_ff(path):
    """Base-collector capacitance of each bipolar model, in fF, from the bipolars bench's AC run."""
    try:
        run = read_wrdata(path, list(COLLECTOR_COLUMNS.values()), min_rows=1)
    except MeasureError as error:
        raise WellError(str(error)) from None
    omega = 2 * math.pi * run["scale"][0]
    if omega <= 0:
        raise WellError(f"{path}: frequency {run['scale'][0]} is not positive")
    values = {}
    for model, column in COLLECTOR_COLUMNS.items():
        current = run[column]
        if not np.iscomplexobj(current):
            raise WellError(f"{path}: {column} has no imaginary part")
        capacitance = 1e15 * current[0].imag / omega
        if capacitance <= 0:
            raise WellError(f"{path}: {column} gives {capacitance:.3g} fF, not a capacitance")
        values[model] = capacitance
    return values


def extracted_ff(path):
    """Capacitance between each pair of nets in an extracted netlist, in fF."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"{path}: cannot read ({error})") from None
    pairs = {}
    count = 0
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WellError(f"{path}:{number}: a capacitor needs two nodes and a value")
        try:
            value = farads(fields[3])
        except WellError as error:
            raise WellError(f"{path}:{number}: {error}") from None
        key = frozenset((fields[1], fields[2]))
        pairs[key] = pairs.get(key, 0.0) + 1e15 * value
        count += 1
    if count == 0:
        raise WellError(f"{path}: no capacitor")
    return pairs


def read_wells_cell(path):
    """Capacitors (by node pair, with their names and values in fF) and bipolars (model, collector, base)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"{path}: cannot read ({error})") from None
    capacitors = {}
    bipolars = []
    for number, line in enumerate(lines, start=1):
        body = line.split("$")[0].split()
        if not body or body[0].startswith("*") or body[0].startswith("."):
            continue
        name = body[0].upper()
        if name.startswith("C"):
            if len(body) != 4:
                raise WellError(f"{path}:{number}: a capacitor needs two nodes and a value")
            key = frozenset((body[1], body[2]))
            if key in capacitors:
                raise WellError(f"{path}:{number}: a second capacitor across {body[1]} and {body[2]}")
            capacitors[key] = (body[0], 1e15 * farads(body[3]))
        elif name.startswith("XQ"):
            model = body[-1]
            if model not in COLLECTOR_COLUMNS:
                raise WellError(f"{path}:{number}: no capacitance run for {model}")
            bipolars.append((model, body[1], body[2]))
    return capacitors, bipolars


def terms(wells, extracted, base_collector, bipolars):
    """One row per well net and rail: area, edge, the card's, the extracted and the bipolars' part, and
    what is left for the well capacitor, all in fF."""
    totals = {}
    for net, kind, area, edge in wells:
        if net in ("VDD", "VSS"):
            continue
        if kind not in CARDS:
            raise WellError(f"no junction card for a {kind}")
        rail, per_area, per_edge = CARDS[kind]
        area0, edge0, card0 = totals.get((net, rail), (0.0, 0.0, 0.0))
        totals[(net, rail)] = (area0 + area, edge0 + edge, card0 + per_area * area + per_edge * edge)
    rows = []
    for (net, rail), (area, edge, card) in sorted(totals.items()):
        carried = extracted.get(frozenset((net, rail)), 0.0)
        bipolar = sum(base_collector[model] for model, collector, base in bipolars
                      if collector == rail and base == net)
        rows.append({"net": net, "rail": rail, "area": area, "edge": edge, "card": card,
                     "extracted": carried, "bipolars": bipolar, "left": card - carried - bipolar})
    return rows


def problems(rows, capacitors):
    """What the committed cell gets wrong against the rows."""
    found = []
    for row in rows:
        key = frozenset((row["net"], row["rail"]))
        committed = capacitors.get(key)
        where = f"{row['net']} to {row['rail']}"
        if row["left"] < 0:
            if committed is not None:
                found.append(f"{where}: {row['left']:.1f} fF is negative, so {committed[0]} must be left out")
        elif committed is None:
            found.append(f"{where}: no capacitor for {row['left']:.1f} fF")
        elif abs(committed[1] - row["left"]) > TOLERANCE_FF:
            found.append(f"{where}: {committed[0]} holds {committed[1]:.1f} fF, the terms give {row['left']:.1f} fF")
    for key, (name, value) in capacitors.items():
        if value < 0:
            found.append(f"{name}: negative value {value:.1f} fF")
    return found


def layout_wells():
    sys.path.insert(0, str(ROOT / "layout"))
    from lowba_core import Core
    core = Core()
    core.build()
    return core.report_wells()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/extracted/lowba_core.spice")
    parser.add_argument("--bipolars", required=True, help="bipolars.txt of the bipolars bench at tt")
    parser.add_argument("--cell", default="circuits/lowba_wells.spice")
    args = parser.parse_args(argv)

    try:
        rows = terms(layout_wells(), extracted_ff(args.extracted), base_collector_ff(args.bipolars),
                     read_wells_cell(args.cell)[1])
        capacitors = read_wells_cell(args.cell)[0]
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    print("net  rail  area_um2  edge_um  card_fF  extracted_fF  bipolars_fF  left_fF")
    for row in rows:
        print(f"{row['net']:4} {row['rail']:4} {row['area']:9.1f} {row['edge']:8.1f} {row['card']:8.1f} "
              f"{row['extracted']:13.1f} {row['bipolars']:12.1f} {row['left']:8.1f}")
    found = problems(rows, capacitors)
    for line in found:
        print(f"wells: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
