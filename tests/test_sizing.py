import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing import design  # noqa: E402
from sizing.dc import Circuit, Network, flatten  # noqa: E402
from sizing.device import SolveError, rppd_unit  # noqa: E402
from sizing.figures import least_margin, stack  # noqa: E402
from sizing.kit import run_deck  # noqa: E402
from sizing.netlist import NetlistError, find_group, parse_cells, parse_text  # noqa: E402
from sizing.report import stack_lines  # noqa: E402
from sizing.sweep import CONDITIONS  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "sizing_good"
DIVIDER = CASES / "sizing_divider"
SCRIPT = ROOT / "sizing" / "tia_sizing.py"
TABLES = ROOT / "build" / "gmid"
SCRIPT_TIMEOUT_S = 120
SWEEP_TIMEOUT_S = 300


# PARSER
def test_good_case_groups():
    cells = parse_cells(GOOD)
    assert sorted(cells) == ["demo", "top"]
    demo = cells["demo"].groups
    assert sorted(demo) == ["xc", "xm1a", "xmg_decap", "xmq2", "xr", "xrs"]

    m1 = demo["xm1a"]
    assert (m1.model, m1.w, m1.l, m1.ng, m1.count) == ("sg13_lv_nmos", 10.0, 0.25, 1, 3)
    assert m1.nets == ("a", "g", "s", "vss") and not m1.decap
    pmos = demo["xmq2"]
    assert (pmos.model, pmos.count, pmos.ng, pmos.finger) == ("sg13_lv_pmos", 1, 2, 5.0)
    assert demo["xmg_decap"].decap

    # Three in series, twice in parallel: 1.5 units from vdd to a
    string = demo["xr"]
    assert (string.count, string.w, string.l) == (6, 2.0, 3.9)
    assert set(string.ends) == {"vdd", "a"}
    assert string.factor == pytest.approx(1.5)
    assert demo["xrs"].factor == 1.0 and set(demo["xrs"].ends) == {"s", "vss"}
    assert (demo["xc"].model, demo["xc"].w, demo["xc"].l) == ("cap_cmim", 8.0, 8.0)
    assert [instance.name for instance in cells["top"].subcells] == ["xleft", "xright"]


def test_flatten_names_inner_nets_by_path():
    elements = {element.name: element.nets for element in flatten(parse_cells(GOOD), "top")}
    assert elements["xleft.xm1a"] == ("out", "xleft.g", "xleft.s", "vss")
    assert elements["xright.xm1a"] == ("mid", "xright.g", "xright.s", "vss")
    assert set(elements["xright.xr"]) == {"vdd", "mid"}
    assert "xleft.xmg_decap" not in elements and "xleft.xc" not in elements


def test_missing_group_raises():
    cells = parse_cells(GOOD)
    assert find_group(cells, "demo", "xm1a").count == 3
    with pytest.raises(NetlistError, match="xm2a"):
        find_group(cells, "demo", "xm2a")
    with pytest.raises(NetlistError, match="tia_input"):
        find_group(cells, "tia_input", "xm1a")


GARBLED = {
    "a node short": "xm1a_4 a g s sg13_lv_nmos w=10u l=0.25u ng=1",
    "no length": "xm1a_4 a g s vss sg13_lv_nmos w=10u ng=1",
    "bad unit": "xm1a_4 a g s vss sg13_lv_nmos w=10q l=0.25u ng=1",
    "multiplier": "xm1a_4 a g s vss sg13_lv_nmos w=10u l=0.25u m=2",
    "no equals sign": "xm1a_4 a g s vss sg13_lv_nmos w=10u l 0.25u",
    "differs from its group": "xm1a_4 a g s vss sg13_lv_nmos w=10u l=0.5u ng=1",
    "not in parallel": "xm1a_4 b g s vss sg13_lv_nmos w=10u l=0.25u ng=1",
    "unknown model": "xw a vss cparasitic c=10f",
    "plain element": "r1 a b 1k",
    "dangling string end": "xrs_2 vss loose vss rppd w=2u l=10u",
    "parameter on a subcircuit": "xsub vdd vss a b demo2 m=2",
}


