import os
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
