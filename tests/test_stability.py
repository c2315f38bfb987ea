import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, second_order_step, write_wrdata

LEVELS = np.linspace(0.05, 1.15, 9)
FREQUENCY = np.logspace(-1, 8, 361)


def failure(bench, folder, capsys):
    code, figures, error = benchtools.run_main(bench, folder, capsys)
    assert code == 1
    assert figures == {}
    return error


# closed-loop peaking

def second_order(frequency, quality, natural=1e6):
    s = 1j * frequency / natural
    return 1 / (1 + s / quality + s * s)


def second_order_peak_db(quality):
    """Resonant peak of a second-order low pass, 0 dB for quality at or under 1/sqrt(2)."""
    if quality <= 1 / np.sqrt(2):
        return 0.0
    return 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))


def test_second_order_peak_values():
    # Q = 2: 2 / sqrt(15/16) = 2.0656, 6.30 dB; Q = 1: 1 / sqrt(3/4), 1.25 dB
    assert second_order_peak_db(2.0) == pytest.approx(6.30, abs=0.01)
    assert second_order_peak_db(1.0) == pytest.approx(1.25, abs=0.01)


@pytest.mark.parametrize("quality", [0.5, 0.9, 1.0, 2.0, 5.0])
def test_peaking_of_a_second_order_response(quality):
    response = second_order(FREQUENCY, quality)
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(second_order_peak_db(quality), abs=0.05)
    assert measure.rise_db(FREQUENCY, response) == pytest.approx(second_order_peak_db(quality), abs=0.05)


def test_no_peaking_gives_zero():
    response = 1 / (1 + 1j * FREQUENCY / 200e3)
    assert measure.peaking_db(FREQUENCY, response) == 0.0
    assert measure.rise_db(FREQUENCY, response) == 0.0


def late_resonance():
    """Flat to 100 kHz, down to 0.1 at 1 MHz, back up to 0.3 at 5.01 MHz and down again."""
    x = np.log10(FREQUENCY)
    decibels = np.interp(x, [-1, 5, 6, 6.7, 8], [0, 0, -20, -20 * np.log10(1 / 0.3), -60])
    return 10 ** (decibels / 20) * np.exp(-1j * FREQUENCY / 1e6)


def test_resonance_under_the_low_frequency_value():
    # peaking sees nothing; the rise from 0.1 to 0.3 is 9.54 dB
    response = late_resonance()
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(0.0, abs=1e-9)
    assert measure.rise_db(FREQUENCY, response) == pytest.approx(9.54, abs=0.01)


def test_peaking_of_a_dead_response_fails():
    with pytest.raises(measure.MeasureError, match="no response"):
        measure.peaking_db(FREQUENCY, np.zeros_like(FREQUENCY) + 0j)


def write_peaking(folder, responses, levels=LEVELS, frequency=FREQUENCY):
    columns = {"frequency": [], "vcm": [], "v(out)": [], "v(vinp)": []}
    for level, response in zip(levels, responses):
        columns["frequency"].append(frequency)
        columns["vcm"].append(np.full_like(frequency, level))
        columns["v(out)"].append(0.5j * response)
        columns["v(vinp)"].append(np.full_like(frequency, 0.5j, dtype=complex))
    write_wrdata(folder / "peaking_ac.txt", [(name, np.concatenate(values)) for name, values in columns.items()])


QUALITIES = [0.5, 0.6, 0.8, 1.0, 2.0, 1.2, 0.7, 0.9, 0.55]


@pytest.mark.parametrize("order", [1, -1])
def test_peaking_bench(tmp_path, capsys, order):
    qualities = QUALITIES[::order]
    write_peaking(tmp_path, [second_order(FREQUENCY, quality) for quality in qualities])
    code, figures, _ = benchtools.run_main("peaking", tmp_path, capsys)
    assert code == 0
    expected = [second_order_peak_db(quality) for quality in qualities]
    assert figures["peak_db"] == pytest.approx(expected, abs=0.05)
    assert figures["rise_db"] == pytest.approx(expected, abs=0.05)
    assert max(figures["peak_db"]) == pytest.approx(6.30, abs=0.05)
    assert figures["vcm_level_mv"] == pytest.approx(1e3 * LEVELS)


def test_peaking_bench_sees_a_late_resonance(tmp_path, capsys):
    responses = [second_order(FREQUENCY, 0.6)] * 9
    responses[6] = late_resonance()
    write_peaking(tmp_path, responses)
    code, figures, _ = benchtools.run_main("peaking", tmp_path, capsys)
    assert code == 0
    assert figures["peak_db"][6] == pytest.approx(0.0, abs=1e-6)
    assert figures["rise_db"][6] == pytest.approx(9.54, abs=0.01)


def test_peaking_bench_low_gain_fails(tmp_path, capsys):
    responses = [second_order(FREQUENCY, 0.6)] * 9
    responses[2] = 0.3 * responses[2]
    write_peaking(tmp_path, responses)
    assert "follower gain 0.3" in failure("peaking", tmp_path, capsys)


