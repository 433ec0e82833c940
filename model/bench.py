#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import eye  # noqa: E402
import extract  # noqa: E402
import noise_pwl  # noqa: E402
import params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
NODE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")
CHECK_LOW, CHECK_HIGH = 1e6, 10e9
LOOP_LOW, LOOP_HIGH = 100.0, 1e6  # the offset loop's own band, a decade around its corners
EYE_STEP = 10e-12
EYE_DURATION = 73.5e-9
EYE_SEED = 7
START_SHUNTS = (1e12, 1e11, 3e10, 1e10)  # node shunts tried in turn for the schematic's operating point
IREF = 100e-6


class BenchError(Exception):
    pass


class FallbackError(BenchError):
    pass


def run(folder, deck, values=None, fixture=None, dut=None, fallback=False):
    """Runs one deck from benches/ in its own folder, with the corner's header and netlist, and
    returns the figures that it printed, with transient_op 1 where an operating point fell back to
    a transient one, which fails the run unless fallback is allowed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {name}={value:.9g}" for name, value in (values or {}).items()]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    if fixture:
        with open(os.path.join(folder, "block.inc"), "w") as handle:
            handle.write("".join(f".include {path}\n" for path in fixture))
    if dut:
        with open(os.path.join(folder, "dut.inc"), "w") as handle:
            handle.write(dut)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=ENVIRONMENT)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice failed ({result.returncode}): {(errors or [''])[0][:200]}")

    # ngspice's transient fallback stops short of the offset loop's true point
    fell_back = re.search(r"transient op started", log, re.IGNORECASE) is not None
    if fell_back and not fallback:
        raise FallbackError(f"{folder}: an operating point fell back to a transient one")

    figures = {"transient_op": float(fell_back)}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, folder):
    if name not in figures or not np.isfinite(figures[name]):
        raise BenchError(f"{folder}: no figure {name}")
    return figures[name]


# DEVICES UNDER TEST
# imon runs into a 0 V source
def dut_of(cell, extra=""):
    return (f"{extra}.subckt dut vdd vss iref ina inb outa outb fba fbb ocl_en\n"
            f"x1 vdd vss iref ina inb outa outb fba fbb ocl_en imon {cell}\nvimon imon vss 0\n.ends dut\n")


def idle_nodes(folder):
    """Node levels that a deck's operating point printed (print all), the first print of each."""
    found = {}
    with open(os.path.join(folder, "run.log")) as handle:
        for line in handle:
            match = NODE.match(line)
            if match:
                found.setdefault(match.group(1), float(match.group(2)))
    return found


def loop_start(idle, shunt, path=os.path.join(ROOT, "benches", "harness.inc")):
    """Node shunts and .nodeset at the block deck's idle levels on the offset loop's nodes that the
    harness starts from, for the cell inside dut (xdut.x1), which the harness's own names do not
    reach."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    cards, inside = [], False
    for line in lines:
        inside = line.lower().startswith(".nodeset") or (inside and line.startswith("+"))
        if inside:
            cards.append(line)
    names = re.findall(r"v\(xdut\.xocl\.(\w+)\)", " ".join(cards))
    if not names:
        raise BenchError(f"{path}: no .nodeset on the offset loop's nodes")

    # the block's pins (ia, ib) keep the deck's names
    settings = []
    for name in names:
        level = idle.get(f"xblock.xocl.{name}", idle.get(name))
        if level is None:
            raise BenchError(f"the offset loop's block deck printed no idle level of {name}")
        settings.append(f"v(xdut.x1.xocl.{name})={level:.6g}")
    return f".option rshunt={shunt:.3g}\n.nodeset " + " ".join(settings) + "\n"


def run_started(folder, deck, dut, idle):
    """run() on a schematic dut from the offset loop's idle levels. Whether the DC solution converges
    at a given node shunt came down to numerical luck (ss_cold and ss_hot each failed at one shunt
    and met at another, 10 pA or less a node), so the shunts are tried in turn and the first run
    whose operating points are all true ones counts. Their figures differed by 0.04% or less."""
    for shunt in START_SHUNTS:
        try:
            return run(folder, deck, dut=dut + loop_start(idle, shunt))
        except FallbackError as error:
            failure = error
    raise failure


def open_ocl(netlist, path):
    """The netlist's tia_ocl as tia_ocl_open, with the integrator nodes ia and ib as pins."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+tia_ocl\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit tia_ocl")
    body = match.group(2)
    for net in ("ia", "ib"):
        if not re.search(rf"\s{net}(?=\s)", body):
            raise BenchError(f"{netlist}: tia_ocl has no net {net}")
    with open(path, "w") as handle:
        handle.write(f".subckt tia_ocl_open {match.group(1).strip()} ia ib\n{body}.ends tia_ocl_open\n")


