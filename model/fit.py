#!/usr/bin/env python3
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, gm_curve, read_wrdata  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
GM_FREQUENCY = 10e3
VD_WINDOW = 0.02
SLOPE_WINDOW = 0.02
HALF = 0.5
IREF = 100e-9
POLE_TOP = 1e6
PULL_DOWN_SPAN = (0.05, 20)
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


def fit_output(vout, current, ipull, isink_balance, vdd):
    """vsatp, vsatn and rout2 from the current into the held output at the balance point:
    current = ipull tanh((vdd - vout)/vsatp) - isink_balance tanh(vout/vsatn) - (vout - vdd/2)/rout2."""
    vout = np.asarray(vout, float)
    current = np.asarray(current, float)
    mid = 0.5 * vdd
    rout0 = -1 / slope_at(vout, current, mid)
    require(rout0 > 0, "output stage: output conductance is negative")

    def model(p):
        vsatp, vsatn, conductance = p
        return (ipull * np.tanh((vdd - vout) / vsatp) - isink_balance * np.tanh(vout / vsatn)
                - conductance * (vout - mid))

    def residual(p):
        return (model(p) - current) / ipull

    result = least_squares(residual, [0.05, 0.05, 1 / rout0],
                           bounds=([1e-3, 1e-3, 0], [0.5, 0.5, 1e-3]), xtol=1e-14, ftol=1e-14)
    vsatp, vsatn, conductance = result.x
    require(conductance > 0, "output stage: no output conductance")
    return float(vsatp), float(vsatn), float(1 / conductance)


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
                 for name in ("v(xdut.sn)", "v(xdut.sp)"))


def fit_input_pins(folder, temp):
    """The sources' laws from the gm run's common mode and the pins run's differential input, and
    the junctions from the pins run alone: the common-mode sweep carries well under 0.1 nA below
    70 C, most of it gmin. The sources' drifts come from the pins run at the far end of the range."""
    levels = load(folder, "gm_dc.txt", ["v(inp)", "v(inn)", "v(xdut.sn)", "v(xdut.sp)"], 5)
    pins = load(folder, "junctions.txt", ["v(inp)", "v(inn)", "i(vinp)", "i(vinn)", "v(xdut.sn)", "v(xdut.sp)"],
                PINS_ROWS)
    inp = np.concatenate([np.real(levels["v(inp)"]), np.real(pins["v(inp)"])])
    inn = np.concatenate([np.real(levels["v(inn)"]), np.real(pins["v(inn)"])])
    sn = np.concatenate([np.real(levels["v(xdut.sn)"]), np.real(pins["v(xdut.sn)"])])
    sp = np.concatenate([np.real(levels["v(xdut.sp)"]), np.real(pins["v(xdut.sp)"])])
    p = dict(zip(("sn0", "sn1", "sn2", "sp0", "sp1", "sp2"), fit_source_levels(inp, inn, sn, sp)))

    # each pin in turn, its current the negative of its source's, at the laws' levels
    inp, inn = np.real(pins["v(inp)"]), np.real(pins["v(inn)"])
    sn, sp = source_levels(inp, inn, *(p[key] for key in ("sn0", "sn1", "sn2", "sp0", "sp1", "sp2")))
    p["isn"], p["isp"], p["nj"], p["njp"] = fit_pin_junctions(
        np.concatenate([inp, inn]), -np.concatenate([np.real(pins["i(vinp)"]), np.real(pins["i(vinn)"])]),
        np.concatenate([sn, sn]), np.concatenate([sp, sp]), thermal_voltage(temp))
    far = load(os.path.join(folder, "far"), "junctions.txt", ["v(inp)", "v(inn)", "v(xdut.sn)", "v(xdut.sp)"],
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
    response = load(folder, "stage1_gm.txt", ["i(vo1c)"], 20)
    p["wslow"], p["fslow"], p["ffast"] = fit_lags(np.real(response["scale"]), response["i(vo1c)"])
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
    p["vsatp"], p["vsatn"], p["rout2"] = fit_output(np.real(out["scale"]), np.real(out["i(vout)"]),
                                                    p["ipull"], p["ipull"], vdd)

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
    return p


MODEL_KEYS = ("gmn", "kn", "gmp", "kp", "vroll", "wroll", "vmid", "vlinsink", "vlinsource", "vos", "wslow", "fslow", "ffast", "rout1", "c1", "vo1q", "vo1lo", "vo1hi",
              "cc", "rz", "cgd", "ispec", "v0", "n2", "ipull", "isink", "rout2", "vsatp", "vsatn",
              "sn0", "sn1", "sp0", "sp1", "isn", "isp", "nj", "iref0", "vref0", "iq",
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
