import numpy as np
import pytest
import scipy.optimize

import benchtools
from benchtools import CASES, measure, second_order_step, write_wrdata


def run_main(folder, capsys):
    return benchtools.run_main("gain2", folder, capsys)


# second-order loop

def settle_answer(zeta, natural, band=0.01):
    """Last exit from +-band, solved on the closed form."""
    omega = 2 * np.pi * natural
    damped = omega * np.sqrt(1 - zeta ** 2)
    last = int(np.floor(np.log(1 / band) * damped / (zeta * omega * np.pi)))
    start = last * np.pi / damped
    zero = ((last + 1) * np.pi - np.arccos(zeta)) / damped

    def error(t):
        return np.exp(-zeta * omega * t) / np.sqrt(1 - zeta ** 2) * abs(np.sin(damped * t + np.arccos(zeta))) - band

    return scipy.optimize.brentq(error, start, zero, xtol=1e-12)


def damping_for(overshoot_pct):
    logarithm = np.log(overshoot_pct / 100)
    return -logarithm / np.sqrt(np.pi ** 2 + logarithm ** 2)


TIME = np.linspace(0, 160e-6, 4001)
MID = 0.6
NATURAL = 100e3
RESISTANCES = [100e3, 220e3, 470e3, 680e3, 1e6, 2.2e6, 4.7e6, 10e6]
CF = 600e-15


def power_law(crossing, resistances=RESISTANCES):
    """Overshoots proportional to Rf, passing 10 % at crossing."""
    return [10 * r / crossing for r in resistances]


def step_run(zeta, natural=NATURAL):
    source = MID + 0.01 * np.clip((TIME - 10e-6) / 100e-9, 0, 1)
    # a little short of a gain of 2, as a loop of finite gain is
    out = MID + 0.002 + 0.02 * 0.9995 * second_order_step(TIME - 10e-6, zeta, natural)
    return source, out


def write_run(folder, index, resistance, capacitance, source, out):
    write_wrdata(folder / f"gain2_{index}.txt",
                 [("time", TIME), ("v(out)", out), ("v(vinp)", source),
                  ("rf", np.full_like(TIME, resistance)), ("cf", np.full_like(TIME, capacitance))])


def write_sweep(folder, overshoots, order=1, compensated_zeta=0.9, dampings=None):
    """The uncompensated runs in the given order of Rf, then the run with Cf."""
    if dampings is None:
        dampings = [damping_for(value) for value in overshoots]
    runs = list(zip(RESISTANCES, dampings))[::order]
    runs.append((RESISTANCES[-1], compensated_zeta))
    for index, (resistance, zeta) in enumerate(runs):
        capacitance = CF if index == len(runs) - 1 else 0.0
        write_run(folder, index, resistance, capacitance, *step_run(zeta))


# ringing and the largest resistance

def test_ring_frequency_of_a_light_damping():
    time = np.linspace(0, 150e-6, 15001)
    error = second_order_step(time, 0.1, 50e3) - 1
    assert measure.ring_frequency(time, error, 0.01) == pytest.approx(50e3 * np.sqrt(1 - 0.01), rel=1e-4)


def test_no_ringing_when_damped():
    time = np.linspace(0, 150e-6, 15001)
    error = second_order_step(time, 0.65, 100e3) - 1
    assert measure.ring_frequency(time, error, 0.01) is None


@pytest.mark.parametrize("order", [1, -1])
def test_largest_resistance_between_its_neighbours(order):
    # 8 % at 680 kohm and 12.5 % at 1 Mohm: 10 % falls halfway in log-log, at sqrt(680k * 1M)
    overshoots = [1, 2, 4, 8, 12.5, 30, 50, 9]
    rmax = measure.largest_resistance(RESISTANCES[::order], overshoots[::order], 10)
    assert rmax == pytest.approx(np.sqrt(680e3 * 1e6), rel=1e-9)


def test_largest_resistance_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="stays within"):
        measure.largest_resistance(RESISTANCES, [1, 2, 3, 4, 5, 6, 7, 8], 10)
    with pytest.raises(measure.MeasureError, match="start of the sweep"):
        measure.largest_resistance(RESISTANCES, [11, 12, 13, 14, 15, 16, 17, 18], 10)


# bench

