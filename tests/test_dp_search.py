import pytest

from tehvrow import corners, spice
from tehvrow.dead_time import MeasurementError
from tehvrow.netlist import read_subckt
from tehvrow.studies import dp_search, dual_path
from tehvrow.studies.dp_search import Point, SearchError

DRAWN = Point(inv2=3, inv3=5, m3=17, m6=12, m4=8, m5=2)
TYPICAL, SLOW, FAST = "typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C"


@pytest.fixture
def case(cases):
    return cases / "dp_search" / "fingers.spice"


@pytest.fixture(scope="module")
def least():
    return dp_search.bounds(corners.CONFIGURATION)


# points

def test_draw_is_reproducible_and_starts_at_the_drawn_point():
    points = dp_search.draw(1, 40, DRAWN)
    assert points == dp_search.draw(1, 40, DRAWN)
    assert points[0] == DRAWN
    assert len(points) == 41 == len(set(points))
    assert all(dp_search.inside(point) for point in points)
    assert all(point.inv2 % 2 == 1 for point in points)
    assert points[1:] != dp_search.draw(2, 40, DRAWN)[1:]


@pytest.mark.parametrize("count", [0, dp_search.space()])
def test_draw_refuses_a_count_out_of_range(count):
    with pytest.raises(SearchError, match="a count of"):
        dp_search.draw(1, count, DRAWN)


def test_draw_refuses_a_drawn_point_outside_the_bounds():
    with pytest.raises(SearchError, match="outside the bounds"):
        dp_search.draw(1, 5, DRAWN._replace(m3=31))


@pytest.mark.parametrize("centre, count", [(Point(3, 1, 4, 3, 2, 1), 11), (Point(7, 10, 30, 24, 20, 12), 11),
                                           (DRAWN, 20)], ids=["least", "most", "drawn"])
def test_steps_stay_inside_the_bounds(centre, count):
    stepped = dp_search.steps([centre], {centre})
    assert len(stepped) == count == len(set(stepped))
    for point in stepped:
        assert dp_search.inside(point)
        moved = [size for size in dp_search.SIZES if getattr(point, size) != getattr(centre, size)]
        assert len(moved) == 1
        assert abs(getattr(point, moved[0]) - getattr(centre, moved[0])) <= 2


def test_steps_skip_points_already_scored():
    scored = {DRAWN, DRAWN._replace(m3=18)}
    stepped = dp_search.steps([DRAWN, DRAWN._replace(m4=9)], scored)
    assert DRAWN._replace(m3=18) not in stepped
    assert len(stepped) == len(set(stepped))
    assert not scored & set(stepped)


# the mended netlist

def mended(case, tmp_path, point):
    cells = dual_path.read(case)
    text = dp_search.mend(case.read_text(), cells, point)
    path = tmp_path / "mended.spice"
    path.write_text(text)
    return text, dual_path.read(path)


def names(cells, role):
    return [device.name for device in cells.roles[role]]


def test_mend_drops_the_last_fingers_and_copies_the_last_one(case, tmp_path):
    text, cells = mended(case, tmp_path, Point(inv2=5, inv3=1, m3=4, m6=3, m4=3, m5=2))
    assert names(cells, "inv2n") == ["X4", "X6", "X8", "X8_1", "X8_2"]
    assert names(cells, "inv2p") == ["X3", "X5", "X7", "X7_1", "X7_2"]
    assert names(cells, "inv3n") == ["X10"]
    assert names(cells, "inv3p") == ["X9"]
    assert names(cells, "m3") == ["X13", "X14", "X15", "X16"]
    assert names(cells, "m6") == ["X19", "X20", "X21"]
    assert names(cells, "m4") == ["X22", "X23", "X23_1"]
    assert names(cells, "m5") == ["X24", "X24_1"]
    for role in ("inv1n", "inv1p", "m1", "m2"):
        assert cells.fingers[role] == 1

    # copies keep the nets, the ladder node and the parameters, continuation lines included
    devices = {device.name: device for device in cells.elements}
    for original, copy in (("X8", "X8_2"), ("X23", "X23_1"), ("X24", "X24_1")):
        assert devices[copy].nodes == devices[original].nodes
        assert devices[copy].parameters == devices[original].parameters
    assert "X18" not in text and text.count("+ w=") == 2
    assert [element.name for element in cells.elements if element.kind != "device"] == \
        [f"R{index}" for index in range(1, 9)] + ["C1", "C2"]


