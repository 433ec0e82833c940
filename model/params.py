import math
import os

# Parameters of each module of model/tia.va, in SI units, in the order written.
MODULES = {
    "supply": ("tia_supply_va", ("idd", "iref_nom", "viref")),
    "input": ("tia_input_va", ("vin", "vx1", "ifb", "gm1", "ro1", "gs", "r1", "cin", "cx1", "c12", "tau1",
                               "in_white", "in_rise")),
    "gain": ("tia_gain_va", ("vx1", "vx2", "gm2", "fm2", "r2", "cx2")),
    "follower": ("tia_follower_va", ("vx2", "vout", "gm3", "tau3", "r3", "cout", "cgs3", "cgd3")),
    "feedback": ("tia_feedback_va", ("rf", "cf", "cfb", "cfin")),
    "ocl": ("tia_ocl_va", ("vin", "vi", "gmi", "fs", "tzs", "rz", "ci", "go", "gcm", "dsel", "fcm",
                           "tv0", "ti0", "tg0", "tv1", "ti1", "tg1", "tv2", "ti2", "tg2",
                           "tv3", "ti3", "tg3", "tv4", "ti4", "tg4", "tv5", "ti5", "tg5",
                           "fg0", "fg2", "fg4", "lam", "gdt", "cd", "cm", "rm", "cl", "rl")),
}
KNOTS = 6  # trim table of the offset loop, tv0 (the idle level) upwards

# levels, the feedback's DC current and the pair's zero may take any sign; every other parameter is
# positive, or zero where listed
LEVELS = {"vin", "vx1", "vx2", "vout", "viref", "ifb", "vi", "tzs"} | {f"tv{k}" for k in range(KNOTS)}
MAY_BE_ZERO = {"c12", "tau1", "in_white", "in_rise", "tau3", "cgs3", "cgd3", "cfb", "cfin", "cin", "cx1", "cx2", "cout", "cf", "gs",
               "go", "lam", "gdt", "cd", "cm", "cl"}


class ParameterError(Exception):
    pass


def check(params):
    for block, (_, names) in MODULES.items():
        for name in names:
            key = f"{block}.{name}"
            if key not in params:
                raise ParameterError(f"missing parameter {key}")
            value = params[key]
            if not math.isfinite(value):
                raise ParameterError(f"{key} is not finite: {value}")
            if name in LEVELS:
                continue
            if value < 0 or (value == 0 and name not in MAY_BE_ZERO):
                raise ParameterError(f"{key} must be positive, got {value}")
    knots = [(params[f"ocl.tv{k}"], params[f"ocl.ti{k}"]) for k in range(KNOTS)]
    for (v_low, i_low), (v_high, i_high) in zip(knots, knots[1:]):
        if not (v_high > v_low and i_high > i_low):
            raise ParameterError("the offset loop's trim knots must rise in level and current")
    known = {f"{block}.{name}" for block, (_, names) in MODULES.items() for name in names}
    unknown = sorted(set(params) - known)
    if unknown:
        raise ParameterError(f"unknown parameter {unknown[0]}")
    return params


def load(path):
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = [field.strip() for field in text.split("=")]
            if len(fields) != 2 or not fields[0] or not fields[1]:
                raise ParameterError(f"{path}:{number}: expected 'block.name = value': {line.strip()[:60]}")
            key, value = fields
            if key in params:
                raise ParameterError(f"{path}:{number}: {key} given twice")
            try:
                params[key] = float(value)
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number: {value[:40]}") from None
    return check(params)


def write(params, path, heading):
    check(params)
    with open(path, "w") as handle:
        for line in heading:
            handle.write(f"# {line}\n")
        for block, (_, names) in MODULES.items():
            for name in names:
                handle.write(f"{block}.{name} = {params[block + '.' + name]:.6e}\n")


def write_models(params, path, heading):
    """SPICE .model cards, one for each module, named tia_BLOCK_par."""
    check(params)
    with open(path, "w") as handle:
        for line in heading:
            handle.write(f"* {line}\n")
        for block, (module, names) in MODULES.items():
            values = " ".join(f"{name}={params[block + '.' + name]:.6e}" for name in names)
            handle.write(f".model tia_{block}_par {module} {values}\n")
