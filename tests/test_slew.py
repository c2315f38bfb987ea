import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, write_wrdata


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("slew", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


# synthetic edges

TIME = np.linspace(0, 110e-6, 11001)
LOW = 0.1
HIGH = 1.1
OFFSET = 0.001
DELAY = 0.3e-6
TAU = 2e-6


def source_steps(first=HIGH, second=LOW, start=LOW):
    source = np.full_like(TIME, start)
    for event, level, previous in ((10e-6, first, start), (60e-6, second, first)):
        ramp = np.clip((TIME - event) / 10e-9, 0, 1)
        source = np.where(TIME >= event, previous + (level - previous) * ramp, source)
    return source


def edge(start, end, event, rate, overshoot, tau=TAU):
    """A ramp at rate (V/s) from start past end by overshoot of the step, then an exponential return."""
    step = end - start
    duration = (1 + overshoot) * abs(step) / rate
    t = TIME - event - DELAY
    ramp = start + np.sign(step) * rate * np.clip(t, 0, duration)
    tail = end + overshoot * step * np.exp(-np.maximum(t - duration, 0) / tau)
    return np.where(t < duration, ramp, tail), duration


def slew_trace(rise, fall, rise_overshoot=0.05, fall_overshoot=0.02, tau=TAU):
    """Source and output, the rates in V/us, with the settling times each edge should give."""
    up, up_duration = edge(LOW + OFFSET, HIGH + OFFSET, 10e-6, 1e6 * rise, rise_overshoot, tau)
    down, down_duration = edge(HIGH + OFFSET, LOW + OFFSET, 60e-6, 1e6 * fall, fall_overshoot, tau)
    out = np.where(TIME < 60e-6, up, down)
    settles = {}
    for name, duration, overshoot in (("rise", up_duration, rise_overshoot), ("fall", down_duration, fall_overshoot)):
        for band, label in ((0.01, "1pct"), (0.001, "0p1pct")):
            settles[f"settle_{name}_{label}_us"] = 1e6 * (DELAY + duration + tau * np.log(overshoot / band))
    return source_steps(), out, settles


def write_slew(folder, source, out):
    write_wrdata(folder / "slew.txt", [("time", TIME), ("v(out)", out), ("v(vinp)", source)])


# one edge

def test_falling_edge_alone():
    source, out, settles = slew_trace(0.2, 0.45)
    rate, overshoot, times = measure.large_step(TIME, out, source, 60e-6, 110e-6)
    assert rate == pytest.approx(-0.45e6, rel=1e-4)
    assert overshoot == pytest.approx(2.0, abs=0.01)
    assert 1e6 * times[0] == pytest.approx(settles["settle_fall_1pct_us"], abs=0.01)
    assert 1e6 * times[1] == pytest.approx(settles["settle_fall_0p1pct_us"], abs=0.01)


def test_first_crossing_of_a_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 0.2])
    assert measure.first_time_at(time, values, 0.75, 0.0) == pytest.approx(1.5)
    assert measure.first_time_at(time, values, 1.5, 0.0) is None


# bench

@pytest.mark.parametrize("rise, fall", [(0.2, 0.45), (0.45, 0.2)])
def test_slew_bench(tmp_path, capsys, rise, fall):
    source, out, settles = slew_trace(rise, fall)
    write_slew(tmp_path, source, out)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["sr_rise_v_us"] == pytest.approx(rise, rel=1e-4)
    assert figures["sr_fall_v_us"] == pytest.approx(fall, rel=1e-4)
    assert figures["overshoot_rise_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["overshoot_fall_pct"] == pytest.approx(2.0, abs=0.05)
    for name, value in settles.items():
        assert figures[name] == pytest.approx(value, abs=0.01)


def test_slew_bench_missing_file_fails(tmp_path, capsys):
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "cannot read" in error


def test_slew_bench_missing_vector_fails(tmp_path, capsys):
    source, out, _ = slew_trace(0.2, 0.45)
    write_wrdata(tmp_path / "slew.txt", [("time", TIME), ("v(out)", out)])
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "v(vinp)" in error


def test_slew_bench_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "slew.txt").write_text((CASES / "garbled.txt").read_text())
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "not a number" in error


def test_slew_bench_short_trace_fails(tmp_path, capsys):
    source, out, _ = slew_trace(0.2, 0.45)
    keep = TIME <= 100e-6
    write_wrdata(tmp_path / "slew.txt", [("time", TIME[keep]), ("v(out)", out[keep]), ("v(vinp)", source[keep])])
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "covers" in error


def test_slew_bench_dead_output_fails(tmp_path, capsys):
    source, _, _ = slew_trace(0.2, 0.45)
    write_slew(tmp_path, source, np.full_like(TIME, LOW))
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "output moves" in error


def test_slew_bench_output_moving_before_the_edge_fails(tmp_path, capsys):
    source, out, _ = slew_trace(0.2, 0.45)
    write_slew(tmp_path, source, out + 0.02 * np.exp(-TIME / 3e-6))
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "before the step" in error


def test_slew_bench_edges_in_the_wrong_order_fail(tmp_path, capsys):
    source = source_steps(first=LOW, second=HIGH, start=HIGH)
    down, _ = edge(HIGH, LOW, 10e-6, 0.45e6, 0.02)
    up, _ = edge(LOW, HIGH, 60e-6, 0.2e6, 0.05)
    write_slew(tmp_path, source, np.where(TIME < 60e-6, down, up))
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "first edge must rise" in error


def test_slew_bench_unsettled_to_the_fine_band_fails(tmp_path, capsys):
    # 1 % is reached inside the window, 0.1 % only after its last 20 us have begun
    source, out, settles = slew_trace(0.2, 0.45, tau=8e-6)
    assert settles["settle_rise_1pct_us"] < 30 < settles["settle_rise_0p1pct_us"]
    write_slew(tmp_path, source, out)
    code, figures, error = run_main(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "rise" in error and "0.1 %" in error
