import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
measure = plots.measure

THD_HEADER = "corner,process,vdd,temp,vcm_v,amplitude_v,thd_db,status,run"


def sine_follower(points=4001):
    """Two periods of a 1 kHz full-range sine, and an output that reads 10 mV/V of gain error
    and 4 mV high while the input rises (4 mV low while it falls)."""
    time = np.linspace(0, 2e-3, points)
    phase = 2 * np.pi * 1e3 * time
    source = 0.6 + 0.55 * np.sin(phase)
    out = source + 0.010 * (source - 0.6) + 0.004 * np.sign(np.cos(phase))
    return time, out, source


def write_run(folder, bench_file, text, corner="tt", vdd=1.2, temp=27, extracted=True):
    folder.mkdir(parents=True)
    (folder / bench_file).write_text(text)
    (folder / "run.sp").write_text(f"* run at {corner}, {vdd} V, {temp} C, res high, cap high\n")
    core = "* lowba_core, extracted by Magic\n" if extracted else "* lowba_core\n"
    (folder / "cells.spice").write_text(f"* The cells of bench x\n{core}.subckt lowba_core A B\n.ends\n")
    (folder / "run.log").write_text("")


def follower_text(time, out, source):
    lines = [f"{'time':<17} {'v(out)':<17} {'v(vinp)':<17}"]
    lines += [f"{t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, out, source)]
    return "\n".join(lines) + "\n"


# follower error against input

def test_follower_bins_known_answer():
    time, out, source = sine_follower()
    level, lowest, highest = plots.follower_error_bins(time, out, source, 1e-3, 2e-3, 20)
    assert len(level) == 20
    assert level[0] == pytest.approx(0.05 + 0.55 / 20, abs=1e-3)
    assert level[-1] == pytest.approx(1.15 - 0.55 / 20, abs=1e-3)
    slope = 10 * (level - 0.6)
    assert highest == pytest.approx(slope + 4, abs=0.3)
    assert lowest == pytest.approx(slope - 4, abs=0.3)


def test_follower_bins_agree_with_the_row():
    time, out, source = sine_follower()
    _, lowest, highest = plots.follower_error_bins(time, out, source, 1e-3, 2e-3, 40)
    worst = measure.follower_error_mv(time, out, source, 1e-3, 2e-3)
    assert max(np.max(np.abs(lowest)), np.max(np.abs(highest))) == pytest.approx(worst)


def test_follower_bins_sign_is_out_minus_in():
    time, _, source = sine_follower()
    _, lowest, highest = plots.follower_error_bins(time, source + 0.002, source, 1e-3, 2e-3, 10)
    assert lowest == pytest.approx(np.full(10, 2.0))
    assert highest == pytest.approx(np.full(10, 2.0))


def test_follower_bins_refuse_unequal_vectors():
    time, out, source = sine_follower()
    with pytest.raises(plots.PlotError, match="unequal"):
        plots.follower_error_bins(time, out[:-1], source, 1e-3, 2e-3, 20)


def test_follower_bins_refuse_a_short_trace():
    time, out, source = sine_follower()
    with pytest.raises(measure.MeasureError, match="covers"):
        plots.follower_error_bins(time[:3000], out[:3000], source[:3000], 1e-3, 2e-3, 20)


def test_follower_bins_refuse_an_input_with_a_gap():
    time = np.linspace(0, 2e-3, 2001)
    source = np.where(time < 1.5e-3, 0.1, 1.1)
    with pytest.raises(plots.PlotError, match="no sample"):
        plots.follower_error_bins(time, source, source, 1e-3, 2e-3, 20)


def test_follower_bins_refuse_a_still_input():
    time = np.linspace(0, 2e-3, 2001)
    source = np.full_like(time, 0.6)
    with pytest.raises(plots.PlotError, match="does not move"):
        plots.follower_error_bins(time, source, source, 1e-3, 2e-3, 20)


# offset statistics

def test_offset_statistics_known_answer():
    mean, sigma, spread = plots.offset_statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))
    assert spread == pytest.approx(2.5 + 3 * np.sqrt(5 / 3))


