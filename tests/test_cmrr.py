import numpy as np
import pytest

import benchtools
from benchtools import CASES, write_wrdata


def run_main(folder, capsys):
    return benchtools.run_main("cmrr", folder, capsys)


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


MID = 0.6
SWEEP = np.linspace(0.05, 1.15, 41)
LEVELS = np.linspace(0.05, 1.15, 9)


def offset_curve(vcm):
    # 1.8 mV at the bottom of the range, 0.8 mV at the top, 0.903269 mV at mid-supply
    return 1.0e-3 + 0.8e-3 * np.exp(-(vcm - 0.05) / 0.1) - 0.2e-3 * (vcm - 0.05) / 1.1


def write_dc(folder, offset=offset_curve(SWEEP), vcm=SWEEP, out=None):
    inp = vcm - 2e-6
    if out is None:
        out = MID + offset
    write_wrdata(folder / "cmrr_dc.txt", [
        ("v-sweep", vcm), ("v(inp)", inp), ("v(inn)", inp + offset), ("v(out)", out),
        ("v(mid)", np.full_like(vcm, MID))])


REJECTIONS = [71.0, 71.5, 72.5, 74.0, 76.5, 80.0, 87.0, 95.0, 80.5]


def write_ac(folder, rejections=REJECTIONS, levels=LEVELS, frequency=1e3):
    common = (1 - 2e-7) - 3.8e-5j * (1 + 0.02 * np.arange(len(levels)))
    angle = np.radians(-2.5 - 10 * np.arange(len(levels)))
    difference = np.abs(common) * 10 ** (-np.asarray(rejections) / 20) * np.exp(1j * angle)
    write_wrdata(folder / "cmrr_ac.txt", [
        ("frequency", np.full(len(levels), frequency)), ("vcm", levels),
        ("v(inp)", common), ("v(inn)", common + difference)])


# known answers

def test_offset_curve_values():
    assert offset_curve(np.array([0.05, 0.6, 1.15])) == pytest.approx(
        [1.8e-3, 0.903269e-3, 0.800013e-3], abs=1e-9)


@pytest.mark.parametrize("mirrored", [False, True])
def test_cmrr_bench(tmp_path, capsys, mirrored):
    # the worst offset at the bottom of the range, or mirrored to the top
    offset = offset_curve(1.2 - SWEEP if mirrored else SWEEP)
    write_dc(tmp_path, offset)
    rejections = REJECTIONS[::-1] if mirrored else REJECTIONS
    write_ac(tmp_path, rejections)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["vos_mid_mv"] == pytest.approx([0.903269], abs=1e-5)
    assert figures["vos_ptp_mv"] == pytest.approx([0.999987], abs=1e-5)
    assert figures["cmrr_dc_db"] == pytest.approx([20 * np.log10(1.1 / 0.999987e-3)], abs=1e-3)
    assert figures["cmrr_1k_db"] == pytest.approx([76.5], abs=1e-4)
    assert figures["cmrr_1k_min_db"] == pytest.approx([71.0], abs=1e-4)
    assert figures["cmrr_1k_level_db"] == pytest.approx(rejections, abs=1e-4)
    assert figures["vcm_level_mv"] == pytest.approx(1e3 * LEVELS)


def test_cmrr_negative_offset(tmp_path, capsys):
    write_dc(tmp_path, -offset_curve(SWEEP))
    write_ac(tmp_path)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["vos_mid_mv"] == pytest.approx([-0.903269], abs=1e-5)
    assert figures["vos_ptp_mv"] == pytest.approx([0.999987], abs=1e-5)


def test_cmrr_ac_levels_in_any_order(tmp_path, capsys):
    write_dc(tmp_path)
    order = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    write_ac(tmp_path, [REJECTIONS[i] for i in order], LEVELS[order])
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["cmrr_1k_db"] == pytest.approx([76.5], abs=1e-4)
    assert figures["cmrr_1k_level_db"] == pytest.approx(REJECTIONS, abs=1e-4)


