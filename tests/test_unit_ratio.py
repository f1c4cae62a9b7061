import shutil
import sys

import pytest

from tehvrow.template import ROOT

sys.path.insert(0, str(ROOT / "benches" / "review"))

from dead_time import MeasurementError  # noqa: E402
from run_dead_time_corners import kit_environment, run_ngspice  # noqa: E402


def sweep(root, tmp_path):
    deck = tmp_path / "unit_ratio.sp"
    shutil.copy(root / "benches" / "unit_ratio.sp", deck)
    try:
        run_ngspice(deck, tmp_path, kit_environment())
    except MeasurementError as error:
        pytest.fail(str(error))
    output = (tmp_path / "ngspice.log").read_text()
    rows = {}
    for line in output.splitlines():
        if line.startswith("share "):
            _, share, _, fall, _, rise = line.split()
            rows[float(share)] = (float(fall), float(rise))
    assert sorted(rows) == [0.60, 0.65, 0.70, 0.75, 0.80], output[-400:]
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