def test_mend_at_the_drawn_counts_changes_nothing(case, tmp_path):
    text, cells = mended(case, tmp_path, Point(inv2=3, inv3=2, m3=6, m6=3, m4=2, m5=1))
    assert text == case.read_text()
    assert dp_search.drawn_point(cells) == Point(3, 2, 6, 3, 2, 1)


def test_mend_refuses_a_point_outside_the_bounds(case):
    with pytest.raises(SearchError, match="outside the bounds"):
        dp_search.mend(case.read_text(), dual_path.read(case), Point(4, 2, 6, 3, 2, 1))


def test_mend_refuses_a_device_of_several_fingers(cases):
    netlist = cases / "dual_path" / "buffer.spice"
    with pytest.raises(SearchError, match="INV2 NMOS has 3 fingers on 1 lines"):
        dp_search.mend(netlist.read_text(), dual_path.read(netlist), DRAWN)


# feasibility and the best point

def figures(pdp=1.0, rise=50.0, fall=50.0):
    power = 1.5
    delay = pdp / power * 1e3
    return {"rise_ps": rise, "fall_ps": fall, "delay_rise_ps": delay - 50, "delay_fall_ps": delay + 50,
            "power_mw": power}


def point_scores(pdp=1.0, corner=None, **edges):
    return {name: figures(pdp, **(edges if name == corner else {})) for name in (TYPICAL, SLOW, FAST)}


def test_bound_is_the_specification_plus_the_margin(least):
    assert least == {"rise": 10.0 + dp_search.MARGIN, "fall": 10.0 + dp_search.MARGIN}


@pytest.mark.parametrize("edge", dp_search.EDGES)
@pytest.mark.parametrize("corner", [TYPICAL, FAST])
def test_a_tenth_of_a_ps_either_side_of_the_bound(least, edge, corner):
    below = point_scores(corner=corner, **{edge: least[edge] - 0.1})
    above = point_scores(corner=corner, **{edge: least[edge] + 0.1})
    assert not dp_search.feasible(below, least)
    assert dp_search.feasible(above, least)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_best_point_has_the_least_pdp_at_the_typical_corner(least, order):
    low, high = Point(3, 4, 10, 8, 6, 2), Point(5, 4, 10, 8, 6, 2)
    pairs = [(low, point_scores(1.0)), (high, point_scores(1.2))]
    scores = dict(pairs if order == "low first" else pairs[::-1])
    assert dp_search.pdp(scores[low][TYPICAL]) == pytest.approx(1.0)
    assert dp_search.rank(scores, least, TYPICAL) == [low, high]


def test_an_infeasible_point_of_lower_pdp_is_never_best(least):
    cheap, feasible = Point(3, 1, 4, 3, 2, 1), Point(3, 4, 10, 8, 6, 2)
    scores = {cheap: point_scores(0.5, SLOW, fall=least["fall"] - 0.1), feasible: point_scores(1.2)}
    assert dp_search.rank(scores, least, TYPICAL) == [feasible]


def test_limits_need_both_rows(cases):
    with pytest.raises(SearchError, match="no spec row dead_time_fall_poly"):
        dp_search.limits(cases / "dp_search" / "rise_row_only.toml")


# measurement

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row)
                                                       for row in rows) + "\n")


def run_folder(tmp_path, supply=True):
    vdd = 3.3
    write_table(tmp_path / "poly_thresholds.txt", ["v-sweep", "per_square_n", "per_square_p"],
                [(0.0, 0.0, 0.0), (1.0, 1e-6, 1e-6), (vdd, 5e-6, 5e-6)])

    # the NMOS gate falls before the PMOS gate at the input's rise, and the converse at its fall
    ns = 1e-9
    marks = [0, 2.0, 2.5, 2.6, 2.8, 2.9, 3.1, 7.0, 7.5, 7.6, 7.7, 7.8, 8.0, 10.0]
    a = [0, 0, vdd, vdd, vdd, vdd, vdd, vdd, 0, 0, 0, 0, 0, 0]
    gate_n = [vdd, vdd, vdd, vdd, 0, 0, 0, 0, 0, 0, 0, 0, vdd, vdd]
    gate_p = [vdd, vdd, vdd, vdd, vdd, vdd, 0, 0, 0, 0, vdd, vdd, vdd, vdd]
    y = [0, 0, 0, 0, 0, 0, vdd, vdd, vdd, vdd, vdd, vdd, 0, 0]
    names = ["time", "v(a)", "v(y)", "v(xdut.g_p)", "v(xdut.g_n)"] + (["i(vsupply)"] if supply else [])
    rows = [(mark * ns, *values) + ((-1e-3,) if supply else ())
            for mark, *values in zip(marks, a, y, gate_p, gate_n)]
    write_table(tmp_path / "poly_wave.txt", names, rows)
    return vdd, {"pmos": ["g_p"], "nmos": ["g_n"]}


