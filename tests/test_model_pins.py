import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402
from benchtools import CASES, write_wrdata  # noqa: E402

TEMP = 27.0
RESISTORS = 4 * bench.measure.BOLTZMANN * (TEMP + 273.15) * fit.SOURCE_RESISTANCE

# each pin's capacitance to the rails, and the cross term each pin reads with the other driven
PINS = {"cinp_vdd": 229e-15, "cinp_vss": 367e-15, "cinn_vdd": 231e-15, "cinn_vss": 368e-15,
        "cross_p": 17e-15, "cross_n": 30e-15}
NOISE = {"en_white": 344e-9, "en_corner": 1.65e3, "en_slope": 0.9}


def write_pin_runs(folder, p=PINS):
    """The pins deck's three runs for a pin network with capacitances p and a little conductance."""
    frequency = np.array([1e3, 1e4, 1e5])
    omega = 2 * math.pi * frequency
    leak = 1e-11 * (frequency / 1e4) ** 2

    def source(capacitance):
        return -(leak + 1j * omega * capacitance)

    self_p = p["cinp_vdd"] + p["cinp_vss"] + p["cross_p"]
    self_n = p["cinn_vdd"] + p["cinn_vss"] + p["cross_n"]
    supply = 1 - 1j * 6.3e-8 * frequency
    folder = Path(folder)
    write_wrdata(folder / "pins_inp.txt", [("frequency", frequency), ("i(vinp)", source(self_p)),
                                           ("i(vinn)", source(-p["cross_n"]))])
    write_wrdata(folder / "pins_inn.txt", [("frequency", frequency), ("i(vinp)", source(-p["cross_p"])),
                                           ("i(vinn)", source(self_n))])
    write_wrdata(folder / "pins_vdd.txt", [("frequency", frequency),
                                           ("i(vinp)", source(-p["cinp_vdd"]) * supply),
                                           ("i(vinn)", source(-p["cinn_vdd"]) * supply), ("v(vdd)", supply)])


def noise_density(frequency, p=NOISE):
    return np.sqrt(fit.input_noise(frequency, p["en_white"], p["en_corner"], p["en_slope"]) + RESISTORS)


def write_noise_run(folder, p=NOISE):
    """The noise bench's spectrum of an amplifier with input noise p, the source resistors added."""
    frequency = np.logspace(1, 6, 251)
    write_wrdata(Path(folder) / "noise.txt", [("frequency", frequency),
                                              ("inoise_spectrum", noise_density(frequency, p))])


def close(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


# pin capacitance

def test_pins_recover_known_capacitances(tmp_path):
    write_pin_runs(tmp_path)
    p = fit.fit_pins(str(tmp_path))
    for key in ("cinp_vdd", "cinp_vss", "cinn_vdd", "cinn_vss"):
        assert close(p[key], PINS[key], 1e-3), key
    assert close(p["cin_diff"], 0.5 * (PINS["cross_p"] + PINS["cross_n"]), 1e-3)


def test_pins_keep_each_pin_with_both_driven(tmp_path):
    doubled = dict(PINS, cinn_vdd=2 * PINS["cinn_vdd"])
    write_pin_runs(tmp_path, doubled)
    p = fit.fit_pins(str(tmp_path))
    assert close(p["cinn_vdd"], 2 * PINS["cinn_vdd"], 1e-3)
    assert close(p["cinn_vss"], PINS["cinn_vss"], 1e-3)
    assert close(p["cinp_vdd"] + p["cinp_vss"], PINS["cinp_vdd"] + PINS["cinp_vss"], 1e-3)
    assert close(p["cinn_vdd"] + p["cinn_vss"], doubled["cinn_vdd"] + PINS["cinn_vss"], 1e-3)


def test_pins_with_swapped_sign_fail(tmp_path):
    flipped = {key: -value for key, value in PINS.items()}
    write_pin_runs(tmp_path, flipped)
    with pytest.raises(fit.FitError):
        fit.fit_pins(str(tmp_path))


def test_pin_to_supply_with_swapped_sign_fails(tmp_path):
    write_pin_runs(tmp_path, dict(PINS, cinp_vdd=-PINS["cinp_vdd"]))
    with pytest.raises(fit.FitError, match="cinp_vdd"):
        fit.fit_pins(str(tmp_path))


def test_pins_missing_run_fails(tmp_path):
    write_pin_runs(tmp_path)
    os.remove(tmp_path / "pins_vdd.txt")
    with pytest.raises(fit.FitError):
        fit.fit_pins(str(tmp_path))


def test_pins_garbled_run_fails(tmp_path):
    write_pin_runs(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "pins_inn.txt")
    with pytest.raises(fit.FitError):
        fit.fit_pins(str(tmp_path))


def test_pins_need_the_cin_frequency(tmp_path):
    write_pin_runs(tmp_path)
    path = tmp_path / "pins_inp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [lines[1], lines[1].replace("1.0000000000e+03", "2.0000000000e+03"),
                                           lines[3]]) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_pins(str(tmp_path))


# input noise

def test_noise_recovers_known_spectrum(tmp_path):
    write_noise_run(tmp_path)
    p = fit.fit_noise(str(tmp_path), TEMP)
    assert close(p["en_white"], NOISE["en_white"], 0.01)
    assert close(p["en_corner"], NOISE["en_corner"], 0.02)
    assert abs(p["en_slope"] - NOISE["en_slope"]) < 0.01


