import shutil

import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, write_wrdata

# 70 dB of rejection at low frequency, falling 20 dB a decade from a 3 kHz zero
FLAT_DB = 70.0
ZERO = 3e3


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("psrr", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


def sweep(per_decade=20, start=10.0, stop=1e6):
    count = int(round(per_decade * np.log10(stop / start)))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def expected_db(frequency):
    return FLAT_DB - 10 * np.log10(1 + (frequency / ZERO) ** 2)


def supply_pin(frequency):
    """Ripple at the VDD pin, under 1 V and turning, so a reading of v(vs) = 1 would be wrong."""
    return 0.8 * np.exp(-1j * frequency / 2e5)


def write_psrr(folder, frequency=None, swap=False, operating=(1.2, 0.6, 0.601)):
    frequency = sweep() if frequency is None else frequency
    supply = supply_pin(frequency)
    out = supply * 10 ** (-FLAT_DB / 20) * (1 + 1j * frequency / ZERO)
    if swap:
        out, supply = supply, out
    write_wrdata(folder / "psrr.txt", [("frequency", frequency), ("v(out)", out), ("v(vdd)", supply)])
    vs, inp, level = operating
    write_wrdata(folder / "psrr_op.txt", [
        ("vs", [vs]), ("v(vs)", [vs]), ("v(vdd)", [vs - 1e-5]), ("v(inp)", [inp]), ("v(out)", [level])])


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


def test_psrr_bench(tmp_path, capsys):
    write_psrr(tmp_path)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    for name, frequency in measure.PSRR_SPOTS:
        assert figures[name] == pytest.approx(expected_db(frequency), abs=1e-4)
    # by hand: 70 dB less 10 log10(1 + (f / 3 kHz)^2)
    assert figures["psrr_1k_db"] == pytest.approx(69.54, abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(39.54, abs=0.01)


def test_psrr_is_positive_for_a_quiet_output(tmp_path, capsys):
    write_psrr(tmp_path, swap=True)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["psrr_1k_db"] == pytest.approx(-69.54, abs=0.01)


def test_psrr_curve_covers_the_sweep(tmp_path):
    write_psrr(tmp_path)
    frequency, rejection = measure.psrr_curve(tmp_path)
    assert len(frequency) == 101
    assert rejection == pytest.approx(expected_db(frequency), abs=1e-4)


def test_psrr_reads_the_deck_output(tmp_path, capsys):
    shutil.copy(CASES / "psrr_tt.txt", tmp_path / "psrr.txt")
    shutil.copy(CASES / "psrr_op_tt.txt", tmp_path / "psrr_op.txt")
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["psrr_100_db"] == pytest.approx(71.0778, abs=1e-4)
    assert figures["psrr_1k_db"] == pytest.approx(64.9223, abs=1e-4)
    assert figures["psrr_10k_db"] == pytest.approx(46.1313, abs=1e-4)
    assert figures["psrr_100k_db"] == pytest.approx(21.273, abs=1e-4)


@pytest.mark.parametrize("name", ["psrr.txt", "psrr_op.txt"])
def test_psrr_missing_file_fails(tmp_path, capsys, name):
    write_psrr(tmp_path)
    (tmp_path / name).unlink()
    assert name in failure(tmp_path, capsys)


@pytest.mark.parametrize("name", ["psrr.txt", "psrr_op.txt"])
@pytest.mark.parametrize("case, reason", [
    ("garbled.txt", "not a number"),
    ("ragged.txt", "fields"),
    ("empty.txt", "empty"),
])
def test_psrr_bad_file_fails(tmp_path, capsys, name, case, reason):
    write_psrr(tmp_path)
    (tmp_path / name).write_text((CASES / case).read_text())
    assert reason in failure(tmp_path, capsys)


def test_psrr_missing_vector_fails(tmp_path, capsys):
    write_psrr(tmp_path)
    frequency = sweep()
    write_wrdata(tmp_path / "psrr.txt", [("frequency", frequency), ("v(out)", supply_pin(frequency))])
    assert "v(vdd)" in failure(tmp_path, capsys)


@pytest.mark.parametrize("frequency, reason", [
    (sweep(stop=200e3), "covers"),
    (sweep(start=100.0), "covers"),
    (sweep(per_decade=10), "a decade"),
    (sweep(start=9.0, stop=1.2e6), "no point at 100 Hz"),
])
def test_psrr_short_or_shifted_sweep_fails(tmp_path, capsys, frequency, reason):
    write_psrr(tmp_path, frequency=frequency)
    assert reason in failure(tmp_path, capsys)


def test_psrr_without_ripple_fails(tmp_path, capsys):
    write_psrr(tmp_path)
    frequency = sweep()
    write_wrdata(tmp_path / "psrr.txt", [
        ("frequency", frequency), ("v(out)", supply_pin(frequency)), ("v(vdd)", 0 * supply_pin(frequency))])
    assert "no ripple" in failure(tmp_path, capsys)


@pytest.mark.parametrize("operating", [(1.2, 0.55, 0.55), (1.2, 0.6, 1.19)])
def test_psrr_off_mid_supply_fails(tmp_path, capsys, operating):
    write_psrr(tmp_path, operating=operating)
    assert "not at mid-supply" in failure(tmp_path, capsys)
