import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "open_rows.py"

LIMITS = """\
[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 60
about = "Differential transimpedance at 1 MHz"

[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_ghz"
min = 1.5
stretch = true
about = "-3 dB bandwidth, stretch"
"""

CONFIG = """\
include = "signoff/tia.limits.toml"

[[spec]]
name = "x2_pole"
figure = "gain.x2_pole_ghz"
min = 3.0
about = "Pole at the gain stage's output"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ZT_MET = "| Differential transimpedance at 1 MHz | at least 60 | 61.2 | dBOhm | tt | 61.2 | 61.2 | met |\n"
ZT_MISSED = "| Differential transimpedance at 1 MHz | at least 60 | 59.1 | dBOhm | tt | 59.1 | 59.1 | missed |\n"
STRETCH_MISSED = "| -3 dB bandwidth, stretch | at least 1.5 | 1.4 | GHz | tt | 1.4 | 1.4 | missed (stretch) |\n"
POLE_MISSED = ("| Pole at the gain stage's output | at least 3 | 1.9 | GHz | tt | 1.9 | 1.9 "
               "| missed on the schematic |\n")
POLE_FAILED = "| Pole at the gain stage's output | at least 3 |  | GHz |  |  |  | not measured |\n"
BENCHES = ["ac", "gain"]


def run(tmp_path, table, pending="", benches=BENCHES):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "tia.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "tia.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text(pending)
    if table is not None:
        (tmp_path / "table.md").write_text(table)
    return subprocess.run([sys.executable, str(SCRIPT), "table.md", "--benches", *benches],
                          cwd=tmp_path, capture_output=True, text=True)


# VERDICT
def test_every_row_met_passes(tmp_path):
    result = run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED.replace("missed", "met"))
    assert result.returncode == 0, result.stderr


def test_missed_row_not_pending_fails(tmp_path):
    result = run(tmp_path, HEADER + ZT_MISSED + STRETCH_MISSED + POLE_MISSED,
                 pending="tia:spec:x2_pole   open\n")
    assert result.returncode == 1
    assert "transimpedance: missed" in result.stderr
    assert "x2_pole" not in result.stderr


def test_missed_row_on_pending_passes(tmp_path):
    result = run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED,
                 pending="crossings   own item\ntia:spec:x2_pole   open\n")
    assert result.returncode == 0, result.stderr
    assert "open (signoff/pending): x2_pole: missed on the schematic" in result.stdout


def test_pending_wildcards_match(tmp_path):
    assert run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED, pending="t*:spec:x2_*  open\n").returncode == 0
    assert run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED, pending="tia:spec  open\n").returncode == 0
    assert run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED, pending="other:spec:x2_pole  open\n").returncode == 1


def test_failed_bench_not_pending_fails(tmp_path):
    result = run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED + POLE_FAILED)
    assert result.returncode == 1
    assert "x2_pole: not measured" in result.stderr


def test_row_missing_from_table_fails(tmp_path):
    result = run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED)
    assert result.returncode == 1
    assert "x2_pole: missing from the table" in result.stderr
    assert run(tmp_path, HEADER + ZT_MET + STRETCH_MISSED, benches=["ac"]).returncode == 0


def test_unknown_row_fails(tmp_path):
    table = HEADER + ZT_MET + STRETCH_MISSED + POLE_MISSED + ZT_MET.replace("Differential", "Common-mode")
    result = run(tmp_path, table, pending="tia:spec:x2_pole   open\n")
    assert result.returncode == 1
    assert "not a row" in result.stderr


# INPUTS
def test_missing_table_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_table_fails(tmp_path):
    assert run(tmp_path, "").returncode == 1
    assert run(tmp_path, "row,where,value\nx2_pole,tt,1.9\n").returncode == 1
    assert run(tmp_path, HEADER + "| Differential transimpedance at 1 MHz | 61.2 | met |\n").returncode == 1
    assert run(tmp_path, HEADER.splitlines()[0] + "\n" + ZT_MET).returncode == 1


def test_missing_pending_list_fails(tmp_path):
    run(tmp_path, HEADER + ZT_MET)
    (tmp_path / "signoff" / "pending").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "table.md", "--benches", "ac"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1
    assert "pending" in result.stderr
