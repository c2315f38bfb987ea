#!/usr/bin/env python3
import os
import sys

import numpy as np

FOLLOWER_PERIOD = 1e-3
OFFSET_STOP = 200e-6
POWER_WINDOW = (200e-6, 300e-6)
STARTUP_EVENTS = (0.0, 400e-6, 500e-6, 900e-6)
STARTUP_OFF_WINDOW = (450e-6, 500e-6)
STARTUP_DISABLE_SPAN = 50e-6
SETTLE_BAND = 0.030
GM_POINTS = 25
OPENLOOP_LEVELS = 9
OPENLOOP_POINTS_PER_DECADE = 20
OPENLOOP_START = 0.1
OPENLOOP_STOP = 100e6
IBIAS_POINTS = 41
STEP_LEVELS = 5
STEP_AT = 10e-6
STEP_STOP = 110e-6
STEP_LEAD = 5e-6
STEP_BAND = 0.01
STEP_HOLD = 20e-6
OVERDRIVE_POINTS = 101
THD_FREQUENCY = 1e3
THD_SETTLE_PERIODS = 1
THD_PERIODS = 4
THD_HARMONICS = 9
THD_POINTS_PER_PERIOD = 1024
OVERDRIVE_LIMIT = 1e-6
CIN_FREQUENCY = 10e3
CIN_FREQUENCIES = (1e3, 10e3, 100e3)
CIN_BAND = 0.030
MID_BAND = 0.030
NOISE_SPAN = (10.0, 1e6)
NOISE_POINTS_PER_DECADE = 50
NOISE_BAND = (10.0, 100e3)
NOISE_SPOTS = (("en_1k_nv", 1e3), ("en_10k_nv", 10e3))
NOISE_TOTAL_AGREEMENT = 0.01
RESISTOR_POINTS_PER_DECADE = 10
RESISTOR_NOISE_BAND = 0.05
PSRR_SPAN = (10.0, 1e6)
PSRR_POINTS_PER_DECADE = 20
PSRR_SPOTS = (("psrr_100_db", 100.0), ("psrr_1k_db", 1e3), ("psrr_10k_db", 10e3), ("psrr_100k_db", 100e3))
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SLEW_EDGES = (10e-6, 60e-6)
SLEW_STOP = 110e-6
SLEW_LEVELS = (0.1, 0.9)
SLEW_BANDS = (0.01, 0.001)
SLEW_HOLD = 20e-6
GAIN2_RESISTANCES = (100e3, 220e3, 470e3, 680e3, 1e6, 2.2e6, 4.7e6, 10e6)
GAIN2_GAIN = 2
GAIN2_AT = 10e-6
GAIN2_STOP = 160e-6
GAIN2_OVERSHOOT_LIMIT = 10
CMRR_POINTS = 41
CMRR_EDGE = 0.05
CMRR_FREQUENCY = 1e3
CMRR_BAND = 0.030
CMRR_CEILING_DB = 180
CLOAD_LOADS_PF = (10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100, 120, 150, 180, 220)
CLOAD_START = 10
CLOAD_STOP = 100e6
CLOAD_MARGIN = 45
QUIESCENT_STOP = 400e-6
QUIESCENT_HOLD = 50e-6
QUIESCENT_CURRENT_BAND = 0.01
QUIESCENT_VOLTAGE_BAND = 1e-3
PEAKING_POINTS_PER_DECADE = 40
PEAKING_START = 0.1
PEAKING_STOP = 100e6
PEAKING_GAIN_BAND = 0.5
RING_LEVELS = 9
RING_KICK = 0.5e-6
RING_EDGE = 10e-9
RING_STOP = 8.5e-6
RING_STEP = 1e-3
RING_MAX_STEP = 1.5e-9
RING_WINDOW = 2e-6
RING_FLOOR = 10e-6
RING_RAIL_GAP = 0.05
SATURATION_STOP = 200e-6
SATURATION_HOLD = 50e-6
SATURATION_CURRENT_BAND = 0.02
SATURATION_SWING = 0.5

# a swept level may sit this far from the one asked for
LEVEL_SLACK = 1e-4

# a time axis may end this far short of the requested stop
TIME_SLACK = 1e-9


class MeasureError(Exception):
    pass


# reading

