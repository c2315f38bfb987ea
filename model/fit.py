#!/usr/bin/env python3
import math
import os
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, gm_curve, read_wrdata  # noqa: E402
import measure  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
GM_FREQUENCY = 10e3
VD_WINDOW = 0.02
SLOPE_WINDOW = 0.02
HALF = 0.5
IREF = 100e-9
POLE_TOP = 1e6
PULL_DOWN_SPAN = (0.05, 20)
NOISE_MISS_DB = 1.0

# the fixture's rinp and rinn, both in the noise bench's input-referred figure
SOURCE_RESISTANCE = 2 * 10e3
SUPPLY_TOP = 30e3
REFERENCE_TOP = 300e3
SUPPLY_POLE_SPAN = (1e3, 1e8)
REFERENCE_SLOPE_SPAN = (1.0, 4.0)
WAKE_TIME_SPAN = (1e-9, 1e-4)
WAKE_SPAN = (0.01, 40.0)
WAKE_WINDOW = (0.1, 0.5)
WAKE_SETTLED = 5e-6
PINS_ROWS = 160
TEMPERATURE_RANGE = (0.0, 70.0)
LEVEL_MISS = 0.02
JUNCTION_FLOOR = 30e-12
JUNCTION_IDEALITY = (0.8, 4.0)
JUNCTION_MISS = 0.5
BOUND_SLACK = 1e-3


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# generic pieces

def crossing(x, y, level=0.0):
    """The one x where y passes through level, interpolated; fails on none or several."""
    shifted = np.asarray(y) - level
    sign = np.sign(shifted)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    exact = np.nonzero(sign == 0)[0]
    if len(changes) + len(exact) != 1:
        raise FitError(f"{len(changes) + len(exact)} crossings of {level:.4g}, one needed")
    if len(exact):
        return float(x[exact[0]])
    k = changes[0]
    return float(x[k] - shifted[k] * (x[k + 1] - x[k]) / (shifted[k + 1] - shifted[k]))


