import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(second, third, periods=5, step=1e-6, phase=0.3):
    time = np.arange(0, periods * 1e-3 + step / 2, step)
    w = 2 * np.pi * 1e3 * time
    return time, 0.6 + 0.5 * np.sin(w) + second * np.sin(2 * w + phase) + third * np.sin(3 * w)


def write_trace(folder, time, out, source):
    with open(os.path.join(folder, "thd.txt"), "w") as handle:
        handle.write(" time v(out) v(vinp)\n")
        for row in zip(time, out, source):
            handle.write(" " + " ".join(f"{v:.10e}" for v in row) + "\n")


def test_known_distortion():
    time, signal = tone(0.005, 0.0025)
    expected = 20 * np.log10(np.hypot(0.005, 0.0025) / 0.5)
    assert measure.thd_db(time, signal) == pytest.approx(expected, abs=0.05)
    time, signal = tone(0.010, 0.0025)
    assert measure.thd_db(time, signal) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.0025) / 0.5), abs=0.05)


def test_harmonics_land_in_their_bins():
    time, signal = tone(0.004, 0.001)
    amplitudes = measure.harmonics(time, signal)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.004, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.001, rel=2e-2)


def test_uneven_time_steps():
    time, _ = tone(0, 0)
    time = np.sort(np.concatenate([time, time[:-1] + 0.37e-6]))
    w = 2 * np.pi * 1e3 * time
    signal = 0.5 * np.sin(w) + 0.005 * np.sin(2 * w)
    assert measure.thd_db(time, signal) == pytest.approx(20 * np.log10(0.01), abs=0.05)


def test_short_trace_fails():
    time, signal = tone(0.005, 0, periods=3)
    with pytest.raises(MeasureError):
        measure.thd_db(time, signal)


def test_bench_figures(tmp_path):
    time, out = tone(0.005, 0)
    _, source = tone(0, 0)
    write_trace(str(tmp_path), time, out, source)
    figures = dict(measure.thd(str(tmp_path)))
    assert figures["thd_db"] == pytest.approx(20 * np.log10(0.01), abs=0.05)
    assert figures["amplitude_mv"] == pytest.approx(500, rel=1e-3)
    assert figures["source_thd_db"] < -120


def test_run_that_stops_early_fails(tmp_path):
    time, out = tone(0.005, 0, periods=4.5)
    write_trace(str(tmp_path), time, out, out)
    with pytest.raises(MeasureError):
        measure.thd(str(tmp_path))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.thd(str(tmp_path))
    with open(os.path.join(CASES, "garbled.txt")) as source:
        text = source.read()
    with open(os.path.join(str(tmp_path), "thd.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(MeasureError):
        measure.thd(str(tmp_path))


def test_command_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "thd"]) == 1
