import numpy as np
import pytest
import scipy.optimize

import benchtools
from benchtools import CASES, measure, second_order_step, write_wrdata


run_main = benchtools.run_main


# reader

def test_reader_pairs_complex_columns():
    vectors = measure.read_wrdata(CASES / "ac_two_points.txt", ["frequency", "vcm", "v(out)", "v(inn)"])
    assert vectors["frequency"] == pytest.approx([10, 1e4])
    assert vectors["v(out)"][0] == pytest.approx(-2000 + 50j)
    assert vectors["v(out)"][1] == pytest.approx(1.5 - 18j)
    assert vectors["vcm"] == pytest.approx([0.6, 0.6])


@pytest.mark.parametrize("name, reason", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("garbled.txt", "not a number"),
    ("not_a_number.txt", "NaN"),
    ("ragged.txt", "fields"),
    ("one_row.txt", "rows"),
    ("no_header.txt", "no vector"),
])
def test_reader_rejects_bad_input(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.read_wrdata(CASES / name, ["time", "v(out)", "v(vinp)"])


def test_reader_rejects_missing_vector():
    with pytest.raises(measure.MeasureError, match="v\\(inp\\)"):
        measure.read_wrdata(CASES / "ac_two_points.txt", ["v(out)", "v(inp)"])


# follower

def follower_trace():
    time = np.linspace(0, 2e-3, 4001)
    source = 0.6 + 0.55 * np.sin(2 * np.pi * 1e3 * time)
    out = source.copy()
    out += 0.050 * np.exp(-((time - 0.3e-3) / 20e-6) ** 2)
    out -= 0.012 * np.exp(-((time - 1.4e-3) / 20e-6) ** 2)
    out += 0.007 * np.exp(-((time - 1.7e-3) / 20e-6) ** 2)
    return time, out, source


def test_follower_error_takes_second_period_only():
    time, out, source = follower_trace()
    assert measure.follower_error_mv(time, out, source, 1e-3, 2e-3) == pytest.approx(12.0, abs=0.01)


def test_follower_error_of_a_short_trace_fails():
    time, out, source = follower_trace()
    keep = time <= 1.5e-3
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.follower_error_mv(time[keep], out[keep], source[keep], 1e-3, 2e-3)


def test_follower_bench(tmp_path, capsys):
    time, out, source = follower_trace()
    write_wrdata(tmp_path / "follower.txt", [("time", time), ("v(out)", out), ("v(vinp)", source)])
    code, figures, _ = run_main("follower", tmp_path, capsys)
    assert code == 0
    assert figures["err_mv"] == pytest.approx([12.0], abs=0.01)


# settling

def settle_trace(event):
    time = np.linspace(0, 400e-6, 801) + event
    error = 0.5 * np.exp(-(time - event) / 5e-6)
    error[300:321] = -0.08
    return time, error


def test_settle_takes_last_exit():
    time, error = settle_trace(0.0)
    settle = measure.settle_time(time, error, 0.030, 0.0, 400e-6)
    assert settle == pytest.approx(160.3125e-6, abs=0.01e-6)


def test_settle_from_a_later_event():
    time, error = settle_trace(500e-6)
    settle = measure.settle_time(time, error, 0.030, 500e-6, 900e-6)
    assert settle == pytest.approx(160.3125e-6, abs=0.01e-6)


def test_settle_first_exit_interpolated():
    time = np.linspace(0, 100e-6, 101)
    error = 0.09 - 0.001 * time / 1e-6
    assert measure.settle_time(time, error, 0.030, 0.0, 100e-6) == pytest.approx(60e-6, abs=1e-9)
    assert measure.settle_time(time, -error, 0.030, 0.0, 100e-6) == pytest.approx(60e-6, abs=1e-9)


def test_unsettled_trace_gets_the_window():
    time = np.linspace(0, 400e-6, 801)
    error = np.where(time > 390e-6, 0.04, 0.0)
    assert measure.settle_time(time, error, 0.030, 0.0, 400e-6) == pytest.approx(400e-6)


def test_startup_bench(tmp_path, capsys):
    time = np.linspace(0, 900e-6, 9001)
    for side, level, late in (("low", 0.25, 0), ("high", 0.95, 1)):
        out = np.full_like(time, level)
        out[time < 60e-6] = 0.0
        off = (time > 400.05e-6) & (time < 500.05e-6)
        out[off] = 0.6
        out[(time >= 500e-6) & (time < (620e-6 if late else 530e-6))] = 0.6
        supply = np.where(off, -2.1e-7, -5e-6)
        reference = np.full_like(time, 1.0e-7)
        write_wrdata(tmp_path / f"startup_{side}.txt", [
            ("time", time), ("v(out)", out), ("v(vinp)", np.full_like(time, level)),
            ("v(mid)", np.full_like(time, 0.6)), ("i(vsup)", supply), ("i(vsref)", reference)])
    code, figures, _ = run_main("startup", tmp_path, capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx([120.0], abs=0.2)
    assert figures["ioff_na"] == pytest.approx([110.0], rel=1e-6)
    assert figures["off_rise_mv"] == pytest.approx([0.0], abs=1e-9)
    assert figures["off_fall_mv"] == pytest.approx([0.0], abs=1e-9)


def test_startup_bench_needs_both_sides(tmp_path, capsys):
    time = np.linspace(0, 900e-6, 901)
    write_wrdata(tmp_path / "startup_low.txt", [
        ("time", time), ("v(out)", time * 0), ("v(vinp)", time * 0), ("v(mid)", time * 0),
        ("i(vsup)", time * 0), ("i(vsref)", time * 0)])
    code, figures, error = run_main("startup", tmp_path, capsys)
    assert code != 0
    assert figures == {}
    assert "startup_high.txt" in error


# loop gain

def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_answer(gain, pole1, pole2):
    # |A| = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    return crossing, margin


FREQUENCY = np.logspace(-1, 8, 181)


@pytest.mark.parametrize("pole2", [250e3, 1e6])
def test_two_pole_margin(pole2):
    loop = two_pole(FREQUENCY, 5000.0, 40.0, pole2)
    crossing, margin = two_pole_answer(5000.0, 40.0, pole2)
    assert measure.unity_gain_frequency(FREQUENCY, loop) == pytest.approx(crossing, rel=0.01)
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(margin, abs=0.3)
    assert measure.dc_gain_db(FREQUENCY, loop) == pytest.approx(20 * np.log10(5000.0), abs=0.01)


def test_two_pole_margin_values():
    # by bisection on |A| = 1: 166.47 kHz and 56.35 degrees, 196.26 kHz and 78.91 degrees
    assert two_pole_answer(5000.0, 40.0, 250e3) == pytest.approx((166.47e3, 56.35), rel=1e-4)
    assert two_pole_answer(5000.0, 40.0, 1e6) == pytest.approx((196.26e3, 78.91), rel=1e-4)


def test_margin_with_a_third_pole_past_180():
    loop = two_pole(FREQUENCY, 5000.0, 40.0, 250e3) / (1 + 1j * FREQUENCY / 300e3) ** 2
    margin = measure.phase_margin_deg(FREQUENCY, loop)
    crossing = measure.unity_gain_frequency(FREQUENCY, loop)
    expected = 180 - np.degrees(np.arctan(crossing / 40) + np.arctan(crossing / 250e3)
                                + 2 * np.arctan(crossing / 300e3))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < 20


def test_margin_at_a_second_crossing():
    # a resonance at 2 MHz lifts the gain back over 0 dB after the first crossing
    s = 1j * FREQUENCY / 2e6
    loop = two_pole(FREQUENCY, 5000.0, 40.0, 1e6) * (1 + s * 0.5 + s * s) / (1 + s * 0.02 + s * s)
    first, second = measure.unity_crossings(FREQUENCY, loop)
    assert first == pytest.approx(196.3e3, rel=0.02)
    assert 1.5e6 < second < 3e6
    assert measure.unity_gain_frequency(FREQUENCY, loop) == pytest.approx(first)
    phase = np.interp(np.log10(second), np.log10(FREQUENCY), np.unwrap(np.angle(loop)))
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(180 + np.degrees(phase))
    assert measure.phase_margin_deg(FREQUENCY, loop) < 60


def test_inverted_loop_fails():
    loop = -two_pole(FREQUENCY, 5000.0, 40.0, 1e6)
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.phase_margin_deg(FREQUENCY, loop)


def test_loop_without_crossing_fails():
    loop = two_pole(FREQUENCY, 0.5, 40.0, 1e6)
    with pytest.raises(measure.MeasureError, match="0 dB"):
        measure.unity_gain_frequency(FREQUENCY, loop)


def three_pole(frequency, gain, pole1, pole2, pole3):
    return two_pole(frequency, gain, pole1, pole2) / (1 + 1j * frequency / pole3)


def test_gain_margin_of_three_equal_poles():
    # -180 degrees at sqrt(3) p, where |A| = A / 8: 20 log10(8 / 2.5) = 10.10 dB
    loop = three_pole(FREQUENCY, 2.5, 1e6, 1e6, 1e6)
    assert measure.gain_margin_db(FREQUENCY, loop) == pytest.approx(10.10, abs=0.05)


def test_gain_margin_of_an_unstable_loop_is_negative():
    # 20 log10(8 / 20) = -7.96 dB, at 1.73 MHz, below the 2.52 MHz unity-gain crossing
    loop = three_pole(FREQUENCY, 20.0, 1e6, 1e6, 1e6)
    assert measure.unity_gain_frequency(FREQUENCY, loop) == pytest.approx(2.52e6, rel=0.01)
    assert measure.gain_margin_db(FREQUENCY, loop) == pytest.approx(-7.96, abs=0.05)


@pytest.mark.parametrize("pole2", [500e3, 2e6])
def test_gain_margin_of_a_dominant_pole_loop(pole2):
    loop = three_pole(FREQUENCY, 5000.0, 40.0, pole2, pole2)
    crossing = scipy.optimize.brentq(
        lambda f: np.arctan(f / 40.0) + 2 * np.arctan(f / pole2) - np.pi, pole2 / 10, pole2 * 10)
    expected = -20 * np.log10(np.abs(three_pole(crossing, 5000.0, 40.0, pole2, pole2)))
    assert measure.gain_margin_db(FREQUENCY, loop) == pytest.approx(expected, abs=0.1)


def test_gain_margin_values():
    # the dominant pole's 90 degrees leave 45 to each of the pair, at f = p, where
    # |A| = 5000 * 40 / p / 2: 13.98 dB at 500 kHz, 26.02 dB at 2 MHz
    for pole2, margin in ((500e3, 13.98), (2e6, 26.02)):
        crossing = scipy.optimize.brentq(
            lambda f: np.arctan(f / 40.0) + 2 * np.arctan(f / pole2) - np.pi, pole2 / 10, pole2 * 10)
        assert crossing == pytest.approx(pole2, rel=1e-4)
        assert -20 * np.log10(np.abs(three_pole(crossing, 5000.0, 40.0, pole2, pole2))) == pytest.approx(
            margin, abs=0.01)


def test_gain_margin_without_a_crossing_is_read_at_the_top():
    # two poles never reach -180 degrees: 5000 / (2.5e6 * 100) at 100 MHz, 93.98 dB
    loop = two_pole(FREQUENCY, 5000.0, 40.0, 1e6)
    assert measure.gain_margin_db(FREQUENCY, loop) == pytest.approx(93.98, abs=0.01)


def dipped_loop(bump, low_dip=0.0):
    """100 kHz crossing and a -20 dB a decade slope, with phase dips from -85 to -205 degrees at 1
    and 10 MHz (and low_dip degrees at 1 kHz), and a magnitude bump of bump dB at 10 MHz."""
    x = np.log10(FREQUENCY)
    magnitude = 100 - 20 * x + bump * np.exp(-((x - 7) / 0.3) ** 2)
    phase = (-85 - 120 * np.exp(-((x - 6) / 0.2) ** 2) - 120 * np.exp(-((x - 7) / 0.2) ** 2)
             - low_dip * np.exp(-((x - 3) / 0.2) ** 2))
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# each dip crosses -180 degrees 0.2 sqrt(ln(120/95)) = 0.0967 decades either side of its centre
DIP = 0.2 * np.sqrt(np.log(120 / 95))


def test_gain_margin_at_the_first_dip():
    # the falling edge of the 1 MHz dip: 20 (6 - 0.0967) - 100 = 18.07 dB
    assert 20 * (6 - DIP) - 100 == pytest.approx(18.07, abs=0.01)
    assert measure.gain_margin_db(FREQUENCY, dipped_loop(0)) == pytest.approx(18.07, abs=0.1)


def test_gain_margin_at_the_second_dip():
    # a 30 dB bump at 10 MHz leaves 11.03 dB there, under the 18.07 dB of the first dip
    expected = 20 * (7 - DIP) - 100 - 30 * np.exp(-(DIP / 0.3) ** 2)
    assert expected == pytest.approx(11.03, abs=0.01)
    assert measure.gain_margin_db(FREQUENCY, dipped_loop(30)) == pytest.approx(11.03, abs=0.1)


def test_gain_margin_counts_a_crossing_below_unity_gain():
    # a dip at 1 kHz crosses -180 degrees 0.0967 decades early, where the gain is 41.93 dB
    loop = dipped_loop(0, low_dip=120)
    expected = 20 * (3 - DIP) - 100
    assert expected == pytest.approx(-41.93, abs=0.01)
    assert measure.gain_margin_db(FREQUENCY, loop) == pytest.approx(expected, abs=0.1)


def test_gain_margin_of_an_inverted_loop_fails():
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.gain_margin_db(FREQUENCY, -three_pole(FREQUENCY, 2.5, 1e6, 1e6, 1e6))


def test_gain_from_node_voltages():
    out = np.array([-100 + 0j, 2j])
    inp = np.array([0j, 1 + 0j])
    inn = np.array([1 + 0j, 0j])
    assert measure.gain(out, inp, inn) == pytest.approx([100, 2j])


LEVELS = np.linspace(0.05, 1.15, 9)


def write_openloop(folder, loops, levels=LEVELS, operating=None):
    """loops: one loop-gain array over FREQUENCY per level."""
    columns = {"frequency": [], "vcm": [], "v(out)": [], "v(inp)": [], "v(inn)": []}
    for level, loop in zip(levels, loops):
        frequency = FREQUENCY[:len(loop)]
        columns["frequency"].append(frequency)
        columns["vcm"].append(np.full_like(frequency, level))
        columns["v(inp)"].append(np.zeros_like(frequency) + 0j)
        columns["v(inn)"].append(np.ones_like(frequency) + 0j)
        columns["v(out)"].append(-loop)
    write_wrdata(folder / "openloop_ac.txt",
                 [(name, np.concatenate(values)) for name, values in columns.items()])
    if operating is None:
        operating = levels
    # the dc sweep is written top down to check that vo1 is put in level order
    write_wrdata(folder / "openloop_dc.txt", [
        ("v-sweep", operating[::-1]), ("v(xdut.xamp.o1)", (0.55 - 0.1 * np.asarray(operating))[::-1])])


GAINS = [2000.0, 3000.0, 3500.0, 4000.0, 5000.0, 4500.0, 4200.0, 3800.0, 600.0]
SECOND_POLES = [1.6e6, 1.2e6, 1e6, 800e3, 250e3, 400e3, 300e3, 120e3, 900e3]


@pytest.mark.parametrize("order", [1, -1])
def test_openloop_bench(tmp_path, capsys, order):
    gains = GAINS[::order]
    poles = SECOND_POLES[::order]
    write_openloop(tmp_path, [two_pole(FREQUENCY, a, 40.0, p) for a, p in zip(gains, poles)])
    code, figures, _ = run_main("openloop", tmp_path, capsys)
    assert code == 0

    answers = [two_pole_answer(a, 40.0, p) for a, p in zip(gains, poles)]
    assert figures["aol_db"] == pytest.approx([20 * np.log10(5000.0)], abs=0.01)
    assert figures["ugb_khz"] == pytest.approx([answers[4][0] / 1e3], rel=0.01)
    assert figures["pm_deg"] == pytest.approx([margin for _, margin in answers], abs=0.3)
    assert min(figures["pm_deg"]) == pytest.approx(min(margin for _, margin in answers), abs=0.3)
    assert figures["vcm_level_mv"] == pytest.approx(1e3 * LEVELS)
    assert figures["aol_level_db"] == pytest.approx(20 * np.log10(gains), abs=0.01)
    assert figures["ugb_level_khz"] == pytest.approx([crossing / 1e3 for crossing, _ in answers], rel=0.01)
    assert figures["vo1_mv"] == pytest.approx(1e3 * (0.55 - 0.1 * LEVELS))
    tops = [-20 * np.log10(abs(two_pole(FREQUENCY[-1], a, 40.0, p))) for a, p in zip(gains, poles)]
    assert figures["gm_db"] == pytest.approx(tops, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_openloop_gain_margin_at_each_level(tmp_path, capsys, order):
    # three equal poles of gain A: 20 log10(8 / A), 10.10 dB at 2.5 and -1.94 dB at 10
    gains = np.array([1.5, 2.0, 2.5, 3.0, 10.0, 4.0, 2.2, 1.8, 1.6])[::order]
    write_openloop(tmp_path, [three_pole(FREQUENCY, a, 1e6, 1e6, 1e6) for a in gains])
    code, figures, _ = run_main("openloop", tmp_path, capsys)
    assert code == 0
    assert figures["gm_db"] == pytest.approx(20 * np.log10(8 / gains), abs=0.1)
    assert min(figures["gm_db"]) == pytest.approx(-1.94, abs=0.1)


def test_openloop_worst_margin_between_mid_and_top(tmp_path, capsys):
    # 120 kHz second pole at level 7: 47.15 degrees, the least, against 56.35 at mid-supply
    write_openloop(tmp_path, [two_pole(FREQUENCY, a, 40.0, p) for a, p in zip(GAINS, SECOND_POLES)])
    code, figures, _ = run_main("openloop", tmp_path, capsys)
    assert code == 0
    assert two_pole_answer(3800.0, 40.0, 120e3)[1] == pytest.approx(47.15, abs=0.01)
    assert np.argmin(figures["pm_deg"]) == 7
    assert min(figures["pm_deg"]) == pytest.approx(47.15, abs=0.3)
    assert figures["pm_deg"][4] == pytest.approx(56.35, abs=0.3)


def bench_failure(bench, folder, capsys):
    code, figures, error = run_main(bench, folder, capsys)
    assert code == 1
    assert figures == {}
    return error


def openloop_failure(tmp_path, capsys):
    return bench_failure("openloop", tmp_path, capsys)


def test_openloop_missing_level_fails(tmp_path, capsys):
    loops = [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 8
    write_openloop(tmp_path, loops, levels=LEVELS[:8], operating=LEVELS)
    assert "8 input levels, 9 needed" in openloop_failure(tmp_path, capsys)


def test_openloop_uneven_levels_fail(tmp_path, capsys):
    levels = LEVELS.copy()
    levels[3] += 0.02
    write_openloop(tmp_path, [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 9, levels=levels)
    assert "evenly" in openloop_failure(tmp_path, capsys)


def test_openloop_short_sweep_fails(tmp_path, capsys):
    loops = [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 9
    loops[8] = loops[8][:161]
    write_openloop(tmp_path, loops)
    assert "sweep at 1.15 V is short" in openloop_failure(tmp_path, capsys)


def test_openloop_end_level_without_crossing_fails(tmp_path, capsys):
    loops = [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 8 + [two_pole(FREQUENCY, 0.8, 40.0, 1e6)]
    write_openloop(tmp_path, loops)
    error = openloop_failure(tmp_path, capsys)
    assert "1.15 V" in error and "0 dB" in error


def test_openloop_operating_points_off_the_levels_fail(tmp_path, capsys):
    write_openloop(tmp_path, [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 9, operating=LEVELS + 0.01)
    assert "operating points" in openloop_failure(tmp_path, capsys)


def test_openloop_garbled_file_fails(tmp_path, capsys):
    write_openloop(tmp_path, [two_pole(FREQUENCY, 5000.0, 40.0, 1e6)] * 9)
    (tmp_path / "openloop_ac.txt").write_text((CASES / "openloop_ac_garbled.txt").read_text())
    assert "not a number" in openloop_failure(tmp_path, capsys)


# follower step

def second_order_answer(zeta, natural, band):
    """Overshoot in percent, and the last exit from +-band, solved on the closed form."""
    omega = 2 * np.pi * natural
    damped = omega * np.sqrt(1 - zeta ** 2)
    decay = zeta * omega
    overshoot = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    # the error's extremes fall at k*pi/damped with size exp(-decay*k*pi/damped)
    last = int(np.floor(np.log(1 / band) * damped / (decay * np.pi)))
    start = last * np.pi / damped
    zero = ((last + 1) * np.pi - np.arccos(zeta)) / damped

    def error(t):
        return np.exp(-decay * t) / np.sqrt(1 - zeta ** 2) * abs(np.sin(damped * t + np.arccos(zeta))) - band

    return overshoot, scipy.optimize.brentq(error, start, zero, xtol=1e-12)


STEP_TIME = np.linspace(0, 110e-6, 11001)


def step_trace(level, zeta, natural, size=0.01):
    # the output settles 2 % short of the input step, as a follower of finite gain does
    source = level + size * np.clip((STEP_TIME - 10e-6) / 100e-9, 0, 1)
    out = level + 0.002 + 0.98 * size * second_order_step(STEP_TIME - 10e-6, zeta, natural)
    return source, out


def test_second_order_answer():
    # zeta 0.5 at 100 kHz: 16.30 % overshoot, last exit from 1 % at 13.975 us (dense sampling at 1 ps)
    overshoot, settle = second_order_answer(0.5, 100e3, 0.01)
    assert overshoot == pytest.approx(16.303, abs=0.001)
    assert settle == pytest.approx(13.975e-6, abs=0.001e-6)
    assert abs(second_order_step(np.array([settle]), 0.5, 100e3)[0] - 1) == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("size", [0.01, -0.01])
@pytest.mark.parametrize("zeta, natural", [(0.5, 100e3), (0.3, 200e3), (0.8, 60e3)])
def test_step_response(zeta, natural, size):
    source, out = step_trace(0.6, zeta, natural, size)
    overshoot, settle = measure.step_response(STEP_TIME, out, source, 10e-6, 110e-6)
    expected_overshoot, expected_settle = second_order_answer(zeta, natural, 0.01)
    assert overshoot == pytest.approx(expected_overshoot, abs=0.01)
    assert settle == pytest.approx(expected_settle, abs=0.01e-6)


def test_step_without_overshoot():
    source = 0.6 + 0.01 * np.clip((STEP_TIME - 10e-6) / 100e-9, 0, 1)
    out = 0.6 + 0.01 * (1 - np.exp(-np.maximum(STEP_TIME - 10e-6, 0) / 2e-6))
    overshoot, settle = measure.step_response(STEP_TIME, out, source, 10e-6, 110e-6)
    assert overshoot == 0
    assert settle == pytest.approx(2e-6 * np.log(100), abs=0.01e-6)


def test_step_that_never_settles_fails():
    source, out = step_trace(0.6, 0.05, 100e3)
    with pytest.raises(measure.MeasureError, match="does not settle"):
        measure.step_response(STEP_TIME, out, source, 10e-6, 110e-6)


def test_step_still_drifting_fails():
    source = 0.6 + 0.01 * np.clip((STEP_TIME - 10e-6) / 100e-9, 0, 1)
    out = 0.6 + 0.01 * (1 - np.exp(-np.maximum(STEP_TIME - 10e-6, 0) / 30e-6))
    with pytest.raises(measure.MeasureError, match="does not settle"):
        measure.step_response(STEP_TIME, out, source, 10e-6, 110e-6)


def test_step_of_a_short_trace_fails():
    source, out = step_trace(0.6, 0.5, 100e3)
    keep = STEP_TIME <= 80e-6
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.step_response(STEP_TIME[keep], out[keep], source[keep], 10e-6, 110e-6)


def test_step_with_a_dead_output_fails():
    source, _ = step_trace(0.6, 0.5, 100e3)
    with pytest.raises(measure.MeasureError, match="output moves"):
        measure.step_response(STEP_TIME, np.full_like(STEP_TIME, 0.6), source, 10e-6, 110e-6)


def test_step_moving_before_the_step_fails():
    source, out = step_trace(0.6, 0.5, 100e3)
    out += 0.002 * np.exp(-STEP_TIME / 3e-6)
    with pytest.raises(measure.MeasureError, match="before the step"):
        measure.step_response(STEP_TIME, out, source, 10e-6, 110e-6)


STEP_LEVELS = [0.1, 0.35, 0.6, 0.85, 1.1]
STEP_DAMPING = [0.8, 0.6, 0.5, 0.35, 0.45]


def write_steps(folder, levels=STEP_LEVELS, damping=STEP_DAMPING):
    for index, (level, zeta) in enumerate(zip(levels, damping)):
        source, out = step_trace(level, zeta, 100e3)
        write_wrdata(folder / f"step_{index}.txt",
                     [("time", STEP_TIME), ("v(out)", out), ("v(vinp)", source)])


@pytest.mark.parametrize("order", [1, -1])
def test_step_bench(tmp_path, capsys, order):
    damping = STEP_DAMPING[::order]
    write_steps(tmp_path, damping=damping)
    code, figures, _ = run_main("step", tmp_path, capsys)
    assert code == 0
    answers = [second_order_answer(zeta, 100e3, 0.01) for zeta in damping]
    assert figures["vcm_level_mv"] == pytest.approx([1e3 * level for level in STEP_LEVELS])
    assert figures["overshoot_pct"] == pytest.approx([overshoot for overshoot, _ in answers], abs=0.01)
    assert figures["settle_us"] == pytest.approx([1e6 * settle for _, settle in answers], abs=0.01)


def test_step_bench_missing_level_fails(tmp_path, capsys):
    write_steps(tmp_path)
    (tmp_path / "step_4.txt").unlink()
    code, figures, error = run_main("step", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "step_4.txt" in error


def test_step_bench_at_one_level_fails(tmp_path, capsys):
    write_steps(tmp_path, levels=[0.1] * 5)
    code, figures, error = run_main("step", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "do not rise" in error


def test_step_bench_garbled_file_fails(tmp_path, capsys):
    write_steps(tmp_path)
    (tmp_path / "step_2.txt").write_text((CASES / "garbled.txt").read_text())
    code, figures, error = run_main("step", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "not a number" in error


def test_step_bench_unsettled_level_fails(tmp_path, capsys):
    write_steps(tmp_path, damping=[0.8, 0.6, 0.5, 0.35, 0.05])
    code, figures, error = run_main("step", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "step_4.txt" in error and "does not settle" in error


# transconductance and body bias

VCM = np.linspace(0.05, 1.15, 25)


@pytest.mark.parametrize("low, high, expected", [(-0.30, 0.20, 30.0), (0.20, -0.30, 30.0),
                                                  (0.12, 0.18, 18.0), (0.18, 0.12, 18.0)])
def test_gm_deviation_picks_worst_end(low, high, expected):
    gm = np.ones_like(VCM)
    gm[0] += low
    gm[-1] += high
    assert measure.gm_deviation_pct(VCM, 4e-6 * gm) == pytest.approx(expected)


def test_gm_deviation_interpolates_mid_supply():
    vcm = np.linspace(0.05, 1.15, 26)
    gm = 1 + 0.4 * (vcm - 0.6) / 0.55
    assert measure.gm_deviation_pct(vcm[::-1], gm[::-1]) == pytest.approx(40.0)


def test_forward_bias_n_device():
    sn = VCM - 0.35 + 0.1 * (VCM - 0.05)
    sp = VCM + 0.30 - 0.2 * (VCM - 0.05)
    inn = VCM + 0.002
    assert measure.forward_body_bias_mv(VCM, inn, sn, sp) == pytest.approx(352.0)


def test_forward_bias_p_device():
    sn = VCM - 0.30
    sp = VCM + 0.20 + 0.2 * (VCM - 0.05)
    inn = VCM - 0.010
    assert measure.forward_body_bias_mv(VCM, inn, sn, sp) == pytest.approx(430.0)


def test_forward_bias_can_be_negative():
    assert measure.forward_body_bias_mv(VCM, VCM, VCM + 0.1, VCM - 0.2) == pytest.approx(-100.0)


def test_gm_bench(tmp_path, capsys):
    frequency = np.where(np.arange(len(VCM)) % 2, 1e4, 1.25e4)
    gm = 4e-6 * (1 - 0.22 * np.exp(-(VCM - 0.05) / 0.1))
    out = -gm / (2j * np.pi * frequency * 3.3e-12)
    write_wrdata(tmp_path / "gm_ac.txt", [
        ("frequency", frequency), ("vcm", VCM), ("v(out)", out),
        ("v(inp)", np.ones_like(VCM) + 0j), ("v(inn)", np.full_like(VCM, 1e-5) + 0j)])
    write_wrdata(tmp_path / "gm_dc.txt", [
        ("v-sweep", VCM), ("v(inp)", VCM), ("v(inn)", VCM), ("v(xdut.xamp.sn)", VCM - 0.25),
        ("v(xdut.xamp.sp)", VCM + 0.2), ("v(out)", np.full_like(VCM, 0.6))])
    code, figures, _ = run_main("gm", tmp_path, capsys)
    assert code == 0
    expected = 100 * abs(gm[0] / np.interp(0.6, VCM, gm) - 1)
    assert figures["dev_pct"] == pytest.approx([expected], rel=1e-3)
    assert figures["vbs_fwd_mv"] == pytest.approx([250.0])


def test_gm_table_relative_to_mid(tmp_path, capsys):
    frequency = np.full(len(VCM), 1e4)
    gm = 4e-6 * (1 + 0.5 * (VCM - 0.6))
    out = -gm / (2j * np.pi * frequency * 3.3e-12)
    order = np.arange(len(VCM))[::-1]
    write_wrdata(tmp_path / "gm_ac.txt", [
        ("frequency", frequency), ("vcm", VCM[order]), ("v(out)", out[order]),
        ("v(inp)", np.ones_like(VCM) + 0j), ("v(inn)", np.zeros_like(VCM) + 0j)])
    rows = measure.gm_table(str(tmp_path))
    assert [v for v, _ in rows] == pytest.approx(list(VCM))
    assert rows[0][1] == pytest.approx(1 + 0.5 * (VCM[0] - 0.6), rel=1e-6)
    assert rows[-1][1] == pytest.approx(1 + 0.5 * (VCM[-1] - 0.6), rel=1e-6)
    assert measure.main(["measure.py", "gm-table", str(tmp_path)]) == 0
    assert "gm/gm(mid)" in capsys.readouterr().out


def test_gm_table_without_data_fails(tmp_path, capsys):
    assert measure.main(["measure.py", "gm-table", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""


def test_gm_bench_with_short_sweep_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "gm_ac.txt", [
        ("frequency", np.full(5, 1e4)), ("vcm", VCM[:5]), ("v(out)", np.ones(5) + 1j),
        ("v(inp)", np.ones(5) + 0j), ("v(inn)", np.zeros(5) + 0j)])
    write_wrdata(tmp_path / "gm_dc.txt", [
        ("v-sweep", VCM), ("v(inp)", VCM), ("v(inn)", VCM), ("v(xdut.xamp.sn)", VCM),
        ("v(xdut.xamp.sp)", VCM)])
    code, figures, error = run_main("gm", tmp_path, capsys)
    assert code != 0
    assert figures == {}
    assert "rows" in error


# bias current, offset, power

def test_bias_current_either_pin():
    inp = np.array([1e-9, -30e-9, 2e-9])
    inn = np.array([20e-9, -3e-9, 5e-9])
    assert measure.bias_current_na(inp, inn) == pytest.approx(30.0)
    assert measure.bias_current_na(inn, inp) == pytest.approx(30.0)
    assert measure.bias_current_na(inp / 3, inn) == pytest.approx(20.0)


def test_ibias_bench(tmp_path, capsys):
    vcm = np.linspace(0.05, 1.15, 41)
    write_wrdata(tmp_path / "ibias.txt", [
        ("v-sweep", vcm), ("v(vinp)", vcm), ("v(out)", vcm),
        ("i(vin)", 1e-9 * (vcm - 0.6) * 20), ("i(vfb)", -1e-9 * (vcm - 0.6) * 30)])
    code, figures, _ = run_main("ibias", tmp_path, capsys)
    assert code == 0
    assert figures["ib_na"] == pytest.approx([16.5])


def test_offset_sign():
    time = np.linspace(0, 200e-6, 201)
    out = 0.6 - 0.007 * (1 - np.exp(-time / 10e-6))
    assert measure.offset_mv(time, out, np.full_like(time, 0.6), 200e-6) == pytest.approx(-7.0, abs=1e-6)
    assert measure.offset_mv(time, 1.2 - out, np.full_like(time, 0.6), 200e-6) == pytest.approx(7.0, abs=1e-6)


def test_offset_of_a_short_trace_fails():
    time = np.linspace(0, 120e-6, 121)
    with pytest.raises(measure.MeasureError):
        measure.offset_mv(time, time * 0, time * 0, 200e-6)


def test_window_mean_weights_time():
    time = np.array([0, 200e-6, 250e-6, 250.001e-6, 260e-6, 300e-6])
    values = np.array([9.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    assert measure.window_mean(time, values, 200e-6, 300e-6) == pytest.approx(2.0, abs=1e-4)


def test_power_bench(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 3001)
    current = np.where(time < 250e-6, 4e-6, 6e-6)
    write_wrdata(tmp_path / "power.txt", [
        ("time", time), ("v(vs)", np.full_like(time, 1.2)), ("i(vsup)", -current),
        ("i(vsref)", np.full_like(time, 100.6e-9))])
    code, figures, _ = run_main("power", tmp_path, capsys)
    assert code == 0
    assert figures["p_uw"] == pytest.approx([6.0], rel=2e-3)
    assert figures["iref_na"] == pytest.approx([100.6])


# command line

def test_missing_file_prints_nothing(tmp_path, capsys):
    code, figures, error = run_main("power", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "power.txt" in error


def test_garbled_file_prints_nothing(tmp_path, capsys):
    (tmp_path / "offset.txt").write_text((CASES / "garbled.txt").read_text())
    code, figures, error = run_main("offset", tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "not a number" in error


def test_unknown_bench_and_no_folder(monkeypatch, capsys):
    assert measure.main(["measure.py", "absent", "."]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "power"]) == 1
    assert capsys.readouterr().out == ""


# overdrive

OVERDRIVE_VD = np.linspace(0, 1.2, 101)
SATURATION = 1e-14
EMISSION = 0.05


def diode(vd):
    return SATURATION * (np.exp(vd / EMISSION) - 1)


def diode_through(vd, resistance):
    """Current of the diode driven through a series resistance, by bisection on each point."""
    low = np.zeros_like(vd)
    high = diode(vd)
    for _ in range(200):
        middle = 0.5 * (low + high)
        over = middle > diode(vd - middle * resistance)
        high = np.where(over, middle, high)
        low = np.where(over, low, middle)
    return 0.5 * (low + high)


def write_overdrive(folder, direct, resistive, vd=OVERDRIVE_VD):
    write_wrdata(folder / "overdrive.txt", [("vd", vd), ("iin_0ohm", direct), ("iin_10k", resistive)])


def test_overdrive_diode(tmp_path, capsys):
    # 1 uA at 50 mV * ln(1 + 1e8) = 921.03 mV, so 278.97 kohm drops the rest of 1.2 V
    write_overdrive(tmp_path, diode(OVERDRIVE_VD), diode_through(OVERDRIVE_VD, 10e3))
    code, figures, _ = run_main("overdrive", tmp_path, capsys)
    assert code == 0
    assert figures["vd_max_mv"] == pytest.approx([921.03], abs=0.05)
    assert figures["rs_min_kohm"] == pytest.approx([278.97], abs=0.05)
    assert figures["iin_max_ua_0ohm"] == pytest.approx([1e6 * diode(1.2)], rel=1e-5)
    assert figures["iin_max_ua_10k"] == pytest.approx([1e6 * diode_through(np.array([1.2]), 10e3)[0]],
                                                      rel=1e-5)
    assert 10 < figures["iin_max_ua_10k"][0] < 20


def test_overdrive_series_resistance_holds_the_limit():
    _, resistance = measure.overdrive_limits(OVERDRIVE_VD, diode(OVERDRIVE_VD), 1e-6)
    assert diode_through(np.array([1.2]), resistance)[0] == pytest.approx(1e-6, rel=1e-3)
    assert diode_through(np.array([1.2]), resistance / 2)[0] > 1.5e-6


@pytest.mark.parametrize("order", [1, -1])
def test_overdrive_columns_keep_their_names(tmp_path, capsys, order):
    low = diode(np.maximum(OVERDRIVE_VD - 0.1, 0))
    high = diode(OVERDRIVE_VD)
    direct, resistive = (high, low)[::order]
    write_overdrive(tmp_path, direct, resistive)
    code, figures, _ = run_main("overdrive", tmp_path, capsys)
    assert code == 0
    assert figures["iin_max_ua_0ohm"] == pytest.approx([1e6 * np.max(direct)], rel=1e-5)
    assert figures["iin_max_ua_10k"] == pytest.approx([1e6 * np.max(resistive)], rel=1e-5)
    assert figures["vd_max_mv"] == pytest.approx([921.03 + (0 if order == 1 else 100)], abs=0.05)


@pytest.mark.parametrize("peak", [10, 90])
def test_overdrive_largest_current_anywhere(tmp_path, capsys, peak):
    direct = np.full_like(OVERDRIVE_VD, 20e-9)
    direct[peak] = 0.6e-6
    resistive = np.full_like(OVERDRIVE_VD, 20e-9)
    resistive[100 - peak] = 0.3e-6
    write_overdrive(tmp_path, direct, resistive)
    code, figures, _ = run_main("overdrive", tmp_path, capsys)
    assert code == 0
    assert figures["iin_max_ua_0ohm"] == pytest.approx([0.6])
    assert figures["iin_max_ua_10k"] == pytest.approx([0.3])


def test_overdrive_within_the_limit_gives_the_full_supply(tmp_path, capsys):
    # a pin current held under the tail current never reaches the limit
    direct = 80e-9 * OVERDRIVE_VD / 1.2
    write_overdrive(tmp_path, direct, direct * 0.99)
    code, figures, _ = run_main("overdrive", tmp_path, capsys)
    assert code == 0
    assert figures["iin_max_ua_0ohm"] == pytest.approx([0.08])
    assert figures["vd_max_mv"] == pytest.approx([1200.0])
    assert figures["rs_min_kohm"] == pytest.approx([0.0])


def test_overdrive_takes_the_first_crossing():
    current = np.where((OVERDRIVE_VD > 0.5) & (OVERDRIVE_VD < 0.7), 2e-6, 0.5e-6)
    largest, resistance = measure.overdrive_limits(OVERDRIVE_VD, current, 1e-6)
    crossing = 0.492 + 0.012 * np.log(2) / np.log(4)
    assert largest == pytest.approx(crossing)
    assert resistance == pytest.approx((1.2 - crossing) / 1e-6)


def test_overdrive_over_the_limit_at_zero_fails():
    with pytest.raises(measure.MeasureError, match="start of the sweep"):
        measure.overdrive_limits(OVERDRIVE_VD, np.full_like(OVERDRIVE_VD, 2e-6), 1e-6)


def overdrive_failure(folder, capsys):
    return bench_failure("overdrive", folder, capsys)


def test_overdrive_missing_file_fails(tmp_path, capsys):
    assert "overdrive.txt" in overdrive_failure(tmp_path, capsys)


def test_overdrive_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "overdrive.txt").write_text((CASES / "overdrive_garbled.txt").read_text())
    assert "not a number" in overdrive_failure(tmp_path, capsys)


def test_overdrive_missing_column_fails(tmp_path, capsys):
    (tmp_path / "overdrive.txt").write_text((CASES / "overdrive_one_source.txt").read_text())
    assert "iin_10k" in overdrive_failure(tmp_path, capsys)


def test_overdrive_short_sweep_fails(tmp_path, capsys):
    write_overdrive(tmp_path, diode(OVERDRIVE_VD[:60]), diode(OVERDRIVE_VD[:60]), vd=OVERDRIVE_VD[:60])
    assert "rows" in overdrive_failure(tmp_path, capsys)


def test_overdrive_falling_sweep_fails(tmp_path, capsys):
    vd = OVERDRIVE_VD[::-1]
    write_overdrive(tmp_path, diode(vd), diode(vd), vd=vd)
    assert "does not rise" in overdrive_failure(tmp_path, capsys)


def test_overdrive_signed_current_fails(tmp_path, capsys):
    write_overdrive(tmp_path, -diode(OVERDRIVE_VD), diode(OVERDRIVE_VD))
    assert "negative" in overdrive_failure(tmp_path, capsys)


# input capacitance

CIN_FREQUENCY = np.array([1e3, 1e4, 1e5])
CIN_SOURCE = 10e3


def pin_response(capacitance, conductance=20e-12, source=CIN_SOURCE):
    """Voltage at a pin and current into it, driven with 1 V through source ohms."""
    admittance = conductance + 2j * np.pi * CIN_FREQUENCY * np.asarray(capacitance)
    voltage = 1 / (1 + admittance * source)
    return voltage, voltage * admittance


def write_cin(folder, plus, minus, source=CIN_SOURCE, frequency=CIN_FREQUENCY,
              operating=(1.2, 0.6, 0.603)):
    voltage_p, current_p = pin_response(plus, source=source)
    voltage_n, current_n = pin_response(minus, source=source)
    rows = slice(0, len(frequency))
    write_wrdata(folder / "cin.txt", [
        ("frequency", frequency), ("v(inp)", voltage_p[rows]), ("v(inn)", voltage_n[rows]),
        ("i(vsinp)", current_p[rows]), ("i(vsinn)", current_n[rows])])
    supply, inp, inn = operating
    write_wrdata(folder / "cin_op.txt", [
        ("vs", [supply]), ("v(vs)", [supply]), ("v(inp)", [inp]), ("v(inn)", [inn]), ("v(out)", [inn])])


def test_pin_capacitance_uses_the_pin_voltage():
    # behind 100 Mohm, dividing by the 1 V drive instead would read 15 % low at 1 kHz
    voltage, current = pin_response(650e-15, source=100e6)
    assert np.imag(current[0]) / (2 * np.pi * 1e3) == pytest.approx(555.2e-15, rel=1e-3)
    capacitance = measure.pin_capacitance(CIN_FREQUENCY, current, voltage)
    assert capacitance == pytest.approx(np.full(3, 650e-15), rel=1e-9)


def test_pin_capacitance_sign():
    voltage, current = pin_response(650e-15)
    assert measure.pin_capacitance(CIN_FREQUENCY, np.conj(current), np.conj(voltage)) == pytest.approx(
        np.full(3, -650e-15), rel=1e-9)


def test_pin_capacitance_without_signal_fails():
    with pytest.raises(measure.MeasureError, match="no signal"):
        measure.pin_capacitance(CIN_FREQUENCY, np.ones(3) * 1j, np.zeros(3) + 0j)


@pytest.mark.parametrize("plus, minus", [(650e-15, 600e-15), (600e-15, 650e-15)])
def test_cin_bench(tmp_path, capsys, plus, minus):
    write_cin(tmp_path, plus, minus)
    code, figures, _ = run_main("cin", tmp_path, capsys)
    assert code == 0
    assert figures["cinp_ff"] == pytest.approx([1e15 * plus], rel=1e-6)
    assert figures["cinn_ff"] == pytest.approx([1e15 * minus], rel=1e-6)
    assert figures["diff_pct"] == pytest.approx([8.0], rel=1e-6)
    assert figures["flat_pct"][0] < 1e-6


@pytest.mark.parametrize("pin", [0, 1])
def test_cin_flatness_either_pin(tmp_path, capsys, pin):
    # 3 % more at 100 kHz on one pin, 1 % less at 1 kHz on the other
    drifting = np.array([650e-15, 650e-15, 669.5e-15])
    sagging = np.array([594e-15, 600e-15, 600e-15])
    write_cin(tmp_path, *((drifting, sagging) if pin == 0 else (sagging, drifting)))
    code, figures, _ = run_main("cin", tmp_path, capsys)
    assert code == 0
    assert figures["flat_pct"] == pytest.approx([3.0], rel=1e-6)
    assert figures["diff_pct"] == pytest.approx([8.0], rel=1e-6)


def test_cin_reads_the_deck_output(tmp_path, capsys):
    (tmp_path / "cin.txt").write_text((CASES / "cin_tt.txt").read_text())
    (tmp_path / "cin_op.txt").write_text((CASES / "cin_op_tt.txt").read_text())
    code, figures, _ = run_main("cin", tmp_path, capsys)
    assert code == 0
    assert figures["cinp_ff"] == pytest.approx([672.89], abs=0.01)
    assert figures["cinn_ff"] == pytest.approx([613.28], abs=0.01)
    assert figures["diff_pct"] == pytest.approx([9.27], abs=0.01)


def cin_failure(folder, capsys):
    return bench_failure("cin", folder, capsys)


def test_cin_swapped_imaginary_part_fails(tmp_path, capsys):
    write_cin(tmp_path, 650e-15, 600e-15)
    text = (CASES / "cin_tt.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        for column in (2, 4, 6, 8):
            row[column] = str(-float(row[column]))
    (tmp_path / "cin.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    assert "reads no capacitance" in cin_failure(tmp_path, capsys)


@pytest.mark.parametrize("name", ["cin.txt", "cin_op.txt"])
def test_cin_missing_file_fails(tmp_path, capsys, name):
    write_cin(tmp_path, 650e-15, 600e-15)
    (tmp_path / name).unlink()
    assert name in cin_failure(tmp_path, capsys)


@pytest.mark.parametrize("case, reason", [
    ("cin_garbled.txt", "not a number"),
    ("cin_ragged.txt", "fields"),
    ("cin_not_finite.txt", "NaN or infinite"),
    ("empty.txt", "empty"),
])
def test_cin_bad_file_fails(tmp_path, capsys, case, reason):
    write_cin(tmp_path, 650e-15, 600e-15)
    (tmp_path / "cin.txt").write_text((CASES / case).read_text())
    assert reason in cin_failure(tmp_path, capsys)


def test_cin_missing_frequency_fails(tmp_path, capsys):
    write_cin(tmp_path, 650e-15, 600e-15, frequency=np.array([1e3, 2e4, 1e5]))
    assert "no point at 1e+04 Hz" in cin_failure(tmp_path, capsys)


def test_cin_short_sweep_fails(tmp_path, capsys):
    write_cin(tmp_path, 650e-15, 600e-15, frequency=CIN_FREQUENCY[:2])
    assert "rows" in cin_failure(tmp_path, capsys)


@pytest.mark.parametrize("operating", [(1.2, 0.55, 0.55), (1.2, 0.6, 1.19)])
def test_cin_off_mid_supply_fails(tmp_path, capsys, operating):
    write_cin(tmp_path, 650e-15, 600e-15, operating=operating)
    assert "not at mid-supply" in cin_failure(tmp_path, capsys)