def test_measure_reads_dead_times_delays_and_power(tmp_path):
    vdd, probes = run_folder(tmp_path)
    found = dp_search.measure(tmp_path, vdd, probes, 0.0, 10e-9)
    assert found["power_mw"] == pytest.approx(3.3)
    assert found["rise_ps"] > 0 and found["fall_ps"] > 0
    assert found["delay_rise_ps"] == pytest.approx(3000 - 2250)
    assert found["delay_fall_ps"] == pytest.approx(7900 - 7250)


def test_a_run_without_its_supply_current_fails(tmp_path):
    vdd, probes = run_folder(tmp_path, supply=False)
    with pytest.raises(MeasurementError, match=r"no column i\(vsupply\)"):
        dp_search.measure(tmp_path, vdd, probes, 0.0, 10e-9)


def test_a_run_without_its_wave_table_fails(tmp_path):
    vdd, probes = run_folder(tmp_path)
    (tmp_path / "poly_wave.txt").unlink()
    with pytest.raises(MeasurementError, match="was not written"):
        dp_search.measure(tmp_path, vdd, probes, 0.0, 10e-9)


def test_a_failed_run_stops_the_search(tmp_path, monkeypatch):
    def execute(run, model, environment):
        if run.corner.name == SLOW:
            raise SearchError(f"{run.name}: ngspice failed")
        return figures()

    monkeypatch.setattr(dp_search, "execute", execute)
    monkeypatch.setattr(spice, "environment", lambda: {})
    runner = dp_search.Runner(2, None)
    try:
        submitted = runner.submit(dp_search.runs("search", [DRAWN], corners.load(), tmp_path))
        with pytest.raises(SearchError, match=f"search run of 3-5-17-12-8-2 at {SLOW}: ngspice failed"):
            runner.results(submitted)
    finally:
        runner.close()


def test_a_missing_netlist_fails_before_any_run(tmp_path, capsys):
    status = dp_search.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.txt").exists()


def test_drawn_sizes_are_the_committed_search_best(root):
    # the committed report is that of the run which chose the drawn sizes
    import re
    report = (root / "doc" / "reports" / "dp_search.txt").read_text()
    found = re.search(r"^best feasible point: (.*)$", report, re.M)
    assert found, "the committed search report names no best point"
    best = {name: int(count) for name, count in re.findall(r"(\w+) (\d+)", found.group(1))}
    layout = (root / "cells" / "tehvrow_buf_dp" / "layout.py").read_text()
    drawn = {name: int(count) for name, count in re.findall(r"^(INV2|INV3|M3|M6|M4|M5) = (\d+)$", layout, re.M)}
    assert best == drawn


def test_figure_lines_with_an_extra_column():
    row = {"rise_ps": 20.04, "fall_ps": -1.26, "delay_rise_ps": 600.0, "delay_fall_ps": 700.0, "power_mw": 1.5,
           "overlap_fc": 3.456}
    plain = dp_search.figure_lines({"typ": row}, ["typ"])
    wider = dp_search.figure_lines({"typ": row}, ["typ"], (("overlap", "fC", "overlap_fc", 2),))
    assert [line.split() for line in plain] == [
        ["corner", "rise", "fall", "delay", "rise", "delay", "fall", "power", "PDP"],
        ["(ps)", "(ps)", "(ps)", "(ps)", "(mW)", "(pJ)"],
        ["typ", "20.0", "-1.3", "600.0", "700.0", "1.5000", "0.975"]]
    assert [line[len(plain[index]):] for index, line in enumerate(wider)] == ["  overlap", "     (fC)", "     3.46"]
    assert dp_search.point_of("3-2-6-3-2-1") == Point(3, 2, 6, 3, 2, 1)
