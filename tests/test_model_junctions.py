import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
TEMP = 27.0
SWEEP = 41

KNOWN = {
    "sn0": 0.71, "sn1": 0.093, "sn2": 0.062, "sp0": 0.329, "sp1": 0.172, "sp2": 0.029,
    "isn": 1.1e-14, "isp": 1.4e-15, "nj": 1.14, "njp": 1.2, "sntc": 0.7e-3, "sptc": -1.5e-3,
}
LEVELS = ("sn0", "sn1", "sn2", "sp0", "sp1", "sp2")


def write(path, names, columns):
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_pins(folder, p=KNOWN, vdd=VDD, temp=TEMP):
    """The pins run and the gm run's operating points of an amplifier that is exactly the model."""
    sweep = np.linspace(0, vdd, SWEEP)
    held = np.zeros_like(sweep)
    inp = np.concatenate([sweep, sweep, held, held + vdd])
    inn = np.concatenate([held, held + vdd, sweep, sweep])
    sn, sp = fit.source_levels(inp, inn, *(p[key] for key in LEVELS))
    vt = fit.thermal_voltage(temp)
    into_inp = fit.pin_current(inp, sn, sp, p["isn"], p["isp"], p["nj"], p["njp"], vt)
    into_inn = fit.pin_current(inn, sn, sp, p["isn"], p["isp"], p["nj"], p["njp"], vt)
    write(os.path.join(folder, "junctions.txt"),
          ["v-sweep", "v(inp)", "v(inn)", "i(vinp)", "i(vinn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
          [np.concatenate([sweep] * 4), inp, inn, -into_inp, -into_inn, sn, sp])

    # the same sweep at the far end of the range, its sources drifted; the fit reads no current there
    warming = fit.far_end(temp) - temp
    os.makedirs(os.path.join(folder, "far"), exist_ok=True)
    write(os.path.join(folder, "far", "junctions.txt"), ["v-sweep", "v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
          [np.concatenate([sweep] * 4), inp, inn, sn + p["sntc"] * warming, sp + p["sptc"] * warming])

    vcm = np.linspace(0.05, vdd - 0.05, 25)
    sn, sp = fit.source_levels(vcm, vcm, *(p[key] for key in LEVELS))
    write(os.path.join(folder, "gm_dc.txt"),
          ["v-sweep", "v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)", "v(out)"],
          [vcm, vcm, vcm, sn, sp, np.full_like(vcm, vdd / 2)])


def close(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


def assert_recovers(p, known):
    for key in LEVELS:
        assert abs(p[key] - known[key]) < 1e-6, key
    assert close(p["isn"], known["isn"], 0.05) and close(p["isp"], known["isp"], 0.05)
    assert abs(p["nj"] - known["nj"]) < 0.01 and abs(p["njp"] - known["njp"]) < 0.01
    assert close(p["sntc"], known["sntc"], 1e-6) and close(p["sptc"], known["sptc"], 1e-6)


# the fit on known pins

def test_pins_fit_recovers_known_junctions(tmp_path):
    write_pins(str(tmp_path))
    p = fit.fit_input_pins(str(tmp_path), TEMP)
    assert_recovers(p, KNOWN)
    assert p["tnom"] == TEMP


def test_pins_fit_reads_a_doubled_saturation_current(tmp_path):
    doubled = dict(KNOWN, isn=2 * KNOWN["isn"])
    write_pins(str(tmp_path), doubled)
    assert_recovers(fit.fit_input_pins(str(tmp_path), TEMP), doubled)


def test_pins_fit_tells_the_junctions_apart(tmp_path):
    swapped = dict(KNOWN, nj=KNOWN["njp"], njp=KNOWN["nj"])
    write_pins(str(tmp_path), swapped)
    assert_recovers(fit.fit_input_pins(str(tmp_path), TEMP), swapped)


def test_sp_follows_the_pin_it_is_given(tmp_path):
    # SP following INP rather than INN must come back as such, not as the symmetric law
    swapped = dict(KNOWN, sp1=KNOWN["sp2"], sp2=KNOWN["sp1"])
    write_pins(str(tmp_path), swapped)
    assert_recovers(fit.fit_input_pins(str(tmp_path), TEMP), swapped)


def test_sn_takes_the_higher_input_either_way():
    sn_first, _ = fit.source_levels([1.2, 0.0], [0.0, 1.2], *(KNOWN[key] for key in LEVELS))
    assert sn_first[0] == pytest.approx(sn_first[1])
    assert sn_first[0] == pytest.approx(KNOWN["sn0"] + 1.2 * KNOWN["sn1"])
    _, sp = fit.source_levels([1.2, 0.0], [0.0, 1.2], *(KNOWN[key] for key in LEVELS))
    assert sp[0] == pytest.approx(KNOWN["sp0"] + 1.2 * KNOWN["sp2"])
    assert sp[1] == pytest.approx(KNOWN["sp0"] + 1.2 * KNOWN["sp1"])


def test_far_end_of_the_range():
    assert fit.far_end(0.0) == 70.0 and fit.far_end(27.0) == 70.0
    assert fit.far_end(70.0) == 0.0 and fit.far_end(50.0) == 0.0


def test_drift_from_a_hot_corner_runs_cold(tmp_path):
    write_pins(str(tmp_path), temp=70.0)
    p = fit.fit_input_pins(str(tmp_path), 70.0)
    assert close(p["sntc"], KNOWN["sntc"], 1e-6) and close(p["sptc"], KNOWN["sptc"], 1e-6)
    assert p["tnom"] == 70.0


def test_far_run_of_another_sweep_fails(tmp_path):
    write_pins(str(tmp_path))
    path = os.path.join(str(tmp_path), "far", "junctions.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:1] + lines[2:] + lines[1:2]) + "\n")
    with pytest.raises(fit.FitError, match="far end"):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_missing_far_run_fails(tmp_path):
    write_pins(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "far", "junctions.txt"))
    with pytest.raises(fit.FitError):
        fit.fit_input_pins(str(tmp_path), TEMP)


# bounds and broken runs

@pytest.mark.parametrize("name, changes", [
    ("nj", {"isn": 1e-9, "nj": fit.JUNCTION_IDEALITY[1] + 0.5}),
    ("njp", {"isp": 1e-20, "njp": fit.JUNCTION_IDEALITY[0] - 0.1}),
])
def test_ideality_at_its_bound_fails(tmp_path, name, changes):
    write_pins(str(tmp_path), dict(KNOWN, **changes))
    with pytest.raises(fit.FitError, match=f"{name} ends at its bound"):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_no_differential_input_fails(tmp_path):
    write_pins(str(tmp_path))
    path = os.path.join(str(tmp_path), "junctions.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:1] + [lines[1]] * 170) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_no_forward_current_fails(tmp_path):
    write_pins(str(tmp_path), dict(KNOWN, isp=1e-40))
    with pytest.raises(fit.FitError, match="both junctions"):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_missing_pins_run_fails(tmp_path):
    write_pins(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "junctions.txt"))
    with pytest.raises(fit.FitError):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_garbled_pins_run_fails(tmp_path):
    write_pins(str(tmp_path))
    with open(os.path.join(CASES, "garbled.txt")) as source:
        garbled = source.read()
    with open(os.path.join(str(tmp_path), "junctions.txt"), "w") as handle:
        handle.write(garbled)
    with pytest.raises(fit.FitError):
        fit.fit_input_pins(str(tmp_path), TEMP)


def test_short_pins_run_fails(tmp_path):
    write_pins(str(tmp_path))
    path = os.path.join(str(tmp_path), "junctions.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:2 * SWEEP + 1]) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_input_pins(str(tmp_path), TEMP)


# the bench's agreement rows

def write_overdrive(folder, scale, supply=VDD):
    vd = np.linspace(0, supply, 101)
    current = scale * np.exp(vd / 0.1)
    write(os.path.join(folder, "overdrive.txt"), ["vd", "iin_0ohm", "iin_10k"], [vd, current, current])


def write_ibias(folder, peak):
    pins = np.linspace(0.05, VDD - 0.05, 41)
    current = peak * np.linspace(-1, 0.2, 41)
    os.makedirs(folder, exist_ok=True)
    write(os.path.join(folder, "ibias.txt"), ["v-sweep", "v(vinp)", "v(out)", "i(vin)", "i(vfb)"],
          [pins, pins, pins, current, -current])


def test_ratio_is_the_larger_either_way():
    assert bench.larger_ratio(2e-9, 1e-9) == pytest.approx(2)
    assert bench.larger_ratio(1e-9, 2e-9) == pytest.approx(2)
    with pytest.raises(bench.BenchError):
        bench.larger_ratio(0.0, 1e-9)


def test_overdrive_current_at_the_level(tmp_path):
    write_overdrive(str(tmp_path), 1e-12)
    assert bench.overdrive_current(str(tmp_path)) == pytest.approx(1e-12 * np.exp(9), rel=1e-6)
    write_overdrive(str(tmp_path), 1e-12, supply=0.8)
    with pytest.raises(bench.BenchError):
        bench.overdrive_current(str(tmp_path))


def test_agreement_rows(tmp_path):
    transistors = str(tmp_path / "transistors")
    model = str(tmp_path / "model")
    for folder, scale, peak in ((transistors, 1e-12, 6e-9), (model, 2e-12, 3e-9)):
        os.makedirs(folder)
        write_overdrive(folder, scale)
        write_ibias(os.path.join(folder, "hot"), peak)
    rows = dict(bench.junction_agreement(transistors, model))
    assert rows["iin_ratio"] == pytest.approx(2)
    assert rows["iin_na"] == pytest.approx(2e-3 * np.exp(9), rel=1e-6)
    assert rows["transistor_iin_na"] == pytest.approx(1e-3 * np.exp(9), rel=1e-6)
    assert rows["ib70_ratio"] == pytest.approx(2)
    assert rows["ib70_na"] == pytest.approx(3) and rows["transistor_ib70_na"] == pytest.approx(6)
