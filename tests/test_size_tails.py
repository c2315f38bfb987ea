import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "size_tails.py"
COMMITTED = ROOT / "circuits" / "lowba_tails.inc"

_spec = importlib.util.spec_from_file_location("size_tails", SCRIPT)
st = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(st)

VMID = 0.6
GRID = np.linspace(0.05, 1.15, 45)  # holds 0.6
GRID_OFF = np.linspace(0.05, 1.15, 44)  # misses 0.6


def vee(vcm, low, high, mid=1.0):
    """Piecewise linear curve through (0.05, low), (0.6, mid), (1.15, high)."""
    return np.interp(vcm, [0.05, VMID, 1.15], [low, mid, high])


# choosing the split

@pytest.mark.parametrize("n_flat", [3, 4, 5, 6, 7, 8])
def test_linear_curves_pick_the_exactly_flat_split(n_flat):
    p_flat = 15 - n_flat
    x = GRID_OFF - VMID
    # per unit: n slope p_flat*c, p slope -n_flat*c, so only n_flat cancels
    c = 0.05
    gm_n = {k: k * 1e-7 * (1 + p_flat * c * x) for k in range(1, 15)}
    gm_p = {k: k * 1e-7 * (1 - n_flat * c * x) for k in range(1, 15)}
    n, p, dev = st.choose_split(GRID_OFF, gm_n, gm_p, VMID)
    assert (n, p) == (n_flat, p_flat)
    assert dev == pytest.approx(0.0, abs=1e-12)


def test_flat_split_outside_the_allowed_range_gives_nearest_allowed():
    x = GRID - VMID
    gm_n = {k: k * 1e-7 * (1 + 0.05 * 4 * x) for k in range(1, 15)}
    gm_p = {k: k * 1e-7 * (1 - 0.05 * 11 * x) for k in range(1, 15)}
    # exactly flat at n=11, p=4; n stops at 8
    n, p, dev = st.choose_split(GRID, gm_n, gm_p, VMID)
    assert (n, p) == (8, 7)
    assert dev > 0


def test_split_uses_the_summed_curve_not_each_pair():
    # n pair alone swings 40 %, p pair 20 %; only 5 n to 10 p cancels
    gm_n = {k: k * vee(GRID, 1 - 0.4, 1 + 0.4) for k in range(1, 15)}
    gm_p = {k: k * vee(GRID, 1 + 0.2, 1 - 0.2) for k in range(1, 15)}
    n, p, dev = st.choose_split(GRID, gm_n, gm_p, VMID)
    assert (n, p) == (5, 10)
    assert dev == pytest.approx(0.0, abs=1e-12)


def test_no_candidate_raises():
    gm_n = {k: np.ones_like(GRID) for k in (1, 2, 9, 10)}
    gm_p = {k: np.ones_like(GRID) for k in (1, 2)}
    with pytest.raises(st.SizingError, match="no candidate"):
        st.choose_split(GRID, gm_n, gm_p, VMID)


def test_nan_curve_in_a_candidate_raises():
    gm_n = {k: np.ones_like(GRID) for k in range(1, 15)}
    gm_p = {k: np.ones_like(GRID) for k in range(1, 15)}
    gm_p[9] = gm_p[9].copy()
    gm_p[9][3] = np.nan
    with pytest.raises(st.SizingError, match="NaN"):
        st.choose_split(GRID, gm_n, gm_p, VMID)


# deviation of a curve

@pytest.mark.parametrize("low, high, worst", [
    (0.70, 1.10, 0.30),  # larger at the low end, below mid
    (1.10, 0.70, 0.30),  # larger at the high end, below mid
    (1.20, 0.90, 0.20),  # larger at the low end, above mid
    (0.95, 1.25, 0.25),  # larger at the high end, above mid
    (1.13, 0.83, 0.17),  # low end up, high end down, unequal
    (0.88, 1.07, 0.12),  # low end down, high end up, unequal
])
def test_deviation_takes_the_worst_end(low, high, worst):
    gm = 3e-6 * vee(GRID, low, high)
    assert st.deviation(GRID, gm, VMID) == pytest.approx(worst, abs=1e-12)


def test_deviation_finds_an_inside_worst_point():
    gm = np.ones_like(GRID)
    gm[30] = 1.22
    gm[5] = 0.9
    assert st.deviation(GRID, gm, VMID) == pytest.approx(0.22, abs=1e-12)


def test_deviation_is_exact_enough_to_catch_factor_two_and_sign():
    # falls 20 % to the top; 1 - Gm_mid/Gm would be 25 %, halving 10 %
    gm = 2e-6 * vee(GRID, 1.0, 0.8)
    dev = st.deviation(GRID, gm, VMID)
    assert dev == pytest.approx(0.20, abs=1e-9)
    assert abs(dev - 0.25) > 0.01 and abs(dev - 0.10) > 0.01
    assert abs(dev - 0.40) > 0.01 and dev > 0


