#!/usr/bin/env python3
"""Tail split of the two body-driven input pairs that keeps their summed Gm flattest."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

VDD = 1.2
TEMP = 27
CORNER = "tt"
UNIT_A = 0.1e-6
UNITS = range(1, 15)
TOTAL_UNITS = 15
N_UNITS_ALLOWED = range(3, 9)
VCM_MARGIN = 0.05
VCM_POINTS = 45
VID = 1e-3

N_PAIR = "sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=10 ad=10 ps=42 pd=42"
P_PAIR = "sky130_fd_pr__pfet_01v8_lvt w=36 l=3 as=18 ad=18 ps=74 pd=74"
N_DRAIN_BELOW_VDD = 0.15
P_DRAIN = 0.1

TAIL_DIFF = "as=1 ad=1 ps=5 pd=5"
GENERATOR = "tools/size_tails.py"

MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "corners/tt.spice",
)


class SizingError(Exception):
    """A step of the sizing failed; the message is one line."""


def vcm_grid(vdd=VDD, npts=VCM_POINTS):
    return np.linspace(VCM_MARGIN, vdd - VCM_MARGIN, npts)


def column_names(units=UNITS):
    names = ["v(cm)"]
    for k in units:
        names += [f"i(vna{k})", f"i(vnb{k})"]
    for k in units:
        names += [f"i(vpa{k})", f"i(vpb{k})"]
    return names


def deck_text(pdk_root, data_file, vdd=VDD, temp=TEMP, units=UNITS,
              npts=VCM_POINTS):
    """ngspice deck: both pairs at every tail count, VCM swept."""
    libs = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [
        "* lowba tail sizing, both pairs alone",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
        " process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f'.include "{libs / f}"' for f in MODEL_FILES]
    lines += [
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vdh dh 0 {vdd - N_DRAIN_BELOW_VDD:.4f}",
        f"vdl dl 0 {P_DRAIN}",
        f"vcm cm 0 {vdd / 2}",
        "* bodies at vcm +- vid/2",
        f"vba ba cm {VID / 2:g}",
        f"vbb cm bb {VID / 2:g}",
    ]
    for k in units:
        lines += [
            f"* n pair, {k} units",
            f"xna{k} dna{k} vdd sn{k} ba {N_PAIR}",
            f"xnb{k} dnb{k} vdd sn{k} bb {N_PAIR}",
            f"vna{k} dh dna{k} 0",
            f"vnb{k} dh dnb{k} 0",
            f"itn{k} sn{k} 0 {k * UNIT_A:.3e}",
        ]
    for k in units:
        lines += [
            f"* p pair, {k} units",
            f"xpa{k} dpa{k} 0 sp{k} ba {P_PAIR}",
            f"xpb{k} dpb{k} 0 sp{k} bb {P_PAIR}",
            f"vpa{k} dpa{k} dl 0",
            f"vpb{k} dpb{k} dl 0",
            f"itp{k} vdd sp{k} {k * UNIT_A:.3e}",
        ]
    grid = vcm_grid(vdd, npts)
    step = (grid[-1] - grid[0]) / (npts - 1)
    stop = grid[-1] + step / 4
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vcm {grid[0]:.6f} {stop:.6f} {step:.6f}",
        f"wrdata {data_file} " + " ".join(column_names(units)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir, data_name="tails.dat"):
    """Run the deck in batch in workdir; return the data file's path."""
    workdir = Path(workdir)
    (workdir / "tails.cir").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "tails.cir"], cwd=workdir,
                              capture_output=True, text=True)
    except OSError as exc:
        raise SizingError(f"ngspice could not start: {exc}") from exc
    log = proc.stdout + proc.stderr
    (workdir / "tails.log").write_text(log)
    if proc.returncode != 0:
        raise SizingError(f"ngspice exited {proc.returncode}: "
                          f"{first_error(log)}")
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "fatal" in low:
            raise SizingError(f"ngspice reported: {line.strip()}")
    return workdir / data_name


def first_error(log):
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    lines = [l.strip() for l in log.splitlines() if l.strip()]
    return lines[-1] if lines else "no output"