def test_peaking_bench_missing_level_fails(tmp_path, capsys):
    write_peaking(tmp_path, [second_order(FREQUENCY, 0.6)] * 8, levels=LEVELS[:8])
    assert "8 input levels, 9 needed" in failure("peaking", tmp_path, capsys)


def test_peaking_bench_coarse_sweep_fails(tmp_path, capsys):
    coarse = np.logspace(-1, 8, 181)
    write_peaking(tmp_path, [second_order(coarse, 0.6)] * 9, frequency=coarse)
    assert "short" in failure("peaking", tmp_path, capsys)


def test_peaking_bench_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "peaking_ac.txt").write_text((CASES / "peaking_ac_garbled.txt").read_text())
    assert "not a number" in failure("peaking", tmp_path, capsys)


# kicked follower

def test_ratio_of_a_decaying_sine():
    # peaks of exp(-a t) sin(w t) half a period apart fall by exp(-a pi / w)
    time = np.linspace(0, 8e-6, 16001)
    decay = 2e5
    omega = 2 * np.pi * 6.4e6
    peaks = measure.half_cycle_peaks(time, 1e-3 * np.exp(-decay * time) * np.sin(omega * time))
    assert measure.ring_ratio(peaks, 10e-6) == pytest.approx(np.exp(-decay * np.pi / omega), abs=1e-4)
    assert np.exp(-decay * np.pi / omega) == pytest.approx(0.9845, abs=1e-4)


def test_ratio_of_a_growing_sine_under_an_offset():
    # the offset moves every peak but no swing
    time = np.linspace(0, 8e-6, 16001)
    omega = 2 * np.pi * 6.4e6
    deviation = 50e-6 + 1e-4 * np.exp(3e5 * time) * np.sin(omega * time)
    peaks = measure.half_cycle_peaks(time, deviation)
    assert measure.ring_ratio(peaks, 10e-6) == pytest.approx(np.exp(3e5 * np.pi / omega), abs=1e-4)
    assert measure.ring_ratio(peaks, 10e-6) > 1


def test_ratio_skips_swings_under_the_floor_before_the_run():
    # swings 1.5, 3, 6 (under 10 uV), then 12, 24, 48, 96 uV
    peaks = 1e-6 * np.array([1, -2, 4, -8, 16, -32, 64, -128])
    assert measure.ring_ratio(peaks, 10e-6) == pytest.approx(2.0)


def test_ratio_run_ends_under_the_floor():
    # swings 75, 37.5, 18.75, then 7.25 uV and a late 100 uV that the run does not reach
    peaks = 1e-6 * np.array([100, -50, 25, -12.5, 2, -198])
    assert measure.ring_ratio(peaks, 10e-6) == pytest.approx(0.5)


def test_ratio_with_fewer_than_two_swings_is_zero():
    assert measure.ring_ratio(1e-6 * np.array([40, -1, 1, -1]), 10e-6) == 0.0
    assert measure.ring_ratio(np.array([1e-4]), 10e-6) == 0.0
    assert measure.ring_ratio(np.array([]), 10e-6) == 0.0


def test_half_cycle_peaks_leave_out_the_open_ends():
    deviation = np.array([-1.0, -2.0, 0.5, 3.0, 1.0, -0.5, -4.0, 2.0])
    assert measure.half_cycle_peaks(np.arange(8.0), deviation) == pytest.approx([3.0, -4.0])


KICK = measure.RING_KICK
STOP = measure.RING_STOP
SINE = 2 * np.pi * 6.4e6


def ring_trace(level, ring=None, step=1e-9, kick=1e-3):
    """A follower at level kicked by kick, its step second order at 200 kHz with damping 0.7, and
    ring an (amplitude, rate) pair of a 6.4 MHz sine from the kick."""
    time = np.arange(0, STOP + step / 2, step)
    source = level + kick * np.clip((time - KICK) / measure.RING_EDGE, 0, 1)
    out = level + kick * second_order_step(time - KICK, 0.7, 200e3)
    if ring is not None:
        amplitude, rate = ring
        after = np.maximum(time - KICK, 0)
        out = out + np.where(time > KICK, amplitude * np.exp(rate * after) * np.sin(SINE * after), 0)
    return time, out, source


def write_rings(folder, rings=(), levels=LEVELS, supply=1.2, step=1e-9, kick=1e-3, count=9):
    rings = dict(rings)
    for index, level in enumerate(levels[:count]):
        time, out, source = ring_trace(level, rings.get(index), step, kick)
        write_wrdata(folder / f"ring_{index}.txt", [
            ("time", time), ("vcm", np.full_like(time, level)), ("v(vs)", np.full_like(time, supply)),
            ("v(out)", out), ("v(vinp)", source)])


GROWING = (1e-6, np.log(5e4) / 8e-6)
DECAYING = (0.5e-3, -2e5)