def model_files(work):
    return [os.path.join(ROOT, "model", "tia_model.spice"), os.path.join(work, "params.inc")]


# BLOCKS
def levels_of(work, fixture):
    """The levels of the loop from its blocks, with the DC loop broken at x1."""
    found = run(os.path.join(work, "levels"), "model_levels.sp", fixture=fixture)
    levels = {f"{name}_dc": need(found, f"{name}_v", "levels") for name in ("vin", "vx1", "vx2", "vout")}
    levels["ifb_dc"] = 1e-6 * need(found, "ifb_ua", "levels")
    return levels


def blocks(work, fixture, levels):
    """Runs the four block decks on one fixture at the levels of the loop."""
    out = {"input": run(os.path.join(work, "input"), "model_input.sp", levels, fixture=fixture)}
    for name in ("gain", "follower", "feedback"):
        out[name] = run(os.path.join(work, name), f"model_{name}.sp", levels, fixture=fixture)
    return out


RESPONSES = dict.fromkeys(("input_from_in", "input_from_x1", "gain_from_x1", "gain_from_x2", "follower_from_x2",
                           "follower_from_out", "feedback_from_fb", "feedback_from_in"), 2)
OCL_RESPONSES = {"ocl_from_out": 3, "ocl_from_i": 2, "ocl_from_cm": 2, "ocl_trim_250": 2, "ocl_trim_1000": 2}


def responses(work, names=RESPONSES):
    """The complex vectors that each block deck writes, by file name and count."""
    found = {}
    for name, count in names.items():
        frequency, found[name] = extract.load_complex(os.path.join(work, name.split("_")[0], f"{name}.txt"), count)
    return frequency, found


def offset_loop(work, fixture, levels):
    """The offset loop's block deck, its loop-band responses, the input node's, the trim sweep and the
    idle levels of its nodes."""
    folder = os.path.join(work, "ocl")
    figures = run(folder, "model_ocl.sp", levels, fixture=fixture)
    frequency, loop = responses(work, OCL_RESPONSES)
    input_frequency, (input_a, input_b) = extract.load_complex(os.path.join(folder, "ocl_from_in.txt"), 2)
    level, (trim, trim_raised) = extract.load_real_columns(os.path.join(folder, "ocl_trim.txt"), 2)
    return {"figures": figures, "frequency": frequency, "loop": loop, "input_frequency": input_frequency,
            "input": {"ocl_from_in": (input_a, input_b)}, "level": level, "trim": trim, "trim_raised": trim_raised,
            "idle": idle_nodes(folder)}


