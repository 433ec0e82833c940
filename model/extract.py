import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import wrdata  # noqa: E402

LOW_FREQUENCY = 1e6  # conductances and gains
CAP_FREQUENCY = 100e6  # capacitances
POLE_FREQUENCY = 10 ** 9.3  # the cascode-source pole, read from its phase near the loop crossover (2 GHz)
LOAD_R = 250.0  # harness load, in benches/harness.inc and benches/model_loads.inc
LOAD_C = 100e-15
NOISE_REFERENCE = 1e9  # in_rise is given at 1 GHz


class ExtractError(Exception):
    pass


def load_complex(path, columns):
    """A wrdata file of complex vectors on a rising frequency."""
    try:
        return wrdata.sweep(path, columns, complex_values=True)
    except wrdata.WrdataError as error:
        raise ExtractError(str(error)) from None


def load_real(path):
    """A wrdata file of one real vector on a rising frequency."""
    try:
        frequency, (values,) = wrdata.sweep(path, 1)
    except wrdata.WrdataError as error:
        raise ExtractError(str(error)) from None
    return frequency, values


def load_real_columns(path, columns):
    """A wrdata file of real vectors on a rising scale (a frequency or a swept level)."""
    try:
        return wrdata.sweep(path, columns)
    except wrdata.WrdataError as error:
        raise ExtractError(str(error)) from None


def at(frequency, values, target):
    """Value at a frequency point of the sweep."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise ExtractError(f"no point at {target:.4g} Hz in the sweep")
    return values[index]


def omega(target):
    return 2 * np.pi * target


# INPUT STAGE
def input_stage(frequency, z11, z21, z12, z22):
    """M1 as a two-port from the impedances seen by injection at the input and at x1."""
    z = np.array([[z11, z12], [z21, z22]]).transpose(2, 0, 1)
    y = np.linalg.inv(z)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    low = {name: at(frequency, value, LOW_FREQUENCY) for name, value in
           (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22))}
    mid = {name: at(frequency, value, CAP_FREQUENCY) for name, value in
           (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22))}
    w = omega(CAP_FREQUENCY)
    gm1 = (low["y12"] - low["y21"]).real
    return {
        "gm1": gm1,
        "ro1": -1 / low["y12"].real,
        "gs": (low["y11"] + low["y21"]).real,
        "r1": 1 / (low["y22"] + low["y12"]).real,
        "cin": (mid["y11"] + mid["y12"]).imag / w,
        "cx1": (mid["y22"] + mid["y12"]).imag / w,
        # a fraction of a femtofarad, which reads slightly below zero when hot
        "c12": max(0.0, -mid["y12"].imag / w),
        "tau1": (mid["y21"] - mid["y12"]).imag / (w * gm1),
    }


# GAIN STAGE
def gain_stage(frequency, gain, z_x2, y_follower):
    """Cascoded stage from x2 per volt at x1 and the x2 impedance, with the follower's input
    taken out of the x2 node."""
    y_x2 = 1 / z_x2
    y_own = y_x2 - y_follower
    r2 = 1 / at(frequency, y_own, LOW_FREQUENCY).real
    cx2 = at(frequency, y_own, CAP_FREQUENCY).imag / omega(CAP_FREQUENCY)

    # what is left once the x2 node is taken out is gm2 / (1 + j f / fm2)
    residual = -gain * y_x2
    gm2 = at(frequency, residual, LOW_FREQUENCY).real
    high = at(frequency, residual, POLE_FREQUENCY)
    lag = -np.angle(high)
    if not 0 < lag < np.pi / 2:
        raise ExtractError(f"cascode-source phase of {np.degrees(-lag):.2f} deg at {POLE_FREQUENCY:.3g} Hz")
    return {"gm2": gm2, "fm2": POLE_FREQUENCY / np.tan(lag), "r2": r2, "cx2": cx2}


# FOLLOWER
def follower(frequency, gain, y_input, z_out, y_feedback):
    """Follower from its gain, input admittance and output impedance into the loads and the
    feedback network, which are taken out again."""
    y_total = 1 / z_out
    y_own = y_total - (1 / LOAD_R + 1j * 2 * np.pi * frequency * LOAD_C) - y_feedback
    forward = gain * y_total

    # the input is Cgd3 to the supply and Cgs3 to the output, as follower_input
    w = omega(POLE_FREQUENCY)
    gain_high, input_high = at(frequency, gain, POLE_FREQUENCY), at(frequency, y_input, POLE_FREQUENCY)
    if gain_high.imag >= 0 or input_high.real >= 0:
        raise ExtractError(f"follower input admittance {input_high:.4g} S at gain {gain_high:.4g}: no lagging gain")
    cgs3 = input_high.real / (w * gain_high.imag)
    cgd3 = max(0.0, input_high.imag / w - cgs3 * (1 - gain_high.real))
    gm3 = at(frequency, forward, LOW_FREQUENCY).real
    lead = at(frequency, forward, CAP_FREQUENCY).imag / omega(CAP_FREQUENCY)
    return {
        "gm3": gm3,
        "tau3": max(0.0, (cgs3 - lead) / gm3),
        "r3": 1 / at(frequency, y_own, LOW_FREQUENCY).real,
        "cout": at(frequency, y_own, CAP_FREQUENCY).imag / omega(CAP_FREQUENCY) - cgs3,
        "cgs3": cgs3,
        "cgd3": cgd3,
    }


def follower_input(frequency, parameters, gain):
    """The follower's input admittance at its gain: jw (Cgd3 + Cgs3 (1 - gain))."""
    return 2j * np.pi * frequency * (parameters["cgd3"] + parameters["cgs3"] * (1 - gain))


