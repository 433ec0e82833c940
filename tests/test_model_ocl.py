import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ngspice_run import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import extract  # noqa: E402
import params  # noqa: E402

LOOP_FREQUENCY = np.logspace(2, 8, 121)  # ac dec 20 100 100meg, as in benches/model_ocl.sp
INPUT_FREQUENCY = np.logspace(6, 10, 81)  # ac dec 20 1meg 10g
LEVEL = np.round(np.arange(0, 1.0005, 1e-3), 6)  # dc via 0 1 1m

# known answer: an exponential trim law, so every knot has a closed form
IDLE_LEVEL, IDLE_TRIM, RISE, SLOPE = 0.33, 12e-6, 10e-6, 0.04
LOOP = {"vin": 0.32, "vi": IDLE_LEVEL, "gmi": 0.46e-6, "fs": 57e6, "tzs": 21e-9, "rz": 7.3e3, "ci": 5.7e-12,
        "go": 9e-9, "gcm": 1.3e-6, "dsel": 8e-3, "fcm": 550e3, "fg0": 2.1e6, "fg2": 3.0e6, "fg4": 3.7e6,
        "lam": 0.9, "gdt": 15e-6, "cd": 99e-15, "cm": 1.08e-12, "rm": 70e3, "cl": 73e-15, "rl": 20e3}
TIMEOUT_S = 300


def jw(frequency):
    return 2j * np.pi * frequency


def law(level):
    return IDLE_TRIM + RISE * (np.exp((level - IDLE_LEVEL) / SLOPE) - 1)


def law_knots():
    knots = [(IDLE_LEVEL, IDLE_TRIM, RISE / SLOPE)]
    for current in extract.TRIM_KNOTS + (extract.TRIM_TOP,):
        level = IDLE_LEVEL + SLOPE * math.log((current - IDLE_TRIM) / RISE + 1)
        knots.append((level, current, (current - IDLE_TRIM + RISE) / SLOPE))
    return knots


def soft_min_share(apart, width):
    return 0.5 * (1 - apart / math.sqrt(apart ** 2 + width ** 2))


def input_admittance(frequency, p, conductance):
    s = jw(frequency)
    return (conductance + s * p["cd"] + s * p["cm"] / (1 + s * p["cm"] * p["rm"])
            + s * p["cl"] / (1 + s * p["cl"] * p["rl"]))


def bench_data(p=LOOP, sense_sign=1.0):
    """What benches/model_ocl.sp writes for a tia_ocl that is exactly tia_ocl_va."""
    s = jw(LOOP_FREQUENCY)
    knots = law_knots()
    pair = sense_sign * p["gmi"] * (1 - s * p["tzs"]) / (1 + s / (2 * np.pi * p["fs"]))
    node = p["go"] + s * p["ci"]
    pull = p["gcm"] / (1 + s / (2 * np.pi * p["fcm"]))

    # trim per volt at pa, through the trim pole of each level
    trim_idle, trim_250, trim_1000 = (knots[k][2] / (1 + s / (2 * np.pi * p[f"fg{k}"])) for k in (0, 2, 4))
    apart = knots[2][0] - p["vi"]
    trim = law(LEVEL)
    return {"frequency": LOOP_FREQUENCY, "sense_a": -pair, "sense_b": pair, "sense_trim": -pair * p["rz"] * trim_idle,
            "node_diff": node, "node_trim": trim_idle, "node_cm": node + pull,
            "node_250": node + pull * soft_min_share(apart, p["dsel"]), "trim_250": trim_250,
            "trim_1000": trim_1000, "input_frequency": INPUT_FREQUENCY,
            "input_admittance": input_admittance(INPUT_FREQUENCY, p, p["gdt"] + p["lam"] * IDLE_TRIM),
            "level": LEVEL, "trim": trim,
            "trim_raised": trim * (1 + p["lam"] * extract.TRIM_RAISE) + p["gdt"] * extract.TRIM_RAISE,
            "idle_level": p["vi"], "vin": p["vin"]}