@pytest.mark.parametrize("line", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_line_raises(tmp_path, line):
    text = (GOOD / "demo.spice").read_text().replace(".ends demo", line + "\n.ends demo")
    (tmp_path / "demo.spice").write_text(text)
    (tmp_path / "demo2.spice").write_text(".subckt demo2 vdd vss a b\n.ends demo2\n")
    with pytest.raises(NetlistError):
        parse_cells(tmp_path)


def test_bridge_is_no_string(tmp_path):
    lines = [".subckt bridge p n"]
    for index, (a, b) in enumerate((("p", "x"), ("p", "y"), ("x", "y"), ("x", "n"), ("y", "n"))):
        lines.append(f"xr_{index} {a} {b} n rppd w=2u l=5u")
    (tmp_path / "bridge.spice").write_text("\n".join(lines + [".ends bridge", ""]))
    with pytest.raises(NetlistError, match="series-parallel"):
        parse_cells(tmp_path)


def test_unclosed_subcircuit_and_empty_folder_raise(tmp_path):
    with pytest.raises(NetlistError, match="no .ends"):
        parse_text(".subckt open a b\nxr a b a rppd w=2u l=5u\n")
    with pytest.raises(NetlistError, match="no netlists"):
        parse_cells(tmp_path)


# KIRCHHOFF'S CURRENT LAW
def divider(sources):
    cells = parse_cells(DIVIDER)
    circuit = Circuit("tt", cells, {})
    return circuit, Network(circuit, flatten(cells, "divider"), sources)


def test_divider_known_answer():
    circuit, network = divider({})
    volts = network.solve(["mid"], [0.1], {"vdd": 1.2, "vss": 0.0}, "divider")
    assert volts["mid"] == pytest.approx(0.8, abs=1e-6)
    network.check(volts, "divider")
    unit = rppd_unit(2.0, 10.0, "typ", CONDITIONS["tt"].temp)
    assert network.supply_current(volts) == pytest.approx(0.4 / unit, rel=1e-6)


def test_source_current_lifts_its_net():
    current = 100e-6
    _, network = divider({"mid": current})
    volts = network.solve(["mid"], [0.5], {"vdd": 1.2, "vss": 0.0}, "divider")
    unit = rppd_unit(2.0, 10.0, "typ", CONDITIONS["tt"].temp)
    assert volts["mid"] == pytest.approx(0.8 + current * unit * 2 / 3, abs=1e-6)


def test_check_finds_unsolved_and_unbalanced_nets():
    _, network = divider({})
    with pytest.raises(SolveError, match="never solved"):
        network.check({"vdd": 1.2, "vss": 0.0}, "divider")
    with pytest.raises(SolveError, match="unbalanced at net mid"):
        network.check({"vdd": 1.2, "vss": 0.0, "mid": 0.7}, "divider")
    with pytest.raises(NetlistError, match="nowhere"):
        network.solve(["nowhere"], [0.5], {"vdd": 1.2, "vss": 0.0}, "divider")


# STACK AND MARGINS
def test_least_margin_in_both_orders():
    low, high = {"margin": -0.010}, {"margin": 0.030}
    assert least_margin({"xmb1a": low, "xm1a": high}) == ("xmb1a", -0.010)
    assert least_margin({"xm1a": high, "xmb1a": low}) == ("xmb1a", -0.010)


def stack_result(corner, x1, vdsat_m1, vdsat_mb1):
    return {"corner": corner, "vdd": 1.32, "x1": x1, "ina": 0.3, "vdsat_m1": vdsat_m1,
            "vdsat_mb1": vdsat_mb1, "stack": stack(x1, vdsat_m1, vdsat_mb1)}


def test_stack_known_answer():
    assert stack(0.60, 0.20, 0.25) == pytest.approx(0.05)
    assert stack(0.60, 0.25, 0.20) == pytest.approx(0.05)
    assert stack(0.50, 0.20, 0.25) == pytest.approx(-0.05)


def test_stack_table_marks_failures():
    judged = design.TARGETS["stack"][2]
    assert set(judged) == {"ff_hot", "ff_hot_1v08"}
    lines = stack_lines([stack_result("ff_hot", 0.50, 0.20, 0.25),
                         stack_result("ff_hot_1v08", 0.60, 0.25, 0.20),
                         stack_result("ss_cold", 0.50, 0.25, 0.20)])
    rows = {line.split()[0]: line for line in lines[2:]}
    assert rows["ff_hot"].endswith("FAIL") and "-50" in rows["ff_hot"]
    assert rows["ff_hot_1v08"].endswith("ok") and "+50" in rows["ff_hot_1v08"]
    assert rows["ss_cold"].endswith("not judged")


# SCRIPT
def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=SCRIPT_TIMEOUT_S)


@pytest.fixture(scope="module")
def tables():
    needed = [TABLES / f"{model}_{name}{kind}.csv" for model in ("sg13_lv_nmos", "sg13_lv_pmos")
              for name in CONDITIONS for kind in ("", "_noise")]
    if not all(path.is_file() for path in needed):
        command = [sys.executable, str(ROOT / "sizing" / "sweep.py"), "--out", str(TABLES),
                   "--jobs", "2"]
        built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                               timeout=SWEEP_TIMEOUT_S)
        assert built.returncode == 0, built.stdout + built.stderr
    return TABLES


@pytest.fixture(scope="module")
def sizing_run(tables):
    finished = run_script("--tables", str(tables))
    # Missed plan targets are printed, not raised in the exit status
    assert finished.returncode == 0, finished.stdout[-3000:] + finished.stderr
    return finished.stdout


