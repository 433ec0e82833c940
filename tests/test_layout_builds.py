import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD_TIMEOUT_S = 120


def start_build(gds, tmp):
    # Both builds see one TMPDIR, as side-by-side fault builds do, and each must
    # take its own folder inside it and remove it.
    env = dict(os.environ, TMPDIR=str(tmp))
    return subprocess.Popen(["make", "-s", "layout", f"GDS={gds}"], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_two_layout_builds_at_once(tmp_path):
    shared_tmp = tmp_path / "tmp"
    shared_tmp.mkdir()

    for round_number in range(2):
        outputs = [tmp_path / f"round{round_number}_{side}.gds" for side in "ab"]
        builds = [start_build(gds, shared_tmp) for gds in outputs]
        for build, gds in zip(builds, outputs):
            log, _ = build.communicate(timeout=BUILD_TIMEOUT_S)
            assert build.returncode == 0, log
            assert "FileNotFoundError" not in log
            assert gds.stat().st_size > 100_000

    assert list(shared_tmp.iterdir()) == []


COUNT_INSTANCES = """
import sys
import pya
layout = pya.Layout()
layout.read(sys.argv[1])
names = [layout.cell(inst.cell_index).basic_name() for inst in layout.top_cell().each_inst()]
print(sum(name in ("nmos", "pmos") for name in names), names.count("rppd"))
"""


def build_and_count(cells, gds, tmp):
    env = dict(os.environ, TMPDIR=str(tmp))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "layout/tia_layout.py", "--cells", str(cells), "--out", str(gds)], cwd=ROOT, env=env,
                   check=True, capture_output=True, timeout=BUILD_TIMEOUT_S)
    count = subprocess.run([python, "-c", COUNT_INSTANCES, str(gds)], env=env, check=True, capture_output=True,
                           text=True, timeout=BUILD_TIMEOUT_S)
    return tuple(int(word) for word in count.stdout.split())


def test_loop_devices_without_a_place_by_name_are_still_drawn(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    reference = build_and_count(cells, tmp_path / "reference.gds", tmp_path)

    ocl = cells / "tia_ocl.spice"
    extra = ("xmspare_n spare ocl_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n"
             "xmspare_p spare ocl_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
             "xrspare spare vss vss rppd w=2u l=10u\n")
    ocl.write_text(ocl.read_text().replace(".ends tia_ocl", extra + ".ends tia_ocl"))
    # each spare MOS joins the array of a loop row of its kind, inside that array's dummies, so it
    # brings no new dummies
    transistors, resistors = build_and_count(cells, tmp_path / "extra.gds", tmp_path)
    assert (transistors, resistors) == (reference[0] + 2, reference[1] + 1)


AREA_LIMIT_UM2 = 54335  # the bounding box before the offset loop's redesign, which the loop may not grow

BOUNDING_BOX = """
import sys
import pya
layout = pya.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.width() * box.height())
"""


def test_layout_stays_within_its_area(tmp_path):
    gds = tmp_path / "tia.gds"
    env = dict(os.environ, TMPDIR=str(tmp_path))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "layout/tia_layout.py", "--cells", "cells", "--out", str(gds)], cwd=ROOT, env=env,
                   check=True, capture_output=True, timeout=BUILD_TIMEOUT_S)
    area = subprocess.run([python, "-c", BOUNDING_BOX, str(gds)], env=env, check=True, capture_output=True,
                          text=True, timeout=BUILD_TIMEOUT_S)
    assert float(area.stdout) <= AREA_LIMIT_UM2
