import shutil
import subprocess

import pytest

from ngspice_run import ROOT

TIMEOUT_S = 300


# compiled once a session for every test of the Verilog-A model
@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    out = tmp_path_factory.mktemp("osdi") / "tia.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "tia.va"), "-o", str(out)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return out