def read_wrdata(path, needed, min_rows=2):
    """Vectors of a wrdata file (one header line, one scale column) by name.

    Two adjacent columns of the same name are the real and imaginary parts of one vector.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    vectors["scale"] = data[:, 0]

    missing = [name for name in needed if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def require_span(time, start, stop, what):
    if time[0] > start + TIME_SLACK or time[-1] < stop - TIME_SLACK:
        raise MeasureError(
            f"{what}: trace covers {time[0]:.6g} to {time[-1]:.6g} s, needs {start:.6g} to {stop:.6g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time runs backwards")


# time-domain figures

def follower_error_mv(time, out, source, start, stop):
    """Largest |out - source| over [start, stop], in mV."""
    require_span(time, start, stop, "follower")
    inside = (time >= start) & (time <= stop)
    return 1e3 * float(np.max(np.abs(out[inside] - source[inside])))


def offset_mv(time, out, source, stop):
    """out - source at the end of a settled transient, in mV."""
    require_span(time, time[0], stop, "offset")
    return 1e3 * float(out[-1] - source[-1])


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    require_span(time, start, stop, "mean")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def settle_time(time, error, band, event, end):
    """Time from event to the last exit of error from outside +-band, before end.

    A trace still outside the band at end has not settled and gets end - event.
    """
    require_span(time, event, end, "settling")
    inside = (time >= event) & (time <= end)
    t = time[inside]
    e = error[inside]
    outside = np.abs(e) > band
    if outside[-1]:
        return end - event
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    edge = band if e[last] > 0 else -band
    t0, t1 = t[last], t[last + 1]
    e0, e1 = e[last], e[last + 1]
    return float(t0 + (edge - e0) * (t1 - t0) / (e1 - e0) - event)


def step_edges(time, out, source, event, end, gain, band, what, final=None):
    """Output start and output step of a step at event, checked against a gain.

    final is the output's settled value, its value at end unless given. The output must move by
    about gain times the input step and stay inside band of it over STEP_LEAD before the edge.
    """
    require_span(time, event - STEP_LEAD, end, what)
    applied = np.interp(end, time, source) - np.interp(event, time, source)
    if applied == 0:
        raise MeasureError("no input step")
    initial = np.interp(event, time, out)
    final = np.interp(end, time, out) if final is None else final
    step = final - initial
    if not 0.5 < step / (gain * applied) < 1.5:
        at_gain = "" if gain == 1 else f" at a gain of {gain:g}"
        raise MeasureError(
            f"output moves {1e3 * step:.4g} mV for an input step of {1e3 * applied:.4g} mV{at_gain}")

    lead = (time >= event - STEP_LEAD) & (time <= event)
    if np.ptp(out[lead]) > band * abs(step):
        raise MeasureError("output still moves before the step")
    return initial, step


def step_response(time, out, source, event, end):
    """Overshoot in percent and settling time of a follower step at event, with end the window's end.

    The output's final value is its value at end, and the step is its change from event to end.
    Settling is the last exit from +-STEP_BAND of the step around the final value, and a trace that
    is not inside that band over the last STEP_HOLD of the window has not settled and fails.
    """
    initial, step = step_edges(time, out, source, event, end, 1, STEP_BAND, "step")

    after = (time >= event) & (time <= end)
    response = (out[after] - initial) / step
    overshoot = 100 * max(0.0, float(np.max(response)) - 1)
    settle = settle_time(time[after], response - 1, STEP_BAND, event, end)
    if settle > end - event - STEP_HOLD:
        raise MeasureError(f"output does not settle within {1e6 * (end - event):.4g} us")
    return overshoot, settle


# small-signal figures

def gain(out, inp, inn):
    """Open-loop gain out / (inp - inn) from complex node voltages."""
    difference = inp - inn
    if np.any(np.abs(difference) == 0):
        raise MeasureError("no differential input signal")
    return out / difference


def dc_gain_db(frequency, loop):
    return 20 * float(np.log10(np.abs(loop[np.argmin(frequency)])))


def unity_crossings(frequency, loop):
    """Every frequency where |loop| falls through 1, interpolated in log-log."""
    magnitude = np.log10(np.abs(loop))
    if magnitude[0] < 0:
        raise MeasureError("loop gain is under 0 dB at the lowest frequency")
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falling) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    f0, f1 = np.log10(frequency[falling]), np.log10(frequency[falling + 1])
    m0, m1 = magnitude[falling], magnitude[falling + 1]
    return 10 ** (f0 - m0 * (f1 - f0) / (m1 - m0))


def unity_gain_frequency(frequency, loop):
    return float(unity_crossings(frequency, loop)[0])


def phase_margin_deg(frequency, loop):
    """180 degrees plus the phase of loop, the least over its 0 dB crossings."""
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasureError("loop gain is inverted at the lowest frequency")
    at_crossings = np.interp(np.log10(unity_crossings(frequency, loop)), np.log10(frequency), phase)
    return 180 + float(np.degrees(np.min(at_crossings)))


def gain_margin_db(frequency, loop):
    """-20 log10 |loop| where the loop crosses the negative real axis, either way through -180
    degrees or an odd multiple of it, the least over those crossings.

    Crossings below the unity-gain crossing count too: there the margin is negative, which is the
    answer for an unstable loop and errs on the safe side for a conditionally stable one.
    """
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasureError("loop gain is inverted at the lowest frequency")

    # turns is whole where the loop is negative and real, and moves under half a turn a point
    turns = (phase + np.pi) / (2 * np.pi)
    below = np.floor(turns)
    crossed = np.nonzero(below[:-1] != below[1:])[0]
    edge = np.maximum(below[crossed], below[crossed + 1])
    share = (edge - turns[crossed]) / (turns[crossed + 1] - turns[crossed])
    magnitude = np.log10(np.abs(loop))
    gains = magnitude[crossed] + share * (magnitude[crossed + 1] - magnitude[crossed])

    # a loop that never reaches -180 degrees inside the sweep gets its margin at the sweep's top, a
    # lower bound only while the magnitude keeps falling past it
    if len(gains) == 0:
        return -20 * float(magnitude[-1])
    return -20 * float(np.max(gains))


def gm_deviation_pct(vcm, gm):
    """Largest |Gm / Gm(mid) - 1| over the sweep, mid the centre of the swept range, in percent."""
    order = np.argsort(vcm)
    vcm = vcm[order]
    gm = gm[order]
    middle = 0.5 * (vcm[0] + vcm[-1])
    reference = np.interp(middle, vcm, gm)
    if reference <= 0:
        raise MeasureError("no transconductance at mid-supply")
    return 100 * float(np.max(np.abs(gm / reference - 1)))


def forward_body_bias_mv(inp, inn, sn, sp):
    """Largest forward body bias of the four input devices, in mV (negative if none is forward)."""
    candidates = (inp - sn, inn - sn, sp - inp, sp - inn)
    return 1e3 * float(max(np.max(bias) for bias in candidates))


def bias_current_na(inp_current, inn_current):
    return 1e9 * float(max(np.max(np.abs(inp_current)), np.max(np.abs(inn_current))))


def first_crossing(scale, values, level):
    """Scale at which values first rise through level, interpolated on log(values).

    None if values stay within level over the whole scale.
    """
    above = np.nonzero(values > level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        raise MeasureError(f"already over {level:.4g} at the start of the sweep")
    v0, v1 = scale[index - 1], scale[index]
    y0, y1 = values[index - 1], values[index]
    if y0 > 0:
        y0, y1, level = np.log(y0), np.log(y1), np.log(level)
    return float(v0 + (level - y0) * (v1 - v0) / (y1 - y0))


def overdrive_limits(vd, current, limit):
    """Largest differential input whose pin current stays within limit, and the series resistance
    that holds the current to limit with the full supply across the inputs.

    A current that never exceeds limit gives the full supply and no resistance.
    """
    supply = vd[-1]
    crossing = first_crossing(vd, current, limit)
    if crossing is None:
        return supply, 0.0
    return crossing, (supply - crossing) / limit


# benches

def follower(folder):
    trace = read_wrdata(os.path.join(folder, "follower.txt"), ["time", "v(out)", "v(vinp)"])
    error = follower_error_mv(trace["time"], trace["v(out)"], trace["v(vinp)"],
                              FOLLOWER_PERIOD, 2 * FOLLOWER_PERIOD)
    return [("err_mv", error)]


def gm_curve(folder):
    """Common mode and f*|A(f)|, which is Gm over 2*pi*Cc, at each point of the gm run."""
    ac = read_wrdata(os.path.join(folder, "gm_ac.txt"),
                     ["frequency", "vcm", "v(out)", "v(inp)", "v(inn)"], GM_POINTS)
    response = gain(ac["v(out)"], ac["v(inp)"], ac["v(inn)"])
    return np.real(ac["vcm"]), np.real(ac["frequency"]) * np.abs(response)


def gm_table(folder):
    """Gm against common mode, each point relative to its value at mid-range."""
    vcm, transconductance = gm_curve(folder)
    order = np.argsort(vcm)
    vcm, transconductance = vcm[order], transconductance[order]
    reference = np.interp(0.5 * (vcm[0] + vcm[-1]), vcm, transconductance)
    if reference <= 0:
        raise MeasureError("no transconductance at mid-supply")
    return [(v, g / reference) for v, g in zip(vcm, transconductance)]


def gm(folder):
    points = read_wrdata(os.path.join(folder, "gm_dc.txt"),
                         ["v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"], GM_POINTS)
    vcm, transconductance = gm_curve(folder)
    return [
        ("dev_pct", gm_deviation_pct(vcm, transconductance)),
        ("vbs_fwd_mv", forward_body_bias_mv(points["v(inp)"], points["v(inn)"],
                                            points["v(xdut.xamp.sn)"], points["v(xdut.xamp.sp)"])),
    ]


def level_sweeps(ac, start, stop, per_decade, what, count=OPENLOOP_LEVELS):
    """Common-mode levels, ascending, with the rows of each level's sweep, from one set of sweeps,
    each from start to stop with at least per_decade points a decade.
    """
    frequency = np.real(ac["frequency"])
    vcm = np.real(ac["vcm"])
    levels = np.unique(vcm)
    if len(levels) != count:
        raise MeasureError(f"{what}: {len(levels)} input levels, {count} needed")
    steps = np.diff(levels)
    if np.ptp(steps) > 1e-3 * np.mean(steps):
        raise MeasureError(f"{what}: input levels are not evenly spaced")

    rows = []
    for level in levels:
        mine = vcm == level
        f = frequency[mine]
        decades = np.log10(f[-1] / f[0]) if f[0] > 0 else 0
        if f[0] > start * 1.001 or f[-1] < stop * 0.999 or len(f) < per_decade * decades:
            raise MeasureError(f"{what}: sweep at {level:.4g} V is short ({len(f)} points)")
        if np.any(np.diff(f) <= 0):
            raise MeasureError(f"{what}: sweep at {level:.4g} V is out of order")
        rows.append(mine)
    return levels, rows


def level_loops(ac, start, stop, what):
    """Common-mode levels, ascending, with the loop gain's frequency and value at each, from one
    set of nine sweeps, each from start to stop.
    """
    levels, rows = level_sweeps(ac, start, stop, OPENLOOP_POINTS_PER_DECADE, what)
    frequency = np.real(ac["frequency"])
    return levels, [(frequency[mine], gain(ac["v(out)"][mine], ac["v(inp)"][mine], ac["v(inn)"][mine]))
                    for mine in rows]


def openloop_loops(folder):
    """Common-mode levels, ascending, with the loop gain's frequency and value at each."""
    ac = read_wrdata(os.path.join(folder, "openloop_ac.txt"),
                     ["frequency", "vcm", "v(out)", "v(inp)", "v(inn)"], OPENLOOP_LEVELS * 2)
    return level_loops(ac, OPENLOOP_START, OPENLOOP_STOP, "openloop")