# FEEDBACK NETWORK
def feedback(frequency, y11, y21, y12, y22):
    """RF and CF from the two-port admittance, the substrate capacitance split to its ends."""
    w = omega(CAP_FREQUENCY)
    low21 = at(frequency, y21, LOW_FREQUENCY)
    mid = {name: at(frequency, value, CAP_FREQUENCY) for name, value in
           (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22))}
    return {
        "rf": -1 / low21.real,
        "cf": -mid["y21"].imag / w,
        "cfb": (mid["y11"] + mid["y21"]).imag / w,
        "cfin": (mid["y22"] + mid["y12"]).imag / w,
    }


# NOISE
def input_noise(frequency, density):
    """Each input's own current noise, white plus a part rising with frequency, fitted by least
    squares to the input-referred power density of the differential input. Two uncorrelated
    inputs refer to half their power each: i_diff^2 = (i_a^2 + i_b^2) / 4."""
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ExtractError("input-referred noise density not finite and positive")
    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), (frequency / NOISE_REFERENCE) ** 2])
    weights = 1 / power
    (white, rise), *_ = np.linalg.lstsq(basis * weights[:, None], power * weights, rcond=None)
    white, rise = max(white, 0.0), max(rise, 0.0)
    return {"in_white": np.sqrt(2 * white), "in_rise": np.sqrt(2 * rise)}


def band_density(white, rise, low=10e6, high=1e9):
    """Density of one input's noise over the band, as a white source of equal power."""
    mean_square = (high ** 3 - low ** 3) / (3 * (high - low)) / NOISE_REFERENCE ** 2
    return float(np.sqrt(white ** 2 + rise ** 2 * mean_square))


# OFFSET LOOP
OCL_LOW = 100.0  # integrator conductances, well under the loop's corners
OCL_CAP = 10e3  # integrator capacitance
OCL_SENSE = 1e6  # sense pole, from its phase at the top of the loop's band
INPUT_LOW = 1e6  # trim sinks' Miller branch, from their input admittance
INPUT_HIGH = 1e9  # trim sinks' own drain capacitance
TRIM_KNOTS = (60e-6, 250e-6, 600e-6, 1e-3, 2e-3)  # above the idle current
TRIM_RAISE = 10e-3  # ina step of the second trim sweep in benches/model_ocl.sp
SELECT_LEAST = 1e-3  # narrowest soft minimum of the selector


def hermite(v, knots):
    """Trim current on the table of (level, current, slope) knots: cubic Hermite between them,
    exponential below the first and linear above the last, as tia_ocl_va."""
    v = np.asarray(v, dtype=float)
    out = np.empty_like(v)
    (v0, i0, g0), (vn, i_n, gn) = knots[0], knots[-1]
    below, above = v < v0, v >= vn
    out[below] = i0 * np.exp(g0 / i0 * (v[below] - v0))
    out[above] = i_n + gn * (v[above] - vn)
    for (va, ia, ga), (vb, ib, gb) in zip(knots, knots[1:]):
        inside = (v >= va) & (v < vb)
        h = vb - va
        t = (v[inside] - va) / h
        out[inside] = ((2 * t ** 3 - 3 * t ** 2 + 1) * ia + (t ** 3 - 2 * t ** 2 + t) * h * ga
                       + (-2 * t ** 3 + 3 * t ** 2) * ib + (t ** 3 - t ** 2) * h * gb)
    return out


