import math
from pathlib import Path

import numpy as np

from sizing import design
from sizing.device import parallel
from sizing.gmid import TableError
from sizing.netlist import MOS_MODELS

BOLTZMANN = 1.380649e-23


# NOISE CALIBRATION
def load_noise_ratio(folder, model, table):
    # PSP's sid is the white density at the operating point. Long devices read
    # more at 1 GHz, so the noise factor is scaled by the table's 1 GHz ratio.
    path = Path(folder) / f"{model}_{table}_noise.csv"
    if not path.is_file():
        raise TableError(f"no noise calibration for {model} at {table}: {path} is missing")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if data.shape[0] == 0 or data.shape[1] < 7:
        raise TableError(f"{path} is empty or has rows of the wrong width")
    lengths, gates, ratios = data[:, 0], data[:, 3], data[:, 6]

    def ratio(l, vgs):
        per_gate = []
        for gate in np.unique(gates):
            pick = gates == gate
            order = np.argsort(lengths[pick])
            per_gate.append(np.interp(l, lengths[pick][order], ratios[pick][order]))
        return float(np.interp(vgs, np.unique(gates), per_gate))
    return ratio


def load_noise_ratios(folder, table_names):
    return {(model, name): load_noise_ratio(folder, model, name)
            for name in table_names for model in MOS_MODELS}


# MISMATCH
def sigma_gate(group, point):
    """Equivalent gate-voltage sigma of one half's group from the kit's per-instance draws."""
    sigma_vt = design.SIGMA_VT_AREA[group.model] / math.sqrt(group.w * group.l)
    geometry = math.hypot(design.SIGMA_W / group.w, design.SIGMA_L / group.l)
    gm_id = point["gm"] / point["id"]
    return math.hypot(sigma_vt, geometry / gm_id) / math.sqrt(group.count)


# STACK OF M1 OVER MB1
def stack(x1, vdsat_m1, vdsat_mb1):
    return x1 - vdsat_m1 - vdsat_mb1 - design.STACK_ROOM