def openloop(folder):
    points = read_wrdata(os.path.join(folder, "openloop_dc.txt"), ["v(xdut.xamp.o1)"], OPENLOOP_LEVELS)
    levels, loops = openloop_loops(folder)
    order = np.argsort(points["scale"])
    if len(order) != OPENLOOP_LEVELS or np.max(np.abs(points["scale"][order] - levels)) > 1e-6:
        raise MeasureError("openloop: operating points are not at the input levels of the ac sweeps")

    gains = []
    bandwidths = []
    margins = []
    gain_margins = []
    for level, (f, loop) in zip(levels, loops):
        try:
            gains.append(dc_gain_db(f, loop))
            bandwidths.append(1e-3 * unity_gain_frequency(f, loop))
            margins.append(phase_margin_deg(f, loop))
            gain_margins.append(gain_margin_db(f, loop))
        except MeasureError as error:
            raise MeasureError(f"openloop at {level:.4g} V: {error}") from None

    # the rows read gain and bandwidth at mid-supply and the margin at every level
    middle = OPENLOOP_LEVELS // 2
    figures = [("aol_db", gains[middle]), ("ugb_khz", bandwidths[middle])]
    figures += [("pm_deg", margin) for margin in margins]
    figures += [("gm_db", margin) for margin in gain_margins]
    figures += [("vcm_level_mv", 1e3 * level) for level in levels]
    figures += [("aol_level_db", value) for value in gains]
    figures += [("ugb_level_khz", value) for value in bandwidths]
    figures += [("vo1_mv", 1e3 * value) for value in points["v(xdut.xamp.o1)"][order]]
    return figures


def ibias(folder):
    sweep = read_wrdata(os.path.join(folder, "ibias.txt"), ["i(vin)", "i(vfb)"], IBIAS_POINTS)
    return [("ib_na", bias_current_na(sweep["i(vin)"], sweep["i(vfb)"]))]


def offset(folder):
    trace = read_wrdata(os.path.join(folder, "offset.txt"), ["time", "v(out)", "v(vinp)"])
    return [("vos_mv", offset_mv(trace["time"], trace["v(out)"], trace["v(vinp)"], OFFSET_STOP))]


def power(folder):
    trace = read_wrdata(os.path.join(folder, "power.txt"), ["time", "v(vs)", "i(vsup)", "i(vsref)"])
    start, stop = POWER_WINDOW
    supply = window_mean(trace["time"], trace["v(vs)"], start, stop)
    drawn = window_mean(trace["time"], -trace["i(vsup)"], start, stop)
    reference = window_mean(trace["time"], trace["i(vsref)"], start, stop)
    return [("p_uw", 1e6 * supply * drawn), ("iref_na", 1e9 * reference)]


def off_excursion(time, out, mid, start, stop):
    """How far out rises above, and falls below, the span between its own value and mid-supply at
    start, over [start, stop], as (rise, fall).

    A floating output only drifts from where it was left toward mid-supply through its load.
    """
    require_span(time, start, stop, "disable")
    inside = (time >= start) & (time <= stop)
    left = float(np.interp(start, time, out))
    middle = float(np.interp(start, time, mid))
    rise = float(np.max(out[inside])) - max(left, middle)
    fall = min(left, middle) - float(np.min(out[inside]))
    return max(rise, 0.0), max(fall, 0.0)


def startup(folder):
    power_up, disable, enable, end = STARTUP_EVENTS
    settles = []
    leakages = []
    rises = []
    falls = []
    supplies = []
    for side in ("low", "high"):
        trace = read_wrdata(os.path.join(folder, f"startup_{side}.txt"),
                            ["time", "v(out)", "v(vinp)", "v(mid)", "i(vsup)", "i(vsref)"])
        time = trace["time"]
        error = trace["v(out)"] - trace["v(vinp)"]
        drawn = -trace["i(vsup)"] - trace["i(vsref)"]
        settles.append(settle_time(time, error, SETTLE_BAND, power_up, disable))
        settles.append(settle_time(time, error, SETTLE_BAND, enable, end))
        leakages.append(window_mean(time, drawn, *STARTUP_OFF_WINDOW))
        after = disable + STARTUP_DISABLE_SPAN
        rise, fall = off_excursion(time, trace["v(out)"], trace["v(mid)"], disable, after)
        rises.append(rise)
        falls.append(fall)
        supplies.append(window_mean(time, drawn, disable, after))
    return [("settle_us", 1e6 * max(settles)), ("ioff_na", 1e9 * max(leakages)),
            ("off_rise_mv", 1e3 * max(rises)), ("off_fall_mv", 1e3 * max(falls)),
            ("off_supply_ua", 1e6 * max(supplies))]


def step(folder):
    levels = []
    overshoots = []
    settles = []
    for index in range(STEP_LEVELS):
        trace = read_wrdata(os.path.join(folder, f"step_{index}.txt"), ["time", "v(out)", "v(vinp)"])
        time = trace["time"]
        levels.append(float(np.interp(STEP_AT, time, trace["v(vinp)"])))
        try:
            overshoot, settle = step_response(time, trace["v(out)"], trace["v(vinp)"], STEP_AT, STEP_STOP)
        except MeasureError as error:
            raise MeasureError(f"step_{index}.txt at {levels[-1]:.4g} V: {error}") from None
        overshoots.append(overshoot)
        settles.append(settle)

    # a deck whose level change did not take leaves every run at the first level
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("step: input levels do not rise from run to run")

    figures = [("vcm_level_mv", 1e3 * level) for level in levels]
    figures += [("overshoot_pct", value) for value in overshoots]
    figures += [("settle_us", 1e6 * value) for value in settles]
    return figures