def trim_knots(level, trim, idle_level):
    """Knots at the idle level and at each current of TRIM_KNOTS, with the sweep's own slope."""
    if idle_level <= level[0] or idle_level >= level[-1]:
        raise ExtractError(f"idle level {idle_level:.4g} V outside the trim sweep")
    slope = np.gradient(trim, level)
    rising = level >= idle_level
    top = float(np.interp(idle_level, level, trim))
    if trim[-1] < TRIM_KNOTS[-1]:
        raise ExtractError(f"the trim sweep reaches {1e6 * trim[-1]:.4g} uA, short of {1e6 * TRIM_KNOTS[-1]:.4g} uA")
    end = int(np.argmax(rising & (trim >= TRIM_KNOTS[-1]))) + 1
    span = slice(int(np.argmax(rising)), end)
    if np.any(slope[span] <= 0) or top <= 0 or top >= TRIM_KNOTS[0]:
        raise ExtractError("the trim current does not rise from the idle level through the knots")
    knots = [(float(idle_level), top, float(np.interp(idle_level, level, slope)))]
    for current in TRIM_KNOTS:
        at_level = float(np.interp(current, trim[span], level[span]))
        knots.append((at_level, current, float(np.interp(at_level, level, slope))))
    return knots


def select_width(apart, share):
    """Width of the soft minimum 0.5 (a + b - sqrt((a - b)^2 + width^2)) that gives the upper
    side this share of the pull-downs' slope with the sides this far apart."""
    if not 0 <= share < 0.5 or apart <= 0:
        raise ExtractError(f"upper side's share {share:.4g} of the common-mode slope at {1e3 * apart:.4g} mV apart")
    return max(SELECT_LEAST, apart * np.sqrt(1 / (1 - 2 * share) ** 2 - 1))


def offset_loop(frequency, sense_a, sense_b, node_diff, node_cm, node_250, input_frequency, input_admittance,
                level, trim, trim_raised, idle_level, vin):
    """tia_ocl from its block bench: the sense pair's short-circuit currents per volt on the
    outputs (differential drive, so the outputs are 2 V apart), the integrator node's admittance
    under differential and common drive and with ia alone at 250 uA of trim, the admittance at
    ina, and the trim current against the level of ia with ina at its level and 10 mV above."""
    low_diff = at(frequency, node_diff, OCL_LOW)
    gmi = -at(frequency, (sense_a - sense_b) / 2, OCL_LOW).real
    if gmi <= 0:
        raise ExtractError(f"integrator transconductance {gmi:.4g} S: the sense pair drives the wrong way")
    lag = -np.angle(at(frequency, -(sense_a - sense_b) / 2, OCL_SENSE))
    if not 0 < lag < np.pi / 2:
        raise ExtractError(f"sense phase of {np.degrees(-lag):.2f} deg at {OCL_SENSE:.3g} Hz")
    ci = at(frequency, node_diff, OCL_CAP).imag / omega(OCL_CAP)
    gcm = at(frequency, node_cm, OCL_LOW).real - low_diff.real
    if ci <= 0 or gcm <= 0:
        raise ExtractError(f"integrator capacitance {ci:.4g} F, common-mode conductance {gcm:.4g} S")

    knots = trim_knots(level, trim, idle_level)
    share = max(0.0, (at(frequency, node_250, OCL_LOW).real - low_diff.real) / gcm)
    width = select_width(knots[2][0] - idle_level, share)
    output = (trim_raised - trim) / TRIM_RAISE
    g_idle = float(np.interp(idle_level, level, output))
    g_full = float(np.interp(knots[4][0], level, output))
    lam = max(0.0, (g_full - g_idle) / (knots[4][1] - knots[0][1]))

    low, high = at(input_frequency, input_admittance, INPUT_LOW), at(input_frequency, input_admittance, INPUT_HIGH)
    cd = high.imag / omega(INPUT_HIGH)
    cm = low.imag / omega(INPUT_LOW) - cd
    if high.real <= low.real or cm <= 0:
        raise ExtractError(f"input admittance {low:.4g} S at {INPUT_LOW:.3g} Hz, {high:.4g} S at {INPUT_HIGH:.3g} Hz: "
                           "no Miller branch")
    out = {"vin": vin, "vi": idle_level, "gmi": gmi, "fs": OCL_SENSE / np.tan(lag), "ci": ci,
           "go": max(0.0, low_diff.real), "gcm": gcm, "dsel": width,
           "lam": lam, "gdt": max(0.0, g_idle - lam * knots[0][1]), "cd": max(0.0, cd), "cm": cm,
           "rm": 1 / (high.real - low.real)}
    for number, (v, i, g) in enumerate(knots):
        out.update({f"tv{number}": v, f"ti{number}": i, f"tg{number}": g})
    return out


def trim_fit_error(level, trim, knots, top=1.5e-3):
    """Worst relative error of the table's slope against the sweep's, from the idle level to top."""
    slope = np.gradient(trim, level)
    inside = (level >= knots[0][0]) & (trim <= top)
    fine = 1e-6
    modelled = (hermite(level[inside] + fine, knots) - hermite(level[inside] - fine, knots)) / (2 * fine)
    return float(np.max(np.abs(modelled / slope[inside] - 1)))
