import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, write_wrdata


def run_main(folder, capsys):
    return benchtools.run_main("cload", folder, capsys)


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


FREQUENCY = np.logspace(1, 8, 141)
LEVELS = np.linspace(0.05, 1.15, 9)
LOADS_PF = list(measure.CLOAD_LOADS_PF)
GAIN = 5000.0
POLE = 40.0
CROSSING = POLE * np.sqrt(GAIN ** 2 - 1)


def loop_with_margin(margin, frequency=FREQUENCY):
    """One pole and an all-pass: 0 dB at CROSSING whatever the margin, the margin set by the
    all-pass's lag there.
    """
    lag = np.radians(180 - margin) - np.arctan(CROSSING / POLE)
    zero = CROSSING / np.tan(lag / 2)
    s = 1j * frequency
    return GAIN / (1 + s / POLE) * (1 - s / zero) / (1 + s / zero)


# each level's margin above the least at its load, the least at level 1
LEVEL_EXCESS = np.array([9.0, 0.0, 3.0, 5.0, 6.0, 7.0, 8.0, 2.0, 12.0])

# least margin at each load of the list: 45 is crossed between 27 pF (50) and 33 pF (30)
MARGINS = [75.0, 70.0, 66.0, 61.0, 55.0, 50.0, 30.0, 27.0, 24.0, 21.0, 18.0, 16.0, 14.0, 12.0, 11.0,
           10.0, 9.0]


def write_cload(folder, margins=MARGINS, loads_pf=LOADS_PF, excess=LEVEL_EXCESS, levels=LEVELS,
                frequency=FREQUENCY, loops=None):
    """Loads in the order given, each with its levels in the order given."""
    columns = {"frequency": [], "load": [], "vcm": [], "v(out)": [], "v(inp)": [], "v(inn)": []}
    for index, (load, margin) in enumerate(zip(loads_pf, margins)):
        for level, extra in zip(levels, excess):
            if loops is not None and (index, level) in loops:
                loop = loops[(index, level)]
            else:
                loop = loop_with_margin(margin + extra, frequency)
            columns["frequency"].append(frequency[:len(loop)])
            columns["load"].append(np.full(len(loop), 1e-12 * load))
            columns["vcm"].append(np.full(len(loop), level))
            columns["v(inp)"].append(np.zeros(len(loop)) + 0j)
            columns["v(inn)"].append(np.ones(len(loop)) + 0j)
            columns["v(out)"].append(-loop)
    write_wrdata(folder / "cload_ac.txt",
                 [(name, np.concatenate(values)) for name, values in columns.items()])


def crossing_pf(low, high, margin_low, margin_high):
    """45 degrees interpolated in log(load) between two loads."""
    return low * (high / low) ** ((margin_low - 45) / (margin_low - margin_high))


# known answers

@pytest.mark.parametrize("margin", [75.0, 45.0, 20.0])
def test_loop_has_the_margin_asked(margin):
    loop = loop_with_margin(margin)
    assert measure.unity_gain_frequency(FREQUENCY, loop) == pytest.approx(CROSSING, rel=1e-3)
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(margin, abs=0.1)


def test_crossing_interpolates_in_log_load():
    # 12 and 15 pF at 55 and 35 degrees: sqrt(12 * 15) = 13.416 pF, where a linear one gives 13.5
    loads = 1e-12 * np.array([10.0, 12.0, 15.0, 18.0])
    margins = np.array([60.0, 55.0, 35.0, 30.0])
    assert measure.crossing_load(loads, margins, 45) == pytest.approx(13.4164e-12, rel=1e-5)