def parameters(figures, levels, frequency, data, noise_frequency, noise_density, loop):
    p = {"supply.idd": 1e-3 * (figures["input"]["idd_bias_ma"] + figures["input"]["idd_block_ma"]
                               + figures["gain"]["idd_block_ma"] + figures["follower"]["idd_block_ma"]
                               + need(loop["figures"], "idd_block_ma", "ocl")) - IREF,
         "supply.iref_nom": IREF, "supply.viref": need(figures["input"], "viref_v", "input")}
    vin, vx1, vx2, vout = (levels[f"{name}_dc"] for name in ("vin", "vx1", "vx2", "vout"))
    first = extract.input_stage(frequency, data["input_from_in"][0], data["input_from_in"][1],
                                data["input_from_x1"][0], data["input_from_x1"][1])
    first.update(extract.input_noise(noise_frequency, noise_density), vin=vin, vx1=vx1, ifb=levels["ifb_dc"])
    network = extract.feedback(frequency, data["feedback_from_fb"][0], data["feedback_from_fb"][1],
                               data["feedback_from_in"][0], data["feedback_from_in"][1])
    third = extract.follower(frequency, data["follower_from_x2"][0], data["follower_from_x2"][1],
                             data["follower_from_out"][0], data["feedback_from_fb"][0])
    # the follower's own level leaves out the feedback current that it carried in its bench
    third.update(vx2=vx2, vout=vout + third["r3"] * levels["ifb_dc"])
    y_follower = extract.follower_input(frequency, third, data["follower_from_x2"][0])
    second = extract.gain_stage(frequency, data["gain_from_x1"][0], data["gain_from_x2"][0], y_follower)
    second.update(vx1=vx1, vx2=vx2)
    sense, node, common = loop["loop"]["ocl_from_out"], loop["loop"]["ocl_from_i"], loop["loop"]["ocl_from_cm"]
    at_250, at_1000 = loop["loop"]["ocl_trim_250"], loop["loop"]["ocl_trim_1000"]
    fourth = extract.offset_loop(loop["frequency"], sense[0], sense[1], sense[2], node[0], node[1], common[0],
                                 at_250[1], at_250[0], at_1000[0], loop["input_frequency"],
                                 loop["input"]["ocl_from_in"][0], loop["level"], loop["trim"], loop["trim_raised"],
                                 need(loop["figures"], "vi_idle_v", "ocl"), levels["vin_dc"])
    for block, values in (("input", first), ("gain", second), ("follower", third), ("feedback", network),
                          ("ocl", fourth)):
        p.update({f"{block}.{name}": float(value) for name, value in values.items()})
    return params.check(p)


