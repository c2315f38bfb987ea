#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

CONFIG = "signoff/lowba.toml"
LIMITS = os.path.join(ROOT, "signoff", "lowba.limits.toml")
LEVELS = 9
EDGE = 0.05
COLUMNS = ["corner", "process", "vdd", "temp", "vcm_v", "amplitude_v", "thd_db", "status", "run"]


def levels(vdd, count=LEVELS, edge=EDGE):
    """Input levels spread over the range, each with the largest swing that stays inside it."""
    low, high = edge, vdd - edge
    result = []
    for index in range(count):
        vcm = low + (index + 1) * (high - low) / (count + 1)
        result.append((vcm, min(vcm - low, high - vcm)))
    return result


def corners(names=None):
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)["corner"]
    chosen = [corner for corner in table if names is None or corner["name"] in names]
    if names is not None and len(chosen) != len(names):
        raise SystemExit(f"thd: unknown corner in {', '.join(names)}")
    return chosen


def level_deck(text, vcm, amplitude):
    """The thd deck with its level and swing set; each .param line must be there once."""
    for name, value in (("vcm", vcm), ("amplitude", amplitude)):
        pattern = rf"^\.param {name} = .*$"
        text, count = re.subn(pattern, f".param {name} = {value:.6f}", text, flags=re.MULTILINE)
        if count != 1:
            raise bench.BenchError(f"benches/thd.sp: {count} lines '.param {name} = ...', one expected")
    return text


def fit_model(corner, folder):
    """Fit and compile the model at a corner with the model bench; its run folder holds both files."""
    status = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", folder],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run = os.path.join(folder, "spec", "model", corner)
    params = os.path.join(run, "lowba_params.spice")
    osdi = os.path.join(run, "lowba.osdi")
    if status.returncode != 0 or not (os.path.exists(params) and os.path.exists(osdi)):
        raise bench.BenchError(f"model fit at {corner} failed: {status.stdout.strip()[-300:]}")
    return params, osdi


def model_thd(folder, params, osdi, vdd, temp, vcm, amplitude):
    bench.prepare(folder, osdi)
    text = level_deck(bench.read(os.path.join(ROOT, "benches", "thd.sp")), vcm, amplitude)
    bench.ngspice(folder, "thd", bench.model_deck(text, params, vdd, temp), ["thd.txt"])
    return measure.thd(folder)


def transistor_thd(folder):
    """One level on the transistors at tt, by the thd bench; the deck's own level is mid-supply."""
    status = subprocess.run(["signoff", "sim", CONFIG, "thd", "--corner", "tt", "--out", folder],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run = os.path.join(folder, "spec", "thd", "tt")
    if status.returncode != 0:
        raise bench.BenchError(f"thd bench failed: {status.stdout.strip()[-300:]}")
    trace = read_wrdata(os.path.join(run, "thd.txt"), ["time", "v(out)", "v(vinp)"])
    return measure.thd(run), trace


def transistor_thd_at(folder, fit_run, vcm, amplitude):
    """One level on the transistors of a model fit's run, with its header and netlist, so that the
    deck's level can be set."""
    with open(os.path.join(fit_run, "corner.json")) as handle:
        settings = json.load(handle)
    bench.prepare(folder)
    text = level_deck(bench.read(os.path.join(ROOT, "benches", "thd.sp")), vcm, amplitude)
    bench.ngspice(folder, "thd", bench.transistor_deck(text, settings["header"], settings["netlist"]), ["thd.txt"])
    return dict(measure.thd(folder))["thd_db"]


def comparison(out, vdd, modelled):
    """runs/thd.md's table at tt: the thd bench at mid-supply and the lowest level, each on the
    transistors and on the model (modelled, by level index; None where the model's point failed)."""
    lines = ["", "At tt the follower's THD with the full swing at a level, on the transistors (core extracted) "
             "and on the model:", "",
             "| VCM | Swing | Transistors | Model | Apart |", "|---|---|---|---|---|"]
    failed = 0
    for index, name in ((LEVELS // 2, "mid-supply, the thd bench's own"), (0, "the lowest of the nine")):
        vcm, amplitude = levels(vdd)[index]
        try:
            if index == LEVELS // 2:
                transistor = dict(transistor_thd(os.path.join(out, "transistors"))[0])["thd_db"]
            else:
                transistor = transistor_thd_at(os.path.join(out, f"transistors-{index}"),
                                               os.path.join(out, "fit-tt", "spec", "model", "tt"), vcm, amplitude)
        except (bench.BenchError, MeasureError, OSError, KeyError) as error:
            reason = (str(error).splitlines() or [""])[0].replace("|", "/")
            lines.append(f"| {vcm:.3f} V ({name}) | {amplitude:.3f} V | failed: {reason} | | |")
            failed += 1
            continue
        model = modelled.get(index)
        lines.append(f"| {vcm:.3f} V ({name}) | {amplitude:.3f} V | {transistor:.1f} dB | "
                     + (f"{model:.1f} dB | {abs(transistor - model):.1f} dB |" if model is not None else "failed | |"))
    return lines, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs")
    parser.add_argument("--out", default="build/thd")
    parser.add_argument("--record", default="runs/thd.csv")
    parser.add_argument("--check", default="runs/thd.md")
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    today = datetime.date.today().isoformat()
    run_name = f"make thd, {today}"

    rows = []
    modelled = {}
    tt_vdd = None
    for corner in corners(args.corners.split(",")):
        name = corner["name"]
        vdd, temp = corner["vdd"], corner["temp"]
        if name == "tt":
            tt_vdd = vdd
        try:
            params, osdi = fit_model(name, os.path.join(out, "fit-" + name))
            failure = None
        except bench.BenchError as error:
            print(f"thd: {error}", file=sys.stderr)
            failure = "fit failed"
        for index, (vcm, amplitude) in enumerate(levels(vdd)):
            row = {"corner": name, "process": corner["process"], "vdd": vdd, "temp": temp,
                   "vcm_v": f"{vcm:.4f}", "amplitude_v": f"{amplitude:.4f}", "thd_db": "",
                   "status": failure or "ok", "run": f"{run_name}, model fitted at {name}"}
            if not failure:
                try:
                    figures = dict(model_thd(os.path.join(out, f"{name}-{index}"), params, osdi,
                                             vdd, temp, vcm, amplitude))
                    row["thd_db"] = f"{figures['thd_db']:.2f}"
                    if name == "tt":
                        modelled[index] = figures["thd_db"]
                except (bench.BenchError, MeasureError) as error:
                    print(f"thd: {name} level {index}: {error}", file=sys.stderr)
                    row["status"] = "sim failed"
            rows.append(row)
            print(f"{name} vcm={vcm:.3f} amplitude={amplitude:.3f} thd_db={row['thd_db'] or '-'} {row['status']}")

    os.makedirs(os.path.dirname(os.path.join(ROOT, args.record)), exist_ok=True)
    with open(os.path.join(ROOT, args.record), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    lines = ["# Distortion check against the transistors", "",
             f"Written by model/thd.py ({run_name}).", ""]
    failed = sum(1 for row in rows if row["status"] != "ok")
    lines.append(f"runs/thd.csv holds {len(rows)} points of the model, {failed} of them failed.")
    if tt_vdd is not None:
        table, missed = comparison(out, tt_vdd, modelled)
        lines += table
        failed += missed
    with open(os.path.join(ROOT, args.check), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
