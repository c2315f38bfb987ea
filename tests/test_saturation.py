import shutil

import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, write_wrdata

NAMES = ["time", "v(out)", "v(mid)", "i(vsup)", "@rload[i]"]


def write_saturation(folder, side, out, supply, load, stop=200e-6, ripple=0.0, drift=0.0, drop=None):
    """A power-up to a held output; supply is the current drawn from VDD, load the current from OUT
    into its load. ripple alternates from point to point, drift is the supply's relative change over
    the last 50 us."""
    time = np.linspace(0, stop, 401)
    rise = 1 - np.exp(-time / 10e-6)
    drawn = supply * rise * (1 + ripple * (-1) ** np.arange(len(time)))
    drawn *= 1 + drift * np.clip((time - (stop - 50e-6)) / 50e-6, 0, 1)
    columns = [("time", time), ("v(out)", out * rise), ("v(mid)", 0.6 * rise), ("i(vsup)", -drawn),
               ("@rload[i]", load * rise)]
    write_wrdata(folder / f"saturation_{side}.txt", [column for column in columns if column[0] != drop])


def write_both(folder, **changes):
    low = dict(out=0.02, supply=31.5e-6, load=-58e-6)
    high = dict(out=1.17, supply=60.3e-6, load=57e-6)
    for side, values in (("low", low), ("high", high)):
        values.update(changes.get(side, {}))
        write_saturation(folder, side, **values)


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("saturation", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


def test_saturation_known_currents(tmp_path, capsys):
    write_both(tmp_path)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    # a sinking output adds nothing; 60.3 uA less the 57 uA sourced into the load
    assert figures["isat_low_ua"] == pytest.approx(31.5, abs=1e-3)
    assert figures["isat_high_ua"] == pytest.approx(3.3, abs=1e-3)


def test_saturation_sides_kept_apart(tmp_path, capsys):
    write_both(tmp_path, low=dict(supply=4.0e-6), high=dict(supply=87.0e-6))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["isat_low_ua"] == pytest.approx(4.0, abs=1e-3)
    assert figures["isat_high_ua"] == pytest.approx(30.0, abs=1e-3)


def test_saturation_mean_passes_step_ripple(tmp_path, capsys):
    write_both(tmp_path, low=dict(ripple=0.03))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["isat_low_ua"] == pytest.approx(31.5, rel=1e-3)


def test_saturation_still_moving_fails(tmp_path, capsys):
    write_both(tmp_path, high=dict(drift=0.5))
    assert "supply current moves" in failure(tmp_path, capsys)


@pytest.mark.parametrize("side, out", [("low", 0.45), ("high", 0.75), ("low", 1.17), ("high", 0.02)])
def test_saturation_output_not_at_its_rail_fails(tmp_path, capsys, side, out):
    write_both(tmp_path, **{side: dict(out=out)})
    assert "not saturated" in failure(tmp_path, capsys)


def test_saturation_short_run_fails(tmp_path, capsys):
    write_both(tmp_path, low=dict(stop=150e-6))
    assert "trace covers" in failure(tmp_path, capsys)


@pytest.mark.parametrize("vector", ["@rload[i]", "v(mid)", "i(vsup)"])
def test_saturation_missing_vector_fails(tmp_path, capsys, vector):
    write_both(tmp_path, high=dict(drop=vector))
    assert "no vector" in failure(tmp_path, capsys)


def test_saturation_missing_or_garbled_file_fails(tmp_path, capsys):
    write_saturation(tmp_path, "low", 0.02, 31.5e-6, -58e-6)
    assert "saturation_high.txt: cannot read" in failure(tmp_path, capsys)
    shutil.copy(CASES / "garbled.txt", tmp_path / "saturation_high.txt")
    assert "not a number" in failure(tmp_path, capsys)


def test_saturation_reads_the_deck_output(tmp_path, capsys):
    # lowba_ab at tt with 10 kohm; OUT sources 58.5 uA when high, which does not count
    shutil.copy(CASES / "saturation_low_10k_tt.txt", tmp_path / "saturation_low.txt")
    shutil.copy(CASES / "saturation_high_10k_tt.txt", tmp_path / "saturation_high.txt")
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["isat_low_ua"] == pytest.approx(31.50, abs=0.01)
    assert figures["isat_high_ua"] == pytest.approx(3.323, abs=0.01)
    high = measure.read_wrdata(tmp_path / "saturation_high.txt", NAMES)
    assert high["@rload[i]"][-1] == pytest.approx(58.5e-6, abs=0.2e-6)