def test_crossing_at_exactly_the_limit_holds():
    loads = 1e-12 * np.array([10.0, 12.0, 15.0])
    assert measure.crossing_load(loads, np.array([50.0, 45.0, 40.0]), 45) == pytest.approx(12e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_cload_bench(tmp_path, capsys, order):
    # loads written largest first as well, and the least level at 1 or, reversed, at 7
    write_cload(tmp_path, MARGINS[::order], LOADS_PF[::order], LEVEL_EXCESS[::order])
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["load_pf"] == pytest.approx(LOADS_PF)
    assert figures["pm_min_deg"] == pytest.approx(MARGINS, abs=0.1)
    assert figures["cload_max_pf"] == pytest.approx([crossing_pf(27, 33, 50, 30)], rel=2e-3)
    assert crossing_pf(27, 33, 50, 30) == pytest.approx(28.39, abs=0.01)


NOT_MONOTONIC = {
    # under 45 at 15 pF, over it again at 18 and 22 pF: the crossing between 12 and 15 pF counts
    "dip": [75.0, 55.0, 35.0, 48.0, 46.0, 40.0, 30.0, 27.0, 24.0, 21.0, 18.0, 16.0, 14.0, 12.0, 11.0,
            10.0, 9.0],
    # rising to 22 pF, then falling through 45 between 27 and 33 pF and rising over it at 56 pF
    "rise": [50.0, 52.0, 56.0, 60.0, 62.0, 55.0, 35.0, 30.0, 40.0, 47.0, 44.0, 30.0, 20.0, 15.0, 12.0,
             10.0, 9.0],
}
NOT_MONOTONIC_ANSWER = {"dip": crossing_pf(12, 15, 55, 35), "rise": crossing_pf(27, 33, 55, 35)}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shape", ["dip", "rise"])
def test_cload_takes_the_first_crossing(tmp_path, capsys, shape, order):
    margins = NOT_MONOTONIC[shape]
    write_cload(tmp_path, margins[::order], LOADS_PF[::order])
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["pm_min_deg"] == pytest.approx(margins, abs=0.1)
    assert figures["cload_max_pf"] == pytest.approx([NOT_MONOTONIC_ANSWER[shape]], rel=2e-3)


def test_not_monotonic_answers():
    assert NOT_MONOTONIC_ANSWER["dip"] == pytest.approx(13.416, abs=0.001)
    assert NOT_MONOTONIC_ANSWER["rise"] == pytest.approx(29.85, abs=0.01)


def test_cload_worst_level_at_the_top(tmp_path, capsys):
    # level 8 alone 20 degrees down at 15 pF takes that load under 45
    excess = np.array([9.0, 0.0, 3.0, 5.0, 6.0, 7.0, 8.0, 2.0, 12.0])
    write_cload(tmp_path, excess=excess,
                loops={(2, LEVELS[8]): loop_with_margin(MARGINS[2] - 20)})
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["pm_min_deg"][2] == pytest.approx(46.0, abs=0.1)
    assert figures["cload_max_pf"] == pytest.approx([crossing_pf(27, 33, 50, 30)], rel=2e-3)
    write_cload(tmp_path, excess=excess,
                loops={(2, LEVELS[8]): loop_with_margin(MARGINS[2] - 26)})
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["pm_min_deg"][2] == pytest.approx(40.0, abs=0.1)
    assert figures["cload_max_pf"] == pytest.approx([crossing_pf(12, 15, 70, 40)], rel=2e-3)


# failures

def test_cload_that_never_breaks_the_margin_fails(tmp_path, capsys):
    write_cload(tmp_path, [75.0 - 1.5 * index for index in range(len(LOADS_PF))])
    assert "up to 220 pF" in failure(tmp_path, capsys)


def test_cload_under_the_margin_at_the_first_load_fails(tmp_path, capsys):
    write_cload(tmp_path, [44.0] + MARGINS[1:])
    assert "already under 45 deg at 10 pF" in failure(tmp_path, capsys)


def test_cload_run_stopped_early_fails(tmp_path, capsys):
    write_cload(tmp_path, MARGINS[:8], LOADS_PF[:8])
    assert "not the list" in failure(tmp_path, capsys)


def test_cload_load_off_the_list_fails(tmp_path, capsys):
    loads = list(LOADS_PF)
    loads[3] = 20
    write_cload(tmp_path, loads_pf=loads)
    assert "not the list" in failure(tmp_path, capsys)


def test_cload_missing_level_fails(tmp_path, capsys):
    write_cload(tmp_path)
    text = (tmp_path / "cload_ac.txt").read_text().splitlines()
    # drop the last level of the 33 pF load
    start = 1 + (6 * 9 + 8) * len(FREQUENCY)
    del text[start:start + len(FREQUENCY)]
    (tmp_path / "cload_ac.txt").write_text("\n".join(text) + "\n")
    assert "cload at 33 pF: 8 input levels, 9 needed" in failure(tmp_path, capsys)


def test_cload_short_sweep_fails(tmp_path, capsys):
    short = loop_with_margin(60.0)[:101]
    write_cload(tmp_path, loops={(4, LEVELS[3]): short})
    assert "cload at 22 pF: sweep at 0.4625 V is short" in failure(tmp_path, capsys)


def test_cload_level_without_crossing_fails(tmp_path, capsys):
    write_cload(tmp_path, loops={(5, LEVELS[0]): 0.8 * np.ones(len(FREQUENCY)) + 0j})
    error = failure(tmp_path, capsys)
    assert "cload at 27 pF, 0.05 V" in error and "0 dB" in error


def test_cload_missing_file_fails(tmp_path, capsys):
    assert "cload_ac.txt" in failure(tmp_path, capsys)


def test_cload_missing_vector_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "cload_ac.txt", [
        ("frequency", FREQUENCY), ("vcm", np.full(len(FREQUENCY), 0.6)),
        ("v(out)", -loop_with_margin(60.0)), ("v(inp)", np.zeros(len(FREQUENCY)) + 0j),
        ("v(inn)", np.ones(len(FREQUENCY)) + 0j)])
    assert "no vector load" in failure(tmp_path, capsys)


def test_cload_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "cload_ac.txt").write_text((CASES / "cload_ac_garbled.txt").read_text())
    assert "not a number" in failure(tmp_path, capsys)