# EXTRACTION
def test_offset_loop_known_answer():
    found = extract.offset_loop(**bench_data())
    assert sorted(found) == sorted(params.MODULES["ocl"][1])
    for name, value in LOOP.items():
        # the poles and zeros come from one point against 100 Hz, the input load from a grid of corners
        rel = {"fs": 1e-2, "tzs": 1e-3, "fcm": 2e-3, "fg0": 1e-3, "fg2": 1e-3, "fg4": 1e-3, "lam": 1e-2,
               "gdt": 1e-2, "dsel": 1e-2, "cd": 2e-2, "cm": 2e-2, "rm": 2e-2, "cl": 2e-2, "rl": 2e-2}.get(name, 1e-6)
        assert found[name] == pytest.approx(value, rel=rel), name
    for number, (level, current, slope) in enumerate(law_knots()):
        assert found[f"tv{number}"] == pytest.approx(level, abs=2e-5), number
        assert found[f"ti{number}"] == pytest.approx(current, rel=1e-3), number
        assert found[f"tg{number}"] == pytest.approx(slope, rel=2e-3), number


def test_offset_loop_scales_with_the_pair():
    doubled = dict(LOOP, gmi=2 * LOOP["gmi"])
    assert extract.offset_loop(**bench_data(doubled))["gmi"] == pytest.approx(2 * LOOP["gmi"], rel=1e-6)


def test_offset_loop_wrong_sense_sign_fails():
    with pytest.raises(extract.ExtractError, match="wrong way"):
        extract.offset_loop(**bench_data(sense_sign=-1.0))


def test_offset_loop_short_sweep_fails():
    data = bench_data()
    data["trim"] = np.minimum(data["trim"], 1.05e-3)
    with pytest.raises(extract.ExtractError, match="short of"):
        extract.offset_loop(**data)


def test_offset_loop_saturating_trim_moves_the_last_knot():
    # a trim current that saturates at 1.5 mA, as at ff_hot, puts the last knot at 1.35 mA
    data = bench_data()
    data["trim"] = 1.5e-3 * np.tanh(data["trim"] / 1.5e-3)
    data["trim_raised"] = data["trim"] * (1 + LOOP["lam"] * extract.TRIM_RAISE) + LOOP["gdt"] * extract.TRIM_RAISE
    found = extract.offset_loop(**data)
    assert found["ti5"] == pytest.approx(1.35e-3, rel=1e-9)
    assert found["ti4"] == pytest.approx(1e-3, rel=1e-9)
    assert found["tv5"] > found["tv4"]


def test_offset_loop_falling_trim_fails():
    data = bench_data()
    data["trim"] = data["trim"].copy()
    dip = (LEVEL > 0.40) & (LEVEL < 0.42)
    data["trim"][dip] = data["trim"][dip][0] - 1e-6 * np.arange(dip.sum())
    with pytest.raises(extract.ExtractError, match="does not rise"):
        extract.offset_loop(**data)


def test_offset_loop_idle_outside_sweep_fails():
    data = bench_data()
    data["idle_level"] = 1.2
    with pytest.raises(extract.ExtractError, match="outside the trim sweep"):
        extract.offset_loop(**data)


def test_offset_loop_zero_resistor_scales():
    doubled = dict(LOOP, rz=2 * LOOP["rz"])
    assert extract.offset_loop(**bench_data(doubled))["rz"] == pytest.approx(2 * LOOP["rz"], rel=1e-6)


def test_offset_loop_leading_pair_zero():
    # a zero that leads reads as a negative time constant, not as a faster sense pole
    found = extract.offset_loop(**bench_data(dict(LOOP, tzs=-LOOP["tzs"])))
    assert found["tzs"] == pytest.approx(-LOOP["tzs"], rel=1e-3)
    assert found["fs"] == pytest.approx(LOOP["fs"], rel=1e-2)


def test_offset_loop_without_sense_pole_fails():
    data = bench_data()
    s = jw(LOOP_FREQUENCY)
    # the pair's zero alone, with its magnitude lifted: more rise than a zero gives
    data["sense_a"] = -LOOP["gmi"] * (1 - s * LOOP["tzs"]) * (1 + (LOOP_FREQUENCY / 1e6) ** 2)
    data["sense_b"] = -data["sense_a"]
    with pytest.raises(extract.ExtractError, match="no sense pole"):
        extract.offset_loop(**data)


def test_offset_loop_leading_trim_fails():
    data = bench_data()
    data["trim_1000"] = np.conj(data["trim_1000"])
    with pytest.raises(extract.ExtractError, match="trim phase"):
        extract.offset_loop(**data)