def overdrive(folder):
    sweep = read_wrdata(os.path.join(folder, "overdrive.txt"), ["vd", "iin_0ohm", "iin_10k"],
                        OVERDRIVE_POINTS)
    vd = sweep["vd"]
    if abs(vd[0]) > 1e-6 or np.any(np.diff(vd) <= 0):
        raise MeasureError("overdrive: vd does not rise from 0")
    direct = sweep["iin_0ohm"]
    resistive = sweep["iin_10k"]
    if np.any(direct < 0) or np.any(resistive < 0):
        raise MeasureError("overdrive: negative current magnitude")

    largest, resistance = overdrive_limits(vd, direct, OVERDRIVE_LIMIT)
    return [
        ("iin_max_ua_0ohm", 1e6 * float(np.max(direct))),
        ("iin_max_ua_10k", 1e6 * float(np.max(resistive))),
        ("vd_max_mv", 1e3 * largest),
        ("rs_min_kohm", 1e-3 * resistance),
    ]


# input capacitance

def pin_capacitance(frequency, current, voltage):
    """Im(I / V) / (2 pi f) of a pin, from the current into it and the voltage at it."""
    if np.any(frequency <= 0):
        raise MeasureError("frequency not above zero")
    if np.any(np.abs(voltage) == 0):
        raise MeasureError("no signal at the pin")
    return np.imag(current / voltage) / (2 * np.pi * frequency)


def difference_pct(first, second):
    """|first - second| over their mean, in percent."""
    mean = 0.5 * (first + second)
    if mean <= 0:
        raise MeasureError("no capacitance to compare")
    return 100 * abs(first - second) / mean


def cin(folder):
    point = read_wrdata(os.path.join(folder, "cin_op.txt"), ["v(vs)", "v(inp)", "v(inn)"], 1)
    supply, inp, inn = (float(point[name][0]) for name in ("v(vs)", "v(inp)", "v(inn)"))
    if abs(inp - supply / 2) > CIN_BAND or abs(inn - inp) > CIN_BAND:
        raise MeasureError(f"cin: inputs at {inp:.4g} and {inn:.4g} V, not at mid-supply of {supply:.4g} V")

    ac = read_wrdata(os.path.join(folder, "cin.txt"),
                     ["frequency", "v(inp)", "v(inn)", "i(vsinp)", "i(vsinn)"], len(CIN_FREQUENCIES))
    frequency = np.real(ac["frequency"])
    rows = []
    for wanted in CIN_FREQUENCIES:
        index = int(np.argmin(np.abs(frequency - wanted)))
        if abs(frequency[index] / wanted - 1) > 1e-6:
            raise MeasureError(f"cin: no point at {wanted:.4g} Hz")
        rows.append(index)
    frequency = frequency[rows]

    pins = {}
    for pin in ("inp", "inn"):
        capacitance = pin_capacitance(frequency, ac[f"i(vs{pin})"][rows], ac[f"v({pin})"][rows])
        if np.any(capacitance <= 0):
            raise MeasureError(f"cin: {pin.upper()} reads no capacitance")
        pins[pin] = capacitance
    chosen = CIN_FREQUENCIES.index(CIN_FREQUENCY)
    plus = float(pins["inp"][chosen])
    minus = float(pins["inn"][chosen])

    # spread of the other frequencies' readings about the chosen one, both pins
    spread = max(float(np.max(np.abs(values / values[chosen] - 1))) for values in pins.values())
    return [("cinp_ff", 1e15 * plus), ("cinn_ff", 1e15 * minus),
            ("diff_pct", difference_pct(plus, minus)), ("flat_pct", 100 * spread)]


# distortion

def harmonics(time, signal, frequency=THD_FREQUENCY, periods=THD_PERIODS, count=THD_HARMONICS):
    """Amplitudes of the fundamental and its harmonics 2..count over the last whole periods."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("distortion: time does not rise")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"distortion: trace is shorter than {periods} periods")
    points = periods * THD_POINTS_PER_PERIOD
    uniform = start + np.arange(points) * (periods / frequency) / points
    spectrum = np.fft.rfft(np.interp(uniform, time, signal)) * 2 / points
    bins = periods * np.arange(1, count + 1)
    if bins[-1] >= len(spectrum):
        raise MeasureError("distortion: too few points for the harmonics")
    return np.abs(spectrum[bins])


def thd_db(time, signal, frequency=THD_FREQUENCY, periods=THD_PERIODS, count=THD_HARMONICS):
    amplitudes = harmonics(time, signal, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasureError("distortion: no fundamental")
    return 20 * float(np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def thd(folder):
    trace = read_wrdata(os.path.join(folder, "thd.txt"), ["time", "v(out)", "v(vinp)"])
    if trace["time"][-1] < (THD_SETTLE_PERIODS + THD_PERIODS) / THD_FREQUENCY * (1 - 1e-6):
        raise MeasureError("distortion: run ends before its settling and measured periods")
    source = harmonics(trace["time"], trace["v(vinp)"])
    return [("thd_db", thd_db(trace["time"], trace["v(out)"])),
            ("amplitude_mv", 1e3 * float(source[0])),
            ("source_thd_db", thd_db(trace["time"], trace["v(vinp)"]))]


# noise and supply rejection

def require_sweep(frequency, start, stop, per_decade, what):
    """A rising frequency sweep over start to stop with at least per_decade points a decade."""
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequency does not rise from above zero")
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{what}: sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"needs {start:.4g} to {stop:.4g} Hz")
    decades = np.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < per_decade * decades * (1 - 1e-6):
        raise MeasureError(f"{what}: {len(frequency)} points over {decades:.3g} decades, "
                           f"{per_decade} a decade needed")


def sweep_point(frequency, wanted, what):
    """Index of the sweep point at wanted; a sweep that misses it fails."""
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise MeasureError(f"{what}: no point at {wanted:.4g} Hz")
    return index


def follower_at_mid_supply(path, what, needed=()):
    """The operating point's vectors, after a check that the follower sits at mid-supply."""
    point = read_wrdata(path, ["v(vs)", "v(inp)", "v(out)", *needed], 1)
    supply, inp, out = (float(point[name][0]) for name in ("v(vs)", "v(inp)", "v(out)"))
    if abs(inp - supply / 2) > MID_BAND or abs(out - inp) > MID_BAND:
        raise MeasureError(f"{what}: input at {inp:.4g} V and output at {out:.4g} V, "
                           f"not at mid-supply of {supply:.4g} V")
    return point


def band_noise(frequency, density, start, stop):
    """Rms of a noise density over start to stop (both sweep points), the trapezoid integral of
    its square."""
    first = sweep_point(frequency, start, "noise band")
    last = sweep_point(frequency, stop, "noise band")
    if last <= first:
        raise MeasureError("noise band: no points between its edges")
    inside = slice(first, last + 1)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def thermal_noise_ratio(noise, impedance, celsius):
    """Output noise squared of a lone resistor over 4kT Re(Z), at each frequency."""
    kelvin = celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"resistor check: temperature of {celsius:.4g} C")
    resistance = np.real(impedance)
    if np.any(resistance <= 0):
        raise MeasureError("resistor check: no resistance")
    return noise ** 2 / (4 * BOLTZMANN * kelvin * resistance)


