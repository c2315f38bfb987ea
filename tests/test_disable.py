import numpy as np
import pytest

import benchtools
from benchtools import measure, write_wrdata

MID = 0.6


def disable_trace(level, plateau=None, final=MID):
    """An output held at level until EN falls at 400 us, at plateau from 400.5 to 401.5 us, then
    decaying from level toward final, and back at level from 530 us after EN returns."""
    time = np.linspace(0, 900e-6, 9001)
    out = np.full_like(time, level)
    out[time < 60e-6] = 0.0
    off = (time > 400e-6) & (time < 530e-6)
    out[off] = final + (level - final) * np.exp(-(time[off] - 400e-6) / 10e-6)
    if plateau is not None:
        out[(time >= 400.5e-6) & (time <= 401.5e-6)] = plateau
    return time, out


def write_startup(folder, side, level, plateau=None, final=MID, pulse=0.0, drop=None):
    """pulse is extra supply current from 400 to 404.9 us, 4.95 us once the sampled fall is counted,
    and 10 nA leaks while EN is low."""
    time, out = disable_trace(level, plateau, final)
    reference = np.full_like(time, 0.1e-6)
    drawn = np.where((time > 399.95e-6) & (time < 500.05e-6), 10e-9, 5e-6)
    drawn[(time > 399.95e-6) & (time < 404.95e-6)] += pulse
    columns = [("time", time), ("v(out)", out), ("v(vinp)", np.full_like(time, level)),
               ("v(mid)", np.full_like(time, MID)), ("i(vsup)", -(drawn + reference)), ("i(vsref)", reference)]
    write_wrdata(folder / f"startup_{side}.txt", [column for column in columns if column[0] != drop])


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("startup", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


# excursion

@pytest.mark.parametrize("level, plateau, rise, fall", [
    (0.25, 0.21, 0.0, 0.040),   # low side pushed toward VSS
    (0.25, 0.62, 0.020, 0.0),   # low side thrown past mid-supply
    (0.95, 0.98, 0.030, 0.0),   # high side pushed toward VDD
    (0.95, 0.55, 0.0, 0.050),   # high side thrown past mid-supply
    (0.25, 0.40, 0.0, 0.0),     # inside the span
    (0.95, 0.70, 0.0, 0.0),
])
def test_excursion_outside_the_span(level, plateau, rise, fall):
    time, out = disable_trace(level, plateau)
    mid = np.full_like(time, MID)
    assert measure.off_excursion(time, out, mid, 400e-6, 450e-6) == pytest.approx((rise, fall), abs=1e-9)


def test_excursion_of_a_drift_past_mid_supply():
    # an output that settles 0.165 V above mid-supply, as a leaking pull-up into 1 Mohm leaves it
    time, out = disable_trace(0.25, final=MID + 0.165)
    rise, fall = measure.off_excursion(time, out, np.full_like(time, MID), 400e-6, 450e-6)
    assert rise == pytest.approx(0.165 - 0.415 * np.exp(-5), abs=1e-3)
    assert fall == 0.0


def test_excursion_reads_the_window_only():
    time, out = disable_trace(0.25)
    out[(time > 455e-6) & (time < 460e-6)] = 1.2
    out[(time > 395e-6) & (time < 399e-6)] = 0.0
    assert measure.off_excursion(time, out, np.full_like(time, MID), 400e-6, 450e-6) == pytest.approx((0.0, 0.0))


def test_excursion_of_a_short_trace_fails():
    time, out = disable_trace(0.25)
    keep = time <= 430e-6
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.off_excursion(time[keep], out[keep], np.full_like(time[keep], MID), 400e-6, 450e-6)


# the startup bench's disable figures

def test_disable_figures(tmp_path, capsys):
    write_startup(tmp_path, "low", 0.25, plateau=0.21, pulse=2e-6)
    write_startup(tmp_path, "high", 0.95)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["off_rise_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["off_fall_mv"] == pytest.approx(40.0, abs=1e-6)
    # 2 uA for 4.95 us and 10 nA throughout, over 50 us
    assert figures["off_supply_ua"] == pytest.approx(0.208, abs=1e-6)
    assert figures["ioff_na"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_disable_takes_the_worse_side_of_each(tmp_path, capsys, first, second):
    levels = {"low": 0.25, "high": 0.95}
    plateaus = {"low": 0.20, "high": 1.02}
    write_startup(tmp_path, first, levels[first], plateau=plateaus[first], pulse=1e-6)
    write_startup(tmp_path, second, levels[second], pulse=8e-6)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["off_fall_mv"] == pytest.approx({"low": 50.0, "high": 0.0}[first], abs=1e-6)
    assert figures["off_rise_mv"] == pytest.approx({"low": 0.0, "high": 70.0}[first], abs=1e-6)
    assert figures["off_supply_ua"] == pytest.approx(0.802, abs=1e-6)


def test_disable_needs_mid_supply(tmp_path, capsys):
    write_startup(tmp_path, "low", 0.25)
    write_startup(tmp_path, "high", 0.95, drop="v(mid)")
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "no vector v(mid)" in error


def test_disable_garbled_trace_fails(tmp_path, capsys):
    write_startup(tmp_path, "low", 0.25)
    write_startup(tmp_path, "high", 0.95)
    path = tmp_path / "startup_low.txt"
    lines = path.read_text().splitlines()
    lines[4200] = lines[4200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "not a number" in error
