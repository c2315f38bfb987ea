#!/usr/bin/env python3
import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tools"))
import characterise  # noqa: E402
import plots  # noqa: E402

CORNERS = plots.CORNERS
RecordError = characterise.RecordError

# what is compared, the transistors' and the model's figure (None where the bench prints only the
# difference), the difference, its unit and the row that holds it
AGREEMENT = [
    ("UGB at mid-supply, kHz", "transistor_ugb_khz", "ugb_khz", "ugb_err_pct", "%", "model_ugb"),
    ("UGB, worst of nine levels", None, None, "ugb_levels_err_pct", "%", "model_ugb_levels"),
    ("Phase margin, worst of nine levels", None, None, "pm_levels_err_deg", "°", "model_pm_levels"),
    ("Input capacitance, fF", "transistor_cin_ff", "cin_ff", "cin_err_pct", "%", "model_cin"),
    ("Noise at 1 kHz, nV/√Hz", "transistor_en_1k_nv", "en_1k_nv", "noise_err_db", "dB", "model_en"),
    ("Supply rejection at 1 kHz, dB", "transistor_psrr_1k_db", "psrr_1k_db", "psrr_err_db", "dB", "model_psrr"),
    ("Wake time after EN, µs", "transistor_wake_us", "wake_us", "wake_err_pct", "%", "model_wake"),
    ("Pin current at 0.9 V differential, nA", "transistor_iin_na", "iin_na", "iin_ratio", "×", "model_iin"),
    ("Input bias current at 70 °C, nA", "transistor_ib70_na", "ib70_na", "ib70_ratio", "×", "model_ib70"),
    ("Gain of 2 with 1 MΩ, overshoot %", "transistor_overshoot_pct", "overshoot_pct", "overshoot_err_pts",
     "points", "model_gain2"),
]


def corner_folders(runs, corners=CORNERS):
    """The model bench's run folder at each corner, as `make model` leaves them."""
    folders = {}
    for corner in corners:
        folder = Path(runs) / f"run-{corner}" / "spec" / "model" / corner
        if not (folder / "command.log").exists():
            raise RecordError(f"{folder}: no model bench run at {corner}")
        folders[corner] = folder
    return folders


def one(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where}: no figure {name}")
    return characterise.reduce(figures[name], "one", f"{where}: {name}")


def collect(runs, agreement=AGREEMENT, corners=CORNERS):
    """Rows of (label, unit, row, {corner: (transistors, model, difference)}), the runs' kind and dates."""
    folders = corner_folders(runs, corners)
    printed = {corner: characterise.read_figure_lines(folder / "command.log") for corner, folder in folders.items()}
    kinds = sorted({plots.netlist_kind(folder) for folder in folders.values()})
    dates = sorted({datetime.date.fromtimestamp((folder / "command.log").stat().st_mtime).isoformat()
                    for folder in folders.values()})
    rows = []
    for label, transistor, model, difference, unit, row in agreement:
        cells = {}
        for corner in corners:
            where = f"model bench at {corner}"
            figures = printed[corner]
            cells[corner] = (one(figures, transistor, where) if transistor else None,
                             one(figures, model, where) if model else None,
                             one(figures, difference, where))
        rows.append((label, unit, row, cells))
    return rows, kinds, dates


def cell(values, unit):
    transistor, model, difference = values
    shown = f"{difference:.3g} {unit}"
    if transistor is None:
        return shown
    return f"{transistor:.4g} / {model:.4g} ({shown})"


def table(rows, corners=CORNERS):
    lines = ["| Figure | Row | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for label, unit, row, cells in rows:
        lines.append(f"| {label} | {row} | " + " | ".join(cell(cells[corner], unit) for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def record(rows, kinds, dates):
    return "\n".join([
        "# The model against the transistors at the five corners",
        "",
        f"Written by tools/model_agreement.py from the model bench's runs of {', '.join(dates)} "
        f"(`make model` at each corner, {', '.join(kinds)}). A cell reads transistors / model "
        "(difference); where the bench compares nine levels only the worst difference is given.",
        "",
        table(rows),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the model's agreement with the transistors.")
    parser.add_argument("runs", help="folder of the model bench's runs (make model's)")
    parser.add_argument("--record", required=True, help="markdown file to write")
    args = parser.parse_args(argv)
    try:
        rows, kinds, dates = collect(args.runs)
    except (RecordError, plots.PlotError) as error:
        print(f"model_agreement.py: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(record(rows, kinds, dates))
    print(f"wrote {args.record}: {len(rows)} figures at {len(CORNERS)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