def resistor_noise_ratio(folder, celsius):
    """The check resistor's noise against 4kT Re(Z), the ratio furthest from 1 over its sweep.

    A ratio outside RESISTOR_NOISE_BAND fails, because the amplifier's own resistors would then be
    silent or wrong too.
    """
    ac = read_wrdata(os.path.join(folder, "noise_resistor_ac.txt"), ["frequency", "v(rcheck)"])
    spectrum = read_wrdata(os.path.join(folder, "noise_resistor.txt"), ["frequency", "onoise_spectrum"])
    frequency = np.real(ac["frequency"])
    require_sweep(frequency, *NOISE_SPAN, RESISTOR_POINTS_PER_DECADE, "resistor check")
    if len(spectrum["frequency"]) != len(frequency) or np.any(
            np.abs(spectrum["frequency"] / frequency - 1) > 1e-6):
        raise MeasureError("resistor check: noise and impedance sweeps differ")
    ratio = thermal_noise_ratio(spectrum["onoise_spectrum"], ac["v(rcheck)"], celsius)
    worst = float(ratio[np.argmax(np.abs(ratio - 1))])
    if abs(worst - 1) > RESISTOR_NOISE_BAND:
        raise MeasureError(f"resistor check: res_high_po makes {worst:.4g} times 4kTR, "
                           "so the kit's resistors are silent or wrong in this run")
    return worst


def noise_spectrum(folder):
    """Frequency and input-referred noise density (V/rtHz) of the noise run."""
    spectrum = read_wrdata(os.path.join(folder, "noise.txt"), ["frequency", "inoise_spectrum"])
    frequency = np.real(spectrum["frequency"])
    density = spectrum["inoise_spectrum"]
    require_sweep(frequency, *NOISE_SPAN, NOISE_POINTS_PER_DECADE, "noise")
    if np.any(density <= 0):
        raise MeasureError("noise: density not above zero")
    return frequency, density


def noise(folder):
    point = follower_at_mid_supply(os.path.join(folder, "noise_op.txt"), "noise", ["v(temp)"])
    ratio = resistor_noise_ratio(folder, float(point["v(temp)"][0]))

    frequency, density = noise_spectrum(folder)
    integrated = band_noise(frequency, density, *NOISE_BAND)
    totals = read_wrdata(os.path.join(folder, "noise_total.txt"), ["inoise_total"], 1)
    total = float(totals["inoise_total"][0])
    if total <= 0 or abs(integrated / total - 1) > NOISE_TOTAL_AGREEMENT:
        raise MeasureError(f"noise: {1e6 * integrated:.4g} uV integrated here, "
                           f"{1e6 * total:.4g} uV by ngspice over the same band")

    figures = [(name, 1e9 * float(density[sweep_point(frequency, spot, "noise")]))
               for name, spot in NOISE_SPOTS]
    return figures + [("en_int_uv", 1e6 * integrated), ("res_noise_ratio", ratio)]


def supply_rejection_db(out, supply):
    """-20 log10 |out / supply|, positive where the output moves less than the supply."""
    if np.any(np.abs(supply) == 0):
        raise MeasureError("psrr: no ripple at the supply pin")
    if np.any(np.abs(out) == 0):
        raise MeasureError("psrr: no output")
    return -20 * np.log10(np.abs(out / supply))


def psrr_curve(folder):
    """Frequency and supply rejection (dB) of the psrr run."""
    ac = read_wrdata(os.path.join(folder, "psrr.txt"), ["frequency", "v(out)", "v(vdd)"])
    frequency = np.real(ac["frequency"])
    require_sweep(frequency, *PSRR_SPAN, PSRR_POINTS_PER_DECADE, "psrr")
    return frequency, supply_rejection_db(ac["v(out)"], ac["v(vdd)"])


def psrr(folder):
    follower_at_mid_supply(os.path.join(folder, "psrr_op.txt"), "psrr")
    frequency, rejection = psrr_curve(folder)
    return [(name, float(rejection[sweep_point(frequency, spot, "psrr")])) for name, spot in PSRR_SPOTS]


# large steps

def first_time_at(time, values, level, start):
    """First time after start at which values reach level, interpolated."""
    after = np.nonzero((time >= start) & (values >= level))[0]
    if len(after) == 0:
        return None
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def large_step(time, out, source, event, end):
    """Slew rate in V/s, overshoot in percent and the settling time to each of SLEW_BANDS of one edge.

    The edge runs from the output's value at event to its value at end, the next edge or the stop.
    The slew rate is the change between the SLEW_LEVELS fractions of that step over the time between
    their first crossings, and each settling time is the last exit from its band, a fraction of the
    step around the final value. A band the output is not inside over the last SLEW_HOLD fails.
    """
    initial, step = step_edges(time, out, source, event, end, 1, min(SLEW_BANDS), "slew")

    inside = (time >= event) & (time <= end)
    t = time[inside]
    response = (out[inside] - initial) / step
    low, high = (first_time_at(t, response, level, event) for level in SLEW_LEVELS)
    if low is None or high is None or high <= low:
        raise MeasureError("output does not cross the slew levels")
    slew = (SLEW_LEVELS[1] - SLEW_LEVELS[0]) * step / (high - low)
    overshoot = 100 * max(0.0, float(np.max(response)) - 1)

    settles = []
    for band in SLEW_BANDS:
        settle = settle_time(t, response - 1, band, event, end)
        if settle > end - event - SLEW_HOLD:
            raise MeasureError(f"output does not settle to {100 * band:.3g} % within {1e6 * (end - event):.4g} us")
        settles.append(settle)
    return slew, overshoot, settles


def band_name(band):
    """1 % as 1pct, 0.1 % as 0p1pct."""
    return f"{100 * band:g}".replace(".", "p") + "pct"


def slew(folder):
    trace = read_wrdata(os.path.join(folder, "slew.txt"), ["time", "v(out)", "v(vinp)"])
    time = trace["time"]
    ends = SLEW_EDGES[1:] + (SLEW_STOP,)
    edges = {}
    for name, event, end in zip(("rise", "fall"), SLEW_EDGES, ends):
        try:
            edges[name] = large_step(time, trace["v(out)"], trace["v(vinp)"], event, end)
        except MeasureError as error:
            raise MeasureError(f"{name} at {1e6 * event:.4g} us: {error}") from None
    if edges["rise"][0] <= 0 or edges["fall"][0] >= 0:
        raise MeasureError("slew: the first edge must rise and the second fall")

    figures = []
    for name, (rate, overshoot, settles) in edges.items():
        figures.append((f"sr_{name}_v_us", 1e-6 * abs(rate)))
        figures.append((f"overshoot_{name}_pct", overshoot))
        figures += [(f"settle_{name}_{band_name(band)}_us", 1e6 * value)
                    for band, value in zip(SLEW_BANDS, settles)]
    return figures


# gain of 2

def ring_frequency(time, error, band):
    """Frequency of the ringing of error about zero, or None if it does not ring.

    The trace rings when at least two whole half-cycles after its first zero crossing go outside
    +-band. The frequency comes from the crossings that bound the leading run of such half-cycles.
    """
    sign = np.sign(error)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    crossings = time[changes] - error[changes] * (time[changes + 1] - time[changes]) / (
        error[changes + 1] - error[changes])
    count = 0
    for first, second in zip(crossings[:-1], crossings[1:]):
        between = (time > first) & (time < second)
        if not np.any(between) or np.max(np.abs(error[between])) <= band:
            break
        count += 1
    if count < 2:
        return None
    return count / (2 * (crossings[count] - crossings[0]))


