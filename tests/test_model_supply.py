import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from benchtools import write_wrdata

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import fit  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
TEMP = 27.0
VREF0 = 0.547
G_OUT2 = 1 / 3e6

SUPPLY = {"gsup1": -7.4e-10, "csup1": -2.15e-13, "fsup1": 1.05e5, "g_out": 4.2e-7, "csup2": 5.5e-13,
          "twake": 0.6e-6, "gain": 6e-5, "nref": 1.78, "c_pin": 0.6e-12}
WAKE = {"cline": 0.31e-12, "cref": 1e-12, "roff": 7.5e3, "source": 101e-9, "wspan": 4.5,
        "before": 0.02e-6, "after": 5.5e-6}
ENABLE_AT = 10e-6


def write(folder, name, columns, rows):
    write_wrdata(Path(folder) / name, list(zip(columns, rows)))


def line_transfer(frequency, twake=SUPPLY["twake"], gain=SUPPLY["gain"]):
    return gain / (1 + 2j * math.pi * frequency * twake)


def write_supply_runs(folder, p=SUPPLY):
    """Both ripple runs of an amplifier whose paths are exactly p; the ripple run moves the reference
    line a little too, through the fixture's source, and the reference run the supply."""
    frequency = 10 * 10 ** (np.arange(51) / 10)
    s = 2j * math.pi * frequency
    to_o1 = fit.supply_path(frequency, p["gsup1"], p["csup1"], p["fsup1"])
    to_out = p["g_out"] + s * p["csup2"]
    pin = WAKE["source"] / (p["nref"] * fit.thermal_voltage(TEMP)) + s * p["c_pin"]
    supply_a = 0.999 / (1 + s / 5e6)
    supply_b = 2e-7 * s / (1 + s / 1e6)
    runs = {"supply_ac.txt": (supply_a, (1e-9 + s * 1e-12) * supply_a / pin),
            "supply_ref.txt": (supply_b, 0.98 / (1 + s / 2e7) / pin)}
    for name, (supply, line) in runs.items():
        o1 = to_o1 * supply + 1e-8 * line / (1 + s / 3e5)
        write(folder, name, ["frequency", "v(vdd)", "v(iref)", "i(vsref)", "i(vo1c)", "i(vo1s)", "i(vout)"],
              [frequency, supply, line, pin * line, 0.9 * o1, 0.1 * o1,
               to_out * supply + line_transfer(frequency, p["twake"], p["gain"]) * line])


def pin_voltage(time, w, vt):
    """The reference pin charged by the source into the line and the fixture's capacitor, by small
    implicit steps of the reference law."""
    voltage = np.empty_like(time)
    voltage[0] = w["source"] * w["roff"]
    total = w["cline"] + w["cref"]
    for k in range(1, len(time)):
        v = voltage[k - 1]
        step = (time[k] - time[k - 1]) / 20
        for _ in range(20):
            law = fit.reference_law(v, VREF0, SUPPLY["nref"], vt)
            slope = fit.IREF / (SUPPLY["nref"] * vt) * math.exp((v - VREF0) / (SUPPLY["nref"] * vt))
            v += step * (w["source"] - law) / (total + step * slope)
        voltage[k] = v
    return voltage


def write_wake_run(folder, w=WAKE, twake=SUPPLY["twake"], shift=0.0):
    """The enable run of an amplifier whose line and lag are exactly w and twake, its supply current
    delayed by shift."""
    vt = fit.thermal_voltage(TEMP)
    time = np.linspace(0, 100e-6, 1001)
    after = time >= ENABLE_AT
    en = np.where(after, VDD, 0.0)
    voltage = np.full_like(time, w["source"] * w["roff"])
    voltage[after] = pin_voltage(time[after] - ENABLE_AT, w, vt)
    pin = np.full_like(time, w["source"])
    pin[after] -= w["cref"] * np.gradient(voltage[after], time[after])
    line = {"source": w["source"], "total": w["cline"] + w["cref"], "v_off": w["source"] * w["roff"]}
    since = time[after] - ENABLE_AT
    scale = np.zeros_like(time)
    awake = fit.line_current(since, line, VREF0, SUPPLY["nref"], vt)
    scale[after] = np.interp(since - shift, since, fit.wake_scale(since, awake, twake, w["wspan"]) / awake[-1])
    amplifier = w["before"] + (w["after"] - w["before"]) * scale
    write(folder, "wake.txt", ["time", "v(en)", "v(iref)", "i(vsref)", "i(vsup)"],
          [time, en, voltage, pin, -(amplifier + pin)])