def test_every_corner_and_crossing_reported(sizing_run):
    assert len(design.CORNERS) == 12
    stack_table = sizing_run.split("STACK OF M1 OVER MB1")[1].split("CORNER SUMMARY")[0]
    for corner in design.CORNERS:
        assert re.search(rf"^CORNER {corner} ", sizing_run, re.MULTILINE), corner
        assert re.search(rf"^  {corner} ", stack_table, re.MULTILINE), corner
    for corner in design.TARGETS["stack"][2]:
        assert re.search(rf"^  {corner} .* (ok|FAIL)$", stack_table, re.MULTILINE), corner
    assert "PLAN TARGETS MISSED" in sizing_run


def test_sizes_come_from_the_cells(sizing_run):
    cells = parse_cells()
    listing = sizing_run.split("DEVICES READ FROM THE CELLS")[1].split("STEP 1")[0]
    for cell in cells.values():
        for group in cell.groups.values():
            assert re.search(rf"^  {cell.name} +{group.name} +{group.model} +{group.w:g} +"
                             rf"{group.l:g} +{group.ng} +{group.count} ", listing, re.MULTILINE), \
                group.name


def op_deck(corner):
    choice = design.CORNERS[corner]
    process = CONDITIONS[choice.table].section
    includes = "\n".join(f".include {path}" for path in sorted((ROOT / "cells").glob("*.spice")))
    return f"""* operating point against the sizing script
.lib cornerMOSlv.lib {process}
.lib cornerRES.lib res_{choice.passives}
.lib cornerCAP.lib cap_typ
.temp {CONDITIONS[choice.table].temp}
{includes}
vdd vdd 0 {choice.vdd}
vref vref 0 {choice.vdd}
iref vref iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia
vocl_en ocl_en 0 0
.control
op
let idd = -i(vdd)
let ina_v = v(ina)
let x1a_v = v(xdut.xamp.x1a)
let x2a_v = v(xdut.xamp.x2a)
let outa_v = v(outa)
let psrc_v = v(xdut.xamp.psrc)
let pbleed_v = v(xdut.xamp.pbleed)
echo "RESULT ina $&ina_v"
echo "RESULT x1a $&x1a_v"
echo "RESULT x2a $&x2a_v"
echo "RESULT outa $&outa_v"
echo "RESULT psrc $&psrc_v"
echo "RESULT pbleed $&pbleed_v"
echo "RESULT idd $&idd"
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ff_hot_1v08"])
def test_dc_solve_matches_ngspice(sizing_run, tmp_path, corner):
    found = {}
    for line in run_deck(op_deck(corner), tmp_path, timeout_s=60).splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "RESULT":
            found[fields[1]] = float(fields[2])
    assert len(found) == 7, found

    section = sizing_run.split(f"CORNER {corner} ")[1].split("\nCORNER ")[0]

    def figure(label):
        match = re.search(rf"^  {re.escape(label)} +(-?[0-9.]+) ", section, re.MULTILINE)
        assert match, label
        return float(match.group(1))
    for label, net in (("node ina", "ina"), ("node x1", "x1a"), ("node x2", "x2a"),
                       ("node out", "outa"), ("bias psrc", "psrc"), ("bias pbleed", "pbleed")):
        assert figure(label) == pytest.approx(found[net], abs=0.015), label
    assert figure("supply current") == pytest.approx(found["idd"] * 1e3, rel=0.03)


def test_missing_tables_fail_clearly(tmp_path):
    finished = run_script("--tables", str(tmp_path), "--corners", "tt")
    assert finished.returncode != 0
    assert "sizing/sweep.py" in finished.stderr
    assert str(tmp_path) in finished.stderr
    assert "CORNER" not in finished.stdout


def copied_cells(folder, drop):
    shutil.copytree(ROOT / "cells", folder)
    path = folder / "tia_input.spice"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not re.match(drop, line)) + "\n")
    return folder


def test_missing_group_fails_clearly(tables, tmp_path):
    cells = copied_cells(tmp_path / "cells", r"xm1a_\d+ ")
    finished = run_script("--tables", str(tables), "--cells", str(cells), "--corners", "tt")
    assert finished.returncode != 0
    assert "xm1a" in finished.stderr
    assert "CORNER" not in finished.stdout


def test_garbled_cells_fail_clearly(tables, tmp_path):
    cells = copied_cells(tmp_path / "cells", r"$^")
    path = cells / "tia_input.spice"
    path.write_text(path.read_text().replace("xmb1a_3 ina nsink vss vss", "xmb1a_3 ina nsink vss"))
    finished = run_script("--tables", str(tables), "--cells", str(cells), "--corners", "tt")
    assert finished.returncode != 0
    assert "tia_input.spice" in finished.stderr and "xmb1a_3" in finished.stderr