def closed_loop_step(time, out, source, event, end, gain):
    """Overshoot in percent, settling time, whether it settled and the ringing frequency (or None)
    of a closed-loop step of the given gain at event, the window ending at end.

    The final value is the output's mean over the last STEP_HOLD, near the centre of a trace that
    still rings there. A trace not inside +-STEP_BAND of the step over that time has not settled and
    gets the window's length.
    """
    require_span(time, event - STEP_LEAD, end, "step")
    final = window_mean(time, out, end - STEP_HOLD, end)
    initial, step = step_edges(time, out, source, event, end, gain, STEP_BAND, "step", final)

    after = (time >= event) & (time <= end)
    response = (out[after] - initial) / step
    overshoot = 100 * max(0.0, float(np.max(response)) - 1)
    settle = settle_time(time[after], response - 1, STEP_BAND, event, end)
    settled = settle <= end - event - STEP_HOLD
    if not settled:
        settle = end - event
    return overshoot, settle, settled, ring_frequency(time[after], response - 1, STEP_BAND)


def largest_resistance(resistances, overshoots, limit):
    """Largest feedback resistance whose overshoot stays within limit, interpolated in log-log
    between the runs about the first crossing."""
    order = np.argsort(resistances)
    crossing = first_crossing(np.log(np.asarray(resistances)[order]), np.asarray(overshoots)[order], limit)
    if crossing is None:
        raise MeasureError(f"overshoot stays within {limit:g} % over the whole sweep")
    return float(np.exp(crossing))


def gain2(folder):
    runs = []
    for index in range(len(GAIN2_RESISTANCES) + 1):
        name = f"gain2_{index}.txt"
        trace = read_wrdata(os.path.join(folder, name), ["time", "v(out)", "v(vinp)", "rf", "cf"])
        resistance = float(trace["rf"][0])
        capacitance = float(trace["cf"][0])
        try:
            result = closed_loop_step(trace["time"], trace["v(out)"], trace["v(vinp)"],
                                      GAIN2_AT, GAIN2_STOP, GAIN2_GAIN)
        except MeasureError as error:
            raise MeasureError(f"{name}, Rf {1e-3 * resistance:.4g} kohm: {error}") from None
        runs.append((resistance, capacitance, result))

    # every resistance of the sweep once without Cf, and the largest once more with it
    plain = sorted((run for run in runs if run[1] == 0), key=lambda run: run[0])
    compensated = [run for run in runs if run[1] > 0]
    swept = np.array([run[0] for run in plain])
    if len(swept) != len(GAIN2_RESISTANCES) or np.any(np.abs(swept / GAIN2_RESISTANCES - 1) > 1e-6):
        raise MeasureError(f"gain2: runs without Cf at {', '.join(f'{1e-3 * r:g}' for r in swept)} kohm")
    if len(compensated) != 1 or abs(compensated[0][0] / GAIN2_RESISTANCES[-1] - 1) > 1e-6:
        raise MeasureError("gain2: no single run with Cf at the largest resistance")

    def report(label, run):
        overshoot, settle, settled, ring = run[2]
        figures = [(f"overshoot_{label}_pct", overshoot), (f"settle_{label}_us", 1e6 * settle),
                   (f"settled_{label}", float(settled))]
        if ring is not None:
            figures.append((f"ring_{label}_khz", 1e-3 * ring))
        return figures

    by_resistance = {run[0]: run for run in plain}
    figures = report("1meg", by_resistance[1e6]) + report("10meg", by_resistance[10e6])
    figures.append(("cf_ff", 1e15 * compensated[0][1]))
    figures += report("10meg_cf", compensated[0])
    figures.append(("rmax_kohm", 1e-3 * largest_resistance(
        swept, [run[2][0] for run in plain], GAIN2_OVERSHOOT_LIMIT)))
    figures += [("rf_kohm", 1e-3 * run[0]) for run in plain]
    figures += [("overshoot_pct", run[2][0]) for run in plain]
    figures += [("settle_us", 1e6 * run[2][1]) for run in plain]
    figures += [("settled", float(run[2][2])) for run in plain]
    return figures


# common-mode rejection

def common_mode_range(vcm, middle):
    """Check that a common-mode sweep rises from CMRR_EDGE to twice middle less CMRR_EDGE."""
    if np.any(np.diff(vcm) <= 0):
        raise MeasureError("cmrr: common mode does not rise through the sweep")
    low, high = CMRR_EDGE, 2 * middle - CMRR_EDGE
    if abs(vcm[0] - low) > LEVEL_SLACK or abs(vcm[-1] - high) > LEVEL_SLACK:
        raise MeasureError(
            f"cmrr: common mode covers {vcm[0]:.4g} to {vcm[-1]:.4g} V, needs {low:.4g} to {high:.4g} V")


def common_mode_rejection_db(span, change):
    """20 log10 of a common-mode span over the input-referred change it causes."""
    if change <= 0 or span / change > 10 ** (CMRR_CEILING_DB / 20):
        raise MeasureError(f"cmrr: offset changes by {change:.3g} V for {span:.3g} V of common mode, "
                           f"over {CMRR_CEILING_DB:.4g} dB, past the simulator's resolution")
    return 20 * float(np.log10(span / change))