def test_offset_loop_leading_pull_downs_fails():
    data = bench_data()
    data["node_cm"] = data["node_diff"] + np.conj(data["node_cm"] - data["node_diff"])
    with pytest.raises(extract.ExtractError, match="pull-down phase"):
        extract.offset_loop(**data)


def test_input_load_one_branch():
    # a Miller branch too small to find still leaves a fit of the level diodes' branch
    p = dict(LOOP, cm=1e-18)
    found = extract.input_load(INPUT_FREQUENCY, input_admittance(INPUT_FREQUENCY, p, 30e-6), 30e-6)
    s = jw(INPUT_FREQUENCY)
    modelled = (30e-6 + s * found["cd"] + s * found["cm"] / (1 + s * found["cm"] * found["rm"])
                + s * found["cl"] / (1 + s * found["cl"] * found["rl"]))
    assert np.max(np.abs(modelled / input_admittance(INPUT_FREQUENCY, p, 30e-6) - 1)) < 1e-2


def test_input_load_without_branches_fails():
    # an inductive input, which no positive branch makes
    admittance = 30e-6 + 1 / (jw(INPUT_FREQUENCY) * 1e-3)
    with pytest.raises(extract.ExtractError, match="no fit"):
        extract.input_load(INPUT_FREQUENCY, admittance, 30e-6)


def test_offset_loop_needs_its_points():
    data = bench_data()
    keep = np.abs(LOOP_FREQUENCY - 1e6) > 1
    for name in ("frequency", "sense_a", "sense_b", "sense_trim", "node_diff", "node_trim", "node_cm", "node_250",
                 "trim_250", "trim_1000"):
        data[name] = data[name][keep]
    with pytest.raises(extract.ExtractError, match="no point"):
        extract.offset_loop(**data)


def test_garbled_trim_file_fails(tmp_path):
    path = tmp_path / "ocl_trim.txt"
    path.write_text(" 0.0 1e-9 0.0 1e-9\n 1e-3 1e-9 1e-3 nan\n")
    with pytest.raises(extract.ExtractError, match="NaN"):
        extract.load_real_columns(path, 2)
    with pytest.raises(extract.ExtractError, match="no such file"):
        extract.load_real_columns(tmp_path / "none.txt", 2)


def test_select_width():
    assert extract.select_width(0.05, soft_min_share(0.05, 8e-3)) == pytest.approx(8e-3, rel=1e-9)
    assert extract.select_width(0.05, 0.0) == extract.SELECT_LEAST
    with pytest.raises(extract.ExtractError):
        extract.select_width(0.05, 0.5)


def test_hermite_meets_its_knots():
    knots = law_knots()
    levels = np.array([knot[0] for knot in knots])
    assert extract.hermite(levels, knots) == pytest.approx([knot[1] for knot in knots], rel=1e-12)
    step = 1e-7
    slopes = (extract.hermite(levels + step, knots) - extract.hermite(levels - step, knots)) / (2 * step)
    assert slopes == pytest.approx([knot[2] for knot in knots], rel=1e-4)
    assert extract.trim_fit_error(LEVEL, extract.hermite(LEVEL, knots), knots) < 5e-3


