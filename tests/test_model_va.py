import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

HAND = ROOT / "tests" / "cases" / "model_hand.txt"
PHOTODIODE = 2e-12
LOAD_R, LOAD_C = 250.0, 100e-15
VRET = 0.25
VDD = 1.2
IREF = 100e-6
FREQUENCIES = np.logspace(6, 10, 41)  # the deck's ac dec 10 1meg 10g
NOISE_FREQUENCIES = np.logspace(7, 9, 21)  # its noise dec 10 10meg 1g
TOLERANCE = 0.005
TIMEOUT_S = 300

DECK = """* model known answer
.include {root}/model/tia_model.spice
.include params.inc
vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb 0 imon tia_model
vimon imon 0 0
cpda ina 0 2p
cpdb inb 0 2p
rla outa vret 250 noisy=0
rlb outb vret 250 noisy=0
cla outa vret 100f
clb outb vret 100f
vret vret 0 {vret}
iin inb ina dc 0 ac 1
isingle 0 ina dc 0 ac 0
.control
op
let outa_v = v(outa)
let ina_v = v(ina)
let x1a_v = v(xdut.x1a)
let x2a_v = v(xdut.x2a)
let iref_v = v(iref)
let idd_ma = -1e3 * i(vdd)
echo "outa_v = $&outa_v"
echo "ina_v = $&ina_v"
echo "x1a_v = $&x1a_v"
echo "x2a_v = $&x2a_v"
echo "iref_v = $&iref_v"
echo "idd_ma = $&idd_ma"
ac dec 10 1meg 10g
let zt = v(outa) - v(outb)
wrdata zt.txt zt
noise v(outa,outb) iin dec 10 10meg 1g
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.include {root}/benches/zt.ctl
.end
"""


# REFERENCE
def half_circuit(p, frequency):
    """Nodal solution of one half, nodes ina, x1, m2, x2, out, for 1 A into ina and for 1 A
    into out, from the equations of model/tia.va with the deck's photodiode and loads."""
    w = 2j * np.pi * frequency
    gm1, go1, gs = p["input.gm1"], 1 / p["input.ro1"], p["input.gs"]
    g1, c12 = 1 / p["input.r1"], p["input.c12"]
    gm2, cm2 = p["gain.gm2"], p["gain.gm2"] / (2 * np.pi * p["gain.fm2"])
    gm3, cgs3 = p["follower.gm3"], p["follower.cgs3"]
    yf = 1 / p["feedback.rf"] + w * p["feedback.cf"]
    y = np.zeros((5, 5), complex)
    y[0] = [gm1 + go1 + gs + w * (p["input.cin"] + c12 + PHOTODIODE + p["feedback.cfin"]) + yf,
            -go1 - w * c12, 0, 0, -yf]
    y[1] = [-gm1 - go1 + w * (gm1 * p["input.tau1"] - c12), go1 + g1 + w * (p["input.cx1"] + c12), 0, 0, 0]
    y[2] = [0, gm2, gm2 + w * cm2, 0, 0]
    y[3] = [0, 0, -gm2, 1 / p["gain.r2"] + w * (p["gain.cx2"] + cgs3 + p["follower.cgd3"]), -w * cgs3]
    y[4] = [-yf, 0, 0, -gm3 + w * (gm3 * p["follower.tau3"] - cgs3),
            1 / p["follower.r3"] + w * (p["follower.cout"] + cgs3 + p["feedback.cfb"]) + yf
            + 1 / LOAD_R + w * LOAD_C]
    from_input = np.linalg.solve(y, [1, 0, 0, 0, 0])
    from_output = np.linalg.solve(y, [0, 0, 0, 0, 1])
    return from_input[4], from_output[4]


def reference(p):
    zt = np.array([2 * half_circuit(p, f)[0] for f in FREQUENCIES])
    fine = np.logspace(6, 10.3, 4000)
    magnitude = np.abs([half_circuit(p, f)[0] for f in fine])
    edge = magnitude[0] / math.sqrt(2)
    below = int(np.argmax(magnitude < edge))
    ratio = (magnitude[below - 1] - edge) / (magnitude[below - 1] - magnitude[below])
    bandwidth = 10 ** (np.log10(fine[below - 1]) + ratio * np.log10(fine[below] / fine[below - 1]))

    # each input's noise current reaches the difference through its own half
    density = p["input.in_white"] ** 2 + p["input.in_rise"] ** 2 * (NOISE_FREQUENCIES / 1e9) ** 2
    onoise = np.sqrt([2 * abs(half_circuit(p, f)[0]) ** 2 * s for f, s in zip(NOISE_FREQUENCIES, density)])
    return {
        "zt": zt,
        "bw_ghz": bandwidth / 1e9,
        "onoise": onoise,
        "outa_v": VRET,
        "ina_v": p["input.vin"],
        "x1a_v": p["input.vx1"],
        "x2a_v": p["gain.vx2"],
        "iref_v": p["supply.viref"] * IREF / p["supply.iref_nom"],
        "idd_ma": 1e3 * (p["supply.idd"] + IREF),
    }