def test_cmrr_reads_the_deck_output(tmp_path, capsys):
    # the offset bench's follower at mid-supply reads 1.0639 mV at tt, without mismatch
    (tmp_path / "cmrr_dc.txt").write_text((CASES / "cmrr_dc_tt.txt").read_text())
    (tmp_path / "cmrr_ac.txt").write_text((CASES / "cmrr_ac_tt.txt").read_text())
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["vos_mid_mv"] == pytest.approx([1.0639], abs=1e-4)
    assert figures["vos_ptp_mv"] == pytest.approx([0.15622], abs=1e-5)
    assert figures["cmrr_dc_db"] == pytest.approx([76.953], abs=1e-3)
    assert figures["cmrr_1k_db"] == pytest.approx([76.373], abs=1e-3)
    assert figures["cmrr_1k_min_db"] == pytest.approx([71.160], abs=1e-3)


# failures

@pytest.mark.parametrize("name", ["cmrr_dc.txt", "cmrr_ac.txt"])
def test_cmrr_missing_file_fails(tmp_path, capsys, name):
    write_dc(tmp_path)
    write_ac(tmp_path)
    (tmp_path / name).unlink()
    assert name in failure(tmp_path, capsys)


def test_cmrr_garbled_file_fails(tmp_path, capsys):
    write_dc(tmp_path)
    (tmp_path / "cmrr_ac.txt").write_text((CASES / "cmrr_ac_garbled.txt").read_text())
    assert "not a number" in failure(tmp_path, capsys)


def test_cmrr_missing_vector_fails(tmp_path, capsys):
    write_ac(tmp_path)
    write_wrdata(tmp_path / "cmrr_dc.txt", [
        ("v-sweep", SWEEP), ("v(inp)", SWEEP), ("v(inn)", SWEEP + 1e-3), ("v(out)", SWEEP * 0 + MID)])
    assert "no vector v(mid)" in failure(tmp_path, capsys)


def test_cmrr_few_points_fail(tmp_path, capsys):
    sweep = np.linspace(0.05, 1.15, 21)
    write_dc(tmp_path, offset_curve(sweep), sweep)
    write_ac(tmp_path)
    assert "21 rows, at least 41" in failure(tmp_path, capsys)


def test_cmrr_sweep_short_of_the_top_fails(tmp_path, capsys):
    sweep = np.linspace(0.05, 1.0, 41)
    write_dc(tmp_path, offset_curve(sweep), sweep)
    write_ac(tmp_path)
    assert "needs 0.05 to 1.15 V" in failure(tmp_path, capsys)


def test_cmrr_output_off_mid_supply_fails(tmp_path, capsys):
    # the servo lost at the bottom of the range: OUT on the rail
    out = MID + offset_curve(SWEEP)
    out[:3] = 0.02
    write_dc(tmp_path, out=out)
    write_ac(tmp_path)
    assert "from mid-supply at 0.05 V" in failure(tmp_path, capsys)


def test_cmrr_flat_offset_fails(tmp_path, capsys):
    write_dc(tmp_path, np.full_like(SWEEP, 1e-3))
    write_ac(tmp_path)
    assert "past the simulator's resolution" in failure(tmp_path, capsys)


def test_cmrr_missing_ac_level_fails(tmp_path, capsys):
    write_dc(tmp_path)
    write_ac(tmp_path, REJECTIONS[:8], LEVELS[:8])
    assert "8 rows, at least 9" in failure(tmp_path, capsys)


def test_cmrr_repeated_ac_level_fails(tmp_path, capsys):
    write_dc(tmp_path)
    levels = LEVELS.copy()
    levels[5] = levels[4]
    write_ac(tmp_path, levels=levels)
    assert "not the 9 levels" in failure(tmp_path, capsys)


def test_cmrr_ac_levels_off_the_range_fail(tmp_path, capsys):
    write_dc(tmp_path)
    write_ac(tmp_path, levels=np.linspace(0.05, 1.05, 9))
    assert "not the 9 levels" in failure(tmp_path, capsys)


def test_cmrr_ac_at_another_frequency_fails(tmp_path, capsys):
    write_dc(tmp_path)
    write_ac(tmp_path, frequency=10e3)
    assert "1000 Hz" in failure(tmp_path, capsys)


def test_cmrr_no_differential_signal_fails(tmp_path, capsys):
    write_dc(tmp_path)
    write_ac(tmp_path)
    text = (tmp_path / "cmrr_ac.txt").read_text().splitlines()
    fields = text[3].split()
    fields[4:6] = fields[2:4]
    text[3] = " ".join(fields)
    (tmp_path / "cmrr_ac.txt").write_text("\n".join(text) + "\n")
    assert "no differential signal at 0.325 V" in failure(tmp_path, capsys)
