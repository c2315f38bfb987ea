#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

FREQUENCY = 1e3
SETTLE_PERIODS = 1
PERIODS = 4
HARMONICS = 9
POINTS_PER_PERIOD = 1024


def harmonics(time, signal, frequency=FREQUENCY, periods=PERIODS, count=HARMONICS):
    """Amplitudes of the fundamental and its harmonics 2..count over the last whole periods."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("distortion: time does not rise")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"distortion: trace is shorter than {periods} periods")
    points = periods * POINTS_PER_PERIOD
    uniform = start + np.arange(points) * (periods / frequency) / points
    spectrum = np.fft.rfft(np.interp(uniform, time, signal)) * 2 / points
    bins = periods * np.arange(1, count + 1)
    if bins[-1] >= len(spectrum):
        raise MeasureError("distortion: too few points for the harmonics")
    return np.abs(spectrum[bins])


def thd_db(time, signal, frequency=FREQUENCY, periods=PERIODS, count=HARMONICS):
    amplitudes = harmonics(time, signal, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasureError("distortion: no fundamental")
    return 20 * float(np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def thd(folder):
    trace = read_wrdata(os.path.join(folder, "thd.txt"), ["time", "v(out)", "v(vinp)"])
    if trace["time"][-1] < (SETTLE_PERIODS + PERIODS) / FREQUENCY * (1 - 1e-6):
        raise MeasureError("distortion: run ends before its settling and measured periods")
    source = harmonics(trace["time"], trace["v(vinp)"])
    return [("thd_db", thd_db(trace["time"], trace["v(out)"])),
            ("amplitude_mv", 1e3 * float(source[0])),
            ("source_thd_db", thd_db(trace["time"], trace["v(vinp)"]))]


def main(argv):
    if len(argv) > 2:
        print("usage: distortion.py [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("distortion: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = thd(folder)
        if not all(np.isfinite(value) for _, value in figures):
            raise MeasureError("a figure is not finite")
    except MeasureError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