def test_offset_statistics_take_the_mean_either_side():
    _, _, high = plots.offset_statistics([1.0, 2.0, 3.0, 9.0])
    _, _, low = plots.offset_statistics([-9.0, -3.0, -2.0, -1.0])
    assert high == pytest.approx(low)
    assert high == pytest.approx(3.75 + 3 * np.std([1, 2, 3, 9], ddof=1))


@pytest.mark.parametrize("values", [[2.0], [], [1.0, np.nan, 2.0]])
def test_offset_statistics_refuse_too_few_or_bad_samples(values):
    with pytest.raises(plots.PlotError):
        plots.offset_statistics(values)


# THD table

def test_thd_table_splits_ok_and_failed(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text(f"{THD_HEADER}\n"
                    "tt,tt,1.2,27,0.3,0.1,-71.5,ok,thd-1\n"
                    "tt,tt,1.2,27,0.6,0.1,-80.25,ok,thd-1\n"
                    "fs,fs,1.1,70,1.0,0.1,,timeout,thd-2\n")
    good, failed = plots.read_thd(path)
    assert good == [("tt", 0.3, 0.1, -71.5, "thd-1"), ("tt", 0.6, 0.1, -80.25, "thd-1")]
    assert failed == [("fs", 1.0, 0.1, "timeout")]


@pytest.mark.parametrize("text, reason", [
    ("corner,vcm_v,thd_db,status\ntt,0.3,-70,ok\n", "header"),
    (f"{THD_HEADER}\ntt,tt,1.2,27,0.3,0.1,loud,ok,thd-1\n", "not a number"),
    (f"{THD_HEADER}\ntt,tt,1.2,27,0.3,0.1,-70,ok\n", "fields"),
    (f"{THD_HEADER}\ntt,tt,1.2,27,0.3,0.1,nan,ok,thd-1\n", "NaN"),
    (f"{THD_HEADER}\ntt,tt,1.2,27,0.3,0.1,,error,thd-1\n", "no point"),
    ("", "header"),
])
def test_thd_table_refuses_garbled_files(tmp_path, text, reason):
    path = tmp_path / "thd.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_thd(path)


def test_thd_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_thd(tmp_path / "absent.csv")


# run folders

def test_corner_runs_found_across_output_folders(tmp_path):
    write_run(tmp_path / "gm-tt" / "spec" / "gm" / "tt", "gm_ac.txt", "")
    write_run(tmp_path / "gm-ss" / "spec" / "gm" / "ss", "gm_ac.txt", "", corner="ss", vdd=1.1, temp=0)
    runs = plots.corner_runs(tmp_path, "gm", ("tt", "ss"))
    assert runs["ss"] == tmp_path / "gm-ss" / "spec" / "gm" / "ss"
    assert plots.corner_label(runs["ss"]) == "ss 1.1 V 0 °C"
    assert plots.netlist_kind(runs["tt"]) == "core extracted"


def test_corner_runs_refuse_a_missing_corner(tmp_path):
    write_run(tmp_path / "gm-tt" / "spec" / "gm" / "tt", "gm_ac.txt", "")
    with pytest.raises(plots.PlotError, match="no run of gm at ff"):
        plots.corner_runs(tmp_path, "gm", ("tt", "ff"))


def test_corner_runs_refuse_two_runs_of_one_corner(tmp_path):
    write_run(tmp_path / "first" / "spec" / "gm" / "tt", "gm_ac.txt", "")
    write_run(tmp_path / "second" / "spec" / "gm" / "tt", "gm_ac.txt", "")
    with pytest.raises(plots.PlotError, match="both"):
        plots.corner_runs(tmp_path, "gm", ("tt",))


def test_sample_runs_refuse_a_gap(tmp_path):
    for number in (1, 2, 4):
        write_run(tmp_path / "spec" / "offset" / f"tt_sample_{number}", "offset.txt", "")
    with pytest.raises(plots.PlotError, match="samples 3 of 4"):
        plots.sample_runs(tmp_path, "offset", "tt")


def test_schematic_run_is_named(tmp_path):
    folder = tmp_path / "spec" / "gm" / "tt"
    write_run(folder, "gm_ac.txt", "", extracted=False)
    assert plots.netlist_kind(folder) == "schematic"


# whole script

def follower_runs(root):
    time, out, source = sine_follower()
    for corner in plots.CORNERS:
        write_run(root / f"follower-{corner}" / "spec" / "follower" / corner, "follower.txt",
                  follower_text(time, out, source), corner=corner)


def test_follower_plot_written(tmp_path, capsys):
    follower_runs(tmp_path / "runs")
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--only", "follower"]) == 0
    assert (tmp_path / "png" / "follower.png").stat().st_size > 5000
    assert "tt 9.50 mV" in capsys.readouterr().out


def test_garbled_run_fails_the_script(tmp_path, capsys):
    follower_runs(tmp_path / "runs")
    (tmp_path / "runs" / "follower-sf" / "spec" / "follower" / "sf" / "follower.txt").write_text(
        "time v(out) v(vinp)\n0 0.5 0.5\n1e-3 x 0.6\n")
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--only", "follower"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not (tmp_path / "png" / "follower.png").exists()


def test_missing_run_folder_fails_the_script(tmp_path, capsys):
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "absent"), str(tmp_path / "png"), "--only", "gm,offset"]) == 1
    error = capsys.readouterr().err
    assert "plots.py gm:" in error and "plots.py offset:" in error