def late_pp(amplitude, rate):
    """Peak-to-peak of a ringing sine over the late window, sampled finely."""
    time = np.linspace(STOP - measure.RING_WINDOW, STOP, 200001) - KICK
    return np.ptp(amplitude * np.exp(rate * time) * np.sin(SINE * time))


@pytest.mark.parametrize("growing, decaying", [(2, 6), (6, 2)])
def test_ring_bench(tmp_path, capsys, growing, decaying):
    write_rings(tmp_path, {growing: GROWING, decaying: DECAYING})
    code, figures, _ = benchtools.run_main("ring", tmp_path, capsys)
    assert code == 0
    assert figures["vcm_level_mv"] == pytest.approx(1e3 * LEVELS)

    # the growing sine reaches 50 mV at the stop; the decaying one is 0.151 mV 6 us after the kick
    pp = figures["ring_pp_mv"]
    assert pp[growing] == pytest.approx(1e3 * late_pp(*GROWING), rel=0.01)
    assert pp[growing] > 80
    assert pp[decaying] == pytest.approx(1e3 * late_pp(*DECAYING), rel=0.03)
    assert pp[decaying] == pytest.approx(0.30, abs=0.01)
    quiet = [value for index, value in enumerate(pp) if index not in (growing, decaying)]
    assert max(quiet) < 0.01

    ratio = figures["ring_ratio"]
    assert ratio[growing] == pytest.approx(np.exp(GROWING[1] * np.pi / SINE), abs=0.002)
    assert ratio[growing] > 1.1
    assert ratio[decaying] == pytest.approx(np.exp(DECAYING[1] * np.pi / SINE), abs=0.002)
    assert ratio[decaying] < 1
    assert [value for index, value in enumerate(ratio) if index not in (growing, decaying)] == [0.0] * 7


def test_ring_of_a_lightly_damped_step(tmp_path, capsys):
    # damping 0.2: each half-cycle of the step's ringing is exp(-0.2 pi / sqrt(0.96)) = 0.527 of the last
    write_rings(tmp_path)
    time, _, _ = ring_trace(LEVELS[4])
    write_one_ring(tmp_path, 4, LEVELS[4] + 1e-3 * second_order_step(time - KICK, 0.2, 1e6))
    code, figures, _ = benchtools.run_main("ring", tmp_path, capsys)
    assert code == 0
    assert figures["ring_ratio"][4] == pytest.approx(0.527, abs=0.005)


def write_one_ring(folder, index, out, time=None, source=None):
    if time is None:
        time, _, source = ring_trace(LEVELS[index])
    write_wrdata(folder / f"ring_{index}.txt", [
        ("time", time), ("vcm", np.full_like(time, LEVELS[index])), ("v(vs)", np.full_like(time, 1.2)),
        ("v(out)", out), ("v(vinp)", source)])


def test_ring_stuck_output_fails(tmp_path, capsys):
    write_rings(tmp_path)
    time, _, _ = ring_trace(LEVELS[7])
    write_one_ring(tmp_path, 7, np.full_like(time, LEVELS[7] - 0.001))
    assert "mV for the 1 mV kick" in failure("ring", tmp_path, capsys)


def test_ring_output_off_its_level_fails(tmp_path, capsys):
    write_rings(tmp_path)
    time, out, _ = ring_trace(LEVELS[7])
    write_one_ring(tmp_path, 7, out - 0.2)
    assert "output at 0.8125 V at the operating point" in failure("ring", tmp_path, capsys)


def test_ring_coarse_steps_fail(tmp_path, capsys):
    write_rings(tmp_path, step=2e-9)
    assert "time steps up to 2 ns" in failure("ring", tmp_path, capsys)


def test_ring_without_a_kick_fails(tmp_path, capsys):
    write_rings(tmp_path, kick=0.0)
    assert "input moves 0 mV at the kick" in failure("ring", tmp_path, capsys)


def test_ring_missing_level_fails(tmp_path, capsys):
    write_rings(tmp_path, count=8)
    assert "ring_8.txt" in failure("ring", tmp_path, capsys)


def test_ring_levels_off_the_supply_fail(tmp_path, capsys):
    write_rings(tmp_path, supply=1.3)
    assert "not 9 even steps" in failure("ring", tmp_path, capsys)


def test_ring_short_trace_fails(tmp_path, capsys):
    write_rings(tmp_path)
    time, out, source = ring_trace(LEVELS[3])
    keep = time < 6e-6
    write_one_ring(tmp_path, 3, out[keep], time[keep], source[keep])
    error = failure("ring", tmp_path, capsys)
    assert "ring_3.txt" in error and "covers" in error


def test_ring_garbled_file_fails(tmp_path, capsys):
    write_rings(tmp_path)
    (tmp_path / "ring_5.txt").write_text((CASES / "ring_garbled.txt").read_text())
    assert "not a number" in failure("ring", tmp_path, capsys)