def write_runs(folder):
    write_supply_runs(folder)
    write_wake_run(folder)


def close(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


# the fit on known paths and a known wake-up

def test_fit_recovers_known_supply_paths_and_wake(tmp_path):
    write_runs(str(tmp_path))
    p = fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))
    assert close(p["gsup1"], SUPPLY["gsup1"], 0.01) and close(p["csup1"], SUPPLY["csup1"], 0.01)
    assert close(p["fsup1"], SUPPLY["fsup1"], 0.02)
    assert close(p["gsup2"], SUPPLY["g_out"] - 0.5 * G_OUT2, 0.01) and close(p["csup2"], SUPPLY["csup2"], 0.01)
    assert close(p["cline"], WAKE["cline"], 0.02) and close(p["roff"], WAKE["roff"], 0.01)
    assert close(p["twake"], SUPPLY["twake"], 0.01) and close(p["reference_gain"], SUPPLY["gain"], 0.01)
    assert close(p["nref"], SUPPLY["nref"], 0.01)
    assert close(p["wspan"], WAKE["wspan"], 0.03)
    assert p["vdd0"] == VDD


def test_fit_follows_a_later_wake_up(tmp_path):
    write_supply_runs(str(tmp_path))
    write_wake_run(str(tmp_path), shift=2e-6)
    later = fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))
    write_wake_run(str(tmp_path))
    known = fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))
    assert later["wspan"] > known["wspan"] + 1
    assert later["wake_half_s"] == pytest.approx(known["wake_half_s"] + 2e-6, abs=0.05e-6)


def test_supply_paths_keep_their_sign_and_size():
    frequency = 10 * 10 ** (np.arange(51) / 10)
    for scale in (1, -1, 2):
        admittance = fit.supply_path(frequency, scale * -7.4e-10, scale * -2.15e-13, 1.05e5)
        conductance, capacitance, pole = fit.fit_supply_path(frequency, admittance)
        assert close(conductance, scale * -7.4e-10, 0.01) and close(capacitance, scale * -2.15e-13, 0.01)
        assert close(pole, 1.05e5, 0.02)


def test_reference_and_supply_are_told_apart(tmp_path):
    write_supply_runs(str(tmp_path))
    ripple = fit.load(str(tmp_path), "supply_ac.txt", ["v(vdd)"], 20)
    reference = fit.load(str(tmp_path), "supply_ref.txt", ["v(vdd)"], 20)
    frequency, per_volt, _ = fit.split_supply(ripple, reference, "i(vout)")
    s = 2j * math.pi * frequency
    assert np.allclose(per_volt, SUPPLY["g_out"] + s * SUPPLY["csup2"], rtol=1e-6)
    _, _, per_line_volt = fit.split_supply(ripple, reference, "i(vout)", "v(iref)")
    assert np.allclose(per_line_volt, line_transfer(frequency), rtol=1e-6)
    # a reference run that moves the supply as much as the supply run does tells nothing apart
    with pytest.raises(fit.FitError):
        fit.split_supply(ripple, ripple, "i(vout)")


def test_rising_time_takes_the_last_rise():
    time = np.linspace(0, 10, 101)
    values = np.where(time < 3, 0.0, 1.0)
    values[10] = 0.9
    assert fit.rising_time(time, values, 0.5) == pytest.approx(2.95, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.rising_time(time, 1 - values, 0.5)


# fits that must fail

def test_missing_runs_fail(tmp_path):
    for name in ("wake.txt", "supply_ref.txt"):
        write_runs(str(tmp_path))
        os.remove(os.path.join(str(tmp_path), name))
        with pytest.raises(fit.FitError):
            fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))