def test_deviation_interpolates_mid_supply_off_grid():
    assert 0.6 not in GRID_OFF
    gm = 4e-6 * (1 + 0.5 * (GRID_OFF - VMID))  # linear, Gm(0.6) = 4 uS
    expected = 0.5 * 0.55  # at either end
    assert st.deviation(GRID_OFF, gm, VMID) == pytest.approx(expected,
                                                             abs=1e-12)


def test_deviation_normalises_to_mid_not_to_the_mean_or_an_end():
    gm = vee(GRID, 2.0, 2.0, mid=1.0)
    assert st.deviation(GRID, gm, VMID) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("bad", ["nan", "zero_mid", "negative_mid", "short"])
def test_deviation_rejects_bad_curves(bad):
    gm = np.ones_like(GRID)
    vcm = GRID
    if bad == "nan":
        gm[0] = np.nan
    elif bad == "zero_mid":
        gm[:] = 0.0
    elif bad == "negative_mid":
        gm = -gm
    elif bad == "short":
        gm = gm[:-1]
    with pytest.raises(st.SizingError):
        st.deviation(vcm, gm, VMID)


# Gm curve and its sign

def test_gm_curve_value_and_sign():
    i_low = np.full(5, 1.0e-7)
    i_high = i_low + 3.7e-10  # 3.7e-10 A over 1 mV
    gm = st.gm_curve(i_high, i_low)
    assert gm == pytest.approx(np.full(5, 3.7e-7), rel=1e-9)


def test_pair_curves_are_positive_for_working_pairs():
    data = {}
    for k in st.UNITS:
        # n: higher body (a) conducts more; p: higher body (a) conducts less
        data[f"i(vna{k})"] = np.full(3, k * 5e-8 + k * 2e-10)
        data[f"i(vnb{k})"] = np.full(3, k * 5e-8 - k * 2e-10)
        data[f"i(vpa{k})"] = np.full(3, k * 5e-8 - k * 1e-10)
        data[f"i(vpb{k})"] = np.full(3, k * 5e-8 + k * 1e-10)
    gm_n, gm_p = st.pair_curves(data)
    for k in st.UNITS:
        assert gm_n[k] == pytest.approx(np.full(3, k * 4e-7), rel=1e-6)
        assert gm_p[k] == pytest.approx(np.full(3, k * 2e-7), rel=1e-6)


# reading the data

NAMES = ["v(cm)", "i(va)", "i(vb)"]


def write_dat(path, rows, header=None):
    header = header or ["v-sweep"] + NAMES
    text = " ".join(f"{h:<15}" for h in header) + "\n"
    for r in rows:
        text += " ".join(r if isinstance(r, str) else f"{r: .8e}"
                         for r in r) + "\n"
    path.write_text(text)
    return path


def good_rows(n=25):
    v = np.linspace(0.05, 1.15, n)
    return [[x, x, 1e-7 + x * 1e-9, 1e-7] for x in v]


def test_read_data_good(tmp_path):
    path = write_dat(tmp_path / "d.dat", good_rows())
    data = st.read_data(path, NAMES, 25)
    assert set(data) == set(NAMES)
    assert data["v(cm)"][-1] == pytest.approx(1.15)
    assert data["i(va)"][0] == pytest.approx(1e-7 + 0.05e-9)


def test_read_data_missing_file(tmp_path):
    with pytest.raises(st.SizingError, match="missing"):
        st.read_data(tmp_path / "none.dat", NAMES, 25)


def test_read_data_empty_file(tmp_path):
    (tmp_path / "e.dat").write_text("")
    with pytest.raises(st.SizingError, match="empty"):
        st.read_data(tmp_path / "e.dat", NAMES, 25)