def test_knots_must_rise(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_params.txt").read_text()
    path = tmp_path / "params.txt"
    path.write_text(text.replace("ocl.ti3 = 6.000000e-04", "ocl.ti3 = 2.000000e-04"))
    with pytest.raises(params.ParameterError, match="knots must rise"):
        params.load(path)
    path.write_text(text.replace("ocl.gmi = 5.000000e-07\n", ""))
    with pytest.raises(params.ParameterError, match="missing parameter ocl.gmi"):
        params.load(path)


# LOWER CORNER OF THE VERILOG-A MODULE
# An ideal transimpedance closes the loop: each output is vout0 less Rt times
# the net current into its input, which a 0 V source holds.
RT = 1000.0
MODULE = """.include params.inc
vdd vdd 0 1.2
nocl outa outb ina inb ia ib vdd imon vdd 0 tia_ocl_par
vimon imon 0 0
vina ina 0 {vin}
vinb inb 0 {vin}
"""
DECK = """* offset loop with an ideal transimpedance
""" + MODULE + """houta outa mida vina {rt}
hout_b outb midb vinb {rt}
vmida mida 0 0.25
vmidb midb 0 0.25
iin inb ina dc 0 ac 1
ilight 0 ina dc {light}
.control
ac dec 50 100 100meg
let ztdb = db(v(outa) - v(outb))
meas ac mid_dbohm find ztdb at=10meg
let edge = mid_dbohm - 3
meas ac low_hz when ztdb=edge rise=1
let trim_a = -i(vina)
echo "low_hz = $&low_hz"
.endc
.end
"""


def module_params():
    values = params.load(ROOT / "tests" / "cases" / "model_params.txt")
    values.update({"ocl.fs": 1e9, "ocl.tzs": 0.0, "ocl.rz": 1.0, "ocl.go": 1e-12, "ocl.gcm": 1e-3, "ocl.fcm": 1e9,
                   "ocl.fg0": 1e9, "ocl.fg2": 1e9, "ocl.fg4": 1e9, "ocl.lam": 0.0, "ocl.gdt": 0.0,
                   "ocl.cd": 0.0, "ocl.cm": 0.0, "ocl.cl": 0.0})
    return values


def lower_corner(values, light, folder, osdi):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_models(values, folder / "params.inc", ["offset loop test"])
    # H gives V(out) - V(mid) = rt I(vin), and I(vin) is the net current into the input
    (folder / "run.sp").write_text(DECK.format(vin=values["ocl.vin"], rt=-RT, light=light))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    found = [line.split("=")[1] for line in output.splitlines() if line.startswith("low_hz = ")]
    assert found, output[-2000:]
    return float(found[0])


@pytest.mark.parametrize("light, knot", [(0.0, 0), (1e-3, 4)])
def test_module_lower_corner_by_hand(tmp_path, osdi, light, knot):
    # f_L = Rt gm_t gm_i / (2 pi C_i), gm_t at the trim current of the lit input
    values = module_params()
    expected = RT * values[f"ocl.tg{knot}"] * values["ocl.gmi"] / (2 * math.pi * values["ocl.ci"])
    assert lower_corner(values, light, tmp_path, osdi) == pytest.approx(expected, rel=0.01)


# ZERO AND TRIM POLE OF THE VERILOG-A MODULE
# Both integrator nodes held, as the block bench holds them, and the outputs driven apart: the trim
# current at ina follows the pair's current through rz and the trim pole of the held level.
HELD_DECK = """* offset loop with its integrator nodes held
""" + MODULE + """via ia 0 {level}
vib ib 0 {idle}
vouta outa 0 dc 0.25 ac 1
voutb outb 0 dc 0.25 ac 1 180
.control
ac lin 3 100k 2.1meg
let trim_a = -i(vina)
wrdata trim.txt trim_a
.endc
.end
"""


@pytest.mark.parametrize("knot", [0, 4])
def test_module_trim_from_sense_by_hand(tmp_path, osdi, knot):
    values = params.load(ROOT / "tests" / "cases" / "model_params.txt")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    params.write_models(values, tmp_path / "params.inc", ["offset loop test"])
    (tmp_path / "run.sp").write_text(HELD_DECK.format(vin=values["ocl.vin"], level=values[f"ocl.tv{knot}"],
                                                      idle=values["ocl.vi"]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    frequency, (trim,) = extract.load_complex(tmp_path / "trim.txt", 1)

    # 2 V between the outputs; a higher outa starves pa, which lowers the trim current
    s = jw(frequency)
    pair = values["ocl.gmi"] * (1 - s * values["ocl.tzs"]) / (1 + s / (2 * np.pi * values["ocl.fs"]))
    expected = (-values["ocl.rz"] * pair * values[f"ocl.tg{knot}"]
                / (1 + s / (2 * np.pi * values[f"ocl.fg{knot}"])))
    assert np.max(np.abs(trim / expected - 1)) < 1e-3


# ENABLE OF THE VERILOG-A MODULE
# The integrator nodes held apart, at the idle level and at the 1 mA knot: high ocl_en gives each
# input the trim current of its own level, low ocl_en ties the trim gates and gives both one current.
ENABLE_DECK = """* offset loop with its integrator nodes held apart
.include params.inc
vdd vdd 0 1.2
nocl outa outb ina inb ia ib ocl_en imon vdd 0 tia_ocl_par
vocl_en ocl_en 0 {enable}
vimon imon 0 0
vina ina 0 {vin}
vinb inb 0 {vin}
via ia 0 {level}
vib ib 0 {idle}
vouta outa 0 0.25
voutb outb 0 0.25
.control
op
let trim_a = -i(vina)
let trim_b = -i(vinb)
echo "trim_a = $&trim_a"
echo "trim_b = $&trim_b"
.endc
.end
"""


def held_trims(folder, osdi, enable):
    values = params.load(ROOT / "tests" / "cases" / "model_params.txt")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_models(values, folder / "params.inc", ["offset loop test"])
    (folder / "run.sp").write_text(ENABLE_DECK.format(enable=enable, vin=values["ocl.vin"],
                                                      level=values["ocl.tv4"], idle=values["ocl.vi"]))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    found = dict(line.split(" = ") for line in output.splitlines() if line.startswith("trim_"))
    assert set(found) == {"trim_a", "trim_b"}, output[-2000:]
    return values, float(found["trim_a"]), float(found["trim_b"])


def test_module_enable_high_trims_each_level(tmp_path, osdi):
    values, trim_a, trim_b = held_trims(tmp_path, osdi, 1.2)
    assert trim_a == pytest.approx(values["ocl.ti4"], rel=1e-3)
    assert trim_b == pytest.approx(values["ocl.ti0"], rel=1e-3)


def test_module_enable_low_ties_the_trims(tmp_path, osdi):
    values, trim_a, trim_b = held_trims(tmp_path, osdi, 0.0)
    assert trim_a == pytest.approx(trim_b, rel=1e-4)
    assert values["ocl.ti0"] * 1.5 < trim_a < values["ocl.ti4"] / 1.5


# START OF THE SCHEMATIC'S LOOP
HARNESS = ("rla outa vret 250\n.nodeset v(xdut.xocl.ia)=0.45 v(xdut.xocl.pa)=0.45\n"
           "+ v(xdut.xocl.gta)=0.3\nvret vret 0 0\n+ 1\n")
IDLE_LOG = " Index   vi_idle_v\nia = 5.198311e-01\nxblock.xocl.pa = 5.199509e-01\n" \
           "xblock.xocl.gta = 4.243270e-01\nxblock.xocl.gta = 9.9e-01\nvina#branch = -3.4e-06\n"


def test_loop_start_at_the_idle_levels(tmp_path):
    (tmp_path / "harness.inc").write_text(HARNESS)
    (tmp_path / "run.log").write_text(IDLE_LOG)
    idle = bench.idle_nodes(tmp_path)
    assert idle == {"ia": 0.5198311, "xblock.xocl.pa": 0.5199509, "xblock.xocl.gta": 0.424327}
    assert bench.loop_start(idle, 1e11, tmp_path / "harness.inc") == (
        ".option rshunt=1e+11\n"
        ".nodeset v(xdut.x1.xocl.ia)=0.519831 v(xdut.x1.xocl.pa)=0.519951 v(xdut.x1.xocl.gta)=0.424327\n")


def test_loop_start_without_a_level_fails(tmp_path):
    (tmp_path / "harness.inc").write_text(HARNESS)
    with pytest.raises(bench.BenchError, match="no idle level of gta"):
        bench.loop_start({"ia": 0.52, "xblock.xocl.pa": 0.52}, 1e12, tmp_path / "harness.inc")


def test_loop_start_without_nodeset_fails(tmp_path):
    (tmp_path / "harness.inc").write_text("rla outa vret 250\n")
    with pytest.raises(bench.BenchError, match="no .nodeset"):
        bench.loop_start({"ia": 0.52}, 1e12, tmp_path / "harness.inc")


def test_run_started_tries_the_shunts_in_turn(monkeypatch):
    tried = []

    def run(folder, deck, dut):
        tried.append(dut.split("rshunt=")[1].split()[0])
        if len(tried) < 3:
            raise bench.FallbackError("transient")
        return {"in_parthz": 15.8}

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "loop_start", lambda idle, shunt: f".option rshunt={shunt:.3g}\n")
    assert bench.run_started("noise", "model_noise.sp", "", {}) == {"in_parthz": 15.8}
    assert [float(value) for value in tried] == list(bench.START_SHUNTS[:3])


def test_run_started_fails_when_every_shunt_falls_back(monkeypatch):
    def run(folder, deck, dut):
        raise bench.FallbackError("transient")

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "loop_start", lambda idle, shunt: "")
    with pytest.raises(bench.FallbackError):
        bench.run_started("noise", "model_noise.sp", "", {})
