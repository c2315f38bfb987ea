import shutil

import numpy as np
import pytest

import benchtools
from benchtools import CASES, measure, write_wrdata

FILES = ("noise.txt", "noise_op.txt", "noise_total.txt", "noise_resistor.txt", "noise_resistor_ac.txt")

# white floor and 1/f corner of the synthetic amplifier
FLOOR = 360e-9
CORNER = 2e3
RESISTANCE = 160e3
CAPACITANCE = 5e-15


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("noise", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


def sweep(per_decade, start=10.0, stop=1e6):
    count = int(round(per_decade * np.log10(stop / start)))
    return start * 10 ** (np.arange(count + 1) / per_decade)


def density(frequency):
    return FLOOR * np.sqrt(1 + CORNER / frequency)


def band_total(start=10.0, stop=100e3):
    return FLOOR * np.sqrt(stop - start + CORNER * np.log(stop / start))


def impedance(frequency):
    return RESISTANCE / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)


def thermal(frequency, celsius):
    return np.sqrt(4 * measure.BOLTZMANN * (celsius + measure.ZERO_CELSIUS) * np.real(impedance(frequency)))


def write_noise(folder, celsius=27.0, noise_celsius=None, resistor_scale=None, spectrum=None,
                total=None, operating=(1.2, 0.6, 0.601)):
    frequency = sweep(50) if spectrum is None else spectrum[0]
    values = density(frequency) if spectrum is None else spectrum[1]
    write_wrdata(folder / "noise.txt", [("frequency", frequency), ("inoise_spectrum", values)])
    write_wrdata(folder / "noise_total.txt", [
        ("onoise_total", [1.0]), ("inoise_total", [band_total() if total is None else total])])

    check = sweep(10)
    resistor = thermal(check, celsius if noise_celsius is None else noise_celsius)
    if resistor_scale is not None:
        resistor = resistor * np.sqrt(resistor_scale)
    write_wrdata(folder / "noise_resistor_ac.txt", [("frequency", check), ("v(rcheck)", impedance(check))])
    write_wrdata(folder / "noise_resistor.txt", [("frequency", check), ("onoise_spectrum", resistor)])

    supply, inp, out = operating
    write_wrdata(folder / "noise_op.txt", [
        ("xdut.xamp.xcore.fp2", [1.05]), ("v(vs)", [supply]), ("v(inp)", [inp]), ("v(inn)", [out]),
        ("v(out)", [out]), ("v(temp)", [celsius])])


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


# pieces

def test_band_noise_integrates_the_square():
    frequency = sweep(50)
    assert measure.band_noise(frequency, density(frequency), 10.0, 100e3) == pytest.approx(
        band_total(), rel=1e-4)
    white = np.full_like(frequency, 500e-9)
    assert measure.band_noise(frequency, white, 1e3, 10e3) == pytest.approx(500e-9 * np.sqrt(9e3), rel=1e-9)


def test_band_noise_needs_its_edges_on_the_sweep():
    frequency = sweep(50, start=12.0)
    with pytest.raises(measure.MeasureError, match="no point at 10 Hz"):
        measure.band_noise(frequency, density(frequency), 10.0, 100e3)


def test_thermal_ratio_of_a_resistor_and_its_capacitance():
    frequency = sweep(10)
    for celsius in (0.0, 70.0):
        ratio = measure.thermal_noise_ratio(thermal(frequency, celsius), impedance(frequency), celsius)
        assert ratio == pytest.approx(np.ones_like(frequency), rel=1e-9)
    # 4kTR of 160 kohm at 300.15 K, by hand
    assert thermal(np.array([10.0]), 27.0)[0] == pytest.approx(51.50e-9, rel=1e-4)


def test_thermal_ratio_without_resistance_fails():
    frequency = sweep(10)
    with pytest.raises(measure.MeasureError, match="no resistance"):
        measure.thermal_noise_ratio(thermal(frequency, 27.0), -impedance(frequency), 27.0)