def block_errors(frequency, transistors, model, low=CHECK_LOW, high=CHECK_HIGH):
    """Worst magnitude (dB) and phase (deg) error of each block's responses over the band, 1 MHz to
    10 GHz unless given."""
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    worst = {}
    for name, values in transistors.items():
        block = name.split("_")[0]
        for reference, modelled in zip(values, model[name]):
            ratio = modelled[band] / reference[band]
            magnitude = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
            phase = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
            old = worst.get(block, (0.0, 0.0))
            worst[block] = (max(old[0], magnitude), max(old[1], phase))
    return worst


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError("run through signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # COMPILE
    osdi = os.path.join(work, "tia.osdi")
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "tia.va"), "-o", osdi],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-300:]}")
    start = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    init = os.path.join(work, "spiceinit")
    os.makedirs(init, exist_ok=True)
    if os.path.isfile(start):
        shutil.copy(start, os.path.join(init, ".spiceinit"))
    with open(os.path.join(init, ".spiceinit"), "a") as handle:
        handle.write(f"set num_threads=1\nosdi {osdi}\n")
    ENVIRONMENT["SPICE_USERINIT_DIR"] = init

    # BLOCKS ON TRANSISTORS
    transistor_fixture = [os.path.join(ROOT, "benches", "model_blocks.inc")]
    levels = levels_of(os.path.join(work, "blocks"), transistor_fixture)
    figures = blocks(os.path.join(work, "blocks"), transistor_fixture, levels)
    frequency, measured = responses(os.path.join(work, "blocks"))
    open_ocl(os.environ["SIGNOFF_NETLIST"], os.path.join(work, "ocl_open.inc"))
    loop = offset_loop(os.path.join(work, "blocks"), transistor_fixture + [os.path.join(work, "ocl_open.inc")], levels)
    schematic = dut_of("tia_wired", f".include {os.path.join(ROOT, 'benches', 'wire_loads.inc')}\n")
    noise = run_started(os.path.join(work, "noise_schematic"), "model_noise.sp", schematic, loop["idle"])
    noise_frequency, noise_density = extract.load_real(os.path.join(work, "noise_schematic", "noise_density.txt"))

    # PARAMETERS
    p = parameters(figures, levels, frequency, measured, noise_frequency, noise_density, loop)
    heading = [f"generated by model/bench.py from block simulations at corner {os.environ.get('SIGNOFF_CORNER')}"]
    params.write(p, os.path.join(work, "params.txt"), heading)
    params.write_models(params.load(os.path.join(work, "params.txt")), os.path.join(work, "params.inc"), heading)

    # BLOCKS ON THE MODEL
    model_fixture = [os.path.join(ROOT, "model", "tia_blocks.spice"), os.path.join(work, "params.inc")]
    blocks(os.path.join(work, "blocks_model"), model_fixture, levels)
    _, modelled = responses(os.path.join(work, "blocks_model"))
    loop_model = offset_loop(os.path.join(work, "blocks_model"), model_fixture, levels)
    errors = block_errors(frequency, measured, modelled)
    errors.update(block_errors(loop["input_frequency"], loop["input"], loop_model["input"]))
    loop_errors = block_errors(loop["frequency"], loop["loop"], loop_model["loop"], LOOP_LOW, LOOP_HIGH)
    knots = [tuple(p[f"ocl.{name}{k}"] for name in ("tv", "ti", "tg")) for k in range(params.KNOTS)]

    # CLOSED LOOP
    # The model is compared with tia_amp and tia_feedback as schematics with the bench's wire loads
    # (tia_wired), the circuit that its blocks were taken from. The extracted tia is printed beside.
    model_dut = dut_of("tia_model", "".join(f".include {path}\n" for path in model_files(work)))
    ac_model = run(os.path.join(work, "ac_model"), "model_ac.sp", dut=model_dut)
    ac_schematic = run_started(os.path.join(work, "ac_schematic"), "model_ac.sp", schematic, loop["idle"])
    # The extracted tia is for information only. Its operating point fell back to a transient one at
    # ss_cold with or without a start on its xocl_ nets, so the fallback is allowed here and printed.
    ac_extracted = run(os.path.join(work, "ac_extracted"), "model_ac.sp", dut=dut_of("tia"), fallback=True)
    loop_model = run(os.path.join(work, "loop_model"), "model_loop.sp", dut=model_dut)
    loop_schematic = run_started(os.path.join(work, "loop_schematic"), "model_loop.sp", schematic, loop["idle"])
    noise_model = run(os.path.join(work, "noise_model"), "model_noise.sp", dut=model_dut)
    low_model = run(os.path.join(work, "low_model"), "model_low.sp", dut=model_dut)
    low_schematic = run_started(os.path.join(work, "low_schematic"), "model_low.sp", schematic, loop["idle"])

    # EYE
    eye_folder = os.path.join(work, "eye_model")
    os.makedirs(eye_folder, exist_ok=True)
    density = extract.band_density(p["input.in_white"], p["input.in_rise"])
    noise_pwl.write_sources(os.path.join(eye_folder, "noise_sources.inc"), density, EYE_STEP, EYE_DURATION, EYE_SEED)
    run(eye_folder, "model_eye.sp", dut=model_dut)
    opening = eye.measure(*eye.load_wave(os.path.join(eye_folder, eye.WAVE_FILE)),
                          eye.load_zt(os.path.join(eye_folder, eye.ZT_FILE)))

    # FIGURES
    bw_model = need(ac_model, "bw_ghz", "ac_model")
    bw_schematic = need(ac_schematic, "bw_ghz", "ac_schematic")
    bw_extracted = need(ac_extracted, "bw_ghz", "ac_extracted")
    out = {
        "bw_error_pct": abs(bw_model / bw_schematic - 1) * 100,
        "bw_error_extracted_pct": abs(bw_model / bw_extracted - 1) * 100,
        "bw_ghz": bw_model, "bw_schematic_ghz": bw_schematic, "bw_extracted_ghz": bw_extracted,
        "extracted_transient_op": ac_extracted["transient_op"],
        "zt_dbohm": need(ac_model, "zt_dbohm", "ac_model"),
        "zt_schematic_dbohm": need(ac_schematic, "zt_dbohm", "ac_schematic"),
        "zt_extracted_dbohm": need(ac_extracted, "zt_dbohm", "ac_extracted"),
        "vocm_v": need(ac_model, "vocm_v", "ac_model"),
        "vocm_schematic_v": need(ac_schematic, "vocm_v", "ac_schematic"),
        "pm_dm_deg": need(loop_model, "pm_dm_deg", "loop_model"),
        "pm_dm_schematic_deg": need(loop_schematic, "pm_dm_deg", "loop_schematic"),
        "fc_dm_ghz": need(loop_model, "fc_dm_ghz", "loop_model"),
        "fc_dm_schematic_ghz": need(loop_schematic, "fc_dm_ghz", "loop_schematic"),
        "pm_cm_deg": need(loop_model, "pm_cm_deg", "loop_model"),
        "pm_cm_schematic_deg": need(loop_schematic, "pm_cm_deg", "loop_schematic"),
        "noise_parthz": need(noise_model, "in_parthz", "noise_model"),
        "noise_schematic_parthz": need(noise, "in_parthz", "noise_schematic"),
        "eye_pct": opening["opening_pct"],
        "eye_noise_density_parthz": density * 1e12,
    }
    out["loop_phase_error_deg"] = abs(out["pm_dm_deg"] - out["pm_dm_schematic_deg"])

    # OFFSET LOOP
    for state in ("dark", "light"):
        out[f"low_{state}_khz"] = need(low_model, f"low_{state}_khz", "low_model")
        out[f"low_{state}_schematic_khz"] = need(low_schematic, f"low_{state}_khz", "low_schematic")
    out["low_corner_error_pct"] = max(abs(out[f"low_{state}_khz"] / out[f"low_{state}_schematic_khz"] - 1) * 100
                                      for state in ("dark", "light"))
    out["ocl_loop_mag_error_db"] = max(magnitude for magnitude, _ in loop_errors.values())
    out["ocl_loop_phase_error_deg"] = max(phase for _, phase in loop_errors.values())
    out["trim_gm_fit_error_pct"] = 100 * extract.trim_fit_error(loop["level"], loop["trim"], knots)
    out["gm_t_dark_ms"], out["gm_t_250_ms"], out["gm_t_1000_ms"] = (1e3 * knots[k][2] for k in (0, 2, 4))
    out["gm_i_us"] = 1e6 * p["ocl.gmi"]
    out["c_i_pf"] = 1e12 * p["ocl.ci"]
    out["sense_pole_mhz"] = 1e-6 * p["ocl.fs"]
    out["pair_zero_mhz"] = 1e-6 / (2 * np.pi * p["ocl.tzs"])
    out["rz_kohm"] = 1e-3 * p["ocl.rz"]
    out["integrator_zero_mhz"] = 1e-6 / (2 * np.pi * p["ocl.rz"] * p["ocl.ci"])
    out["gate_pole_dark_mhz"], out["gate_pole_250_mhz"], out["gate_pole_mhz"] = (1e-6 * p[f"ocl.fg{k}"]
                                                                                 for k in (0, 2, 4))
    out["trim_idle_ua"] = 1e6 * p["ocl.ti0"]
    out["select_width_mv"] = 1e3 * p["ocl.dsel"]
    out["power_mw"] = p["supply.idd"] * float(os.environ.get("SIGNOFF_VDD", "nan")) * 1e3
    for block, (magnitude, phase) in errors.items():
        out[f"{block}_mag_error_db"] = magnitude
        out[f"{block}_phase_error_deg"] = phase
    out["block_mag_error_db"] = max(magnitude for magnitude, _ in errors.values())
    out["block_phase_error_deg"] = max(phase for _, phase in errors.values())
    scale = {"gm1": (1e3, "ms"), "ro1": (1, "ohm"), "r1": (1, "ohm"), "cin": (1e15, "ff"), "cx1": (1e15, "ff"),
             "gm2": (1e3, "ms"), "fm2": (1e-9, "ghz"), "r2": (1, "ohm"), "cx2": (1e15, "ff"),
             "gm3": (1e3, "ms"), "r3": (1, "ohm"), "cout": (1e15, "ff"), "cgs3": (1e15, "ff"),
             "rf": (1, "ohm"), "cf": (1e15, "ff")}
    for key, value in p.items():
        name = key.split(".")[1]
        if name in scale:
            factor, unit = scale[name]
            out[f"{name}_{unit}"] = value * factor
    out["a_cs"] = p["gain.gm2"] * p["gain.r2"]
    out["x2_pole_ghz"] = 1e-9 / (2 * np.pi * p["gain.r2"] * p["gain.cx2"])
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


ENVIRONMENT = dict(os.environ)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, extract.ExtractError, params.ParameterError, noise_pwl.NoiseError, eye.EyeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
