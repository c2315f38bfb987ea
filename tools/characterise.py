#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CORNERS = plots.CORNERS
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")

# bench, figure, what it is, unit, how repeated values at one corner reduce
FIGURES = [
    ("cin", "cinp_ff", "Input capacitance, INP, both pins driven", "fF", "one"),
    ("cin", "cinn_ff", "Input capacitance, INN, both pins driven", "fF", "one"),
    ("cin", "diff_pct", "Input capacitance, INP against INN", "%", "one"),
    ("noise", "en_1k_nv", "Input-referred noise density, 1 kHz", "nV/√Hz", "one"),
    ("noise", "en_10k_nv", "Input-referred noise density, 10 kHz", "nV/√Hz", "one"),
    ("noise", "en_int_uv", "Input-referred noise, 10 Hz to 100 kHz", "µV rms", "one"),
    ("noise", "res_noise_ratio", "res_high_po noise against 4kTR", "", "one"),
    ("psrr", "psrr_100_db", "Supply rejection, 100 Hz", "dB", "one"),
    ("psrr", "psrr_1k_db", "Supply rejection, 1 kHz", "dB", "one"),
    ("psrr", "psrr_10k_db", "Supply rejection, 10 kHz", "dB", "one"),
    ("psrr", "psrr_100k_db", "Supply rejection, 100 kHz", "dB", "one"),
    ("cmrr", "vos_mid_mv", "Offset at mid-supply, no mismatch", "mV", "one"),
    ("cmrr", "vos_ptp_mv", "Offset change over the input range", "mV", "one"),
    ("cmrr", "cmrr_dc_db", "Common-mode rejection, dc, over the input range", "dB", "one"),
    ("cmrr", "cmrr_1k_db", "Common-mode rejection, 1 kHz, mid-supply", "dB", "one"),
    ("cmrr", "cmrr_1k_min_db", "Common-mode rejection, 1 kHz, least of nine levels", "dB", "one"),
    ("slew", "sr_rise_v_us", "Slew rate, rising", "V/µs", "one"),
    ("slew", "sr_fall_v_us", "Slew rate, falling", "V/µs", "one"),
    ("slew", "overshoot_rise_pct", "Large step overshoot, rising", "%", "one"),
    ("slew", "overshoot_fall_pct", "Large step overshoot, falling", "%", "one"),
    ("slew", "settle_rise_1pct_us", "Large step settling to 1 %, rising", "µs", "one"),
    ("slew", "settle_fall_1pct_us", "Large step settling to 1 %, falling", "µs", "one"),
    ("slew", "settle_rise_0p1pct_us", "Large step settling to 0.1 %, rising", "µs", "one"),
    ("slew", "settle_fall_0p1pct_us", "Large step settling to 0.1 %, falling", "µs", "one"),
    ("cload", "cload_max_pf", "Largest load for 45° at nine levels, with 1 MΩ", "pF", "one"),
    ("gain2", "overshoot_1meg_pct", "Gain of 2, 1 MΩ, overshoot", "%", "one"),
    ("gain2", "settle_1meg_us", "Gain of 2, 1 MΩ, settling to 1 %", "µs", "one"),
    ("gain2", "overshoot_10meg_pct", "Gain of 2, 10 MΩ, overshoot", "%", "one"),
    ("gain2", "settle_10meg_us", "Gain of 2, 10 MΩ, settling to 1 %", "µs", "one"),
    ("gain2", "settled_10meg", "Gain of 2, 10 MΩ, settled in its window (1 yes)", "", "one"),
    ("gain2", "overshoot_10meg_cf_pct", "Gain of 2, 10 MΩ with Cf, overshoot", "%", "one"),
    ("gain2", "settle_10meg_cf_us", "Gain of 2, 10 MΩ with Cf, settling to 1 %", "µs", "one"),
    ("gain2", "cf_ff", "Gain of 2, Cf across Rf", "fF", "one"),
    ("gain2", "rmax_kohm", "Gain of 2, largest Rf = Rg for 10 % overshoot", "kΩ", "one"),
]


class RecordError(Exception):
    pass


def read_figures(folder):
    """Every `name = number` line of a run's post.log, by name, in the order printed."""
    return read_figure_lines(Path(folder) / "post.log")


def read_figure_lines(path):
    """Every `name = number` line of a log, by name, in the order printed."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise RecordError(f"{path}: cannot read") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: not a figure line: {line.strip()[:60]}")
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise RecordError(f"{path}:{number}: not finite")
        figures.setdefault(match["name"], []).append(value)
    if not figures:
        raise RecordError(f"{path}: no figure")
    return figures


def reduce(values, how, where):
    if how == "one":
        if len(values) != 1:
            raise RecordError(f"{where}: printed {len(values)} times, once expected")
        return values[0]
    if how == "min":
        return min(values)
    if how == "max":
        return max(values)
    raise RecordError(f"{where}: unknown reduction {how}")


def collect(runs, figures=FIGURES, corners=CORNERS):
    """Rows of (bench, figure, label, unit, {corner: value}) and the runs' netlist kinds and dates."""
    rows = []
    kinds = set()
    dates = set()
    folders = {}
    for bench in sorted({entry[0] for entry in figures}):
        try:
            folders[bench] = plots.corner_runs(runs, bench, corners)
        except plots.PlotError as error:
            raise RecordError(str(error)) from None
        for folder in folders[bench].values():
            try:
                kinds.add(plots.netlist_kind(folder))
                dates.add(plots.run_date(folder))
            except plots.PlotError as error:
                raise RecordError(str(error)) from None
    printed = {bench: {corner: read_figures(folder) for corner, folder in by_corner.items()}
               for bench, by_corner in folders.items()}
    for bench, name, label, unit, how in figures:
        values = {}
        for corner in corners:
            found = printed[bench][corner].get(name)
            if found is None:
                raise RecordError(f"{bench} at {corner}: no figure {name}")
            values[corner] = reduce(found, how, f"{bench}.{name} at {corner}")
        rows.append((bench, name, label, unit, values))
    return rows, sorted(kinds), sorted(dates)


def spread(values):
    """Least and greatest over the corners."""
    return min(values.values()), max(values.values())


def number(value):
    return f"{value:.4g}"


def record(rows, kinds, dates, corners=CORNERS):
    lines = [
        "# Characterisation at the five corners",
        "",
        f"Written by tools/characterise.py from the `make datasheet` runs of {', '.join(dates)} "
        f"({', '.join(kinds)}). Each figure is what the bench's post script printed at that corner.",
        "",
        "| Bench | Figure | Unit | " + " | ".join(corners) + " | Least | Greatest |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for bench, name, label, unit, values in rows:
        least, greatest = spread(values)
        cells = " | ".join(number(values[corner]) for corner in corners)
        lines.append(f"| {bench} | {label} ({name}) | {unit} | {cells} | {number(least)} | {number(greatest)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the datasheet's figures at every corner.")
    parser.add_argument("runs", help="folder of signoff sim output folders (make datasheet's)")
    parser.add_argument("--record", required=True, help="markdown file to write")
    args = parser.parse_args(argv)
    try:
        rows, kinds, dates = collect(args.runs)
    except RecordError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(record(rows, kinds, dates))
    print(f"wrote {args.record}: {len(rows)} figures at {len(CORNERS)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
