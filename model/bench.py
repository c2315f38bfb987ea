#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import measure  # noqa: E402

CELLS = ("lowba_core", "lowba_stage2", "lowba_bias", "lowba_wells")
TOP = ".include circuits/lowba.spice"
AB_INCLUDES = (".include circuits/lowba_ab.spice", ".include circuits/lowba_stage2ab.spice")
DUT = os.path.join(ROOT, "benches", "top_lowba.inc")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
MILLER = ("XCC", "XRZ")
GAIN2_RUN = measure.GAIN2_RESISTANCES.index(1e6)

# benches run on the transistors and on the model, with the files each writes
SHARED_BENCHES = {
    "openloop": ["openloop_dc.txt", "openloop_ac.txt"],
    "cin": ["cin_op.txt", "cin.txt"],
    "gain2": [f"gain2_{GAIN2_RUN}.txt"],
    "noise": ["noise_op.txt", "noise_resistor_ac.txt", "noise_resistor.txt", "noise.txt", "noise_total.txt"],
    "psrr": ["psrr_op.txt", "psrr.txt"],
    "startup": ["startup_low.txt", "startup_high.txt"],
    "overdrive": ["overdrive.txt"],
}

# input bias current at the top of the temperature range, on both
HOT = fit.TEMPERATURE_RANGE[1]

# differential input of the pin-current figure, in volts
OVERDRIVE_LEVEL = 0.9


class BenchError(Exception):
    pass


# decks

def cell_includes():
    return [f".include circuits/{cell}.spice" for cell in CELLS]


def absolute_includes(lines):
    result = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        result.append(line)
    return result


def swap_includes(text, drop, insert):
    """The deck with the lines in drop removed (each must be there once) and insert after its title."""
    lines = text.splitlines()
    for line in drop:
        count = sum(1 for each in lines if each.strip() == line)
        if count != 1:
            raise BenchError(f"deck has {count} lines '{line}', one expected")
    kept = [each for each in lines if each.strip() not in drop]
    return "\n".join([kept[0]] + insert + absolute_includes(kept[1:])) + "\n"


def transistor_deck(text, header, netlist, extra=()):
    return swap_includes(text, cell_includes(), [f".include {header}", f".include {netlist}", *extra])


def model_deck(text, params, vdd, temp, extra=()):
    """The deck on the model. Sparse's default pivoting garbles the openloop deck's ac solution on
    the model (its 1 F and 1e12 H loop parts beside the model's few large entries), so the decks
    on the model pivot for accuracy. These decks read no signoff header, so they name the benches'
    dut themselves."""
    model = os.path.join(HERE, "lowba.spice")
    return swap_includes(text, cell_includes() + [TOP, *AB_INCLUDES],
                         [f".include {model}", f".include {DUT}", f".include {params}", f".param vdd={vdd}",
                          f".temp {temp}", ".options pivrel=0.1", *extra])


