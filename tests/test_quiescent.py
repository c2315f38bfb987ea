import shutil

import numpy as np
import pytest

import benchtools
from benchtools import CASES, write_wrdata

NAMES = ["time", "v(vs)", "i(vsup)", "v(vdd)", "v(out)", "v(vinp)", "v(xdut.xamp.vabp)", "v(xdut.xamp.vabn)",
         "id_mpo", "id_mno"]


def run_main(folder, capsys):
    code, figures, error = benchtools.run_main("quiescent", folder, capsys)
    return code, {name: values[-1] for name, values in figures.items()}, error


def write_quiescent(folder, pullup=1.7e-6, pulldown=1.5e-6, stop=400e-6, drift=0.0, out=0.6012,
                    vabp=0.25, vabn=0.9, drop=None, supply=5.5e-6, ripple=0.0):
    """A power-up to a held point; the pfet's current is negative, as ngspice gives it, and so is
    the supply source's. drift is the pull-down current's relative fall over the last 100 us;
    ripple is a 100 kHz sine on the supply current, five whole periods in the held window."""
    time = np.linspace(0, stop, 2001)
    rise = 1 - np.exp(-time / 20e-6)
    tail = 1 + drift * np.clip((time - (stop - 100e-6)) / 100e-6, 0, 1)
    drawn = supply * rise + ripple * np.sin(2 * np.pi * 100e3 * time)
    columns = [("time", time), ("v(vs)", 1.2 * rise), ("i(vsup)", -drawn), ("v(vdd)", 1.2 * rise - 5e-6),
               ("v(out)", out * rise), ("v(vinp)", 0.6 * rise),
               ("v(xdut.xamp.vabp)", vabp * rise), ("v(xdut.xamp.vabn)", vabn * rise),
               ("id_mpo", -pullup * rise), ("id_mno", pulldown * rise * tail)]
    write_wrdata(folder / "quiescent.txt", [column for column in columns if column[0] != drop])


def failure(folder, capsys):
    code, figures, error = run_main(folder, capsys)
    assert code == 1
    assert figures == {}
    return error


def test_quiescent_point(tmp_path, capsys):
    write_quiescent(tmp_path)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    # by hand: (1.7 + 1.5) / 2 = 1.6 uA, 0.2 / 1.6 = 12.5 %, VDD 1.2 V less 5 uV less 0.9 V
    assert figures["iq_ua"] == pytest.approx(1.6, abs=1e-4)
    assert figures["iq_mismatch_pct"] == pytest.approx(12.5, abs=1e-3)
    assert figures["vabp_mv"] == pytest.approx(250.0, abs=1e-3)
    assert figures["vabn_headroom_mv"] == pytest.approx(299.995, abs=1e-3)
    assert figures["id_mpo_ua"] == pytest.approx(1.7, abs=1e-4)
    assert figures["id_mno_ua"] == pytest.approx(1.5, abs=1e-4)
    # by hand: 1.2 V times 5.5 uA
    assert figures["isup_ua"] == pytest.approx(5.5, abs=1e-4)
    assert figures["p_uw"] == pytest.approx(6.6, abs=1e-3)


def test_quiescent_supply_is_a_mean(tmp_path, capsys):
    write_quiescent(tmp_path, supply=2.75e-6, ripple=1e-6)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["isup_ua"] == pytest.approx(2.75, abs=2e-3)
    assert figures["p_uw"] == pytest.approx(3.3, abs=3e-3)


def test_quiescent_no_supply_current_fails(tmp_path, capsys):
    write_quiescent(tmp_path, supply=-1e-6)
    assert "no current drawn from the supply" in failure(tmp_path, capsys)


def test_quiescent_mismatch_either_way(tmp_path, capsys):
    write_quiescent(tmp_path, pullup=1.5e-6, pulldown=1.7e-6)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["iq_ua"] == pytest.approx(1.6, abs=1e-4)
    assert figures["iq_mismatch_pct"] == pytest.approx(12.5, abs=1e-3)
    assert figures["id_mpo_ua"] == pytest.approx(1.5, abs=1e-4)


def test_quiescent_settled_within_the_band(tmp_path, capsys):
    write_quiescent(tmp_path, drift=-0.005)
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["id_mno_ua"] == pytest.approx(1.4925, abs=1e-4)


def test_quiescent_not_settled_fails(tmp_path, capsys):
    write_quiescent(tmp_path, drift=-0.03)
    assert "output nfet's current still moves" in failure(tmp_path, capsys)


def test_quiescent_short_run_fails(tmp_path, capsys):
    write_quiescent(tmp_path, stop=300e-6)
    assert "trace covers" in failure(tmp_path, capsys)


def test_quiescent_off_mid_supply_fails(tmp_path, capsys):
    write_quiescent(tmp_path, out=0.35)
    assert "not at mid-supply" in failure(tmp_path, capsys)


def test_quiescent_no_current_fails(tmp_path, capsys):
    write_quiescent(tmp_path, pullup=0.0, pulldown=0.0)
    assert "no current" in failure(tmp_path, capsys)


@pytest.mark.parametrize("vector", ["id_mpo", "v(xdut.xamp.vabn)", "v(vdd)", "i(vsup)"])
def test_quiescent_missing_vector_fails(tmp_path, capsys, vector):
    write_quiescent(tmp_path, drop=vector)
    assert "no vector" in failure(tmp_path, capsys)


def test_quiescent_missing_or_garbled_file_fails(tmp_path, capsys):
    assert "cannot read" in failure(tmp_path, capsys)
    shutil.copy(CASES / "garbled.txt", tmp_path / "quiescent.txt")
    assert "not a number" in failure(tmp_path, capsys)


def test_quiescent_reads_the_deck_output(tmp_path, capsys):
    # lowba_ab at tt with 10 kohm: the pair apart by the load's current, 1.07 mV over 10 kohm
    shutil.copy(CASES / "quiescent_10k_tt.txt", tmp_path / "quiescent.txt")
    code, figures, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figures["iq_ua"] == pytest.approx(1.623, abs=1e-3)
    assert figures["id_mpo_ua"] - figures["id_mno_ua"] == pytest.approx(0.1073, abs=1e-3)
    assert figures["vabp_mv"] == pytest.approx(637.5, abs=0.1)
    assert figures["vabn_headroom_mv"] == pytest.approx(387.5, abs=0.1)
    assert figures["isup_ua"] == pytest.approx(5.812, abs=1e-3)
    assert figures["p_uw"] == pytest.approx(6.975, abs=1e-3)