@pytest.mark.parametrize("frequency, reason", [
    (sweep(50, stop=100e3), "covers"),
    (sweep(50, start=20.0), "covers"),
    (sweep(20), "a decade"),
    (sweep(50)[::-1], "does not rise"),
])
def test_sweep_checks(frequency, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.require_sweep(frequency, 10.0, 1e6, 50, "noise")


# bench

def test_noise_bench(tmp_path, capsys):
    write_noise(tmp_path)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["en_1k_nv"] == pytest.approx(1e9 * FLOOR * np.sqrt(3), rel=1e-5)
    assert figures["en_10k_nv"] == pytest.approx(1e9 * FLOOR * np.sqrt(1.2), rel=1e-5)
    assert figures["en_int_uv"] == pytest.approx(1e6 * band_total(), rel=1e-4)
    assert figures["res_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_noise_bench_hot(tmp_path, capsys):
    write_noise(tmp_path, celsius=70.0)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["res_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1.03, 0.96), (0.96, 1.03)])
def test_resistor_ratio_furthest_from_one_either_side(tmp_path, capsys, low, high):
    write_noise(tmp_path, resistor_scale=np.where(sweep(10) < 1e3, low, high))
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["res_noise_ratio"] == pytest.approx(0.96, rel=1e-6)


@pytest.mark.parametrize("scale", [0.0, 1e-6, 0.5, 2.0])
def test_silent_or_wrong_resistor_fails(tmp_path, capsys, scale):
    write_noise(tmp_path, resistor_scale=scale)
    assert "silent or wrong" in failure(tmp_path, capsys)


def test_resistor_noise_at_another_temperature_fails(tmp_path, capsys):
    # noise of 27 C read against 4kT at 70 C: 0.875 of 4kTR
    write_noise(tmp_path, celsius=70.0, noise_celsius=27.0)
    assert "0.8747 times 4kTR" in failure(tmp_path, capsys)


@pytest.mark.parametrize("total", [2 * band_total(), band_total() ** 2, 1.02 * band_total(), 0.0])
def test_total_against_ngspice_fails(tmp_path, capsys, total):
    write_noise(tmp_path, total=total)
    assert "by ngspice" in failure(tmp_path, capsys)


def test_noise_reads_the_deck_output(tmp_path, capsys):
    for name in FILES:
        shutil.copy(CASES / name.replace(".txt", "_tt.txt"), tmp_path / name)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["en_1k_nv"] == pytest.approx(554.896, abs=0.001)
    assert figures["en_10k_nv"] == pytest.approx(371.218, abs=0.001)
    assert figures["en_int_uv"] == pytest.approx(117.951, abs=0.001)
    assert figures["res_noise_ratio"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("name", FILES)
def test_noise_missing_file_fails(tmp_path, capsys, name):
    write_noise(tmp_path)
    (tmp_path / name).unlink()
    assert name in failure(tmp_path, capsys)


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("case, reason", [
    ("garbled.txt", "not a number"),
    ("ragged.txt", "fields"),
    ("empty.txt", "empty"),
])
def test_noise_bad_file_fails(tmp_path, capsys, name, case, reason):
    write_noise(tmp_path)
    (tmp_path / name).write_text((CASES / case).read_text())
    assert reason in failure(tmp_path, capsys)


def test_noise_without_temperature_fails(tmp_path, capsys):
    write_noise(tmp_path)
    write_wrdata(tmp_path / "noise_op.txt", [
        ("xdut.xamp.xcore.fp2", [1.05]), ("v(vs)", [1.2]), ("v(inp)", [0.6]), ("v(out)", [0.601])])
    assert "v(temp)" in failure(tmp_path, capsys)


@pytest.mark.parametrize("frequency, reason", [
    (sweep(50, stop=100e3), "covers"),
    (sweep(20), "a decade"),
])
def test_noise_short_sweep_fails(tmp_path, capsys, frequency, reason):
    write_noise(tmp_path, spectrum=(frequency, density(frequency)))
    assert reason in failure(tmp_path, capsys)


def test_noise_density_not_above_zero_fails(tmp_path, capsys):
    frequency = sweep(50)
    values = density(frequency)
    values[100] = 0.0
    write_noise(tmp_path, spectrum=(frequency, values))
    assert "not above zero" in failure(tmp_path, capsys)


@pytest.mark.parametrize("operating", [(1.2, 0.55, 0.55), (1.2, 0.6, 1.19)])
def test_noise_off_mid_supply_fails(tmp_path, capsys, operating):
    write_noise(tmp_path, operating=operating)
    assert "not at mid-supply" in failure(tmp_path, capsys)