def cmrr(folder):
    dc = read_wrdata(os.path.join(folder, "cmrr_dc.txt"), ["v(inp)", "v(inn)", "v(out)", "v(mid)"],
                     CMRR_POINTS)
    vcm = dc["scale"]
    mid = dc["v(mid)"]
    if np.ptp(mid) > LEVEL_SLACK:
        raise MeasureError("cmrr: mid-supply moves through the sweep")
    middle = float(mid[0])
    common_mode_range(vcm, middle)

    # a run whose servo lost hold leaves OUT on a rail
    drift = dc["v(out)"] - mid
    worst = int(np.argmax(np.abs(drift)))
    if abs(drift[worst]) > CMRR_BAND:
        raise MeasureError(
            f"cmrr: output {1e3 * drift[worst]:.4g} mV from mid-supply at {vcm[worst]:.4g} V")

    offset = dc["v(inn)"] - dc["v(inp)"]
    span = vcm[-1] - vcm[0]
    change = float(np.ptp(offset))
    figures = [
        ("vos_mid_mv", 1e3 * float(np.interp(middle, vcm, offset))),
        ("vos_ptp_mv", 1e3 * change),
        ("cmrr_dc_db", common_mode_rejection_db(span, change)),
    ]

    ac = read_wrdata(os.path.join(folder, "cmrr_ac.txt"), ["frequency", "vcm", "v(inp)", "v(inn)"],
                     OPENLOOP_LEVELS)
    frequency = np.real(ac["frequency"])
    if np.any(np.abs(frequency / CMRR_FREQUENCY - 1) > 1e-6):
        raise MeasureError(f"cmrr: ac points not all at {CMRR_FREQUENCY:.4g} Hz")
    levels = np.real(ac["vcm"])
    order = np.argsort(levels)
    levels = levels[order]
    wanted = np.linspace(CMRR_EDGE, 2 * middle - CMRR_EDGE, OPENLOOP_LEVELS)
    if len(levels) != OPENLOOP_LEVELS or np.max(np.abs(levels - wanted)) > LEVEL_SLACK:
        raise MeasureError(f"cmrr: ac levels are not the {OPENLOOP_LEVELS} levels of openloop")

    common = ac["v(inp)"][order]
    difference = ac["v(inn)"][order] - common
    silent = np.nonzero(np.abs(difference) == 0)[0]
    if len(silent):
        raise MeasureError(f"cmrr: no differential signal at {levels[silent[0]]:.4g} V")
    rejections = [common_mode_rejection_db(abs(c), abs(d)) for c, d in zip(common, difference)]
    figures += [
        ("cmrr_1k_db", rejections[OPENLOOP_LEVELS // 2]),
        ("cmrr_1k_min_db", min(rejections)),
    ]
    figures += [("vcm_level_mv", 1e3 * level) for level in levels]
    figures += [("cmrr_1k_level_db", value) for value in rejections]
    return figures


# capacitive load

def crossing_load(loads, margins, limit):
    """Load at which the margin first falls under limit, interpolated in log(load) between the last
    load that holds and the first that does not.
    """
    under = np.nonzero(margins < limit)[0]
    if len(under) == 0:
        raise MeasureError(
            f"cload: margin holds {limit:.4g} deg up to {1e12 * loads[-1]:.4g} pF, the last load of the list")
    index = under[0]
    if index == 0:
        raise MeasureError(
            f"cload: margin {margins[0]:.4g} deg already under {limit:.4g} deg at {1e12 * loads[0]:.4g} pF")
    x0, x1 = np.log(loads[index - 1]), np.log(loads[index])
    m0, m1 = margins[index - 1], margins[index]
    return float(np.exp(x0 + (limit - m0) * (x1 - x0) / (m1 - m0)))


def cload(folder):
    ac = read_wrdata(os.path.join(folder, "cload_ac.txt"),
                     ["frequency", "load", "vcm", "v(out)", "v(inp)", "v(inn)"], OPENLOOP_LEVELS * 2)
    load = np.real(ac["load"])
    loads = np.unique(load)
    listed = 1e-12 * np.array(CLOAD_LOADS_PF)
    if len(loads) != len(listed) or np.max(np.abs(loads / listed - 1)) > 1e-6:
        raise MeasureError(f"cload: loads {', '.join(f'{1e12 * c:.4g}' for c in loads)} pF, "
                           f"not the list {', '.join(str(c) for c in CLOAD_LOADS_PF)} pF")

    least = []
    for value in loads:
        mine = load == value
        what = f"cload at {1e12 * value:.4g} pF"
        levels, loops = level_loops({name: vector[mine] for name, vector in ac.items()},
                                    CLOAD_START, CLOAD_STOP, what)
        margins = []
        for level, (f, loop) in zip(levels, loops):
            try:
                margins.append(phase_margin_deg(f, loop))
            except MeasureError as error:
                raise MeasureError(f"{what}, {level:.4g} V: {error}") from None
        least.append(min(margins))
    least = np.array(least)

    figures = [("load_pf", 1e12 * value) for value in loads]
    figures += [("pm_min_deg", value) for value in least]
    figures.append(("cload_max_pf", 1e12 * crossing_load(loads, least, CLOAD_MARGIN)))
    return figures


# class-AB quiescent point

def held(time, values, start, band, what):
    """The last value of a trace, after a check that it stays within band of it from start on."""
    inside = time >= start
    drift = float(np.max(np.abs(values[inside] - values[-1])))
    if drift > band:
        raise MeasureError(f"quiescent: {what} still moves by {drift:.4g} over the last "
                           f"{1e6 * (time[-1] - start):.4g} us")
    return float(values[-1])


def quiescent(folder):
    trace = read_wrdata(os.path.join(folder, "quiescent.txt"),
                        ["time", "v(vs)", "i(vsup)", "v(vdd)", "v(out)", "v(vinp)", "v(xdut.xamp.vabp)",
                         "v(xdut.xamp.vabn)", "id_mpo", "id_mno"])
    time = trace["time"]
    require_span(time, 0.0, QUIESCENT_STOP, "quiescent")
    start = time[-1] - QUIESCENT_HOLD

    supply, inp, out = (float(trace[name][-1]) for name in ("v(vs)", "v(vinp)", "v(out)"))
    if abs(inp - supply / 2) > MID_BAND or abs(out - inp) > MID_BAND:
        raise MeasureError(f"quiescent: input at {inp:.4g} V and output at {out:.4g} V, "
                           f"not at mid-supply of {supply:.4g} V")

    # the pfet's drain current is negative, so both are taken as magnitudes
    pullup = np.abs(trace["id_mpo"])
    pulldown = np.abs(trace["id_mno"])
    source = held(time, pullup, start, QUIESCENT_CURRENT_BAND * pullup[-1], "the output pfet's current")
    sink = held(time, pulldown, start, QUIESCENT_CURRENT_BAND * pulldown[-1], "the output nfet's current")
    mean = 0.5 * (source + sink)
    if mean <= 0:
        raise MeasureError("quiescent: no current in the output pair")
    pin = held(time, trace["v(vdd)"], start, QUIESCENT_VOLTAGE_BAND, "VDD")
    vabp = held(time, trace["v(xdut.xamp.vabp)"], start, QUIESCENT_VOLTAGE_BAND, "VABP")
    vabn = held(time, trace["v(xdut.xamp.vabn)"], start, QUIESCENT_VOLTAGE_BAND, "VABN")

    # supply as the power bench takes it, over the held window
    supply = window_mean(time, trace["v(vs)"], start, time[-1])
    drawn = window_mean(time, -trace["i(vsup)"], start, time[-1])
    if drawn <= 0:
        raise MeasureError("quiescent: no current drawn from the supply")
    return [("iq_ua", 1e6 * mean), ("iq_mismatch_pct", 100 * abs(source - sink) / mean),
            ("vabp_mv", 1e3 * vabp), ("vabn_headroom_mv", 1e3 * (pin - vabn)),
            ("id_mpo_ua", 1e6 * source), ("id_mno_ua", 1e6 * sink),
            ("p_uw", 1e6 * supply * drawn), ("isup_ua", 1e6 * drawn)]


# closed-loop stability

def peaking_db(frequency, response):
    """Largest |response| over the sweep against its value at the lowest frequency, in dB."""
    magnitude = np.abs(response)
    low = magnitude[np.argmin(frequency)]
    if low <= 0:
        raise MeasureError("no response at the lowest frequency")
    return 20 * float(np.log10(np.max(magnitude) / low))


def rise_db(frequency, response):
    """Largest rise of |response| over its least value at any lower frequency, in dB.

    A resonance sits where the response has already fallen, so it can stay under the low-frequency
    value and out of peaking_db while it still rises well above its surroundings.
    """
    magnitude = np.abs(response[np.argsort(frequency)])
    if np.min(magnitude) <= 0:
        raise MeasureError("response falls to zero")
    return 20 * float(np.log10(np.max(magnitude / np.minimum.accumulate(magnitude))))


def peaking(folder):
    ac = read_wrdata(os.path.join(folder, "peaking_ac.txt"),
                     ["frequency", "vcm", "v(out)", "v(vinp)"], OPENLOOP_LEVELS * 2)
    levels, rows = level_sweeps(ac, PEAKING_START, PEAKING_STOP, PEAKING_POINTS_PER_DECADE, "peaking")
    frequency = np.real(ac["frequency"])

    peaks = []
    rises = []
    for level, mine in zip(levels, rows):
        source = ac["v(vinp)"][mine]
        if np.any(np.abs(source) == 0):
            raise MeasureError(f"peaking at {level:.4g} V: no input signal")
        response = ac["v(out)"][mine] / source
        f = frequency[mine]
        low = abs(response[0])
        if abs(low - 1) > PEAKING_GAIN_BAND:
            raise MeasureError(f"peaking at {level:.4g} V: follower gain {low:.4g} at {f[0]:.4g} Hz")
        peaks.append(peaking_db(f, response))
        rises.append(rise_db(f, response))

    figures = [("peak_db", value) for value in peaks]
    figures += [("rise_db", value) for value in rises]
    figures += [("vcm_level_mv", 1e3 * level) for level in levels]
    return figures


def half_cycle_peaks(time, deviation):
    """The extreme of deviation on each whole stretch between its changes of sign.

    The stretch before the first change and the one still open at the end are left out.
    """
    positive = deviation >= 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0] + 1
    return np.array([deviation[start + np.argmax(np.abs(deviation[start:stop]))]
                     for start, stop in zip(changes[:-1], changes[1:])])


def ring_ratio(peaks, floor):
    """Mean ratio of successive swings of a ringing trace, above 1 for a growing oscillation and
    below 1 for a decaying one.

    A swing is half the distance between two successive half-cycle peaks, which leaves out a slow
    offset under the ringing. The ratio is the geometric mean from the first to the last swing of
    the first run of swings at or above floor, and a run of fewer than two gives 0.
    """
    swings = 0.5 * np.abs(np.diff(peaks))
    large = swings >= floor
    if not np.any(large):
        return 0.0
    first = int(np.argmax(large))
    rest = large[first:]
    run = len(rest) if np.all(rest) else int(np.argmin(rest))
    if run < 2:
        return 0.0
    return float((swings[first + run - 1] / swings[first]) ** (1 / (run - 1)))


def ring_response(time, out, source, level):
    """Peak-to-peak of out over the late window, and the ring ratio of its deviation from its mean
    there, of a follower at level kicked by RING_STEP at RING_KICK.
    """
    require_span(time, 0.0, RING_STOP, "ring")
    longest = float(np.max(np.diff(time)))
    if longest > RING_MAX_STEP * 1.001:
        raise MeasureError(f"ring: time steps up to {1e9 * longest:.4g} ns, "
                           f"at most {1e9 * RING_MAX_STEP:.4g} ns allowed")
    before = np.interp(RING_KICK, time, source)
    if abs(before - level) > LEVEL_SLACK:
        raise MeasureError(f"ring: input at {before:.4g} V before the kick, level {level:.4g} V")
    kick = np.interp(RING_KICK + RING_EDGE, time, source) - before
    if abs(kick / RING_STEP - 1) > 0.1:
        raise MeasureError(f"ring: input moves {1e3 * kick:.4g} mV at the kick, "
                           f"{1e3 * RING_STEP:.4g} mV expected")

    if abs(out[0] - level) > MID_BAND:
        raise MeasureError(f"ring: output at {out[0]:.4g} V at the operating point, level {level:.4g} V")

    start = RING_STOP - RING_WINDOW
    late = time >= start
    final = window_mean(time, out, start, RING_STOP)
    swing = float(np.ptp(out[late]))

    # a quiet output must have followed the kick, so a stuck follower cannot pass as a stable one
    moved = final - np.interp(RING_KICK, time, out)
    if swing < RING_STEP and abs(moved / RING_STEP - 1) > 0.5:
        raise MeasureError(f"ring: output moves {1e3 * moved:.4g} mV for the {1e3 * RING_STEP:.4g} mV kick")

    after = time >= RING_KICK
    peaks = half_cycle_peaks(time[after], out[after] - final)
    return swing, ring_ratio(peaks, RING_FLOOR)


def ring(folder):
    runs = []
    for index in range(RING_LEVELS):
        name = f"ring_{index}.txt"
        trace = read_wrdata(os.path.join(folder, name), ["time", "vcm", "v(vs)", "v(out)", "v(vinp)"])
        level = float(trace["vcm"][0])
        if np.ptp(trace["vcm"]) > 0:
            raise MeasureError(f"{name}: level changes during the run")
        try:
            runs.append((level, float(trace["v(vs)"][0]),
                         ring_response(trace["time"], trace["v(out)"], trace["v(vinp)"], level)))
        except MeasureError as error:
            raise MeasureError(f"{name} at {level:.4g} V: {error}") from None

    # levels rise from 50 mV to 50 mV under VDD in even steps
    levels = np.array([run[0] for run in runs])
    supply = runs[0][1]
    wanted = np.linspace(RING_RAIL_GAP, supply - RING_RAIL_GAP, RING_LEVELS)
    if np.max(np.abs(levels - wanted)) > LEVEL_SLACK:
        listed = ", ".join(f"{level:.4g}" for level in levels)
        raise MeasureError(f"ring: levels {listed} V, not {RING_LEVELS} even steps from "
                           f"{RING_RAIL_GAP:.4g} V to {supply - RING_RAIL_GAP:.4g} V")

    figures = [("ring_pp_mv", 1e3 * run[2][0]) for run in runs]
    figures += [("ring_ratio", run[2][1]) for run in runs]
    figures += [("vcm_level_mv", 1e3 * level) for level in levels]
    return figures


# supply in saturation

def saturated_supply(time, out, mid, supply, load, direction, what):
    """Mean current from VDD less the current out sources into its load, over the last
    SATURATION_HOLD, with out past half the swing to the rail on the side of direction (+1 high, -1 low).
    """
    require_span(time, 0.0, SATURATION_STOP, what)
    swing = direction * (out[-1] - mid[-1])
    if swing < SATURATION_SWING * mid[-1]:
        raise MeasureError(f"{what}: output at {out[-1]:.4g} V with mid-supply at {mid[-1]:.4g} V, not saturated "
                           f"{'high' if direction > 0 else 'low'}")
    consumed = -supply - np.maximum(load, 0.0)

    # halves of the window compared by their means, which pass the simulator's step-to-step ripple
    stop = time[-1]
    start = stop - SATURATION_HOLD
    middle = stop - SATURATION_HOLD / 2
    first = window_mean(time, consumed, start, middle)
    second = window_mean(time, consumed, middle, stop)
    mean = 0.5 * (first + second)
    if abs(second - first) > SATURATION_CURRENT_BAND * abs(mean):
        raise MeasureError(f"{what}: supply current moves from {1e6 * first:.4g} to {1e6 * second:.4g} uA "
                           f"over the last {1e6 * SATURATION_HOLD:.4g} us")
    return mean


def saturation(folder):
    figures = []
    for side, direction in (("low", -1), ("high", 1)):
        trace = read_wrdata(os.path.join(folder, f"saturation_{side}.txt"),
                            ["time", "v(out)", "v(mid)", "i(vsup)", "@rload[i]"])
        current = saturated_supply(trace["time"], trace["v(out)"], trace["v(mid)"], trace["i(vsup)"],
                                   trace["@rload[i]"], direction, f"saturation_{side}.txt")
        figures.append((f"isat_{side}_ua", 1e6 * current))
    return figures


BENCHES = {
    "follower": follower,
    "gm": gm,
    "openloop": openloop,
    "ibias": ibias,
    "offset": offset,
    "power": power,
    "startup": startup,
    "step": step,
    "overdrive": overdrive,
    "thd": thd,
    "cin": cin,
    "noise": noise,
    "psrr": psrr,
    "slew": slew,
    "gain2": gain2,
    "cmrr": cmrr,
    "cload": cload,
    "quiescent": quiescent,
    "peaking": peaking,
    "ring": ring,
    "saturation": saturation,
}


def print_gm_table(folder):
    try:
        rows = gm_table(folder)
    except MeasureError as error:
        print(f"measure gm-table: {error}", file=sys.stderr)
        return 1
    print("vcm_v   gm/gm(mid)")
    for vcm, relative in rows:
        print(f"{vcm:6.3f}  {relative:8.4f}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "gm-table":
        return print_gm_table(argv[2])
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"measure {bench}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