def slope_at(x, y, x0, window=SLOPE_WINDOW):
    """dy/dx at x0 from a straight line through the points within window of it."""
    near = np.abs(np.asarray(x) - x0) <= window
    if np.count_nonzero(near) < 3:
        raise FitError(f"fewer than 3 points within {window} of {x0:.4g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def require(condition, message):
    if not condition:
        raise FitError(message)


# input stage

def gm_pairs(vcm, vmid, gmn, kn, gmp, kp, vroll, wroll):
    """The two pairs' transconductance curves, summed, with a logistic roll-off at the bottom of the range."""
    pairs = gmn * np.exp(kn * (vcm - vmid)) + gmp * np.exp(-kp * (vcm - vmid))
    return pairs / (1 + np.exp(-(np.asarray(vcm, float) - vroll) / wroll))


def fit_gm(vcm, gm, vmid):
    """gmn, kn, gmp, kp of the n pair's rising and the p pair's falling curve, and vroll, wroll of the
    roll-off below them (far under the range where the curve has none)."""
    vcm = np.asarray(vcm, float)
    gm = np.asarray(gm, float)
    require(len(vcm) >= 7 and np.all(gm > 0), "gm curve: too few points or a non-positive value")
    scale = float(np.median(gm))

    def residual(p):
        return gm_pairs(vcm, vmid, scale * p[0], p[1], scale * p[2], p[3], p[4], p[5]) / gm - 1

    best = None
    for kn0, kp0 in ((2.0, 2.0), (5.0, 1.0), (1.0, 5.0), (0.5, 0.5)):
        for vroll0, wroll0 in ((vmid - 1.2, 0.05), (vmid - 0.6, 0.1)):
            result = least_squares(residual, [0.5, kn0, 0.5, kp0, vroll0, wroll0],
                                   bounds=([0, -30, 0, -30, vmid - 1.5, 0.005], [10, 30, 10, 30, vmid - 0.2, 0.3]),
                                   xtol=1e-14, ftol=1e-14)
            if best is None or result.cost < best.cost:
                best = result
    gmn, kn, gmp, kp, vroll, wroll = best.x
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    require(rms < 0.02, f"gm curve: fit misses by {100 * rms:.2g} % rms")
    return scale * gmn, kn, scale * gmp, kp, vroll, wroll


def first_stage(vd, gm, vlin_sink, vlin_source, vos):
    """Current the first stage sinks from its output: a tanh of each sign, equal slope at zero."""
    x = np.asarray(vd, float) + vos
    vlin = np.where(x > 0, vlin_sink, vlin_source)
    return gm * vlin * np.tanh(x / vlin)


def fit_tanh(vd, sourced):
    """gm, vlin_sink, vlin_source and vos from the current the first stage sources into its held output.

    gm and vos come from a parabola through the points near zero input, so the curvature of an
    unequal sink and source does not shift them; the two limits are fitted after."""
    vd = np.asarray(vd, float)
    sourced = np.asarray(sourced, float)
    near = np.abs(vd) <= VD_WINDOW
    require(np.count_nonzero(near) >= 5, "first stage: too few points near zero input")
    curve, slope, level = np.polyfit(vd[near], sourced[near], 2)
    roots = [r.real for r in np.roots([curve, slope, level]) if abs(r.imag) < 1e-12 and abs(r.real) <= VD_WINDOW]
    require(len(roots) == 1, "first stage: no single balance near zero input")
    vos = -roots[0]
    gm = -(slope + 2 * curve * roots[0])
    require(gm > 0, "first stage: current does not fall with a rising input")
    span = float(np.max(np.abs(sourced)))
    guess = [max(-float(np.min(sourced)), 1e-3 * span) / gm, max(float(np.max(sourced)), 1e-3 * span) / gm]

    def residual(p):
        return (first_stage(vd, gm, p[0], p[1], vos) + sourced) / span

    result = least_squares(residual, guess, bounds=([1e-3, 1e-3], [10.0, 10.0]), xtol=1e-14, ftol=1e-14)
    return float(gm), float(result.x[0]), float(result.x[1]), float(vos)


def lags(frequency, slow_share, slow_pole, fast_pole):
    """The first stage's current against frequency, relative to dc: a small share through a slow
    pole, the rest through a fast one."""
    s = 1j * np.asarray(frequency, float)
    return slow_share / (1 + s / slow_pole) + (1 - slow_share) / (1 + s / fast_pole)


def fit_lags(frequency, response, top=POLE_TOP):
    """slow_share, slow_pole and fast_pole that best match response, relative to its lowest
    frequency, at frequencies up to top."""
    frequency = np.asarray(frequency, float)
    order = np.argsort(frequency)
    frequency = frequency[order]
    relative = np.asarray(response)[order] / np.asarray(response)[order][0]
    used = frequency <= top
    require(np.count_nonzero(used) >= 8, "first stage: too few points for its poles")
    require(np.min(np.angle(relative[used])) < -0.02, "first stage: no phase lag to fit")

    def residual(p):
        shape = lags(frequency[used], p[0], 10.0 ** p[1], 10.0 ** p[2])
        error = shape / shape[0] - relative[used]
        return np.concatenate([error.real, error.imag])

    best = None
    for start in ([0.1, 5.0, 6.1], [0.3, 5.5, 6.5], [0.02, 4.5, 6.0]):
        result = least_squares(residual, start, bounds=([0, 3, 3], [0.5, 9, 9]), xtol=1e-14, ftol=1e-14)
        if best is None or result.cost < best.cost:
            best = result
    share, slow, fast = best.x[0], 10.0 ** best.x[1], 10.0 ** best.x[2]
    if slow > fast:
        share, slow, fast = 1 - share, fast, slow
    require(share <= 0.5, "first stage: its slow path carries most of the current")
    return float(share), float(slow), float(fast)


def window_edges(vo1, sourced_pos, sourced_neg, balance):
    """The first stage's output window: where its sink under a positive input (sourced_pos) and its
    source under a negative input (sourced_neg) fall to half their value at the balance point."""
    vo1 = np.asarray(vo1, float)
    sinking = -np.asarray(sourced_pos, float)
    sourcing = np.asarray(sourced_neg, float)
    sink_plateau = float(np.interp(balance, vo1, sinking))
    source_plateau = float(np.interp(balance, vo1, sourcing))
    require(sink_plateau > 0 and source_plateau > 0, "first stage: no drive under a large input")
    low_side = vo1 <= balance
    high_side = vo1 >= balance
    low = crossing(vo1[low_side], sinking[low_side], HALF * sink_plateau)
    high = crossing(vo1[high_side], sourcing[high_side], HALF * source_plateau)
    return low, high


# output stage

def pull_down(vo1, ispec, v0, n2, vt):
    """The pull-down nfet's current against its gate, weak to strong inversion in one law."""
    x = (np.asarray(vo1, float) - v0) / (2 * n2 * vt)
    return ispec * np.logaddexp(0, x) ** 2


def fit_pull_down(vo1, current, ipull, vt):
    """ispec, v0 and n2 from the pull-down current over the decades around the pull-up current."""
    vo1 = np.asarray(vo1, float)
    current = np.asarray(current, float)
    used = (current > PULL_DOWN_SPAN[0] * ipull) & (current < PULL_DOWN_SPAN[1] * ipull)
    require(np.count_nonzero(used) >= 6, "second stage: too few points around the pull-up current")

    def residual(p):
        return np.log(pull_down(vo1[used], 10.0 ** p[0], p[1], p[2], vt)) - np.log(current[used])

    start = [np.log10(ipull), float(np.interp(ipull, current[used], vo1[used])), 1.3]
    result = least_squares(residual, start, bounds=([-12, -1, 0.8], [-2, 2, 4]), xtol=1e-14, ftol=1e-14)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    require(rms < 0.1, f"second stage: pull-down law misses by {100 * rms:.2g} % rms")
    return 10.0 ** result.x[0], float(result.x[1]), float(result.x[2])


def pull_up(vsd, ipull, vpinch, vt):
    """The pull-up pfet's current against its source-drain voltage: its forward current less its
    reverse one, with the forward current ipull."""
    softplus = np.logaddexp(0, (vpinch - np.asarray(vsd, float)) / (2 * vt)) / np.logaddexp(0, vpinch / (2 * vt))
    return ipull * (1 - softplus ** 2)


def fit_pull_up(vout, current, ipull, vdd, vt):
    """vpinch and the channel-length modulation about mid-supply of the pull-up alone."""
    vsd = vdd - np.asarray(vout, float)
    current = np.asarray(current, float)
    require(np.count_nonzero(vsd < 0.2) >= 6, "pull-up: too few points near the rail")

    def residual(p):
        return (pull_up(vsd, ipull, p[0], vt) * (1 + p[1] * (vsd - 0.5 * vdd)) - current) / ipull

    result = least_squares(residual, [0.05, 0.0], bounds=([-0.3, -5], [0.6, 5]), xtol=1e-14, ftol=1e-14)
    at_bound(result.x, [-0.3, -5], [0.6, 5], ("vpinch", "lamp"), "pull-up")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    require(rms < 0.02, f"pull-up: law misses by {100 * rms:.2g} % rms")
    return float(result.x[0]), float(result.x[1])


# input pins under a differential input

def source_levels(inp, inn, sn0, sn1, sn2, sp0, sp1, sp2):
    """SN and SP against the pins. Each n device can sink no more than its own top-mirror output,
    so the lower input's device carries the rest of the n tail and SN follows both inputs. INN's p
    device feeds the bottom mirror's diode and INP's device can pass only what that mirror copies,
    so SP follows INN whichever input is lower."""
    inp = np.asarray(inp, float)
    inn = np.asarray(inn, float)
    sn = sn0 + sn1 * np.maximum(inp, inn) + sn2 * np.minimum(inp, inn)
    sp = sp0 + sp1 * inn + sp2 * inp
    return sn, sp


def fit_source_levels(inp, inn, sn, sp):
    """sn0, sn1, sn2 and sp0, sp1, sp2 by least squares over every point given."""
    inp = np.asarray(inp, float)
    inn = np.asarray(inn, float)
    require(len(inp) >= 6 and np.ptp(inp - inn) > 0.5, "input pins: no differential input in the levels")
    one = np.ones_like(inp)
    sn_terms = np.column_stack([one, np.maximum(inp, inn), np.minimum(inp, inn)])
    sp_terms = np.column_stack([one, inn, inp])
    sn_fit = np.linalg.lstsq(sn_terms, np.asarray(sn, float), rcond=None)[0]
    sp_fit = np.linalg.lstsq(sp_terms, np.asarray(sp, float), rcond=None)[0]
    fitted_sn, fitted_sp = source_levels(inp, inn, *sn_fit, *sp_fit)
    for name, fitted, measured in (("SN", fitted_sn, sn), ("SP", fitted_sp, sp)):
        rms = float(np.sqrt(np.mean((fitted - measured) ** 2)))
        require(rms < LEVEL_MISS, f"input pins: the {name} law misses by {1e3 * rms:.3g} mV rms")
    return tuple(float(value) for value in sn_fit) + tuple(float(value) for value in sp_fit)


def pin_current(pin, sn, sp, isn, isp, nj, njp, vt):
    """Current into a pin: forward into SN through the n device's junctions, out from SP through
    the p device's."""
    pin = np.asarray(pin, float)
    return isn * np.expm1((pin - sn) / (nj * vt)) - isp * np.expm1((sp - pin) / (njp * vt))


def fit_pin_junctions(pin, current, sn, sp, vt):
    """isn, isp, nj and njp from the pins' currents with their sources' levels known.

    The residual is an arcsinh in units of JUNCTION_FLOOR, so it is relative above the floor and
    absolute under it, where the simulator's gmin across each of a pin's 22 junctions hides them."""
    pin = np.asarray(pin, float)
    current = np.asarray(current, float)
    floor = JUNCTION_FLOOR
    require(np.count_nonzero(current > 10 * floor) >= 3 and np.count_nonzero(current < -10 * floor) >= 3,
            "input pins: no forward current through both junctions")
    lower = [-30, -30, JUNCTION_IDEALITY[0], JUNCTION_IDEALITY[0]]
    upper = [-6, -6, JUNCTION_IDEALITY[1], JUNCTION_IDEALITY[1]]

    def residual(p):
        modelled = pin_current(pin, sn, sp, 10.0 ** p[0], 10.0 ** p[1], p[2], p[3], vt)
        return np.arcsinh(modelled / floor) - np.arcsinh(current / floor)

    best = None
    for ideality in (1.0, 1.5, 2.5):
        result = least_squares(residual, [-16, -16, ideality, ideality], bounds=(lower, upper),
                               xtol=1e-14, ftol=1e-14)
        if best is None or result.cost < best.cost:
            best = result
    names = ("isn", "isp", "nj", "njp")
    for name, value, low, high in zip(names, best.x, lower, upper):
        require(abs(value - low) > BOUND_SLACK and abs(value - high) > BOUND_SLACK,
                f"input pins: {name} ends at its bound {10.0 ** value if name.startswith('is') else value:.3g}")
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    require(rms < JUNCTION_MISS, f"input pins: junction law misses by {rms:.2g} rms in arcsinh units")
    return 10.0 ** best.x[0], 10.0 ** best.x[1], float(best.x[2]), float(best.x[3])


def far_end(temp):
    """The end of the temperature range farther from temp."""
    low, high = TEMPERATURE_RANGE
    return high if temp - low <= high - temp else low


def source_drifts(near, far, near_temp, far_temp):
    """SN's and SP's mean drift per kelvin between the pins run at the corner (near) and the same
    sweep at the far end of the range."""
    for name in ("v(inp)", "v(inn)"):
        require(len(near[name]) == len(far[name]) and np.allclose(near[name], far[name], atol=1e-6),
                "input pins: the run at the far end is not the corner's sweep")
    span = far_temp - near_temp
    require(abs(span) > 1, "input pins: the far run is at the corner's own temperature")
    return tuple(float(np.mean(np.real(far[name]) - np.real(near[name]))) / span
                 for name in ("v(xdut.xamp.sn)", "v(xdut.xamp.sp)"))


def fit_input_pins(folder, temp):
    """The sources' laws from the gm run's common mode and the pins run's differential input, and
    the junctions from the pins run alone: the common-mode sweep carries well under 0.1 nA below
    70 C, most of it gmin. The sources' drifts come from the pins run at the far end of the range."""
    levels = load(folder, "gm_dc.txt", ["v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"], 5)
    pins = load(folder, "junctions.txt", ["v(inp)", "v(inn)", "i(vinp)", "i(vinn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
                PINS_ROWS)
    inp = np.concatenate([np.real(levels["v(inp)"]), np.real(pins["v(inp)"])])
    inn = np.concatenate([np.real(levels["v(inn)"]), np.real(pins["v(inn)"])])
    sn = np.concatenate([np.real(levels["v(xdut.xamp.sn)"]), np.real(pins["v(xdut.xamp.sn)"])])
    sp = np.concatenate([np.real(levels["v(xdut.xamp.sp)"]), np.real(pins["v(xdut.xamp.sp)"])])
    p = dict(zip(("sn0", "sn1", "sn2", "sp0", "sp1", "sp2"), fit_source_levels(inp, inn, sn, sp)))

    # each pin in turn, its current the negative of its source's, at the laws' levels
    inp, inn = np.real(pins["v(inp)"]), np.real(pins["v(inn)"])
    sn, sp = source_levels(inp, inn, *(p[key] for key in ("sn0", "sn1", "sn2", "sp0", "sp1", "sp2")))
    p["isn"], p["isp"], p["nj"], p["njp"] = fit_pin_junctions(
        np.concatenate([inp, inn]), -np.concatenate([np.real(pins["i(vinp)"]), np.real(pins["i(vinn)"])]),
        np.concatenate([sn, sn]), np.concatenate([sp, sp]), thermal_voltage(temp))
    far = load(os.path.join(folder, "far"), "junctions.txt", ["v(inp)", "v(inn)", "v(xdut.xamp.sn)", "v(xdut.xamp.sp)"],
               PINS_ROWS)
    p["sntc"], p["sptc"] = source_drifts(pins, far, temp, far_end(temp))
    p["tnom"] = float(temp)
    return p


# capacitances

def capacitance(frequency, admittance):
    """C of a node from its admittance at one frequency."""
    return float(np.imag(admittance) / (2 * math.pi * frequency))


def series_rc(frequency, admittance):
    """R and C of a series branch from its admittance at one frequency."""
    impedance = 1 / admittance
    resistance = float(np.real(impedance))
    cap = float(-1 / (2 * math.pi * frequency * np.imag(impedance)))
    require(resistance > 0 and cap > 0, "miller branch: not a series resistor and capacitor")
    return resistance, cap


# pin capacitance and input noise

def at_bound(values, lower, upper, names, what):
    """Fails naming the first parameter that ended at its bound."""
    for value, low, high, name in zip(values, lower, upper, names):
        if value <= low + 1e-6 * (high - low) or value >= high - 1e-6 * (high - low):
            raise FitError(f"{what}: {name} ended at its bound ({value:.4g})")


def pin_capacitances(frequency, inp_drive, inn_drive, vdd_drive, vdd):
    """cinp_vdd, cinp_vss, cinn_vdd, cinn_vss and cin_diff at frequency, from the currents of the
    held sources vinp and vinn (a pair for each drive) with INP, INN and the supply driven alone.
    vdd is the supply's ac voltage at its pin.

    The pair is not quite reciprocal (at tt INN reads 30 fF with INP driven, INP 17 fF with INN
    driven), so cin_diff is the mean of the two, and each pin's capacitance to VSS takes the rest of
    what that pin reads with both pins driven together, the cin bench's figure."""
    # a source's current flows into its positive node, so the current into a pin is its negative
    def reading(current, drive=1.0):
        return capacitance(frequency, -current / drive)

    self_p = reading(inp_drive[0])
    self_n = reading(inn_drive[1])
    cross_p = -reading(inn_drive[0])
    cross_n = -reading(inp_drive[1])
    p = {"cinp_vdd": -reading(vdd_drive[0], vdd), "cinn_vdd": -reading(vdd_drive[1], vdd),
         "cin_diff": 0.5 * (cross_p + cross_n)}
    p["cinp_vss"] = self_p - cross_p - p["cinp_vdd"]
    p["cinn_vss"] = self_n - cross_n - p["cinn_vdd"]
    for key in ("cinp_vdd", "cinp_vss", "cinn_vdd", "cinn_vss", "cin_diff"):
        require(p[key] > 0, f"input pins: {key} is not positive ({1e15 * p[key]:.4g} fF)")
    return p


def fit_pins(folder):
    """The pins' capacitances from the pins deck, at the cin bench's frequency."""
    wanted = measure.CIN_FREQUENCY
    points = []
    for name in ("pins_inp.txt", "pins_inn.txt", "pins_vdd.txt"):
        run = load(folder, name, ["frequency", "i(vinp)", "i(vinn)"], len(measure.CIN_FREQUENCIES))
        frequency = np.real(run["frequency"])
        index = int(np.argmin(np.abs(frequency - wanted)))
        require(abs(frequency[index] / wanted - 1) < 1e-6, f"input pins: {name} has no point at {wanted:.4g} Hz")
        points.append((run["i(vinp)"][index], run["i(vinn)"][index]))
    supply = load(folder, "pins_vdd.txt", ["v(vdd)"], len(measure.CIN_FREQUENCIES))
    vdd = supply["v(vdd)"][int(np.argmin(np.abs(np.real(supply["frequency"]) - wanted)))]
    return pin_capacitances(wanted, *points, vdd)


def input_noise(frequency, white, corner, slope):
    """Input-referred noise power density, white with a flicker part below its corner."""
    return white ** 2 * (1 + (corner / np.asarray(frequency, float)) ** slope)


def fit_input_noise(frequency, density, temp):
    """en_white, en_corner and en_slope from the noise bench's input-referred density over its
    band, less the fixture's two source resistors, which the bench adds again on the model."""
    frequency = np.asarray(frequency, float)
    used = (frequency >= measure.NOISE_BAND[0] * (1 - 1e-6)) & (frequency <= measure.NOISE_BAND[1] * (1 + 1e-6))
    require(np.count_nonzero(used) >= 10, "input noise: too few points in the band")
    resistors = 4 * measure.BOLTZMANN * (temp + measure.ZERO_CELSIUS) * SOURCE_RESISTANCE
    power = np.asarray(density, float)[used] ** 2 - resistors
    require(np.all(power > 0), "input noise: under the source resistors' own")
    frequency = frequency[used]

    def residual(x):
        return np.log(input_noise(frequency, 10.0 ** x[0], 10.0 ** x[1], x[2]) / power)

    lower, upper = [-10, 0, 0.2], [-5, 7, 2.5]
    start = [0.5 * np.log10(np.min(power)), np.log10(np.sqrt(frequency[0] * frequency[-1])), 1.0]
    result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-14, ftol=1e-14)
    at_bound(result.x, lower, upper, ("en_white", "en_corner", "en_slope"), "input noise")
    miss = float(np.sqrt(np.mean(result.fun ** 2))) * 10 / math.log(10)
    require(miss < NOISE_MISS_DB, f"input noise: fit misses by {miss:.2g} dB rms")
    return {"en_white": 10.0 ** result.x[0], "en_corner": 10.0 ** result.x[1], "en_slope": float(result.x[2])}


def fit_noise(folder, temp):
    try:
        frequency, density = measure.noise_spectrum(folder)
    except MeasureError as error:
        raise FitError(str(error)) from None
    return fit_input_noise(frequency, density, temp)


# the whole fit from one run folder

def load(folder, name, needed, min_rows=2):
    try:
        return read_wrdata(os.path.join(folder, name), needed, min_rows)
    except MeasureError as error:
        raise FitError(str(error)) from None


def stage2_balance(folder):
    """The second stage's input where it sinks exactly its pull-up current, with the output at mid."""
    o1 = load(folder, "stage2_o1.txt", ["i(vout)"], 50)
    return crossing(np.real(o1["scale"]), np.real(o1["i(vout)"]))


def fit_corner(folder, vdd, temp):
    """Every parameter of the model from the block runs in folder."""
    vt = thermal_voltage(temp)
    mid = 0.5 * vdd
    p = {"vmid": mid}

    # second stage: balance, gain and limits
    o1 = load(folder, "stage2_o1.txt", ["i(vout)"], 50)
    vo1s, out_current = np.real(o1["scale"]), np.real(o1["i(vout)"])
    p["vo1q"] = crossing(vo1s, out_current)
    pullup = load(folder, "stage2_pullup.txt", ["i(vout)"], 50)
    p["ipull"] = float(np.interp(mid, np.real(pullup["scale"]), np.real(pullup["i(vout)"])))
    require(p["ipull"] > 0, "second stage: no pull-up current")
    p["ispec"], p["v0"], p["n2"] = fit_pull_down(vo1s, p["ipull"] - out_current, p["ipull"], vt)
    p["gm2"] = -slope_at(vo1s, out_current, p["vo1q"])
    require(p["gm2"] > 0, "second stage: pull-down does not rise with its input")

    # first stage
    operating = load(folder, "stage1_op.txt", ["v(iref)", "i(vsup)", "i(vo1c)"], 1)
    vd = load(folder, "stage1_vd.txt", ["i(vo1c)"], 50)
    gm_mid, p["vlinsink"], p["vlinsource"], p["vos"] = fit_tanh(np.real(vd["scale"]) - mid,
                                                                 np.real(vd["i(vo1c)"]))
    for pin in ("p", "n"):
        response = load(folder, f"stage1_gm{pin}.txt", ["i(vo1c)"], 20)
        p[f"wslow{pin}"], p[f"fslow{pin}"], p[f"ffast{pin}"] = fit_lags(np.real(response["scale"]),
                                                                      response["i(vo1c)"])
    balanced = load(folder, "stage1_o1.txt", ["i(vo1c)"], 50)
    vo1c = np.real(balanced["scale"])
    p["rout1"] = -1 / slope_at(vo1c, np.real(balanced["i(vo1c)"]), p["vo1q"])
    require(p["rout1"] > 0, "first stage: negative output resistance")
    positive = load(folder, "stage1_o1_pos.txt", ["i(vo1c)"], 50)
    negative = load(folder, "stage1_o1_neg.txt", ["i(vo1c)"], 50)
    p["vo1lo"], p["vo1hi"] = window_edges(vo1c, np.real(positive["i(vo1c)"]),
                                          np.real(negative["i(vo1c)"]), p["vo1q"])
    p["isink"] = p["ipull"] - float(np.interp(p["vo1hi"], vo1s, out_current))
    require(p["isink"] > p["ipull"], "second stage: sinks no more than its pull-up at the window's top")

    # output stage around the balance point
    out = load(folder, "stage2_out.txt", ["i(vout)"], 50)
    p["vpinch"], p["lamp"] = fit_pull_up(np.real(pullup["scale"]), np.real(pullup["i(vout)"]), p["ipull"], vdd, vt)
    require(p["lamp"] >= 0, "pull-up: current falls with its source-drain voltage")
    # at the balance point both devices carry ipull, so the stage's output conductance is ipull (lamp + lamn)
    conductance = -slope_at(np.real(out["scale"]), np.real(out["i(vout)"]), mid)
    p["lamn"] = conductance / p["ipull"] - p["lamp"]
    require(p["lamn"] >= 0, "output stage: the pull-down's share of the output conductance is negative")

    # capacitances and the miller branch
    first = load(folder, "stage1_ac.txt", ["frequency", "i(vo1c)", "i(vpz)"], 3)
    second = load(folder, "stage2_ac.txt", ["frequency", "i(vo1s)", "i(vout)"], 3)
    frequency = np.real(first["frequency"])
    low = int(np.argmin(frequency))
    # a source's current is into its positive node, so the driven node's admittance is its negative
    p["rz"], p["cc"] = series_rc(frequency[-1], -first["i(vpz)"][-1])
    _, cc_low = series_rc(frequency[low], -first["i(vpz)"][low])
    core_cap = capacitance(frequency[low], -first["i(vo1c)"][low])
    gate_cap = capacitance(frequency[low], -second["i(vo1s)"][low]) - cc_low
    require(gate_cap > 0, "second stage: input capacitance below the miller capacitor's")
    # the held output takes the miller branch's current and the gate-drain capacitance's
    p["cgd"] = capacitance(frequency[low], second["i(vout)"][low]) - cc_low
    require(0 <= p["cgd"] < gate_cap, "second stage: gate-drain capacitance out of range")
    p["c1"] = core_cap + gate_cap - p["cgd"]

    # transconductance over the range, from the gm bench
    vcm, unity = gm_curve(folder)
    order = np.argsort(vcm)
    # at 10 kHz the gain is gm over the whole miller capacitance, the gate-drain part included
    gm_values = 2 * math.pi * unity[order] * (p["cc"] + p["cgd"])
    p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"] = fit_gm(vcm[order], gm_values, mid)
    # keep the held run's current limits with the gm bench's transconductance
    ratio = gm_mid / float(gm_pairs(mid, mid, p["gmn"], p["kn"], p["gmp"], p["kp"], p["vroll"], p["wroll"]))
    p["vlinsink"] *= ratio
    p["vlinsource"] *= ratio

    # input pins, common-mode and differential
    p.update(fit_input_pins(folder, temp))

    # reference and supply
    p["vref0"] = float(np.real(operating["v(iref)"][0]))
    p["iref0"] = IREF
    p["iq"] = float(-np.real(operating["i(vsup)"][0])) - p["ipull"] - IREF
    require(p["iq"] > 0, "supply: the pull-up alone exceeds the supply current")
    p["gm_mid_held"] = gm_mid

    # pin capacitance and input noise
    p.update(fit_pins(folder))
    p.update(fit_noise(folder, temp))

    # supply paths and wake-up, from the held supply, reference and enable runs
    p.update(fit_supply(folder, p["vref0"], conductance, vdd, vt))
    return p


# supply paths and wake-up

def split_supply(ripple, reference, node, driver="i(vsref)"):
    """A held node's current per volt of VDD and per unit of the reference's driver (the current into
    IREF or the voltage on it), from a run with ripple on the supply and one with ripple on the
    reference source alone, solved at each frequency."""
    frequency = np.real(ripple["frequency"])
    require(len(frequency) == len(reference["frequency"])
            and np.allclose(frequency, np.real(reference["frequency"]), rtol=1e-9),
            "supply: the two ripple runs have different sweeps")
    supply_a, pin_a, supply_b, pin_b = ripple["v(vdd)"], ripple[driver], reference["v(vdd)"], reference[driver]
    determinant = supply_a * pin_b - supply_b * pin_a
    require(np.all(np.abs(determinant) > 0.5 * np.abs(supply_a * pin_b)),
            "supply: the ripple runs do not drive the supply and the reference apart")
    current_a, current_b = ripple[node], reference[node]
    per_volt = (current_a * pin_b - current_b * pin_a) / determinant
    per_driver = (supply_a * current_b - supply_b * current_a) / determinant
    return frequency, per_volt, per_driver


def supply_path(frequency, conductance, capacitance, pole):
    """A conductance beside a capacitance whose current passes a first-order lag."""
    s = 2j * math.pi * np.asarray(frequency, float)
    return conductance + capacitance * s / (1 + s / (2 * math.pi * pole))


def best_pole(frequency, response, shape, span, what):
    """The pole in span, searched in log steps and then refined, that best fits response with a
    linear combination of the columns shape(frequency, pole) returns; the pole and the weights.
    The fit is relative to |response|, and a pole at either end of span fails."""
    weight = 1 / np.abs(response)

    def solve(log_pole):
        columns = shape(frequency, 10.0 ** log_pole) * weight[:, None]
        target = response * weight
        system = np.vstack([columns.real, columns.imag])
        values = np.concatenate([target.real, target.imag])
        coefficients = np.linalg.lstsq(system, values, rcond=None)[0]
        return float(np.sum((system @ coefficients - values) ** 2)), coefficients

    low, high = np.log10(span[0]), np.log10(span[1])
    grid = np.linspace(low, high, int(round(40 * (high - low))) + 1)
    costs = [solve(value)[0] for value in grid]
    k = int(np.argmin(costs))
    require(0 < k < len(grid) - 1, f"{what}: pole at the bound of {span[0]:.3g} to {span[1]:.3g} Hz")
    left, right = grid[k - 1], grid[k + 1]
    for _ in range(60):
        middle_left, middle_right = left + (right - left) / 3, right - (right - left) / 3
        if solve(middle_left)[0] < solve(middle_right)[0]:
            right = middle_right
        else:
            left = middle_left
    log_pole = 0.5 * (left + right)
    cost, coefficients = solve(log_pole)
    rms = math.sqrt(cost / (2 * len(frequency)))
    require(rms < 0.1, f"{what}: fit misses by {100 * rms:.2g} % rms")
    return 10.0 ** log_pole, coefficients


def fit_supply_path(frequency, admittance, top=SUPPLY_TOP):
    """conductance, capacitance and pole of supply_path from an admittance up to top."""
    used = np.asarray(frequency) <= top
    require(np.count_nonzero(used) >= 8, "supply path: too few points")

    def shape(f, pole):
        s = 2j * math.pi * f
        return np.column_stack([np.ones_like(s), s / (1 + s / (2 * math.pi * pole))])

    pole, (conductance, capacitance) = best_pole(np.asarray(frequency)[used], np.asarray(admittance)[used],
                                                 shape, SUPPLY_POLE_SPAN, "supply path to the first-stage node")
    return float(conductance), float(capacitance), float(pole)


def fit_output_path(frequency, admittance, top=SUPPLY_TOP):
    """conductance and capacitance of the supply's path to the held output below top."""
    frequency = np.asarray(frequency, float)
    used = frequency <= top
    require(np.count_nonzero(used) >= 4, "supply path to the output: too few points")
    omega = 2 * math.pi * frequency[used]
    conductance = float(np.mean(np.real(admittance)[used]))
    capacitance = float(np.polyfit(omega, np.imag(admittance)[used], 1)[0])
    return conductance, capacitance


def reference_law(voltage, vref0, nref, vt, iref0=IREF):
    """The model's reference pin current against its voltage."""
    return iref0 * (np.exp((np.asarray(voltage, float) - vref0) / (nref * vt)) - math.exp(-vref0 / (nref * vt)))


def fit_reference_lag(frequency, transfer, top=REFERENCE_TOP):
    """twake and the gain of the pull-up's current per volt on the reference line, one lag of the
    bias lines between them."""
    used = np.asarray(frequency) <= top
    require(np.count_nonzero(used) >= 8, "reference transfer: too few points")

    def shape(f, pole):
        return (1 / (1 + 2j * math.pi * f / (2 * math.pi * pole)))[:, None]

    pole, (gain,) = best_pole(np.asarray(frequency)[used], np.asarray(transfer)[used], shape,
                              (1 / (2 * math.pi * WAKE_TIME_SPAN[1]), 1 / (2 * math.pi * WAKE_TIME_SPAN[0])),
                              "reference transfer to the output")
    require(gain > 0, "reference transfer: the pull-up does not rise with the reference line")
    return float(1 / (2 * math.pi * pole)), float(gain)


def reference_slope(conductance, current, vt):
    """nref of the reference law from the pin's conductance at its operating current."""
    require(conductance > 0, "reference pin: no conductance")
    nref = current / (conductance * vt)
    require(REFERENCE_SLOPE_SPAN[0] <= nref <= REFERENCE_SLOPE_SPAN[1],
            f"reference pin: slope factor {nref:.3g} outside {REFERENCE_SLOPE_SPAN[0]:g} to {REFERENCE_SLOPE_SPAN[1]:g}")
    return float(nref)


def wake_line(time, voltage, current, enable_at):
    """roff, cline and the source's current and total capacitance from the reference pin before and
    after enable: the pin sits on its switch while disabled, then its source charges the line."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    before = time < enable_at
    require(np.count_nonzero(before) >= 3, "wake-up: no trace before enable")
    v_off, source = float(np.mean(voltage[before])), float(np.mean(current[before]))
    require(v_off > 0 and source > 0, "wake-up: reference pin not held above ground while disabled")
    settled = time >= time[-1] - WAKE_SETTLED
    v_on = float(np.mean(voltage[settled]))
    require(v_on > 10 * v_off, "wake-up: reference line does not rise after enable")
    after = np.nonzero(time > enable_at)[0]
    start = after[np.argmax(voltage[after] >= WAKE_WINDOW[0] * v_on)]
    stop = after[np.argmax(voltage[after] >= WAKE_WINDOW[1] * v_on)]
    window = slice(start, stop + 1)
    require(stop - start >= 4, "wake-up: too few points while the line charges")
    slope = float(np.polyfit(time[window], voltage[window], 1)[0])
    require(slope > 0, "wake-up: reference line does not charge")
    cline = float(np.mean(current[window])) / slope
    total = source / slope
    require(0 < cline < total, "wake-up: line capacitance out of range")
    return {"roff": v_off / source, "cline": cline, "total": total, "source": source, "v_off": v_off}


def line_current(time, line, vref0, nref, vt):
    """The reference law's current, relative to IREF, while the source charges the reference line
    from enable at time 0."""
    time = np.asarray(time, float)

    def pin(_, v):
        return [(line["source"] - reference_law(v[0], vref0, nref, vt)) / line["total"]]

    voltage = solve_ivp(pin, (0.0, float(time[-1])), [line["v_off"]], method="LSODA", t_eval=time,
                        max_step=time[-1] / 2000, rtol=1e-8, atol=1e-9).y[0]
    return np.maximum(reference_law(voltage, vref0, nref, vt), 0) / IREF


def wake_scale(time, awake, twake, wspan):
    """The model's bias scale while the wake node slews on the line current awake, from its rail at
    time 0, until its share takes that current."""
    time = np.asarray(time, float)
    rail = math.exp(-wspan)
    slew = twake / (1 - rail)

    def share(x):
        return (np.exp(np.minimum(x - wspan, 40.0)) - rail) / (1 - rail)

    def node(t, x):
        return [(np.interp(t, time, awake) - share(x[0])) / slew]

    state = solve_ivp(node, (0.0, float(time[-1])), [0.0], method="LSODA", t_eval=time,
                      max_step=min(twake, time[-1] / 2000), rtol=1e-8, atol=1e-9).y[0]
    return share(state)


def rising_time(time, values, level):
    """The last time values rise through level."""
    above = np.asarray(values) >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    require(len(rises) > 0 and above[-1], f"wake-up: never rises through {level:.3g} to stay")
    k = rises[-1]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def fit_wake_span(time, current, enable_at, line, twake, vref0, nref, vt):
    """wspan so that the model's bias scale reaches half its final value when the transistors'
    supply current (the reference pin's taken out) reaches half its rise after enable."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    before = current[time < enable_at]
    settled = current[time >= time[-1] - WAKE_SETTLED]
    rise = float(np.mean(settled)) - float(np.mean(before))
    require(rise > 0, "wake-up: supply current does not rise after enable")
    after = time >= enable_at
    relative = (current[after] - float(np.mean(before))) / rise
    target = rising_time(time[after] - enable_at, relative, HALF)
    grid = np.linspace(0, time[-1] - enable_at, 4001)
    awake = line_current(grid, line, vref0, nref, vt)

    def late(wspan):
        return rising_time(grid, wake_scale(grid, awake, twake, wspan) / awake[-1], HALF) - target

    low, high = WAKE_SPAN
    require(late(low) < 0, f"wake-up: wspan at its bound of {low:g}, the reference line and twake alone "
                           "wake later than the transistors")
    require(late(high) > 0, f"wake-up: wspan at its bound of {high:g}, the transistors wake later still")
    return float(brentq(late, low, high, xtol=1e-6)), target


def fit_supply(folder, vref0, output_conductance, vdd, vt):
    """The supply's paths to the first-stage node and the output, and the wake-up lag."""
    p = {"vdd0": vdd}
    wake = load(folder, "wake.txt", ["time", "v(en)", "v(iref)", "i(vsref)", "i(vsup)"], 50)
    time = np.real(wake["time"])
    enable_at = rising_time(time, np.real(wake["v(en)"]), HALF * vdd)
    line = wake_line(time, np.real(wake["v(iref)"]), np.real(wake["i(vsref)"]), enable_at)
    p["roff"], p["cline"] = line["roff"], line["cline"]

    needed = ["frequency", "v(vdd)", "v(iref)", "i(vsref)", "i(vo1c)", "i(vo1s)", "i(vout)"]
    ripple = load(folder, "supply_ac.txt", needed, 20)
    reference = load(folder, "supply_ref.txt", needed, 20)
    for held in (ripple, reference):
        held["o1"] = held["i(vo1c)"] + held["i(vo1s)"]
    frequency, to_o1, _ = split_supply(ripple, reference, "o1")
    p["gsup1"], p["csup1"], p["fsup1"] = fit_supply_path(frequency, to_o1)
    _, to_out, _ = split_supply(ripple, reference, "i(vout)")
    conductance, p["csup2"] = fit_output_path(frequency, to_out)
    # the output resistance already ties half its conductance to VDD
    p["gsup2"] = conductance - 0.5 * output_conductance

    # the bias lines' lag from the output's current per volt on the reference line, and the
    # reference law's slope from the pin's own conductance there
    _, _, from_line = split_supply(ripple, reference, "i(vout)", "v(iref)")
    p["twake"], p["reference_gain"] = fit_reference_lag(frequency, from_line)
    _, _, pin = split_supply(ripple, reference, "i(vsref)", "v(iref)")
    low = int(np.argmin(frequency))
    on = float(np.mean(np.real(wake["i(vsref)"])[time >= time[-1] - WAKE_SETTLED]))
    p["nref"] = reference_slope(float(np.real(pin[low])), on, vt)

    supply = -np.real(wake["i(vsup)"]) - np.real(wake["i(vsref)"])
    p["wspan"], p["wake_half_s"] = fit_wake_span(time, supply, enable_at, line, p["twake"], vref0, p["nref"], vt)
    return p


MODEL_KEYS = ("gmn", "kn", "gmp", "kp", "vroll", "wroll", "vmid", "vlinsink", "vlinsource", "vos", "wslowp", "fslowp", "ffastp",
              "wslown", "fslown", "ffastn", "rout1", "c1", "vo1q", "vo1lo", "vo1hi",
              "cc", "rz", "cgd", "ispec", "v0", "n2", "ipull", "isink", "vpinch", "lamp", "lamn",
              "cinp_vdd", "cinp_vss", "cinn_vdd", "cinn_vss", "cin_diff", "en_white", "en_corner", "en_slope",
              "sn0", "sn1", "sp0", "sp1", "isn", "isp", "nj", "iref0", "vref0", "iq",
              "vdd0", "gsup1", "csup1", "fsup1", "gsup2", "csup2", "nref", "cline", "roff", "twake", "wspan",
              "sn2", "sp2", "njp", "sntc", "sptc", "tnom")


def write_params(path, params, corner, source):
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"* lowba macromodel at {corner}, written by model/fit.py from {source}",
             ".model lowba_fit lowba_va"]
    lines += [f"+ {key}={params[key]:.6e}" for key in MODEL_KEYS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