# noise and supply rejection

def spectrum_text(names, frequency, *columns):
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in zip(frequency, *columns):
        values = []
        for value in row:
            values += [value.real, value.imag] if isinstance(value, complex) else [value]
        lines.append(" ".join(f"{value: .10e}" for value in values))
    return "\n".join(lines) + "\n"


def noise_runs(root, corners=plots.CORNERS):
    frequency = 10 * 10 ** (np.arange(251) / 50)
    for number, corner in enumerate(corners):
        # white floor of 300 to 400 nV/rtHz, 1/f corner at 2 kHz
        floor = (300 + 25 * number) * 1e-9
        density = floor * np.sqrt(1 + 2e3 / frequency)
        write_run(root / f"noise-{corner}" / "spec" / "noise" / corner, "noise.txt",
                  spectrum_text(["frequency", "inoise_spectrum"], frequency, density), corner=corner)


def psrr_runs(root, corners=plots.CORNERS):
    frequency = 10 * 10 ** (np.arange(101) / 20)
    for number, corner in enumerate(corners):
        # 60 to 80 dB, falling from a 3 kHz zero
        out = [10 ** (-(60 + 5 * number) / 20) * complex(1, f / 3e3) for f in frequency]
        names = ["frequency", "v(out)", "v(out)", "v(vdd)", "v(vdd)"]
        write_run(root / f"psrr-{corner}" / "spec" / "psrr" / corner, "psrr.txt",
                  spectrum_text(names, frequency, out, [complex(1, 0)] * len(frequency)), corner=corner)


def test_noise_and_psrr_plots_written(tmp_path, capsys):
    noise_runs(tmp_path / "runs")
    psrr_runs(tmp_path / "runs")
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--only", "noise,psrr"]) == 0
    for name in ("noise.png", "psrr.png"):
        assert (tmp_path / "png" / name).stat().st_size > 5000
    out = capsys.readouterr().out
    # 300 nV * sqrt(3) at 1 kHz; 300 nV * sqrt(99990 + 2000 ln 1e4) over the band
    assert "tt 520 nV/rtHz at 1 kHz, 103.2 uV rms" in out
    assert "fs 693 nV/rtHz at 1 kHz, 137.6 uV rms" in out
    # 60 dB less 10 log10(1 + 1/9) at 1 kHz
    assert "tt 59.5 dB at 1 kHz" in out
    assert "fs 79.5 dB at 1 kHz" in out


def test_noise_plot_needs_every_corner(tmp_path, capsys):
    noise_runs(tmp_path / "runs", corners=("tt", "ss", "ff", "sf"))
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--only", "noise"]) == 1
    assert "no run of noise at fs" in capsys.readouterr().err
    assert not (tmp_path / "png" / "noise.png").exists()


def test_short_psrr_sweep_fails_the_script(tmp_path, capsys):
    psrr_runs(tmp_path / "runs")
    path = tmp_path / "runs" / "psrr-ff" / "spec" / "psrr" / "ff" / "psrr.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:82]) + "\n")
    (tmp_path / "png").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--only", "psrr"]) == 1
    assert "plots.py psrr: psrr: sweep covers 10 to 1e+05 Hz" in capsys.readouterr().err
    assert not (tmp_path / "png" / "psrr.png").exists()