def split_amplifier(top_text, netlist_text):
    """lowba with O1 split into the core's output and the second stage's input, and the
    second stage's miller branch on its own, both from the netlists as simulated."""
    top = top_text.splitlines()
    header = [i for i, line in enumerate(top) if line.lower().startswith(".subckt lowba ")]
    if len(header) != 1:
        raise BenchError("circuits/lowba.spice: no single .subckt lowba")
    fields = top[header[0]].split()
    if "O1" in fields:
        raise BenchError("circuits/lowba.spice: O1 is already a port")
    top[header[0]] = " ".join([".subckt", "lowba_split"] + fields[2:4] + ["O1C", "O1S"] + fields[4:])
    for instance, node in (("xcore", "O1C"), ("xstage2", "O1S")):
        rows = [i for i, line in enumerate(top) if line.split()[:1] == [instance]]
        if len(rows) != 1 or top[rows[0]].split().count("O1") != 1:
            raise BenchError(f"circuits/lowba.spice: {instance} does not hold O1 once")
        top[rows[0]] = " ".join(node if word == "O1" else word for word in top[rows[0]].split())

    stage2 = re.search(r"^\.subckt\s+lowba_stage2\b.*?^\.ends", netlist_text,
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not stage2:
        raise BenchError("netlist: no lowba_stage2")
    branch = []
    for name in MILLER:
        rows = [line for line in stage2.group(0).splitlines() if line.split()[:1] == [name]]
        if len(rows) != 1:
            raise BenchError(f"netlist: lowba_stage2 has {len(rows)} {name}, one expected")
        branch.append(rows[0].split("$")[0].rstrip())
    return "\n".join(top + [".subckt lowba_miller O1 OUT VSS"] + branch + [".ends"]) + "\n"


# runs

def prepare(folder, osdi=None):
    os.makedirs(folder, exist_ok=True)
    lines = list(SPICEINIT)
    if osdi:
        lines.append(f"osdi {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(folder, name, text, outputs):
    """Run one deck in folder; fails on a non-zero exit, an error in its log or a missing output."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "HOME": folder}).returncode
    with open(log, errors="replace") as handle:
        errors = [line for line in handle if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {status}): {''.join(errors[:3]).strip()}")
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")


def read(path):
    with open(path) as handle:
        return handle.read()


def block_runs(folder, header, netlist, temp):
    """The transistor runs the fit reads, all in folder."""
    prepare(folder)
    split = os.path.join(folder, "split.spice")
    with open(split, "w") as handle:
        handle.write(split_amplifier(read(os.path.join(ROOT, "circuits", "lowba.spice")), read(netlist)))
    fixture = os.path.join(HERE, "fixture.inc")
    common = [f".include {header}", f".include {netlist}", f".include {split}", f".include {fixture}"]

    def own(name):
        lines = read(os.path.join(HERE, name)).splitlines()
        return "\n".join(lines[:1] + common + lines[1:]) + "\n"

    ngspice(folder, "stage2", own("stage2.sp"), ["stage2_o1.txt", "stage2_pullup.txt"])
    with open(os.path.join(folder, "vo1q.inc"), "w") as handle:
        handle.write(f".param vo1q = {fit.stage2_balance(folder):.6f}\n")
    ngspice(folder, "stage1", own("stage1.sp"),
            ["stage1_op.txt", "stage2_out.txt", "stage1_vd.txt", "stage1_o1.txt", "stage1_o1_pos.txt",
             "stage1_o1_neg.txt", "stage1_ac.txt", "stage2_ac.txt", "stage1_gmp.txt", "stage1_gmn.txt"])
    ngspice(folder, "pins", own("pins.sp"), ["pins_inp.txt", "pins_inn.txt", "pins_vdd.txt"])
    ngspice(folder, "supply", own("supply.sp"), ["supply_ac.txt", "supply_ref.txt"])
    ngspice(folder, "wake", own("wake.sp"), ["wake.txt"])
    benches = {"gm": ["gm_dc.txt", "gm_ac.txt"], **SHARED_BENCHES}
    for bench, outputs in benches.items():
        text = shared_text(bench)
        ngspice(folder, bench, transistor_deck(text, header, netlist), outputs)
    pins = read(os.path.join(HERE, "junctions.sp"))
    ngspice(folder, "junctions", transistor_deck(pins, header, netlist), ["junctions.txt"])
    far = fit.far_end(temp)
    run_at(os.path.join(folder, "far"), "junctions", transistor_deck(pins, header, netlist, [f".temp {far:g}"]),
           ["junctions.txt"], far)
    ibias = read(os.path.join(ROOT, "benches", "ibias.sp"))
    run_at(os.path.join(folder, "hot"), "ibias", transistor_deck(ibias, header, netlist, [f".temp {HOT:g}"]),
           ["ibias.txt"], HOT)


def run_at(folder, name, text, outputs, temp, osdi=None):
    """One deck in folder at temp. Its .temp follows the kit's header and overrides the header's
    own, and ngspice's log must say so."""
    prepare(folder, osdi)
    ngspice(folder, name, text, outputs)
    with open(os.path.join(folder, name + ".log"), errors="replace") as handle:
        if f"TEMP = {temp:.6f}" not in handle.read():
            raise BenchError(f"{name}: ngspice did not run at {temp:g} C")


def hot_model_run(model, params, osdi, vdd):
    text = model_deck(read(os.path.join(ROOT, "benches", "ibias.sp")), params, vdd, HOT)
    run_at(os.path.join(model, "hot"), "ibias", text, ["ibias.txt"], HOT, osdi)


def compile_model(osdi):
    status = subprocess.run(["openvaf", os.path.join(HERE, "lowba.va"), "-o", osdi],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if status.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"openvaf failed: {status.stdout.strip()[-400:]}")


def model_run(folder, bench, outputs, params, osdi, vdd, temp, extra=()):
    prepare(folder, osdi)
    text = shared_text(bench)
    ngspice(folder, bench, model_deck(text, params, vdd, temp, extra), outputs)


def figures(folder):
    """UGB at mid-supply, and the UGB and phase margin at each level, from an openloop run."""
    printed = measure.openloop(folder)
    bandwidth = [value for name, value in printed if name == "ugb_khz"]
    if len(bandwidth) != 1:
        raise BenchError(f"openloop: {len(bandwidth)} values of ugb_khz, one expected")
    return {"ugb_khz": bandwidth[0],
            "ugb_level_khz": [value for name, value in printed if name == "ugb_level_khz"],
            "pm_deg": [value for name, value in printed if name == "pm_deg"]}


def worst_level_errors(transistor, model):
    """The largest UGB error (percent) and phase-margin difference (degrees) over the levels, each
    from (ugb_khz, pm_deg) pairs of the transistors and the model at the same levels."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError(f"{len(transistor)} transistor levels against {len(model)} of the model")
    ugb = max(ugb_error_pct(m[0], t[0]) for t, m in zip(transistor, model))
    margin = max(abs(m[1] - t[1]) for t, m in zip(transistor, model))
    return ugb, margin


def ugb_error_pct(model_khz, transistor_khz):
    if transistor_khz <= 0:
        raise BenchError("transistor unity-gain bandwidth is not positive")
    return 100 * abs(model_khz - transistor_khz) / transistor_khz


def loop_agreement(transistors, model):
    """The model's own loop figures and its agreement with the transistors, at mid-supply and at
    the worst of the nine levels."""
    measured = figures(transistors)
    modelled = figures(model)
    rows = [("ugb_err_pct", ugb_error_pct(modelled["ugb_khz"], measured["ugb_khz"])),
            ("ugb_khz", modelled["ugb_khz"])]
    rows += [("pm_deg", margin) for margin in modelled["pm_deg"]]
    rows += [("transistor_ugb_khz", measured["ugb_khz"]),
             ("transistor_pm_min_deg", min(measured["pm_deg"]))]
    ugb, margin = worst_level_errors(list(zip(measured["ugb_level_khz"], measured["pm_deg"])),
                                     list(zip(modelled["ugb_level_khz"], modelled["pm_deg"])))
    rows += [("ugb_levels_err_pct", ugb), ("pm_levels_err_deg", margin)]
    return rows


# pin capacitance, gain of 2 and input noise

def shared_text(bench):
    """A shared deck as the model bench runs it. The gain2 deck is cut to its 1 meg run to keep
    the transistor run short."""
    text = read(os.path.join(ROOT, "benches", bench + ".sp"))
    return gain2_one_run(text) if bench == "gain2" else text


def gain2_one_run(text):
    lines = text.splitlines()
    for old, new in (("set k = 0", f"set k = {GAIN2_RUN}"), ("repeat 9", "repeat 1")):
        rows = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(rows) != 1:
            raise BenchError(f"gain2 deck has {len(rows)} lines '{old}', one expected")
        lines[rows[0]] = lines[rows[0]].replace(old, new)
    return "\n".join(lines) + "\n"


def model_extra(bench, header):
    """The noise deck's check resistor is a kit part, so on the model that deck loads the corner's
    models as well."""
    return [f".include {header}"] if bench == "noise" else []


def worse_pin_pct(model, transistors):
    """The larger of |model - transistors| / transistors over the pins, in percent."""
    if min(transistors) <= 0:
        raise BenchError("transistor pin capacitance is not positive")
    return max(100 * abs(m - t) / t for m, t in zip(model, transistors))


def noise_error_db(model, transistors):
    if model <= 0 or transistors <= 0:
        raise BenchError("noise density is not positive")
    return abs(20 * math.log10(model / transistors))


def gain2_overshoot(folder):
    """Overshoot of the gain2 deck's 1 meg run, in percent."""
    name = f"gain2_{GAIN2_RUN}.txt"
    trace = measure.read_wrdata(os.path.join(folder, name), ["time", "v(out)", "v(vinp)", "rf", "cf"])
    resistance, capacitance = float(trace["rf"][0]), float(trace["cf"][0])
    if abs(resistance / 1e6 - 1) > 1e-6 or capacitance != 0:
        raise BenchError(f"{name}: rf {resistance:.4g} ohm and cf {capacitance:.4g} F, not the 1 meg run")
    return measure.closed_loop_step(trace["time"], trace["v(out)"], trace["v(vinp)"],
                                    measure.GAIN2_AT, measure.GAIN2_STOP, measure.GAIN2_GAIN)[0]


def cin_rows(model, transistors):
    """Agreement rows from the cin bench's figures on the model and on the transistors."""
    pins = ("cinp_ff", "cinn_ff")
    return [("cin_err_pct", worse_pin_pct([model[pin] for pin in pins], [transistors[pin] for pin in pins])),
            ("cin_ff", max(model[pin] for pin in pins)),
            ("transistor_cin_ff", max(transistors[pin] for pin in pins))]


def pin_agreement(transistors, model):
    """Pin capacitance and the input noise, model against transistors."""
    rows = cin_rows(dict(measure.cin(model)), dict(measure.cin(transistors)))
    measured = dict(measure.noise(transistors))
    modelled = dict(measure.noise(model))
    rows += [("noise_err_db", noise_error_db(modelled["en_1k_nv"], measured["en_1k_nv"])),
             ("en_1k_nv", modelled["en_1k_nv"]), ("transistor_en_1k_nv", measured["en_1k_nv"]),
             ("en_int_uv", modelled["en_int_uv"]), ("transistor_en_int_uv", measured["en_int_uv"])]
    return rows


def gain2_agreement(transistors, model):
    """Overshoot of the gain-of-2 stage with 1 meg, model against transistors."""
    overshoot = gain2_overshoot(model)
    transistor_overshoot = gain2_overshoot(transistors)
    return [("overshoot_err_pts", abs(overshoot - transistor_overshoot)), ("overshoot_pct", overshoot),
            ("transistor_overshoot_pct", transistor_overshoot)]


def startup_settling(folder):
    """Settling after power-up and after enable, each the later of the two sides, in us."""
    power_up, disable, enable, end = measure.STARTUP_EVENTS
    after_power_up = []
    after_enable = []
    for side in ("low", "high"):
        trace = measure.read_wrdata(os.path.join(folder, f"startup_{side}.txt"), ["time", "v(out)", "v(vinp)"])
        error = trace["v(out)"] - trace["v(vinp)"]
        after_power_up.append(measure.settle_time(trace["time"], error, measure.SETTLE_BAND, power_up, disable))
        after_enable.append(measure.settle_time(trace["time"], error, measure.SETTLE_BAND, enable, end))
    return 1e6 * max(after_power_up), 1e6 * max(after_enable)


def relative_error_pct(model, transistors, what):
    if transistors <= 0:
        raise BenchError(f"transistor {what} is not positive")
    return 100 * abs(model - transistors) / transistors


def supply_agreement(transistors, model):
    """Supply rejection at the datasheet's frequencies and settling after power-up and after enable."""
    measured = dict(measure.psrr(transistors))
    modelled = dict(measure.psrr(model))
    rows = [("psrr_err_db", abs(modelled["psrr_1k_db"] - measured["psrr_1k_db"]))]
    for name, _ in measure.PSRR_SPOTS:
        rows += [(name, modelled[name]), ("transistor_" + name, measured[name])]

    powerup, wake = startup_settling(model)
    transistor_powerup, transistor_wake = startup_settling(transistors)
    rows += [("wake_err_pct", relative_error_pct(wake, transistor_wake, "settling after enable")),
             ("wake_us", wake), ("transistor_wake_us", transistor_wake),
             ("powerup_err_pct", relative_error_pct(powerup, transistor_powerup, "settling after power-up")),
             ("powerup_us", powerup), ("transistor_powerup_us", transistor_powerup)]
    return rows


def larger_ratio(modelled, measured):
    """modelled over measured or its inverse, whichever is larger."""
    if modelled <= 0 or measured <= 0:
        raise BenchError(f"pin current not positive: {modelled:.3g} on the model, "
                         f"{measured:.3g} on the transistors")
    return max(modelled / measured, measured / modelled)


def overdrive_current(folder, level=OVERDRIVE_LEVEL):
    """The worst pin current at level volts of differential input, from an overdrive run's 0 ohm
    amplifier, interpolated in log between its points."""
    sweep = measure.read_wrdata(os.path.join(folder, "overdrive.txt"), ["vd", "iin_0ohm"],
                                measure.OVERDRIVE_POINTS)
    vd, current = np.real(sweep["vd"]), np.real(sweep["iin_0ohm"])
    if np.any(np.diff(vd) <= 0) or not vd[0] <= level <= vd[-1]:
        raise BenchError(f"overdrive: vd does not rise through {level:g} V")
    if np.any(current <= 0):
        raise BenchError("overdrive: a pin current is not positive")
    return float(np.exp(np.interp(level, vd, np.log(current))))


def junction_agreement(transistors, model):
    """Pin current at OVERDRIVE_LEVEL of differential input, and the input bias current at HOT,
    which at the hot corners is the corner's own."""
    rows = []
    modelled, measured = overdrive_current(model), overdrive_current(transistors)
    rows += [("iin_ratio", larger_ratio(modelled, measured)), ("iin_na", 1e9 * modelled),
             ("transistor_iin_na", 1e9 * measured)]
    modelled = dict(measure.ibias(os.path.join(model, "hot")))["ib_na"]
    measured = dict(measure.ibias(os.path.join(transistors, "hot")))["ib_na"]
    rows += [("ib70_ratio", larger_ratio(modelled, measured)), ("ib70_na", modelled),
             ("transistor_ib70_na", measured)]
    return rows


AGREEMENTS = (loop_agreement, pin_agreement, gain2_agreement, supply_agreement, junction_agreement)


def agreement(transistors, model, groups=AGREEMENTS):
    """Every figure of the model against the transistors, from the shared benches' runs, and what
    could not be measured. A group whose measurement fails is left out with its reason, so its rows
    read no value and fail while the others, the model's own loop among them, are still judged."""
    rows = []
    missed = []
    for group in groups:
        try:
            rows += group(transistors, model)
        except (BenchError, measure.MeasureError) as error:
            missed.append(f"{group.__name__}: {error}")
    return rows, missed


def corner_settings(folder, reuse):
    """The corner's settings from signoff's environment, kept in the run folder for a later --reuse."""
    saved = os.path.join(folder, "corner.json")
    if reuse:
        with open(saved) as handle:
            return json.load(handle)
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    os.makedirs(folder, exist_ok=True)
    with open(saved, "w") as handle:
        json.dump(settings, handle)
    return settings


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reuse", action="store_true",
                        help="refit and rerun the model on the transistor runs already in the folder")
    args = parser.parse_args()
    if not args.folder:
        print("model bench: no run folder", file=sys.stderr)
        return 2
    args.folder = os.path.abspath(args.folder)
    try:
        settings = corner_settings(args.folder, args.reuse)
    except (KeyError, ValueError, OSError) as error:
        print(f"model bench: no signoff corner ({error})", file=sys.stderr)
        return 2
    header, netlist, corner = settings["header"], settings["netlist"], settings["corner"]
    vdd, temp = settings["vdd"], settings["temp"]

    transistors = os.path.join(args.folder, "transistors")
    model = os.path.join(args.folder, "model")
    params = os.path.join(args.folder, "lowba_params.spice")
    osdi = os.path.join(args.folder, "lowba.osdi")
    try:
        if not args.reuse:
            block_runs(transistors, header, netlist, temp)
        values = fit.fit_corner(transistors, vdd, temp)
        fit.write_params(params, values, corner, f"the model bench's block runs in {args.folder}")
        compile_model(osdi)
        for bench, outputs in SHARED_BENCHES.items():
            model_run(model, bench, outputs, params, osdi, vdd, temp, model_extra(bench, header))
        hot_model_run(model, params, osdi, vdd)
        rows, missed = agreement(transistors, model)
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # every simulation ran; a figure that could not be measured is left unprinted for its row to fail
    for reason in missed:
        print(f"model bench: no figures from {reason}", file=sys.stderr)

    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"gm_mid_us = {1e6 * float(fit.gm_pairs(values['vmid'], values['vmid'], values['gmn'], values['kn'], values['gmp'], values['kp'], values['vroll'], values['wroll'])):.5g}")
    print(f"gm_held_us = {1e6 * values['gm_mid_held']:.5g}")
    print(f"cc_pf = {1e12 * values['cc']:.5g}")
    print(f"rz_kohm = {1e-3 * values['rz']:.5g}")
    print(f"gm2_us = {1e6 * values['gm2']:.5g}")
    print(f"rout1_mohm = {1e-6 * values['rout1']:.5g}")
    print(f"c1_ff = {1e15 * values['c1']:.5g}")
    print(f"ipull_ua = {1e6 * values['ipull']:.5g}")
    print(f"supply_ua = {1e6 * (values['iq'] + values['ipull'] + values['iref0']):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
