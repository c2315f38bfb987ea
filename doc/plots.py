#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

LIMITS = ROOT / "signoff" / "lowba.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
PLOTS = ("gm", "openloop", "ugb_pm", "follower", "thd", "offset", "overdrive", "noise", "psrr")
THD_COLUMNS = ["corner", "process", "vdd", "temp", "vcm_v", "amplitude_v", "thd_db", "status", "run"]
FOLLOWER_BINS = 40
SIZE = (8, 5)
DPI = 100

RUN_HEADER = re.compile(r"\* run at (?P<process>\w+), (?P<vdd>[-+\d.eE]+) V, (?P<temp>[-+\d.eE]+) C")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)
SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class PlotError(Exception):
    pass


# run folders

def bench_runs(root, bench):
    """Run folders of one bench under root, by their name (the corner, or corner_sample_N).

    root may be one `signoff sim` output folder or a folder of them.
    """
    root = Path(root)
    if not root.is_dir():
        raise PlotError(f"{root}: no such run folder")
    runs = {}
    for folder in sorted(root.glob(f"spec/{bench}/*")) + sorted(root.glob(f"*/spec/{bench}/*")):
        if not folder.is_dir():
            continue
        if folder.name in runs:
            raise PlotError(f"{bench} at {folder.name} is in both {runs[folder.name]} and {folder}")
        runs[folder.name] = folder
    if not runs:
        raise PlotError(f"{root}: no run of bench {bench} (spec/{bench}/ in it or in a folder below it)")
    return runs


def corner_runs(root, bench, corners=CORNERS):
    runs = bench_runs(root, bench)
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise PlotError(f"{root}: no run of {bench} at {', '.join(missing)}")
    return {corner: runs[corner] for corner in corners}


def sample_runs(root, bench, corner):
    """Sample folders of a mismatch run, in sample order; a gap in the numbering fails."""
    numbered = {}
    for name, folder in bench_runs(root, bench).items():
        match = SAMPLE.match(name)
        if match and match["corner"] == corner:
            numbered[int(match["number"])] = folder
    if not numbered:
        raise PlotError(f"{root}: no mismatch sample of {bench} at {corner}")
    count = max(numbered)
    if sorted(numbered) != list(range(1, count + 1)):
        absent = sorted(set(range(1, count + 1)) - set(numbered))
        raise PlotError(f"{root}: {bench} samples {', '.join(map(str, absent))} of {count} are missing")
    return [numbered[number] for number in range(1, count + 1)]


def run_conditions(folder):
    """Process, supply and temperature from the header of a run's deck."""
    path = Path(folder) / "run.sp"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError, UnicodeDecodeError):
        raise PlotError(f"{path}: cannot read") from None
    match = RUN_HEADER.match(first)
    if not match:
        raise PlotError(f"{path}: no run header")
    return match["process"], float(match["vdd"]), float(match["temp"])


