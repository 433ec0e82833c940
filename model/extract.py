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
OCL_SENSE = 1e6  # sense pole and the pair's zero, from the pair's current at the top of the loop's band
OCL_GATE = 1e6  # trim pole, at the same frequency
OCL_SELECT = 100e3  # pull-downs' pole, near the loop's corners
INPUT_CORNERS = np.logspace(5, 11, 97)  # corners tried for the input load's two branches, 100 kHz to 100 GHz
INPUT_REFINE = 9  # finer steps across one coarse step, each way
TRIM_KNOTS = (60e-6, 250e-6, 600e-6, 1e-3)  # above the idle current
TRIM_TOP = 2e-3  # last knot, unless the trim current saturates under it
TRIM_TOP_SHARE = 0.9  # of the sweep's highest current, for the last knot where it saturates
TRIM_RAISE = 10e-3  # ina step of the second trim sweep in benches/model_ocl.sp
SELECT_LEAST = 1e-3  # narrowest soft minimum of the selector
RZ_LEAST = 1.0  # a cell without the zero resistor still gives the module a resistor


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
    """Knots at the idle level, at each current of TRIM_KNOTS and at TRIM_TOP, with the sweep's own
    slope. Where the trim current saturates under TRIM_TOP (ff_hot), the last knot goes to a share
    of the sweep's highest current, still on the rising part."""
    if idle_level <= level[0] or idle_level >= level[-1]:
        raise ExtractError(f"idle level {idle_level:.4g} V outside the trim sweep")
    slope = np.gradient(trim, level)
    rising = level >= idle_level
    top = float(np.interp(idle_level, level, trim))
    currents = TRIM_KNOTS + (min(TRIM_TOP, TRIM_TOP_SHARE * float(np.max(trim))),)
    if currents[-1] <= TRIM_KNOTS[-1]:
        raise ExtractError(f"the trim sweep reaches {1e6 * np.max(trim):.4g} uA, "
                           f"short of {1e6 * TRIM_KNOTS[-1] / TRIM_TOP_SHARE:.4g} uA")
    end = int(np.argmax(rising & (trim >= currents[-1]))) + 1
    span = slice(int(np.argmax(rising)), end)
    if np.any(slope[span] <= 0) or top <= 0 or top >= TRIM_KNOTS[0]:
        raise ExtractError("the trim current does not rise from the idle level through the knots")
    knots = [(float(idle_level), top, float(np.interp(idle_level, level, slope)))]
    for current in currents:
        at_level = float(np.interp(current, trim[span], level[span]))
        knots.append((at_level, current, float(np.interp(at_level, level, slope))))
    return knots


def select_width(apart, share):
    """Width of the soft minimum 0.5 (a + b - sqrt((a - b)^2 + width^2)) that gives the upper
    side this share of the pull-downs' slope with the sides this far apart."""
    if not 0 <= share < 0.5 or apart <= 0:
        raise ExtractError(f"upper side's share {share:.4g} of the common-mode slope at {1e3 * apart:.4g} mV apart")
    return max(SELECT_LEAST, apart * np.sqrt(1 / (1 - 2 * share) ** 2 - 1))


def sense_path(frequency, pair):
    """Pole of the sense low-pass and the time constant of the pair's own zero, from the pair's
    current per volt: pair(f) / pair(0) = (1 - j w tz) / (1 + j f / fs). The pair's gate charge
    makes the zero, which lags and rises as a right-half-plane zero does (tz > 0)."""
    ratio = at(frequency, pair, OCL_SENSE) / at(frequency, pair, OCL_LOW)
    lag = -np.angle(ratio)
    if not -np.pi / 2 < lag < np.pi:
        raise ExtractError(f"sense phase of {np.degrees(-lag):.2f} deg at {OCL_SENSE:.3g} Hz")

    # |ratio| cos(pole lag) = cos(zero lag), with the two lags adding up to the whole
    magnitude = abs(ratio)
    with np.errstate(divide="ignore", invalid="ignore"):
        pole_lag = np.arctan((1 - magnitude * np.cos(lag)) / (magnitude * np.sin(lag)))
    zero_lag = lag - pole_lag
    if not 0 < pole_lag < np.pi / 2 or abs(zero_lag) >= np.pi / 2:
        raise ExtractError(f"sense response {magnitude:.4g} at {np.degrees(-lag):.2f} deg at {OCL_SENSE:.3g} Hz: "
                           "no sense pole")
    return OCL_SENSE / np.tan(pole_lag), np.tan(zero_lag) / omega(OCL_SENSE)


def trim_pole(frequency, trim):
    """Single pole of the trim current per volt at the integrator node, from its phase: the gate
    low-pass with the trim diode's impedance behind it, and the converter's mirror."""
    lag = -np.angle(at(frequency, trim, OCL_GATE) / at(frequency, trim, OCL_LOW))
    if not 0 < lag < np.pi / 2:
        raise ExtractError(f"trim phase of {np.degrees(-lag):.2f} deg at {OCL_GATE:.3g} Hz")
    return OCL_GATE / np.tan(lag)


def select_pole(frequency, common):
    """Single pole of the pull-downs' current per volt of the integrator nodes' common level: the
    selector, the pull-downs' diode and their gates."""
    lag = -np.angle(at(frequency, common, OCL_SELECT) / at(frequency, common, OCL_LOW))
    if not 0 < lag < np.pi / 2:
        raise ExtractError(f"pull-down phase of {np.degrees(-lag):.2f} deg at {OCL_SELECT:.3g} Hz")
    return OCL_SELECT / np.tan(lag)


