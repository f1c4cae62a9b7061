import os
import shutil
import subprocess

import pytest


def sweep(root, tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or shutil.which("ngspice") is None:
        pytest.fail("the unit ratio sweep needs PDK_ROOT and ngspice")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    run = subprocess.run(["ngspice", "-b", str(root / "benches" / "unit_ratio.sp")], cwd=tmp_path,
                         env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = {}
    for line in run.stdout.splitlines():
        if line.startswith("share "):
            _, share, _, fall, _, rise = line.split()
            rows[float(share)] = (float(fall), float(rise))
    assert sorted(rows) == [0.60, 0.65, 0.70, 0.75, 0.80], run.stdout[-400:]
    return rows


def test_chosen_share_balances_rise_and_fall(root, tmp_path, template):
    rows = sweep(root, tmp_path)
    share = template.wp / (template.wn + template.wp)
    assert share == pytest.approx(0.75)
    fall, rise = rows[0.75]
    assert abs(rise - fall) / (rise + fall) < 0.01

    # the balance moves from rise-limited to fall-limited across the chosen share
    assert rows[0.70][1] > rows[0.70][0]
    assert rows[0.80][0] > rows[0.80][1]
    assert 50 < fall < 300 and 50 < rise < 300