def netlist_kind(folder):
    """'core extracted' or 'schematic', from the cells a run simulated."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError):
        raise PlotError(f"{path}: cannot read") from None
    extracted = EXTRACTED.findall(text)
    if not extracted:
        return "schematic"
    if extracted == ["lowba_core"]:
        return "core extracted"
    return ", ".join(extracted) + " extracted"


def run_date(folder):
    path = Path(folder) / "run.log"
    if not path.exists():
        raise PlotError(f"{path}: missing")
    return datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()


def provenance(bench, folders, where=None):
    """Footer naming the script and the runs behind a plot."""
    folders = list(folders)
    kinds = sorted({netlist_kind(folder) for folder in folders})
    dates = sorted({run_date(folder) for folder in folders})
    where = where or "at " + " ".join(folder.name for folder in folders)
    return f"doc/plots.py; signoff sim {bench} {where}, {' and '.join(kinds)}, {', '.join(dates)}"


def corner_label(folder):
    process, vdd, temp = run_conditions(folder)
    return f"{process} {vdd:g} V {temp:g} °C"


# limits

def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    for spec in specs:
        if spec["name"] == row and bound in spec:
            return float(spec[bound])
    raise PlotError(f"{LIMITS}: row {row} has no {bound}")


# figures

def follower_error_bins(time, out, source, start, stop, bins):
    """Lowest and highest out - source (mV) in each of bins equal input bins over [start, stop].

    The two edges differ where the output lags a moving input, so both are kept.
    """
    time, out, source = (np.asarray(vector, dtype=float) for vector in (time, out, source))
    if not len(time) == len(out) == len(source):
        raise PlotError("follower: vectors of unequal length")
    measure.require_span(time, start, stop, "follower")
    inside = (time >= start) & (time <= stop)
    level = source[inside]
    error = 1e3 * (out[inside] - level)
    if np.ptp(level) == 0:
        raise PlotError("follower: input does not move")

    edges = np.linspace(level.min(), level.max(), bins + 1)
    index = np.clip(np.searchsorted(edges, level, side="right") - 1, 0, bins - 1)
    lowest = np.empty(bins)
    highest = np.empty(bins)
    for number in range(bins):
        mine = error[index == number]
        if len(mine) == 0:
            raise PlotError(f"follower: no sample between {edges[number]:.4g} and {edges[number + 1]:.4g} V")
        lowest[number] = mine.min()
        highest[number] = mine.max()
    return 0.5 * (edges[:-1] + edges[1:]), lowest, highest


def offset_statistics(values):
    """Mean, sample standard deviation and |mean| + 3 sigma of the offsets, in their unit."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise PlotError("offset: at least two finite samples needed")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def read_thd(path):
    """Points of the THD table: the ok ones as (corner, vcm, amplitude, thd_db, run), and the failed ones."""
    if not Path(path).exists():
        raise PlotError(f"{path}: missing; make thd writes it")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if not rows or rows[0] != THD_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(THD_COLUMNS)}")

    good = []
    failed = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(THD_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(row)} fields under {len(THD_COLUMNS)} names")
        fields = dict(zip(THD_COLUMNS, row))
        try:
            vcm = float(fields["vcm_v"])
            amplitude = float(fields["amplitude_v"])
            thd = float(fields["thd_db"]) if fields["status"] == "ok" else None
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        if not fields["status"]:
            raise PlotError(f"{path}:{number}: no status")
        if fields["status"] != "ok":
            failed.append((fields["corner"], vcm, amplitude, fields["status"]))
        elif not all(np.isfinite((vcm, amplitude, thd))):
            raise PlotError(f"{path}:{number}: NaN or infinite value")
        else:
            good.append((fields["corner"], vcm, amplitude, thd, fields["run"]))
    if not good:
        raise PlotError(f"{path}: no point with status ok")
    return good, failed


# drawing

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, footer, out, name):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(out) / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 128-colour palette makes each file about a third the size, with no visible change
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    return path