def read_data(path, names, npts):
    """Columns of a wrdata file, checked; returns {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing simulation data: {path}")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if not lines:
        raise SizingError(f"empty simulation data: {path}")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SizingError(f"unexpected columns in {path.name}: "
                          f"{' '.join(header[:4])} ...")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SizingError(f"{path.name} line {n}: {len(fields)} columns,"
                              f" expected {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise SizingError(f"{path.name} line {n}: not a number") from None
    if len(rows) != npts:
        raise SizingError(f"{path.name}: {len(rows)} rows, expected {npts}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path.name}: NaN or infinite values")
    return {name: data[:, i + 1] for i, name in enumerate(names)}


def gm_curve(i_high, i_low, vid=VID):
    """Pair Gm from the drain currents of the higher- and lower-body device."""
    gm = (np.asarray(i_high, float) - np.asarray(i_low, float)) / vid
    if not np.all(np.isfinite(gm)):
        raise SizingError("Gm curve has NaN or infinite values")
    return gm


def pair_curves(data, units=UNITS):
    """Gm of every n and p pair; both signed so that a working pair is positive.

    n drain currents flow into the drains and rise with body voltage;
    p drain currents flow out of the drains and fall with body voltage.
    """
    gm_n = {k: gm_curve(data[f"i(vna{k})"], data[f"i(vnb{k})"]) for k in units}
    gm_p = {k: gm_curve(data[f"i(vpb{k})"], data[f"i(vpa{k})"]) for k in units}
    return gm_n, gm_p


def deviation(vcm, gm, vmid):
    """max |Gm(VCM)/Gm(vmid) - 1| over the sweep, Gm(vmid) interpolated."""
    vcm = np.asarray(vcm, float)
    gm = np.asarray(gm, float)
    if vcm.shape != gm.shape or vcm.size < 2:
        raise SizingError("Gm curve and VCM grid do not match")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(gm))):
        raise SizingError("Gm curve has NaN or infinite values")
    if not np.all(np.diff(vcm) > 0):
        raise SizingError("VCM grid is not increasing")
    if not vcm[0] <= vmid <= vcm[-1]:
        raise SizingError(f"mid-supply {vmid} V outside the sweep")
    gm_mid = float(np.interp(vmid, vcm, gm))
    if not gm_mid > 0:
        raise SizingError(f"Gm at mid-supply is not positive: {gm_mid:.3e}")
    return float(np.max(np.abs(gm / gm_mid - 1.0)))


def choose_split(vcm, gm_n, gm_p, vmid, total=TOTAL_UNITS,
                 n_allowed=N_UNITS_ALLOWED):
    """(nN, nP, deviation) of the flattest split; the first on a tie."""
    best = None
    for n in n_allowed:
        p = total - n
        if n not in gm_n or p not in gm_p:
            continue
        dev = deviation(vcm, np.asarray(gm_n[n]) + np.asarray(gm_p[p]), vmid)
        if best is None or dev < best[2]:
            best = (n, p, dev)
    if best is None:
        raise SizingError("no candidate split has both pairs' curves")
    return best


def include_text(n_units, p_units, dev):
    """The generated tail subcircuit."""
    lines = [
        f"* generated by {GENERATOR}; do not edit by hand",
        f"* tail units of 0.1 uA: n {n_units}, p {p_units}",
        f"* predicted gm deviation at {CORNER}, {TEMP} C, {VDD} V:"
        f" {100 * dev:.1f} %",
        ".subckt lowba_tails SN SP VTN VTP VDD VSS",
    ]
    for i in range(1, n_units + 1):
        lines.append(f"xmn{i} SN VTN VSS VSS sky130_fd_pr__nfet_01v8"
                     f" w=2 l=4 {TAIL_DIFF} $ 0.1 uA unit, long for rout")
    for i in range(1, p_units + 1):
        lines.append(f"xmp{i} SP VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt"
                     f" w=2 l=4 {TAIL_DIFF} $ 0.1 uA unit, long for rout")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def simulate(pdk_root=None):
    """Run the pairs; return (vcm, gm_n, gm_p)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    libs = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    for f in MODEL_FILES:
        if not (libs / f).is_file():
            raise SizingError(f"kit model file missing: {libs / f}")
    names = column_names()
    with tempfile.TemporaryDirectory(prefix="size_tails_") as tmp:
        path = run_ngspice(deck_text(pdk_root, "tails.dat"), tmp)
        data = read_data(path, names, VCM_POINTS)
    vcm = data["v(cm)"]
    if not np.allclose(vcm, vcm_grid(), atol=1e-6):
        raise SizingError("simulated VCM points differ from the grid")
    gm_n, gm_p = pair_curves(data)
    return vcm, gm_n, gm_p


def size(pdk_root=None):
    vcm, gm_n, gm_p = simulate(pdk_root)
    n, p, dev = choose_split(vcm, gm_n, gm_p, VDD / 2)
    return n, p, dev, include_text(n, p, dev)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--write", metavar="INC", help="write the include")
    mode.add_argument("--check", metavar="INC",
                      help="fail if the include is not what would be written")
    args = ap.parse_args(argv)
    try:
        n, p, dev, text = size()
    except SizingError as exc:
        print(f"size_tails: {exc}", file=sys.stderr)
        return 1
    print(f"n units {n}, p units {p}, deviation {100 * dev:.1f} % at {CORNER}")
    if args.write:
        Path(args.write).write_text(text)
        print(f"wrote {args.write}")
        return 0
    target = Path(args.check)
    if not target.is_file():
        print(f"size_tails: {target} is missing", file=sys.stderr)
        return 1
    if target.read_text() != text:
        print(f"size_tails: {target} is not current; rerun with --write",
              file=sys.stderr)
        return 1
    print(f"{target} is current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