def test_garbled_run_fails(tmp_path):
    write_runs(str(tmp_path))
    with open(os.path.join(CASES, "garbled.txt")) as source:
        garbled = source.read()
    with open(os.path.join(str(tmp_path), "supply_ac.txt"), "w") as handle:
        handle.write(garbled)
    with pytest.raises(fit.FitError):
        fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))


def test_wake_up_faster_than_the_line_fails_at_the_bound(tmp_path):
    write_supply_runs(str(tmp_path))
    write_wake_run(str(tmp_path), shift=-8e-6)
    with pytest.raises(fit.FitError, match="wspan"):
        fit.fit_supply(str(tmp_path), VREF0, G_OUT2, VDD, fit.thermal_voltage(TEMP))


def test_reference_without_lag_fails_at_the_bound():
    frequency = 10 * 10 ** (np.arange(51) / 10)
    with pytest.raises(fit.FitError, match="bound"):
        fit.fit_reference_lag(frequency, line_transfer(frequency, twake=0.0))
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_reference_lag(frequency, -line_transfer(frequency))


def test_reference_slope_from_the_pin():
    vt = fit.thermal_voltage(TEMP)
    assert fit.reference_slope(100e-9 / (1.78 * vt), 100e-9, vt) == pytest.approx(1.78)
    for conductance in (0.0, 100e-9 / (6 * vt), 100e-9 / (0.5 * vt)):
        with pytest.raises(fit.FitError):
            fit.reference_slope(conductance, 100e-9, vt)


def test_line_that_never_charges_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(fit.FitError):
        fit.wake_line(time, np.full_like(time, 1e-3), np.full_like(time, 1e-7), ENABLE_AT)


# the bench's agreement rows

def write_startup(folder, side, power_up_us, enable_us):
    """A follower trace that leaves the 30 mV band for the last time power_up_us after power-up and
    enable_us after enable."""
    time = np.linspace(0, 900e-6, 9001)
    target = 0.25 if side == "low" else 0.95
    out = np.full_like(time, target)
    out[time < power_up_us * 1e-6] = target + 0.1
    out[(time >= 500e-6) & (time < 500e-6 + enable_us * 1e-6)] = target + 0.1
    write(folder, f"startup_{side}.txt", ["time", "v(out)", "v(vinp)"], [time, out, np.full_like(time, target)])


def test_startup_settling_takes_the_later_side(tmp_path):
    for low, high in (((20, 12), (27, 14)), ((27, 14), (20, 12))):
        write_startup(str(tmp_path), "low", *low)
        write_startup(str(tmp_path), "high", *high)
        power_up, wake = bench.startup_settling(str(tmp_path))
        assert power_up == pytest.approx(27, abs=0.2) and wake == pytest.approx(14, abs=0.2)


def test_relative_error_is_absolute():
    assert bench.relative_error_pct(12.0, 16.0, "wake") == pytest.approx(25.0)
    assert bench.relative_error_pct(20.0, 16.0, "wake") == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.relative_error_pct(1.0, 0.0, "wake")


def test_supply_rows_are_named_and_absolute(tmp_path, monkeypatch):
    transistors = {"psrr_100_db": 71.0, "psrr_1k_db": 65.0, "psrr_10k_db": 46.0, "psrr_100k_db": 21.0}
    for offset in (2.0, -2.0):
        model = {name: value + offset for name, value in transistors.items()}
        monkeypatch.setattr(bench.measure, "psrr", lambda folder: list((model if folder == "m" else transistors).items()))
        monkeypatch.setattr(bench, "startup_settling", lambda folder: (26.0, 13.0) if folder == "m" else (28.0, 14.0))
        rows = dict(bench.supply_agreement("t", "m"))
        assert rows["psrr_err_db"] == pytest.approx(2.0)
        assert rows["psrr_1k_db"] == 65.0 + offset and rows["transistor_psrr_100k_db"] == 21.0
        assert rows["wake_err_pct"] == pytest.approx(100 / 14) and rows["wake_us"] == 13.0
        assert rows["powerup_err_pct"] == pytest.approx(100 / 14) and rows["transistor_powerup_us"] == 28.0
