import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402
from test_model_pins import write_noise_run, write_pin_runs  # noqa: E402
from test_model_supply import write_runs as write_supply_runs  # noqa: E402

# a roll-off far under the range, so the curve is the two pairs' alone
NO_ROLL = (-5.0, 0.05)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
MID = 0.6
TEMP = 27.0

KNOWN = {
    "gmn": 1.4e-6, "kn": 0.9, "gmp": 1.1e-6, "kp": 1.6, "vroll": -0.15, "wroll": 0.08,
    "vlinsink": 0.45, "vlinsource": 0.18, "vos": 2.5e-3,
    "wslowp": 0.08, "fslowp": 1.0e5, "ffastp": 1.2e6, "wslown": 0.16, "fslown": 1.4e5, "ffastn": 1.6e6,
    "rout1": 1.0e8, "vo1q": 0.52, "vo1lo": 0.08, "vo1hi": 1.05,
    "cc": 2.4e-12, "rz": 65e3, "core_cap": 60e-15, "gate_cap": 110e-15, "cgd": 25e-15,
    "ispec": 0.8e-6, "v0": 0.5, "n2": 1.4, "ipull": 1.5e-6, "vpinch": 0.08, "lamp": 0.07, "lamn": 0.15,
    "sn0": 0.59, "sn1": 0.19, "sp0": 0.33, "sp1": 0.2, "isn": 6e-14, "isp": 1.2e-14, "nj": 1.4,
    "sn2": 0.06, "sp2": 0.03, "njp": 1.5, "sntc": 0.6e-3, "sptc": -1.4e-3,
    "vref0": 0.547, "iq": 2.9e-6,
}
# the pull-down sinks exactly the pull-up current at the balance point
KNOWN["ispec"] = KNOWN["ipull"] / float(fit.pull_down(KNOWN["vo1q"], 1.0, KNOWN["v0"], KNOWN["n2"],
                                                      fit.thermal_voltage(TEMP)))