def plot_gm(runs, out):
    folders = corner_runs(runs, "gm")
    bound = limit("gm_flat", "max")
    figure, (axis,) = new_figure()
    report = []
    for corner, folder in folders.items():
        vcm, product = measure.gm_curve(folder)
        order = np.argsort(vcm)
        middle = np.interp(0.5 * (vcm.min() + vcm.max()), vcm[order], product[order])
        level, relative = np.array(measure.gm_table(folder)).T
        deviation = measure.gm_deviation_pct(vcm, product)
        axis.plot(level, 100 * (relative - 1), marker=".", color=COLOURS[corner],
                  label=f"{corner_label(folder)}, mid {1e-3 * middle:.0f} kHz, worst {deviation:.1f} %")
        report.append(f"{corner} {deviation:.2f} %")
    for sign in (1, -1):
        axis.axhline(sign * bound, color="grey", linestyle="--", linewidth=1)
    axis.text(0.02, bound, f"±{bound:g} % limit", va="bottom", fontsize=8, color="grey",
              transform=axis.get_yaxis_transform())
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("Gm / Gm(mid-range) − 1 (%)")
    axis.set_ylim(-1.2 * bound, 1.2 * bound)
    axis.set_title("Input transconductance against common mode (mid values as Gm/2πCc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    path = save(figure, provenance("gm", folders.values()), out, "gm.png")
    return path, "Gm deviation " + ", ".join(report)


def plot_openloop(runs, out):
    folder = corner_runs(runs, "openloop", ("tt",))["tt"]
    levels, loops = measure.openloop_loops(folder)
    middle = measure.OPENLOOP_LEVELS // 2
    frequency, loop = loops[middle]
    bandwidth = measure.unity_gain_frequency(frequency, loop)
    margin = measure.phase_margin_deg(frequency, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    figure, (top, bottom) = new_figure(2)
    top.semilogx(frequency, gain_db, color="black")
    top.axhline(0, color="grey", linewidth=1)
    top.axvline(bandwidth, color="tab:red", linestyle="--", linewidth=1)
    top.annotate(f"UGB {1e-3 * bandwidth:.1f} kHz", (bandwidth, 0), xytext=(8, 12),
                 textcoords="offset points", color="tab:red", fontsize=9)
    top.set_ylabel("gain (dB)")
    top.set_title(f"Open-loop response at VCM = {levels[middle]:.2f} V, {corner_label(folder)}, "
                  f"DC gain {measure.dc_gain_db(frequency, loop):.1f} dB")

    bottom.semilogx(frequency, phase, color="black")
    bottom.axhline(-180, color="grey", linewidth=1)
    bottom.axvline(bandwidth, color="tab:red", linestyle="--", linewidth=1)
    crossing = margin - 180
    bottom.plot([bandwidth], [crossing], "o", color="tab:red")
    bottom.annotate(f"PM {margin:.1f}°", (bandwidth, crossing), xytext=(8, 8),
                    textcoords="offset points", color="tab:red", fontsize=9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    footer = provenance("openloop", [folder], f"at tt, level {middle + 1} of {len(levels)}")
    path = save(figure, footer, out, "openloop.png")
    return path, f"tt mid-supply UGB {1e-3 * bandwidth:.1f} kHz, PM {margin:.1f} deg"


def plot_ugb_pm(runs, out):
    folders = corner_runs(runs, "openloop")
    least_bandwidth = limit("ugb", "min")
    least_margin = limit("pm", "min")
    figure, (top, bottom) = new_figure(2)
    report = []
    for corner, folder in folders.items():
        levels, loops = measure.openloop_loops(folder)
        bandwidths = np.array([measure.unity_gain_frequency(f, loop) for f, loop in loops])
        margins = np.array([measure.phase_margin_deg(f, loop) for f, loop in loops])
        colour = COLOURS[corner]
        top.plot(levels, 1e-3 * bandwidths, marker="o", markersize=4, color=colour,
                 label=corner_label(folder))
        bottom.plot(levels, margins, marker="o", markersize=4, color=colour)
        middle = measure.OPENLOOP_LEVELS // 2
        report.append(f"{corner} UGB {1e-3 * bandwidths[middle]:.1f} kHz at mid-supply, "
                      f"least PM {margins.min():.1f} deg at {levels[np.argmin(margins)]:.3g} V")
    top.axhline(least_bandwidth, color="grey", linestyle="--", linewidth=1)
    top.text(0.02, least_bandwidth, f"{least_bandwidth:g} kHz limit (mid-supply)", va="bottom", fontsize=8,
             color="grey", transform=top.get_yaxis_transform())
    bottom.axhline(least_margin, color="grey", linestyle="--", linewidth=1)
    bottom.text(0.02, least_margin, f"{least_margin:g}° limit", va="bottom", fontsize=8, color="grey",
                transform=bottom.get_yaxis_transform())
    top.set_ylabel("unity-gain bandwidth (kHz)")
    top.set_ylim(bottom=0)
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common mode (V)")
    top.set_title("Unity-gain bandwidth and phase margin against common mode, follower load")
    top.legend(fontsize=8, ncol=3, loc="lower center")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    path = save(figure, provenance("openloop", folders.values()), out, "ugb_pm.png")
    return path, "; ".join(report)


def plot_follower(runs, out):
    folders = corner_runs(runs, "follower")
    bound = limit("follower", "max")
    start, stop = measure.FOLLOWER_PERIOD, 2 * measure.FOLLOWER_PERIOD
    figure, (axis,) = new_figure()
    report = []
    for corner, folder in folders.items():
        trace = measure.read_wrdata(folder / "follower.txt", ["time", "v(out)", "v(vinp)"])
        level, lowest, highest = follower_error_bins(trace["time"], trace["v(out)"], trace["v(vinp)"],
                                                     start, stop, FOLLOWER_BINS)
        worst = measure.follower_error_mv(trace["time"], trace["v(out)"], trace["v(vinp)"], start, stop)
        colour = COLOURS[corner]
        axis.plot(level, highest, color=colour, label=f"{corner_label(folder)}, worst {worst:.1f} mV")
        axis.plot(level, lowest, color=colour, linewidth=0.8)
        report.append(f"{corner} {worst:.2f} mV")
    for sign in (1, -1):
        axis.axhline(sign * bound, color="grey", linestyle="--", linewidth=1)
    axis.text(0.02, bound, f"±{bound:g} mV limit", va="bottom", fontsize=8, color="grey",
              transform=axis.get_yaxis_transform())
    axis.set_ylim(-1.2 * bound, 1.2 * bound)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("output − input (mV)")
    axis.set_title("Follower error, 1 kHz full-range sweep (both edges in each input bin)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center", ncol=2, bbox_to_anchor=(0.5, 0.12))
    path = save(figure, provenance("follower", folders.values()), out, "follower.png")
    return path, "follower error " + ", ".join(report)


def plot_thd(path, out):
    good, failed = read_thd(path)
    figure, (axis,) = new_figure()
    groups = {}
    for corner, vcm, amplitude, thd, run in good:
        groups.setdefault(corner, []).append((vcm, thd))
    order = {corner: number for number, corner in enumerate(CORNERS)}
    for corner, points in sorted(groups.items(), key=lambda item: order.get(item[0], len(order))):
        points.sort()
        axis.plot([point[0] for point in points], [point[1] for point in points], marker="o", markersize=4,
                  color=COLOURS.get(corner), label=corner)
    axis.text(0.01, 0.02, "each level with the largest swing that stays within 0.05 V of the rails",
              transform=axis.transAxes, fontsize=8, color="grey")
    if failed:
        listed = ", ".join(f"{corner} {vcm:g} V ({status})" for corner, vcm, amplitude, status in failed[:6])
        more = f" and {len(failed) - 6} more" if len(failed) > 6 else ""
        axis.text(0.01, 0.98, f"failed: {listed}{more}", transform=axis.transAxes, va="top", fontsize=8,
                  color="tab:red")
    axis.set_title("THD against common mode, model")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("THD (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    runs = list(dict.fromkeys(point[4] for point in good))
    named = runs[0] + (f" and {len(runs) - 1} more" if len(runs) > 1 else "")
    date = datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()
    footer = f"doc/plots.py; {path} (make thd), run {named}, model, {date}"
    written = save(figure, footer, out, "thd.png")
    worst = max(good, key=lambda point: point[3])
    return written, (f"{len(good)} points, worst {worst[3]:.1f} dB ({worst[0]}, {worst[1]:g} V), "
                     f"{len(failed)} failed")


def plot_offset(runs, out):
    folders = sample_runs(runs, "offset", "tt")
    bound = limit("offset", "max")
    values = [measure.offset(folder)[0][1] for folder in folders]
    mean, sigma, spread = offset_statistics(values)

    figure, (axis,) = new_figure()
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    for sign in (1, -1):
        axis.axvline(sign * spread, color="tab:red", linestyle="--", linewidth=1)
        axis.axvline(sign * bound, color="grey", linestyle="-", linewidth=1.5)
    axis.axvline(mean, color="black", linewidth=1)
    axis.text(spread, 0.95, f" ±(|mean| + 3σ) = ±{spread:.1f} mV", color="tab:red", fontsize=8,
              transform=axis.get_xaxis_transform(), va="top")
    axis.text(bound, 0.85, f" ±{bound:g} mV limit", color="grey", fontsize=8, ha="right",
              transform=axis.get_xaxis_transform(), va="top")
    axis.set_xlim(-1.15 * bound, 1.15 * bound)
    axis.set_xlabel("input offset, output − input in the follower (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Untrimmed offset, {len(values)} mismatch samples at {corner_label(folders[0])}: "
                   f"mean {mean:.2f} mV, σ {sigma:.2f} mV")
    footer = provenance("offset", folders, f"at tt --samples {len(values)}")
    path = save(figure, footer, out, "offset.png")
    return path, f"offset mean {mean:.2f} mV, sigma {sigma:.2f} mV, |mean|+3sigma {spread:.2f} mV"


def plot_overdrive(runs, out):
    folders = bench_runs(runs, "overdrive")
    figure, (axis,) = new_figure()
    report = []
    palette = ("tab:blue", "tab:red", "tab:green", "tab:orange", "black")
    ordered = sorted(folders.values(), key=lambda folder: run_conditions(folder)[2])
    for number, folder in enumerate(ordered):
        curves = measure.read_wrdata(folder / "overdrive.txt", ["vd", "iin_0ohm", "iin_10k"])
        colour = palette[number % len(palette)]
        label = corner_label(folder)
        for column, style, source in (("iin_0ohm", "-", "0 Ω"), ("iin_10k", "--", "10 kΩ")):
            current = np.abs(curves[column])
            axis.plot(curves["vd"], current, linestyle=style, color=colour, label=f"{label}, {source}")
            report.append(f"{label} {source} max {1e6 * current.max():.3g} uA")
    axis.set_yscale("log", nonpositive="mask")
    axis.set_xlabel("forced differential input (V)")
    axis.set_ylabel("input pin current (A)")
    axis.set_title("Input pin current against a forced differential input, 0 Ω and 10 kΩ sources")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower right")
    path = save(figure, provenance("overdrive", ordered), out, "overdrive.png")
    return path, "; ".join(report)


def plot_noise(runs, out):
    folders = corner_runs(runs, "noise")
    start, stop = measure.NOISE_BAND
    figure, (axis,) = new_figure()
    report = []
    for corner, folder in folders.items():
        frequency, density = measure.noise_spectrum(folder)
        spot = 1e9 * density[measure.sweep_point(frequency, 1e3, "noise")]
        total = 1e6 * measure.band_noise(frequency, density, start, stop)
        axis.loglog(frequency, 1e9 * density, color=COLOURS[corner],
                    label=f"{corner_label(folder)}, {spot:.0f} nV/√Hz at 1 kHz, {total:.0f} µV rms")
        report.append(f"{corner} {spot:.0f} nV/rtHz at 1 kHz, {total:.1f} uV rms")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/√Hz)")
    axis.set_title("Input-referred noise, follower at mid-supply "
                   f"(rms from {start:g} Hz to {stop / 1e3:g} kHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    path = save(figure, provenance("noise", folders.values()), out, "noise.png")
    return path, "noise " + ", ".join(report)


def plot_psrr(runs, out):
    folders = corner_runs(runs, "psrr")
    figure, (axis,) = new_figure()
    report = []
    for corner, folder in folders.items():
        frequency, rejection = measure.psrr_curve(folder)
        spot = rejection[measure.sweep_point(frequency, 1e3, "psrr")]
        axis.semilogx(frequency, rejection, color=COLOURS[corner],
                      label=f"{corner_label(folder)}, {spot:.1f} dB at 1 kHz")
        report.append(f"{corner} {spot:.1f} dB at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection at the VDD pin, follower at mid-supply, load to a quiet mid-supply")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    path = save(figure, provenance("psrr", folders.values()), out, "psrr.png")
    return path, "supply rejection " + ", ".join(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim run folders.")
    parser.add_argument("runs", help="a signoff sim output folder, or a folder of them")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    parser.add_argument("--thd", default="runs/thd.csv", help="THD table of the model")
    parser.add_argument("--overdrive", help="run folder of the overdrive bench (default: runs)")
    args = parser.parse_args(argv)

    chosen = [name for name in args.only.split(",") if name]
    unknown = set(chosen) - set(PLOTS)
    if unknown or not chosen:
        parser.error(f"--only takes {','.join(PLOTS)}")
    out = Path(args.out)
    if not out.is_dir():
        print(f"plots.py: {out} is not a folder", file=sys.stderr)
        return 1

    makers = {
        "gm": lambda: plot_gm(args.runs, out),
        "openloop": lambda: plot_openloop(args.runs, out),
        "ugb_pm": lambda: plot_ugb_pm(args.runs, out),
        "follower": lambda: plot_follower(args.runs, out),
        "thd": lambda: plot_thd(args.thd, out),
        "offset": lambda: plot_offset(args.runs, out),
        "overdrive": lambda: plot_overdrive(args.overdrive or args.runs, out),
        "noise": lambda: plot_noise(args.runs, out),
        "psrr": lambda: plot_psrr(args.runs, out),
    }
    status = 0
    for name in chosen:
        try:
            path, figures = makers[name]()
        except (PlotError, measure.MeasureError) as error:
            print(f"plots.py {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"wrote {path}: {figures}")
    return status


if __name__ == "__main__":
    sys.exit(main())