def test_noise_tells_corner_from_white(tmp_path):
    higher = dict(NOISE, en_white=0.5 * NOISE["en_white"], en_corner=4 * NOISE["en_corner"])
    write_noise_run(tmp_path, higher)
    p = fit.fit_noise(str(tmp_path), TEMP)
    assert close(p["en_white"], higher["en_white"], 0.01)
    assert close(p["en_corner"], higher["en_corner"], 0.02)


def test_noise_fit_of_the_tt_run():
    spectrum = bench.measure.read_wrdata(str(CASES / "noise_tt.txt"), ["frequency", "inoise_spectrum"])
    frequency = np.real(spectrum["frequency"])
    density = spectrum["inoise_spectrum"]
    p = fit.fit_input_noise(frequency, density, TEMP)
    at = int(np.argmin(np.abs(frequency - 1e3)))
    modelled = math.sqrt(fit.input_noise(1e3, p["en_white"], p["en_corner"], p["en_slope"]) + RESISTORS)
    assert abs(20 * math.log10(modelled / density[at])) < 0.2


def test_white_noise_alone_fails_at_the_corner_bound(tmp_path):
    frequency = np.logspace(1, 6, 251)
    write_wrdata(tmp_path / "noise.txt", [("frequency", frequency),
                                          ("inoise_spectrum", np.sqrt(np.full_like(frequency, 3e-7 ** 2)
                                                                      + RESISTORS))])
    with pytest.raises(fit.FitError, match="en_corner"):
        fit.fit_noise(str(tmp_path), TEMP)


def test_noise_under_the_source_resistors_fails(tmp_path):
    frequency = np.logspace(1, 6, 251)
    write_wrdata(tmp_path / "noise.txt", [("frequency", frequency),
                                          ("inoise_spectrum", np.full_like(frequency, 10e-9))])
    with pytest.raises(fit.FitError):
        fit.fit_noise(str(tmp_path), TEMP)


def test_noise_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_noise(str(tmp_path), TEMP)
    shutil.copy(CASES / "garbled.txt", tmp_path / "noise.txt")
    with pytest.raises(fit.FitError):
        fit.fit_noise(str(tmp_path), TEMP)


# the bench's pieces

def test_gain2_deck_cut_to_one_run():
    text = bench.shared_text("gain2")
    lines = [line.strip() for line in text.splitlines()]
    assert f"set k = {bench.GAIN2_RUN}" in lines and "repeat 1" in lines
    assert bench.measure.GAIN2_RESISTANCES[bench.GAIN2_RUN] == 1e6
    with open(os.path.join(bench.ROOT, "benches", "gain2.sp")) as handle:
        deck = handle.read()
    with pytest.raises(bench.BenchError):
        bench.gain2_one_run(deck.replace("repeat 9", "repeat 8"))
    with pytest.raises(bench.BenchError):
        bench.gain2_one_run(deck.replace("set k = 0", "set k = 0\nset k = 0"))


def test_gain2_overshoot_needs_the_1meg_run(tmp_path):
    time = np.linspace(0, 160e-6, 4001)
    step = np.where(time > 10.1e-6, 0.01, 0.0)
    out = 0.6 + 2 * step * (1 + 0.1 * np.exp(-(time - 20e-6) ** 2 / 1e-11))
    name = tmp_path / f"gain2_{bench.GAIN2_RUN}.txt"
    write_wrdata(name, [("time", time), ("v(out)", out), ("v(vinp)", 0.6 + step),
                        ("rf", np.full_like(time, 1e6)), ("cf", np.zeros_like(time))])
    assert bench.gain2_overshoot(str(tmp_path)) == pytest.approx(10, abs=0.1)
    write_wrdata(name, [("time", time), ("v(out)", out), ("v(vinp)", 0.6 + step),
                        ("rf", np.full_like(time, 2.2e6)), ("cf", np.zeros_like(time))])
    with pytest.raises(bench.BenchError):
        bench.gain2_overshoot(str(tmp_path))


def test_cin_rows_take_the_worse_and_larger_pin():
    transistors = {"cinp_ff": 600.0, "cinn_ff": 610.0}
    rows = dict(bench.cin_rows({"cinp_ff": 630.0, "cinn_ff": 600.0}, transistors))
    assert rows["cin_err_pct"] == pytest.approx(5.0)
    assert rows["cin_ff"] == 630.0 and rows["transistor_cin_ff"] == 610.0
    rows = dict(bench.cin_rows({"cinp_ff": 600.0, "cinn_ff": 640.5}, transistors))
    assert rows["cin_err_pct"] == pytest.approx(5.0)
    assert rows["cin_ff"] == 640.5
    swapped = dict(bench.cin_rows({"cinp_ff": 600.0, "cinn_ff": 630.0}, {"cinp_ff": 610.0, "cinn_ff": 600.0}))
    assert swapped["cin_err_pct"] == pytest.approx(5.0) and swapped["transistor_cin_ff"] == 610.0
    with pytest.raises(bench.BenchError):
        bench.cin_rows(transistors, {"cinp_ff": 0.0, "cinn_ff": 600.0})


def test_noise_error_either_side():
    assert bench.noise_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert bench.noise_error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(bench.BenchError):
        bench.noise_error_db(1.0, 0.0)


def test_noise_deck_loads_the_kit_on_the_model_alone():
    assert bench.model_extra("noise", "/h.spice") == [".include /h.spice"]
    assert bench.model_extra("cin", "/h.spice") == []
    deck = bench.model_deck(bench.shared_text("noise"), "/p.spice", 1.2, 27, bench.model_extra("noise", "/h.spice"))
    assert ".include /h.spice" in deck.splitlines()