def test_read_data_text(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("Error: no such vector\nsimulation aborted\n")
    with pytest.raises(st.SizingError):
        st.read_data(path, NAMES, 25)


def test_read_data_word_in_a_row(tmp_path):
    rows = good_rows()
    rows[7] = [f"{x: .8e}" for x in rows[7]]
    rows[7][2] = "garbage"
    with pytest.raises(st.SizingError, match="not a number"):
        st.read_data(write_dat(tmp_path / "w.dat", rows), NAMES, 25)


def test_read_data_too_few_columns(tmp_path):
    rows = good_rows()
    rows[3] = rows[3][:-1]
    with pytest.raises(st.SizingError, match="columns"):
        st.read_data(write_dat(tmp_path / "c.dat", rows), NAMES, 25)


def test_read_data_wrong_header(tmp_path):
    path = write_dat(tmp_path / "h.dat", good_rows(),
                     header=["v-sweep", "v(cm)", "i(vb)", "i(va)"])
    with pytest.raises(st.SizingError, match="columns"):
        st.read_data(path, NAMES, 25)


def test_read_data_nan(tmp_path):
    rows = good_rows()
    rows[10][3] = float("nan")
    with pytest.raises(st.SizingError, match="NaN"):
        st.read_data(write_dat(tmp_path / "n.dat", rows), NAMES, 25)


def test_read_data_short(tmp_path):
    path = write_dat(tmp_path / "s.dat", good_rows(24))
    with pytest.raises(st.SizingError, match="rows"):
        st.read_data(path, NAMES, 25)


# running ngspice

def test_ngspice_error_raises(tmp_path):
    deck = "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\n" \
           "wrdata tails.dat v(nosuch)\n.endc\n.end\n"
    with pytest.raises(st.SizingError, match="ngspice"):
        st.run_ngspice(deck, tmp_path)


def test_ngspice_absent_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(st.SizingError, match="ngspice"):
        st.run_ngspice("* x\n.end\n", tmp_path)


def test_missing_kit_exits_nonzero_with_one_line(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path)}
    proc = subprocess.run([sys.executable, str(SCRIPT), "--check",
                           str(tmp_path / "x.inc")], env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert proc.stderr.count("\n") == 1
    assert "kit model file missing" in proc.stderr


def test_deck_has_every_pair_and_the_sweep():
    deck = st.deck_text("/kit", "tails.dat")
    for k in st.UNITS:
        assert f"itn{k} sn{k} 0 {k * 1e-7:.3e}" in deck
        assert f"itp{k} vdd sp{k} {k * 1e-7:.3e}" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt w=20 l=2") == 28
    assert deck.count("sky130_fd_pr__pfet_01v8_lvt w=36 l=3") == 28
    assert "set num_threads=1" in deck
    assert ".lib" not in deck
    includes = re.findall(r'\.include "([^"]+)"', deck)
    assert [Path(i).name for i in includes] == [
        "parameters_fet_tt.spice", "parameters_res_nom.spice",
        "parameters_cap_nom.spice", "models_global.spice",
        "models_fet.spice", "tt.spice"]


# the include

@pytest.mark.parametrize("n", [3, 6, 8])
def test_include_counts_and_form(n):
    text = st.include_text(n, 15 - n, 0.0593)
    lines = text.splitlines()
    assert lines[0].startswith("* generated by tools/size_tails.py")
    assert "do not edit by hand" in lines[0]
    assert f"n {n}, p {15 - n}" in text
    assert "5.9 %" in text
    devs = [l for l in lines if l.lower().startswith("x")]
    n_lines = [l for l in devs if "sky130_fd_pr__nfet_01v8 " in l]
    p_lines = [l for l in devs if "sky130_fd_pr__pfet_01v8_lvt " in l]
    assert len(n_lines) == n and len(p_lines) == 15 - n
    assert len(devs) == 15
    assert len({l.split()[0] for l in devs}) == 15
    assert not re.search(r"(?i)(^|\s)m\s*=", text)
    assert lines[[l.split()[0] for l in lines].index(".subckt")] == \
        ".subckt lowba_tails SN SP VTN VTP VDD VSS"
    assert lines[-1] == ".ends"
    for l in n_lines:
        assert l.split()[1:5] == ["SN", "VTN", "VSS", "VSS"]
    for l in p_lines:
        assert l.split()[1:5] == ["SP", "VTP", "VDD", "VDD"]
    for l in devs:
        for key in ("w=2", "l=4", "as=", "ad=", "ps=", "pd="):
            assert key in l
        assert " $ " in l


# the real simulation, once

def test_real_simulation_and_check_round_trip(tmp_path, monkeypatch):
    result = []
    real_size = st.size

    def size_once(*args):
        if not result:
            result.append(real_size(*args))
        return result[0]

    monkeypatch.setattr(st, "size", size_once)
    inc = tmp_path / "lowba_tails.inc"
    assert st.main(["--write", str(inc)]) == 0
    n, p, dev, text = result[0]
    assert n in range(3, 9) and n + p == 15
    assert 0 < dev < 0.25
    assert inc.read_text() == text
    assert st.main(["--check", str(inc)]) == 0
    assert st.main(["--check", str(COMMITTED)]) == 0
    inc.write_text(text.replace(".ends", "* edited\n.ends"))
    assert st.main(["--check", str(inc)]) == 1
    assert st.main(["--check", str(tmp_path / "none.inc")]) == 1