# CORNER FIGURES
def analyse(circuit, bias, loop, noise_ratio, report):
    name, vdd = circuit.name, circuit.vdd
    kt4 = 4 * BOLTZMANN * circuit.kelvin
    stage = {device.group: loop.at(device.cell, device.group) for device in design.SIGNAL_PATH}
    group = {device.group: circuit.group(device.cell, device.group)
             for device in design.SIGNAL_PATH}
    m1, mb1, m1p = (stage[device.group] for device in (design.M1, design.MB1, design.M1P))
    m2, m2c, bleed = (stage[device.group] for device in (design.M2, design.M2C, design.MP2))
    m3, mb3 = stage[design.M3.group], stage[design.MB3.group]
    r1, r2, rf = (circuit.resistance(circuit.group(*key)) for key in (design.R1, design.R2, design.RF))
    cf = circuit.capacitance(circuit.group(*design.CF))

    # Nodes by the terminals of the devices on them, d g s b
    def net(device, terminal):
        return loop.volts[loop.find(device.cell, device.group).nets[terminal]]
    nodes = {"ina": net(design.M1, 2), "x1": net(design.M1, 0), "m2": net(design.M2, 0),
             "x2": net(design.M2C, 0), "out": net(design.M3, 2)}
    x1, ina = nodes["x1"], nodes["ina"]

    report.heading(f"CORNER {name}  ({vdd:.2f} V, {circuit.temp:g} C, passives {circuit.passives})")
    report.columns()
    row = report.row

    # DC loop
    i2 = m2["id"]
    row(name, "gain-stage current I2", i2, 1e-3, "mA")
    row(name, "I2 deviation from nominal", i2 / design.I_GAIN - 1, 0.01, "%", ".1f", "i2_deviation")
    for node in ("ina", "x1", "x2", "out"):
        row(name, f"node {node}", nodes[node], 1, "V", ".3f", node)
    row(name, "node m2 (cascode source)", nodes["m2"], 1, "V", ".3f")
    for label, point in (("M1", m1), ("MB1", mb1), ("M1P", m1p), ("M2", m2), ("BLEED", bleed),
                         ("M3", m3), ("MB3", mb3)):
        row(name, f"current {label}", point["id"], 1e-3, "mA")
    row(name, "current R1", (vdd - x1) / r1, 1e-3, "mA")
    row(name, "current R2", (vdd - nodes["x2"]) / r2, 1e-3, "mA")
    row(name, "current RF", (nodes["out"] - ina) / rf, 1e-3, "mA")
    worst, margin = least_margin(loop.points)
    row(name, f"least VDS-VDsat ({worst})", margin, 1e-3, "mV", ".0f", "margin")
    slack = stack(x1, m1["vdsat"], mb1["vdsat"])
    row(name, "x1 - VDsat(M1) - VDsat(MB1) - room", slack, 1e-3, "mV", ".0f", "stack")
    for net in ("vggl", "nsink", "psrc", "pbleed", "vcas", "nfol"):
        row(name, f"bias {net}", bias.volts[net], 1, "V", ".3f")

    # Input node and first stage
    gm1_star = m1["gm"] + m1["gmb"]
    source = parallel(rf, 1 / mb1["gds"])
    r1_eff = parallel(r1, 1 / m1p["gds"], (1 + gm1_star * source) / m1["gds"])
    cin = design.PHOTODIODE + cf + design.WIRE_INA + m1["cgg"] + m1["cdd"] + mb1["cdd"]
    c2 = design.WIRE_X1 + m1["cdd"] + m1p["cdd"] + m2["cgg"]
    f_in = gm1_star / (2 * math.pi * cin)
    f2 = 1 / (2 * math.pi * r1_eff * c2)
    a_cg = gm1_star * source / (1 + gm1_star * source) * r1_eff

    # Gain stage and follower
    cascode = m2c["gm"] + m2c["gmb"]
    r_cascode = (1 + cascode / (m2["gds"] + bleed["gds"])) / m2c["gds"]
    r2_eff = parallel(r2, r_cascode)
    split = cascode / (cascode + m2["gds"] + bleed["gds"])
    a_cs = m2["gm"] * split * r2_eff
    rlp = parallel(design.LOAD, rf, 1 / mb3["gds"])
    a_sf = m3["gm"] * rlp / (1 + (m3["gm"] + m3["gmb"] + m3["gds"]) * rlp)
    ft2 = m2["gm"] / (2 * math.pi * m2["cgg"])
    f_x2 = 1 / (2 * math.pi * r2_eff * (design.WIRE_X2 + m2c["cdd"] + m3["cgg"] * (1 - a_sf)))
    f_m2 = cascode / (2 * math.pi * (m2["cdd"] + bleed["cdd"] + m2c["cgg"]))

    # Loop
    t0 = a_cg * a_cs * a_sf / rf
    zt = 2 * rf * t0 / (1 + t0)
    bandwidth = math.sqrt((1 + t0) * f_in * f2)
    for label, value, scale, unit, fmt, key in (
            ("RF", rf, 1, "ohm", ".0f", None),
            ("R1", r1, 1, "ohm", ".0f", None),
            ("R2", r2, 1, "ohm", ".0f", None),
            ("gm1* = gm1 + gmb1", gm1_star, 1e-3, "mS", ".1f", None),
            ("Cin", cin, 1e-12, "pF", ".3f", "cin"),
            ("f_in = gm1*/(2*pi*Cin)", f_in, 1e9, "GHz", ".2f", "f_in"),
            ("R1eff = R1 || M1P || M1", r1_eff, 1, "ohm", ".0f", None),
            ("C2", c2, 1e-12, "pF", ".3f", "c2"),
            ("f2 = 1/(2*pi*R1eff*C2)", f2, 1e9, "GHz", ".2f", None),
            ("A_CG (ohm)", a_cg, 1, "ohm", ".0f", None),
            ("R2eff = R2 || cascode", r2_eff, 1, "ohm", ".0f", None),
            ("A_CS = gm2*R2eff", a_cs, 1, "", ".2f", "a_cs"),
            ("A_SF with 250 || RF", a_sf, 1, "", ".3f", "a_sf"),
            ("fT2", ft2, 1e9, "GHz", ".1f", "ft2"),
            ("T0 = a0/RF", t0, 1, "", ".2f", "t0"),
            ("zt = 2*RF*T0/(1+T0)", 20 * math.log10(zt), 1, "dBohm", ".2f", "zt_dbohm"),
            ("T0*f2", t0 * f2, 1e9, "GHz", ".2f", "t0_f2"),
            ("cap (R2eff/RF)*A_SF*fT2", r2_eff / rf * a_sf * ft2, 1e9, "GHz", ".2f", None),
            ("x2 pole", f_x2, 1e9, "GHz", ".2f", None),
            ("m2 pole (cascode source)", f_m2, 1e9, "GHz", ".2f", None),
            ("bandwidth sqrt((1+T0)*f_in*f2)", bandwidth, 1e9, "GHz", ".2f", "bandwidth"),
            ("x2 pole over bandwidth", f_x2 / bandwidth, 1, "", ".2f", "x2_ratio")):
        row(name, label, value, scale, unit, fmt, key)

    # Noise, input-referred per half
    def noise_factor(device):
        ratio = noise_ratio[(group[device.group].model, circuit.table)]
        return stage[device.group]["gamma"] * ratio(group[device.group].l,
                                                    stage[device.group]["vgs"])
    noise_mb1 = kt4 * noise_factor(design.MB1) * mb1["gm"]
    noise_m1p = kt4 * noise_factor(design.M1P) * m1p["gm"]
    noise_resistors = kt4 / r1 + kt4 / rf
    noise = math.sqrt((noise_mb1 + noise_m1p + noise_resistors) / 2)
    row(name, "noise factor MB1", noise_factor(design.MB1), 1, "", ".2f")
    row(name, "noise factor M1P", noise_factor(design.M1P), 1, "", ".2f")
    row(name, "noise MB1 4kT*gamma*gm", noise_mb1, 1, "A2/Hz", ".2e", "noise_mb1")
    row(name, "noise M1P 4kT*gamma*gm", noise_m1p, 1, "A2/Hz", ".2e", "noise_m1p")
    row(name, "noise 4kT/R1 + 4kT/RF", noise_resistors, 1, "A2/Hz", ".2e", "noise_resistors")
    row(name, "noise, differential", noise, 1e-12, "pA/rtHz", ".1f", "noise")

    # Offset, differential output sigma
    closed = rf * t0 / (1 + t0)  # output volts per ampere at one input

    def gate(device):
        return sigma_gate(group[device.group], stage[device.group]) * math.sqrt(2)

    def current(device):
        return stage[device.group]["gm"] * gate(device)
    offset_mb1 = current(design.MB1) * closed
    offset_m1p = current(design.M1P) * closed
    offset_rest = math.sqrt(
        (gate(design.M1) * t0 / (1 + t0)) ** 2
        + (gate(design.M2) / a_cg * closed) ** 2
        + (current(design.MP2) * r2_eff / (a_cg * a_cs) * closed) ** 2
        + (gate(design.M3) / (a_cg * a_cs) * closed) ** 2
        + (current(design.MB3) / m3["gm"] / (a_cg * a_cs) * closed) ** 2)
    offset = math.sqrt(offset_mb1 ** 2 + offset_m1p ** 2 + offset_rest ** 2)
    row(name, "offset sigma, MB1 pair", offset_mb1, 1e-3, "mV", ".2f", "offset_mb1")
    row(name, "offset sigma, M1P pair", offset_m1p, 1e-3, "mV", ".2f", "offset_m1p")
    row(name, "offset sigma, M1 M2 bleed M3 MB3", offset_rest, 1e-3, "mV", ".2f", "offset_rest")
    row(name, "offset sigma, total", offset, 1e-3, "mV", ".2f", "offset")

    # Supply
    supply = loop.supply_current()
    row(name, "supply current", supply, 1e-3, "mA", ".2f", "supply_current")
    row(name, "bias branches", bias.supply_current(), 1e-3, "mA", ".2f", "bias_current")
    row(name, "power", vdd * supply, 1e-3, "mW", ".2f", "power")

    return {"corner": name, "vdd": vdd, "x1": x1, "ina": ina, "vdsat_m1": m1["vdsat"],
            "vdsat_mb1": mb1["vdsat"], "stack": slack, "i2": i2, "worst": worst,
            "margin": margin, "t0": t0, "zt": 20 * math.log10(zt), "bandwidth": bandwidth,
            "noise": noise, "power": vdd * supply}


def least_margin(points):
    worst = min(sorted(points), key=lambda name: points[name]["margin"])
    return worst, points[worst]["margin"]