@pytest.mark.parametrize("order", [1, -1])
def test_gain2_bench(tmp_path, capsys, order):
    overshoots = power_law(1.5e6)
    write_sweep(tmp_path, overshoots, order)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0

    zeta_1meg = damping_for(overshoots[4])
    zeta_10meg = damping_for(overshoots[7])
    assert figures["overshoot_1meg_pct"] == pytest.approx([overshoots[4]], abs=0.01)
    assert figures["settle_1meg_us"] == pytest.approx([1e6 * settle_answer(zeta_1meg, NATURAL)], abs=0.01)
    assert figures["settled_1meg"] == [1]
    assert "ring_1meg_khz" not in figures
    assert figures["overshoot_10meg_pct"] == pytest.approx([overshoots[7]], abs=0.01)
    assert figures["settle_10meg_us"] == pytest.approx([1e6 * settle_answer(zeta_10meg, NATURAL)], abs=0.01)
    assert figures["settled_10meg"] == [1]
    assert figures["ring_10meg_khz"] == pytest.approx([1e-3 * NATURAL * np.sqrt(1 - zeta_10meg ** 2)], rel=1e-4)
    assert figures["cf_ff"] == pytest.approx([600])
    assert figures["overshoot_10meg_cf_pct"] == pytest.approx([100 * np.exp(-np.pi * 0.9 / np.sqrt(1 - 0.81))],
                                                              abs=0.01)
    assert figures["settle_10meg_cf_us"] == pytest.approx([1e6 * settle_answer(0.9, NATURAL)], abs=0.01)
    assert figures["rmax_kohm"] == pytest.approx([1500], rel=1e-4)
    assert figures["rf_kohm"] == pytest.approx([1e-3 * r for r in RESISTANCES])
    assert figures["overshoot_pct"] == pytest.approx(overshoots, abs=0.01)
    assert figures["settled"] == [1] * len(RESISTANCES)


def test_gain2_bench_known_crossing(tmp_path, capsys):
    write_sweep(tmp_path, [1, 2, 4, 8, 12.5, 30, 50, 70], order=-1)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["rmax_kohm"] == pytest.approx([1e-3 * np.sqrt(680e3 * 1e6)], rel=1e-3)


def test_gain2_bench_unsettled_run_is_a_figure(tmp_path, capsys):
    # 100 kHz fits the last 20 us twice, so the mean there is the final value
    dampings = [damping_for(value) for value in power_law(1.5e6)]
    dampings[-1] = 0.01
    write_sweep(tmp_path, None, dampings=dampings)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["settled_10meg"] == [0]
    assert figures["settle_10meg_us"] == pytest.approx([150])
    assert figures["overshoot_10meg_pct"] == pytest.approx([100 * np.exp(-np.pi * 0.01 / np.sqrt(1 - 1e-4))],
                                                           abs=0.5)
    assert figures["ring_10meg_khz"] == pytest.approx([100 * np.sqrt(1 - 1e-4)], rel=1e-4)
    assert figures["settled"][-1] == 0
    assert figures["settled_10meg_cf"] == [1]


def gain2_failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


def test_gain2_bench_missing_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    (tmp_path / "gain2_8.txt").unlink()
    assert "gain2_8.txt" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_garbled_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    (tmp_path / "gain2_3.txt").write_text((CASES / "garbled.txt").read_text())
    assert "not a number" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_missing_vector_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    source, out = step_run(0.5)
    write_wrdata(tmp_path / "gain2_2.txt", [("time", TIME), ("v(out)", out), ("v(vinp)", source)])
    assert "no vector rf" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_short_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    source, out = step_run(0.5)
    keep = TIME <= 120e-6
    write_wrdata(tmp_path / "gain2_5.txt",
                 [("time", TIME[keep]), ("v(out)", out[keep]), ("v(vinp)", source[keep]),
                  ("rf", np.full(keep.sum(), RESISTANCES[5])), ("cf", np.zeros(keep.sum()))])
    assert "covers" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_no_output_step_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    source, _ = step_run(0.5)
    write_run(tmp_path, 4, 1e6, 0.0, source, np.full_like(TIME, MID))
    assert "output moves" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_follower_step_fails(tmp_path, capsys):
    # a gain of 1 where 2 is wired
    write_sweep(tmp_path, power_law(1.5e6))
    source, out = step_run(0.5)
    write_run(tmp_path, 4, 1e6, 0.0, source, MID + (out - MID) / 2)
    assert "output moves" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_output_moving_before_the_step_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    source, out = step_run(0.5)
    write_run(tmp_path, 7, 10e6, 0.0, source, out + 0.002 * np.exp(-TIME / 3e-6))
    assert "before the step" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_runs_at_one_resistance_fail(tmp_path, capsys):
    # a deck whose alterparam did not take leaves every run at the first value
    write_sweep(tmp_path, power_law(1.5e6))
    for index in range(8):
        write_run(tmp_path, index, RESISTANCES[0], 0.0, *step_run(0.5))
    assert "runs without Cf" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_without_cf_run_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    write_run(tmp_path, 8, 10e6, 0.0, *step_run(0.9))
    assert "runs without Cf" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_cf_on_the_wrong_resistance_fails(tmp_path, capsys):
    write_sweep(tmp_path, power_law(1.5e6))
    write_run(tmp_path, 8, 1e6, CF, *step_run(0.9))
    assert "with Cf" in gain2_failure(tmp_path, capsys)


def test_gain2_bench_crossing_outside_the_sweep_fails(tmp_path, capsys):
    write_sweep(tmp_path, [1, 1.5, 2, 3, 4, 5, 6, 8])
    assert "stays within" in gain2_failure(tmp_path, capsys)