def write(folder, name, columns, rows):
    """A wrdata file: complex columns are written as two columns of one name."""
    names = []
    data = []
    for column, values in zip(columns, rows):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [column, column]
            data += [np.real(values), np.imag(values)]
        else:
            names.append(column)
            data.append(values)
    table = np.column_stack(data)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" " + " ".join(f"{n:<15}" for n in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{v: .8e}" for v in row) + "\n")


def synthetic_folder(folder, p=KNOWN):
    """The block runs of an amplifier that is exactly the model with parameters p."""
    sweep = np.linspace(0, VDD, 121)
    gm_mid = float(fit.gm_pairs(MID, MID, p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"]))

    # second stage
    vt = fit.thermal_voltage(TEMP)
    pulldown = fit.pull_down(sweep, p["ispec"], p["v0"], p["n2"], vt)
    write(folder, "stage2_o1.txt", ["v-sweep", "i(vout)"], [sweep, p["ipull"] - pulldown])
    pullup = fit.pull_up(VDD - sweep, p["ipull"], p["vpinch"], vt) * (1 + p["lamp"] * (VDD - sweep - MID))
    write(folder, "stage2_pullup.txt", ["v-sweep", "i(vout)"], [sweep, pullup])
    write(folder, "stage2_out.txt", ["v-sweep", "i(vout)"],
          [sweep, pullup - p["ipull"] * np.tanh(sweep / 0.03) * (1 + p["lamn"] * (sweep - MID))])

    # first stage
    write(folder, "stage1_op.txt", ["vout#branch", "v(iref)", "i(vsup)", "i(vo1c)", "i(vout)"],
          [[0.0], [p["vref0"]], [-(p["iq"] + p["ipull"] + fit.IREF)], [-gm_mid * p["vos"]], [0.0]])
    inputs = np.linspace(0, VDD, 241)
    write(folder, "stage1_vd.txt", ["v-sweep", "i(vo1c)"],
          [inputs, -fit.first_stage(inputs - MID, gm_mid, p["vlinsink"], p["vlinsource"], p["vos"])])
    write(folder, "stage1_o1.txt", ["v-sweep", "i(vo1c)"],
          [sweep, -(sweep - p["vo1q"]) / p["rout1"] - gm_mid * p["vos"]])
    low = 1 / (1 + np.exp(-(sweep - p["vo1lo"]) / 0.01))
    high = 1 / (1 + np.exp((sweep - p["vo1hi"]) / 0.01))
    write(folder, "stage1_o1_pos.txt", ["v-sweep", "i(vo1c)"], [sweep, -0.6e-6 * low])
    write(folder, "stage1_o1_neg.txt", ["v-sweep", "i(vo1c)"], [sweep, 0.4e-6 * high])

    # admittances of the driven nodes
    frequency = np.array([1e3, 500.5e3, 1e6])
    omega = 2 * math.pi * frequency
    branch = 1 / (p["rz"] + 1 / (1j * omega * p["cc"]))
    write(folder, "stage1_ac.txt", ["frequency", "i(vo1c)", "i(vpz)"],
          [frequency, -(1 / p["rout1"] + 1j * omega * p["core_cap"]), -branch])
    write(folder, "stage2_ac.txt", ["frequency", "i(vo1s)", "i(vout)"],
          [frequency, -(1j * omega * p["gate_cap"] + branch), -35e-6 + 1j * omega * p["cgd"] + branch])
    response = np.logspace(3, 8, 51)
    write(folder, "stage1_gmp.txt", ["frequency", "i(vo1c)"],
          [response, -gm_mid * fit.lags(response, p["wslowp"], p["fslowp"], p["ffastp"]) + 0j])
    write(folder, "stage1_gmn.txt", ["frequency", "i(vo1c)"],
          [response, gm_mid * fit.lags(response, p["wslown"], p["fslown"], p["ffastn"]) + 0j])

    # gm bench: f |A| is gm over 2 pi times the whole miller capacitance
    vcm = np.linspace(0.05, VDD - 0.05, 25)
    gm = fit.gm_pairs(vcm, MID, p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"])
    f = np.full_like(vcm, 1e4)
    write(folder, "gm_ac.txt", ["frequency", "vcm", "v(out)", "v(inp)", "v(inn)"],
          [f + 0j, vcm, -1j * gm / (2 * math.pi * f * (p["cc"] + p["cgd"])), np.ones_like(vcm) + 0j, np.zeros_like(vcm) + 0j])
    levels = [p[key] for key in ("sn0", "sn1", "sn2", "sp0", "sp1", "sp2")]
    write(folder, "gm_dc.txt", ["v-sweep", "v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)", "v(out)"],
          [vcm, vcm, vcm, *fit.source_levels(vcm, vcm, *levels), np.full_like(vcm, MID)])

    # pins run: one pin swept, the other held at each rail; a pin's current is the negative of its source's
    swept = np.linspace(0, VDD, 41)
    rail = np.zeros_like(swept)
    inp = np.concatenate([swept, swept, rail, rail + VDD])
    inn = np.concatenate([rail, rail + VDD, swept, swept])
    sn, sp = fit.source_levels(inp, inn, *levels)
    currents = [fit.pin_current(pin, sn, sp, p["isn"], p["isp"], p["nj"], p["njp"], fit.thermal_voltage(TEMP))
                for pin in (inp, inn)]
    write(folder, "junctions.txt", ["v-sweep", "v(inp)", "v(inn)", "i(vinp)", "i(vinn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
          [np.tile(swept, 4), inp, inn, -currents[0], -currents[1], sn, sp])
    warming = fit.far_end(TEMP) - TEMP
    os.makedirs(os.path.join(folder, "far"), exist_ok=True)
    write(os.path.join(folder, "far"), "junctions.txt", ["v-sweep", "v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
          [np.tile(swept, 4), inp, inn, sn + p["sntc"] * warming, sp + p["sptc"] * warming])

    # pin capacitance and input noise
    write_pin_runs(folder)
    write_noise_run(folder)
    # supply ripple and enable runs
    write_supply_runs(folder)


def close(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


# the whole fit on a known block response

def test_fit_recovers_known_amplifier(tmp_path):
    synthetic_folder(str(tmp_path))
    p = fit.fit_corner(str(tmp_path), VDD, TEMP)
    for key in ("ispec", "n2", "ipull", "rout1", "rz", "cc", "vpinch", "lamp", "lamn", "fslowp", "ffastp",
                "fslown", "ffastn", "vref0", "iq"):
        assert close(p[key], KNOWN[key], 0.02), key
    for key in ("v0", "vo1q", "vo1lo", "vo1hi", "sn0", "sn1", "sp0", "sp1", "sn2", "sp2"):
        assert abs(p[key] - KNOWN[key]) < 5e-3, key
    assert close(p["c1"], KNOWN["core_cap"] + KNOWN["gate_cap"] - KNOWN["cgd"], 0.02)
    assert close(p["cgd"], KNOWN["cgd"], 0.02)
    assert abs(p["vos"] - KNOWN["vos"]) < 2e-4
    assert abs(p["wslowp"] - KNOWN["wslowp"]) < 2e-3 and abs(p["wslown"] - KNOWN["wslown"]) < 2e-3
    assert close(p["vlinsink"], KNOWN["vlinsink"], 0.02)
    assert close(p["vlinsource"], KNOWN["vlinsource"], 0.02)
    gm = fit.gm_pairs(np.linspace(0.05, 1.15, 12), MID, p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"])
    known = fit.gm_pairs(np.linspace(0.05, 1.15, 12), MID, KNOWN["gmn"], KNOWN["kn"], KNOWN["gmp"], KNOWN["kp"], KNOWN["vroll"], KNOWN["wroll"])
    assert np.max(np.abs(gm / known - 1)) < 0.005
    assert close(p["isn"], KNOWN["isn"], 0.1) and close(p["isp"], KNOWN["isp"], 0.1)
    assert abs(p["nj"] - KNOWN["nj"]) < 0.02 and abs(p["njp"] - KNOWN["njp"]) < 0.02
    assert p["tnom"] == TEMP
    assert close(p["sntc"], KNOWN["sntc"], 1e-3) and close(p["sptc"], KNOWN["sptc"], 1e-3)


def test_fit_tells_the_pairs_apart():
    vcm = np.linspace(0.05, 1.15, 25)
    gm = fit.gm_pairs(vcm, MID, 1.4e-6, 0.9, 1.1e-6, 1.6, *NO_ROLL)
    gmn, kn, gmp, kp, _, _ = fit.fit_gm(vcm, gm, MID)
    assert close(gmn, 1.4e-6, 0.01) and close(gmp, 1.1e-6, 0.01)
    assert close(kn, 0.9, 0.02) and close(kp, 1.6, 0.02)
    swapped = fit.fit_gm(vcm, fit.gm_pairs(vcm, MID, 1.1e-6, 1.6, 1.4e-6, 0.9, *NO_ROLL), MID)
    assert close(swapped[0], 1.1e-6, 0.01) and close(swapped[1], 1.6, 0.02)


def test_fit_finds_the_roll_off_at_the_bottom():
    vcm = np.linspace(0.05, 1.15, 25)
    gm = fit.gm_pairs(vcm, MID, 1.4e-6, 0.3, 0.2e-6, 2.0, 0.0, 0.1)
    result = fit.fit_gm(vcm, gm, MID)
    fitted = fit.gm_pairs(vcm, MID, *result)
    assert np.max(np.abs(fitted / gm - 1)) < 0.002
    assert abs(result[4] - 0.0) < 0.02 and close(result[5], 0.1, 0.05)
    # the same curve mirrored falls at the top, which the law cannot follow, so the fit must fail
    with pytest.raises(fit.FitError):
        fit.fit_gm(vcm, gm[::-1], MID)


def test_fit_reads_a_doubled_miller_capacitor(tmp_path):
    doubled = dict(KNOWN, cc=2 * KNOWN["cc"])
    synthetic_folder(str(tmp_path), doubled)
    p = fit.fit_corner(str(tmp_path), VDD, TEMP)
    assert close(p["cc"], 2 * KNOWN["cc"], 0.01)
    assert close(fit.gm_pairs(MID, MID, p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"]),
                 fit.gm_pairs(MID, MID, KNOWN["gmn"], KNOWN["kn"], KNOWN["gmp"], KNOWN["kp"], KNOWN["vroll"], KNOWN["wroll"]), 0.01)


# pieces

def test_first_stage_limits_and_offset():
    vd = np.linspace(-0.6, 0.6, 241)
    sourced = -fit.first_stage(vd, 3e-6, 0.4, 0.15, -4e-3)
    gm, sink, source, vos = fit.fit_tanh(vd, sourced)
    assert close(gm, 3e-6, 0.01) and close(sink, 0.4, 0.02) and close(source, 0.15, 0.02)
    assert abs(vos + 4e-3) < 1e-4
    with pytest.raises(fit.FitError):
        fit.fit_tanh(vd, -sourced)


def test_lags():
    f = np.logspace(3, 8, 51)
    share, slow, fast = fit.fit_lags(f, -2e-6 * fit.lags(f, 0.1, 8e4, 1.5e6))
    assert abs(share - 0.1) < 1e-3 and close(slow, 8e4, 0.01) and close(fast, 1.5e6, 0.01)
    share, slow, fast = fit.fit_lags(f, -2e-6 * fit.lags(f, 0.25, 5e4, 2e6))
    assert abs(share - 0.25) < 3e-3 and close(slow, 5e4, 0.02) and close(fast, 2e6, 0.02)
    with pytest.raises(fit.FitError):
        fit.fit_lags(f, -2e-6 + 0j * f)


def test_window_edges_take_each_side():
    v = np.linspace(0, 1.2, 121)
    low = 1 / (1 + np.exp(-(v - 0.1) / 0.01))
    high = 1 / (1 + np.exp((v - 1.0) / 0.01))
    edges = fit.window_edges(v, -0.6e-6 * low, 0.3e-6 * high, 0.5)
    assert abs(edges[0] - 0.1) < 2e-3 and abs(edges[1] - 1.0) < 2e-3
    with pytest.raises(fit.FitError):
        fit.window_edges(v, 0.3e-6 * high, -0.6e-6 * low, 0.5)


def test_series_branch_and_capacitance():
    omega = 2 * math.pi * 1e6
    admittance = 1 / (50e3 + 1 / (1j * omega * 2e-12))
    r, c = fit.series_rc(1e6, admittance)
    assert close(r, 50e3, 1e-6) and close(c, 2e-12, 1e-6)
    with pytest.raises(fit.FitError):
        fit.series_rc(1e6, -admittance)
    assert close(fit.capacitance(1e3, 1e-8 + 1j * 2 * math.pi * 1e3 * 150e-15), 150e-15, 1e-9)


def test_pull_up():
    v = np.linspace(0, 1.2, 121)
    vt = fit.thermal_voltage(TEMP)
    for vpinch, lamp in ((0.08, 0.07), (0.15, 0.02)):
        current = fit.pull_up(1.2 - v, 2e-6, vpinch, vt) * (1 + lamp * (0.6 - v))
        found = fit.fit_pull_up(v, current, 2e-6, 1.2, vt)
        assert close(found[0], vpinch, 0.01) and close(found[1], lamp, 0.02)
    # a pull-up that reaches its current only far from the rail ends the fit on its bound
    with pytest.raises(fit.FitError, match="bound"):
        fit.fit_pull_up(v, fit.pull_up(1.2 - v, 2e-6, 0.9, vt), 2e-6, 1.2, vt)


def test_a_fit_on_its_bound_fails():
    fit.at_bound([0.3, 1.0], [0.0, 0.0], [1.0, 2.0], ["a", "b"], "test")
    with pytest.raises(fit.FitError, match="a ended at its bound"):
        fit.at_bound([1.0, 1.0], [0.0, 0.0], [1.0, 2.0], ["a", "b"], "test")
    with pytest.raises(fit.FitError, match="b ended at its bound"):
        fit.at_bound([0.3, 0.0], [0.0, 0.0], [1.0, 2.0], ["a", "b"], "test")


def test_crossing_needs_exactly_one():
    x = np.linspace(0, 1, 11)
    assert abs(fit.crossing(x, x - 0.35) - 0.35) < 1e-12
    with pytest.raises(fit.FitError):
        fit.crossing(x, x + 1)
    with pytest.raises(fit.FitError):
        fit.crossing(x, np.sin(12 * x))


# broken inputs

def test_missing_run_fails(tmp_path):
    synthetic_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "stage1_gmn.txt"))
    with pytest.raises(fit.FitError):
        fit.fit_corner(str(tmp_path), VDD, TEMP)


def test_garbled_run_fails(tmp_path):
    synthetic_folder(str(tmp_path))
    with open(os.path.join(CASES, "garbled.txt")) as source:
        garbled = source.read()
    with open(os.path.join(str(tmp_path), "stage2_o1.txt"), "w") as handle:
        handle.write(garbled)
    with pytest.raises(fit.FitError):
        fit.fit_corner(str(tmp_path), VDD, TEMP)


def test_truncated_sweep_fails(tmp_path):
    synthetic_folder(str(tmp_path))
    path = os.path.join(str(tmp_path), "stage1_vd.txt")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:10])
    with pytest.raises(fit.FitError):
        fit.fit_corner(str(tmp_path), VDD, TEMP)


def test_parameter_file_needs_every_key(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_params(str(tmp_path / "p.spice"), {"gmn": 1e-6}, "tt", "test")


# the bench's own pieces

def test_worst_level_errors_in_both_orders():
    transistor = [(300.0, 70.0), (350.0, 65.0), (200.0, 68.0)]
    model = [(310.0, 71.0), (350.0, 62.5), (170.0, 68.5)]
    assert bench.worst_level_errors(transistor, model) == pytest.approx((15.0, 2.5))
    assert bench.worst_level_errors(transistor[::-1], model[::-1]) == pytest.approx((15.0, 2.5))
    # the model's margin above the transistors' counts as much as below
    assert bench.worst_level_errors([(100.0, 60.0)], [(100.0, 64.0)]) == pytest.approx((0.0, 4.0))
    with pytest.raises(bench.BenchError):
        bench.worst_level_errors(transistor, model[:2])


def test_ugb_error_is_absolute():
    assert bench.ugb_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert bench.ugb_error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(bench.BenchError):
        bench.ugb_error_pct(100.0, 0.0)


def test_deck_includes_are_swapped_once():
    deck = "\n".join(["title", ".include circuits/lowba.spice", *bench.AB_INCLUDES] + bench.cell_includes()
                     + [".include benches/fixture.inc", ".end"])
    text = bench.transistor_deck(deck, "/h.spice", "/n.spice")
    assert text.splitlines()[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert "circuits/lowba_core.spice" not in text
    assert os.path.join(bench.ROOT, "circuits/lowba.spice") in text
    model = bench.model_deck(deck, "/p.spice", 1.1, 70)
    assert "circuits/lowba.spice" not in model and ".temp 70" in model
    assert "lowba_ab" not in model and "lowba_stage2ab" not in model
    assert f".include {os.path.join(bench.ROOT, 'benches', 'top_lowba.inc')}" in model.splitlines()
    with pytest.raises(bench.BenchError):
        bench.transistor_deck(deck.replace(".include circuits/lowba_wells.spice\n", ""), "/h", "/n")
    with pytest.raises(bench.BenchError):
        bench.model_deck(deck.replace(".include circuits/lowba_ab.spice\n", ""), "/p.spice", 1.1, 70)


def test_split_amplifier():
    top = "\n".join([".subckt lowba INP INN OUT EN IREF VDD VSS",
                     "xcore INP INN O1 SN VDD VSS lowba_core",
                     "xstage2 O1 OUT VSRC VDD VSS lowba_stage2", ".ends"])
    netlist = "\n".join([".subckt lowba_stage2 O1 OUT VSRC VDD VSS",
                         "XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ note",
                         "XRZ CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=65", ".ends"])
    text = bench.split_amplifier(top, netlist)
    assert ".subckt lowba_split INP INN O1C O1S OUT EN IREF VDD VSS" in text
    assert "xcore INP INN O1C SN VDD VSS lowba_core" in text
    assert "xstage2 O1S OUT VSRC VDD VSS lowba_stage2" in text
    assert "XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11" in text
    with pytest.raises(bench.BenchError):
        bench.split_amplifier(top, netlist.replace("XRZ", "XRX"))


# make thd's levels and deck

def test_thd_levels_stay_inside_the_range():
    import thd
    levels = thd.levels(1.2)
    assert len(levels) == 9
    assert levels[4][0] == pytest.approx(0.6) and levels[4][1] == pytest.approx(0.55)
    assert levels[0][0] == pytest.approx(0.16) and levels[0][1] == pytest.approx(0.11)
    for vcm, amplitude in levels:
        assert vcm - amplitude >= 0.05 - 1e-12 and vcm + amplitude <= 1.15 + 1e-12


def test_thd_deck_sets_its_level_once():
    import thd
    deck = "title\n.param vcm = {vdd/2}\n.param amplitude = {vdd/2-0.05}\n.end\n"
    text = thd.level_deck(deck, 0.3, 0.25)
    assert ".param vcm = 0.300000" in text and ".param amplitude = 0.250000" in text
    with pytest.raises(bench.BenchError):
        thd.level_deck(deck.replace(".param vcm = {vdd/2}\n", ""), 0.3, 0.25)


def test_a_group_that_cannot_be_measured_is_left_out_with_its_reason():
    def loop(transistors, model):
        return [("pm_deg", 45.0)]

    def broken(transistors, model):
        raise bench.measure.MeasureError("output moves 9.9 mV for a 10 mV step at a gain of 2")

    def supply(transistors, model):
        return [("psrr_err_db", 0.2)]

    for groups in ((loop, broken, supply), (broken, supply, loop)):
        rows, missed = bench.agreement("t", "m", groups)
        assert sorted(rows) == [("pm_deg", 45.0), ("psrr_err_db", 0.2)]
        assert missed == ["broken: output moves 9.9 mV for a 10 mV step at a gain of 2"]
    rows, missed = bench.agreement("t", "m", (loop, supply))
    assert missed == []