def input_load(frequency, admittance, conductance):
    """The trim side's admittance at the input beyond its output conductance: cd to ground and
    two series RC branches, fitted over the whole band. The slower is the trim drains' Miller path
    into their gate low-pass, the faster the monitor's level diodes into the copy cascodes' gates.
    For each pair of branch corners the amplitudes follow by least squares on the relative error;
    the pair with the least worst error wins, and a finer grid about it settles the corners."""
    s = 1j * omega(frequency)
    target = (admittance - conductance) / admittance

    def fit(slow, fast):
        basis = np.column_stack([s, s / (1 + s / omega(slow)), s / (1 + s / omega(fast))]) / admittance[:, None]
        amplitudes, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                         np.concatenate([target.real, target.imag]), rcond=None)
        if np.any(amplitudes <= 0):
            return None
        return float(np.max(np.abs(basis @ amplitudes - target))), amplitudes

    def search(slow_corners, fast_corners, best):
        for slow in slow_corners:
            for fast in fast_corners[fast_corners > slow]:
                found = fit(slow, fast)
                if found and (best is None or found[0] < best[0]):
                    best = (found[0], found[1], slow, fast)
        return best

    best = search(INPUT_CORNERS, INPUT_CORNERS, None)
    if best is None:
        raise ExtractError("input admittance: no fit with two positive branches")
    step = INPUT_CORNERS[1] / INPUT_CORNERS[0]
    fine = step ** (np.arange(-INPUT_REFINE, INPUT_REFINE + 1) / INPUT_REFINE)
    _, (cd, cm, cl), slow, fast = search(best[2] * fine, best[3] * fine, best)
    return {"cd": cd, "cm": cm, "rm": 1 / (omega(slow) * cm), "cl": cl, "rl": 1 / (omega(fast) * cl)}


def offset_loop(frequency, sense_a, sense_b, sense_trim, node_diff, node_trim, node_cm, node_250, trim_250,
                trim_1000, input_frequency, input_admittance, level, trim, trim_raised, idle_level, vin):
    """tia_ocl from its block bench with the integrator nodes held: the sense pair's currents
    into them per volt on the outputs (differential drive, so the outputs are 2 V apart) with the
    trim current that it makes through the integrator's zero resistor; the integrator node's
    admittance and trim current per volt under differential drive, the admittance under common
    drive and with ia alone at 250 uA of trim, the trim current per volt at 250 uA and 1 mA; the
    admittance at ina; and the trim current against the level of ia with ina at its level and
    10 mV above."""
    low_diff = at(frequency, node_diff, OCL_LOW)
    pair = -(sense_a - sense_b) / 2
    gmi = at(frequency, pair, OCL_LOW).real
    if gmi <= 0:
        raise ExtractError(f"integrator transconductance {gmi:.4g} S: the sense pair drives the wrong way")
    fs, tzs = sense_path(frequency, pair)
    ci = at(frequency, node_diff, OCL_CAP).imag / omega(OCL_CAP)
    gcm = at(frequency, node_cm, OCL_LOW).real - low_diff.real
    if ci <= 0 or gcm <= 0:
        raise ExtractError(f"integrator capacitance {ci:.4g} F, common-mode conductance {gcm:.4g} S")

    # trim per ampere of the pair over trim per volt at ia
    rz = (at(frequency, sense_trim, OCL_LOW) / (at(frequency, sense_a, OCL_LOW)
                                                * at(frequency, node_trim, OCL_LOW))).real
    if rz < 0:
        raise ExtractError(f"integrator zero resistor of {rz:.4g} ohm")

    knots = trim_knots(level, trim, idle_level)
    share = max(0.0, (at(frequency, node_250, OCL_LOW).real - low_diff.real) / gcm)
    width = select_width(knots[2][0] - idle_level, share)
    output = (trim_raised - trim) / TRIM_RAISE
    g_idle = float(np.interp(idle_level, level, output))
    g_full = float(np.interp(knots[4][0], level, output))
    lam = max(0.0, (g_full - g_idle) / (knots[4][1] - knots[0][1]))
    gdt = max(0.0, g_idle - lam * knots[0][1])

    load = input_load(input_frequency, input_admittance, gdt + lam * knots[0][1])
    out = {"vin": vin, "vi": idle_level, "gmi": gmi, "fs": fs, "tzs": tzs, "rz": max(rz, RZ_LEAST), "ci": ci,
           "go": max(0.0, low_diff.real), "gcm": gcm, "dsel": width, "lam": lam, "gdt": gdt,
           "fcm": select_pole(frequency, node_cm - node_diff),
           "fg0": trim_pole(frequency, node_trim), "fg2": trim_pole(frequency, trim_250),
           "fg4": trim_pole(frequency, trim_1000)}
    out.update(load)
    for number, (v, i, g) in enumerate(knots):
        out.update({f"tv{number}": v, f"ti{number}": i, f"tg{number}": g})
    return out


def trim_fit_error(level, trim, knots):
    """Worst relative error of the table's slope against the sweep's, from the idle level to the last
    knot."""
    slope = np.gradient(trim, level)
    inside = (level >= knots[0][0]) & (trim <= knots[-1][1])
    fine = 1e-6
    modelled = (hermite(level[inside] + fine, knots) - hermite(level[inside] - fine, knots)) / (2 * fine)
    return float(np.max(np.abs(modelled / slope[inside] - 1)))