# SIMULATION
def simulate(values, folder, osdi):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_models(values, folder / "params.inc", ["model known-answer test"])
    (folder / "run.sp").write_text(DECK.format(root=ROOT, vdd=VDD, vret=VRET))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    figures = {}
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().isidentifier():
            try:
                figures[fields[0].strip()] = float(fields[1])
            except ValueError:
                pass
    zt = np.loadtxt(folder / "zt.txt")
    onoise = np.loadtxt(folder / "onoise.txt")
    assert np.allclose(zt[:, 0], FREQUENCIES, rtol=1e-6)
    assert np.allclose(onoise[:, 0], NOISE_FREQUENCIES, rtol=1e-6)
    figures["zt"] = zt[:, 1] + 1j * zt[:, 2]
    figures["onoise"] = onoise[:, 1]
    return figures


def misses(simulated, expected):
    found = []
    for name, value in expected.items():
        if name not in simulated:
            found.append(f"{name} not printed")
        elif name in ("zt", "onoise"):
            error = np.max(np.abs(simulated[name] - value) / np.abs(value))
            if error > TOLERANCE:
                found.append(f"{name} off by {100 * error:.2f}%")
        elif name.endswith("_v"):
            if abs(simulated[name] - value) > 1e-4:
                found.append(f"{name} {simulated[name]:.5f} V, expected {value:.5f}")
        elif abs(simulated[name] / value - 1) > TOLERANCE:
            found.append(f"{name} {simulated[name]:.5g}, expected {value:.5g}")
    return found


# TESTS
def test_hand_levels_are_consistent():
    p = params.load(HAND)
    assert p["input.ifb"] == pytest.approx((VRET - p["input.vin"]) / p["feedback.rf"])
    assert p["follower.vout"] == pytest.approx(VRET + p["follower.r3"] * p["input.ifb"])


def test_transimpedance_by_hand():
    # at DC: x1 = A1 vin, out = -gm2 r2 gm3 r3 x1 into r3 || RL || RF, and the input node's KCL
    p = params.load(HAND)
    go1 = 1 / p["input.ro1"]
    a1 = (p["input.gm1"] + go1) / (go1 + 1 / p["input.r1"])
    gout = 1 / p["follower.r3"] + 1 / LOAD_R + 1 / p["feedback.rf"]
    forward = -p["gain.gm2"] * p["gain.r2"] * p["follower.gm3"] * a1
    # out = (forward vin + vin / rf) / gout; i = (gm1 + go1 + gs) vin - go1 x1 + (vin - out) / rf
    vout_per_vin = (forward + 1 / p["feedback.rf"]) / gout
    current = p["input.gm1"] + go1 + p["input.gs"] - go1 * a1 + (1 - vout_per_vin) / p["feedback.rf"]
    zt_dc = 2 * vout_per_vin / current
    assert abs(2 * half_circuit(p, 1.0)[0]) == pytest.approx(abs(zt_dc), rel=1e-6)


def test_model_meets_its_known_answer(tmp_path, osdi):
    p = params.load(HAND)
    simulated = simulate(p, tmp_path / "hand", osdi)
    expected = reference(p)
    assert misses(simulated, expected) == []
    assert 20 * math.log10(abs(expected["zt"][0])) == pytest.approx(simulated["zt_dbohm"], abs=0.01)


def test_every_parameter_doubled_fails(tmp_path, osdi):
    p = params.load(HAND)
    expected = reference(p)
    caught = {}
    # the offset loop is held off here; its own test checks it
    for key in [key for key in p if not key.startswith("ocl.")]:
        doubled = dict(p)
        doubled[key] = 2 * p[key]
        caught[key] = misses(simulate(doubled, tmp_path / key, osdi), expected)
    assert [key for key, found in caught.items() if not found] == []


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="no such file"):
        params.load(tmp_path / "none.txt")


def test_garbled_parameter_file_fails(tmp_path):
    text = HAND.read_text().replace("gain.r2 = 500", "gain.r2 = 5OO")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(params.ParameterError, match="not a number"):
        params.load(tmp_path / "garbled.txt")
    text = HAND.read_text().replace("feedback.cf = 100e-15\n", "")
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(params.ParameterError, match="missing parameter feedback.cf"):
        params.load(tmp_path / "short.txt")
