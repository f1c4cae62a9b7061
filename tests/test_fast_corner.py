import re
import shutil

import pytest

from tehvrow import corners, liberty, spice

CELL = "tehvrow_inv_x1"
FAST = "fast_3p60V_m40C"
# slew 150 ps and 25 fF, the grid point that the deck drives
SLEW, LOAD = 0.15, 0.025
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def table_delays(root):
    library = liberty.read(root / "views" / "lib" / f"tehvrow_{FAST}.lib")
    timing = library.one("cell", CELL).one("pin", "Y").one("timing")
    delays = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = liberty.table(timing.one(f"cell_{edge}"))
        delays[edge] = rows[slews.index(SLEW)][loads.index(LOAD)]
    return delays


def literal_run(case, root, folder, change=None):
    """The deck whose corner lines are literal, not from tehvrow.spice, with one line changed; delays in ns."""
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; `make extract` writes it")
    text = (case / "fast_delay.sp").read_text()
    text = text.replace("@MODELS@", str(spice.kit_root() / "libs.tech" / "ngspice" / "models"))
    if change:
        old, new = change
        assert text.count(old) == 1
        text = text.replace(old, new)
    spice.prepare(folder)
    shutil.copy(netlist, folder / "netlist.spice")
    (folder / "fast_delay.sp").write_text(text)
    log, _ = spice.run(folder / "fast_delay.sp", folder)
    delays = {}
    for edge, value in re.findall(r"^(rise|fall)\s+=\s+(\S+)", log, re.M):
        delays.setdefault(edge, set()).add(float(value) * 1e9)
    assert sorted(delays) == ["fall", "rise"] and all(len(found) == 1 for found in delays.values()), log[-500:]
    return {edge: found.pop() for edge, found in delays.items()}


def test_configuration_names_the_corner(root):
    [fast] = [corner for corner in corners.load() if corner.name == FAST]
    assert (fast.process, fast.vdd, fast.temperature) == ("ff", 3.6, -40.0)


def test_delay_against_literal_corner(cases, root, table_delays, tmp_path):
    delays = literal_run(cases / "characterise", root, tmp_path)
    for edge in ("rise", "fall"):
        assert table_delays[edge] == pytest.approx(delays[edge], rel=TOLERANCE), edge


# each slip that the comparison must catch moves a delay by more than its tolerance
@pytest.mark.parametrize("change", [
    ("mos_ff", "mos_tt"), ("supply=3.6", "supply=3.3"), (".temp -40", ".temp 25"),
], ids=["process falls back to tt", "typical supply", "typical temperature"])
def test_slip_moves_delay(cases, root, table_delays, tmp_path, change):
    delays = literal_run(cases / "characterise", root, tmp_path, change)
    assert any(abs(delays[edge] / table_delays[edge] - 1) > 2 * TOLERANCE for edge in ("rise", "fall"))


def test_edges_differ_beyond_tolerance(table_delays):
    assert abs(table_delays["rise"] / table_delays["fall"] - 1) > 2 * TOLERANCE
