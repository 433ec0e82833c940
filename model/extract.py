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
