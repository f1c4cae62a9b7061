import re

import pytest

from tehvrow import cells, corners, spice
from tehvrow.netlist import read_subckt
from tehvrow.studies import dp_search, fb_search
from tehvrow.studies.fb_search import INITIAL, Point, SearchError

TYPICAL, SLOW, FAST = "typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C"
FEMTO = 1e-3


@pytest.fixture(scope="module")
def table():
    return corners.load()


@pytest.fixture(scope="module")
def least():
    return fb_search.bounds(corners.CONFIGURATION)


def elements(point):
    ports, found = read_subckt(fb_search.subckt(point), fb_search.CELL)
    return ports, {element.name: element for element in found}


# the subcircuit

def test_subckt_nets_and_sizes_of_the_initial_point():
    ports, found = elements(INITIAL)
    assert ports == ["A", "Y", "VDD", "VSS"]
    nets = {name: element.nodes for name, element in found.items()}
    assert nets == {
        "XMINV1P": ("n0", "A", "VDD", "VDD"), "XMINV1N": ("n0", "A", "VSS", "VSS"),
        "XMINV2P": ("N1", "n0", "VDD", "VDD"), "XMINV2N": ("N1", "n0", "VSS", "VSS"),
        "XMNANDP1": ("N2", "N1", "VDD", "VDD"), "XMNANDP3": ("N2", "F3", "VDD", "VDD"),
        "XMNANDN3": ("N2", "F3", "n4", "VSS"), "XMNANDN1": ("n4", "N1", "VSS", "VSS"),
        "XMNORN1": ("N3", "N1", "VSS", "VSS"), "XMNORN2": ("N3", "F2", "VSS", "VSS"),
        "XMNORP2": ("N3", "F2", "n5", "VDD"), "XMNORP1": ("n5", "N1", "VDD", "VDD"),
        "XMFB2P": ("F2", "N2", "VDD", "VDD"), "XMFB2N": ("F2", "N2", "VSS", "VSS"),
        "XMFB3P": ("F3", "N3", "VDD", "VDD"), "XMFB3N": ("F3", "N3", "VSS", "VSS"),
        "XM1": ("Y", "N2", "VDD", "VDD"), "XM2": ("Y", "N3", "VSS", "VSS"),
    }
    sizes = {name: (element.model, element.parameter("w"), element.parameter("ng"), element.parameter("l"))
             for name, element in found.items()}
    assert sizes["XMINV2P"] == ("sg13_hv_pmos", "6.57u", "3", "0.45u")
    assert sizes["XMNANDP1"] == ("sg13_hv_pmos", "19.71u", "9", "0.45u")
    assert sizes["XMNANDN3"] == ("sg13_hv_nmos", "2.92u", "4", "0.45u")
    assert sizes["XMNORN1"] == ("sg13_hv_nmos", "4.38u", "6", "0.45u")
    assert sizes["XMNORP1"] == ("sg13_hv_pmos", "6.57u", "3", "0.45u")
    assert sizes["XM1"] == ("sg13_hv_pmos", "59.13u", "27", "0.45u")
    assert sizes["XM2"] == ("sg13_hv_nmos", "19.71u", "27", "0.45u")
    assert all(element.parameter("pre_layout") == "0" for element in found.values())


def test_subckt_follows_each_size_of_the_point():
    point = Point(inv2=5, nand_p1=12, nand_p3=2, nand_n1=7, nand_n3=3, nor_n1=9, nor_n2=2, nor_p1=8, nor_p2=5, fb2=3,
                  fb3=2)
    _, found = elements(point)
    fingers = {name: int(element.parameter("ng")) for name, element in found.items()}
    assert fingers == {"XMINV1P": 1, "XMINV1N": 1, "XMINV2P": 5, "XMINV2N": 5, "XMNANDP1": 12, "XMNANDP3": 2,
                       "XMNANDN3": 3, "XMNANDN1": 7, "XMNORN1": 9, "XMNORN2": 2, "XMNORP2": 5, "XMNORP1": 8,
                       "XMFB2P": 3, "XMFB2N": 1, "XMFB3P": 1, "XMFB3N": 2, "XM1": 27, "XM2": 27}
    assert found["XMFB2P"].parameter("w") == "6.57u"
    assert found["XMFB3N"].parameter("w") == "1.46u"


def test_subckt_refuses_a_point_outside_the_bounds():
    with pytest.raises(SearchError, match="outside the bounds"):
        fb_search.subckt(INITIAL._replace(fb3=4))


def test_wiring_goes_on_every_inner_net_by_its_finger_terminals():
    text = fb_search.with_wiring(fb_search.subckt(INITIAL), fb_search.CELL, 1e-15)
    _, found = read_subckt(text, fb_search.CELL)
    capacitors = [element for element in found if element.kind == "capacitor"]
    assert all(element.nodes[1] == "VSS" for element in capacitors)
    # N2: drains of MNANDP1 9, MNANDP3 1 and MNANDN3 4, gates of FB2 2 and M1 27
    assert {element.nodes[0]: element.value for element in capacitors} == pytest.approx({
        "n0": 8e-15, "N1": 28e-15, "N2": 43e-15, "F3": 7e-15, "n4": 8e-15, "N3": 39e-15, "F2": 6e-15, "n5": 6e-15,
    })


def test_wiring_estimate_reads_the_extracted_inner_nets(cases):
    per_terminal, nets = fb_search.wiring_estimate(cases / "dp_search" / "fingers.spice")
    assert nets == {"N0": (0.0, 8), "N1": (0.0, 22), "N2": (pytest.approx(2e-15), 9),
                    "N3": (pytest.approx(1e-15), 5), "N4": (0.0, 7)}
    assert per_terminal == pytest.approx(3e-15 / 51)


def test_wiring_estimate_refuses_a_netlist_without_wiring(cases, tmp_path):
    text = (cases / "dp_search" / "fingers.spice").read_text()
    path = tmp_path / "tehvrow_buf_dp.spice"
    path.write_text(re.sub(r"(?m)^C.*\n", "", text))
    with pytest.raises(SearchError, match="is the netlist extracted"):
        fb_search.wiring_estimate(path)


def test_schematic_netlist_runs_as_instances_without_the_kit_estimate():
    text = "MMINV1P n0 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1\nR1 a b 1\n"
    assert fb_search.instances(text) == ("XMMINV1P n0 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1 pre_layout=0\n"
                                         "R1 a b 1\n")


# the choice of the best point

def figures(pdp=1.0, corner=None, **edges):
    """Figures of one point at every corner, with a power-delay product of pdp pJ and both dead times 40 ps,
    edges replacing the dead times at one corner."""
    row = {"rise_ps": 40.0, "fall_ps": 40.0, "delay_rise_ps": 1000.0, "delay_fall_ps": 1000.0,
           "power_mw": pdp, "overlap_fc": 0.0}
    return {name: row | ({f"{edge}_ps": value for edge, value in edges.items()} if name == corner else {})
            for name in (TYPICAL, SLOW, FAST)}


def test_bound_is_the_specification_plus_the_margin(least):
    assert fb_search.MARGIN == fb_search.WIRING_ALLOWANCE + fb_search.POLY_ALLOWANCE + fb_search.DECK_TOLERANCE
    assert least == {"rise": 10.0 + fb_search.MARGIN, "fall": 10.0 + fb_search.MARGIN}


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_best_point_has_the_least_pdp_at_the_typical_corner(least, table, order):
    low, high = INITIAL, INITIAL._replace(inv2=4)
    pairs = [(low, figures(1.0)), (high, figures(1.2))]
    scores = dict(pairs if order == "low first" else pairs[::-1])
    assert fb_search.rank(scores, least, table) == [low, high]


@pytest.mark.parametrize("edge", dp_search.EDGES)
@pytest.mark.parametrize("corner", [TYPICAL, SLOW, FAST])
def test_a_point_one_femtosecond_short_at_one_corner_is_refused(least, table, edge, corner):
    short, exact = INITIAL._replace(inv2=4), INITIAL
    scores = {short: figures(0.5, corner, **{edge: least[edge] - FEMTO}), exact: figures(1.5, corner,
                                                                                          **{edge: least[edge]})}
    assert fb_search.rank(scores, least, table) == [exact]


def test_a_missing_corner_fails(least, table):
    scores = {INITIAL: figures()}
    del scores[INITIAL][SLOW]
    with pytest.raises(SearchError, match=f"has no figures at {SLOW}"):
        fb_search.rank(scores, least, table)


def test_a_missing_figure_fails(least, table):
    scores = {INITIAL: figures()}
    del scores[INITIAL][FAST]["fall_ps"]
    with pytest.raises(SearchError, match=f"has no fall_ps at {FAST}"):
        fb_search.rank(scores, least, table)


def test_limits_need_both_rows(cases):
    with pytest.raises(SearchError, match="no spec row dead_time_fall_fb"):
        fb_search.bounds(cases / "fb_search" / "rise_row_only.toml")


def test_search_steps_around_the_best_two(least, table):
    def evaluate(points):
        return {point: figures(1.0 + point.nand_p1 / 100 + point.inv2 / 1000) for point in points}

    scores, ranked, drawn, stepped = fb_search.search(evaluate, INITIAL, 1, 20, least, table)
    assert drawn == 20
    assert len(scores) == 21 + stepped
    assert ranked[0].nand_p1 == min(point.nand_p1 for point in scores)
    assert ranked == sorted(scores, key=lambda point: (dp_search.pdp(scores[point][TYPICAL]), point))


def test_search_with_no_feasible_point_fails(least, table):
    def evaluate(points):
        return {point: figures(1.0, FAST, rise=least["rise"] - 1.0) for point in points}

    with pytest.raises(SearchError, match="none of the 21 points drawn is feasible"):
        fb_search.search(evaluate, INITIAL, 1, 20, least, table)


def test_a_failed_run_fails_the_search(tmp_path, table, monkeypatch):
    def job(run, per_terminal, environment):
        if run.corner.name == SLOW:
            raise SearchError(f"{run.name}: ngspice failed")
        return figures()[run.corner.name]

    monkeypatch.setattr(spice, "environment", lambda: {})
    runner = dp_search.Runner(2, 1e-15, job)
    try:
        with pytest.raises(SearchError, match=f"search run of {INITIAL.label} at {SLOW}: ngspice failed"):
            runner.results(runner.submit(dp_search.runs("search", [INITIAL], table, tmp_path)))
    finally:
        runner.close()


# checks of the model

def test_search_deck_past_its_tolerance_fails(table):
    bench = figures()
    search = figures(corner=SLOW, rise=40.0 + fb_search.DECK_TOLERANCE + FEMTO)
    with pytest.raises(SearchError, match=f"at {SLOW} the search deck's rise is"):
        fb_search.deck_error(search, bench, table)
    inside = figures(corner=SLOW, rise=40.0 + fb_search.DECK_TOLERANCE - FEMTO)
    assert fb_search.deck_error(inside, bench, table)[SLOW]["rise_ps"] == pytest.approx(fb_search.DECK_TOLERANCE
                                                                                         - FEMTO)


@pytest.mark.parametrize("sign", [1, -1])
def test_wiring_estimate_past_its_allowance_fails(table, sign):
    extracted = figures()
    schematic = figures(corner=FAST, fall=40.0 + sign * (fb_search.WIRING_ALLOWANCE + FEMTO))
    with pytest.raises(SearchError, match=f"at {FAST} the estimate puts the fall dead time"):
        fb_search.calibration(schematic, extracted, table)


def test_one_search_run_of_the_initial_point(tmp_path, table):
    typical = corners.typical(table)
    run = dp_search.Run("search", INITIAL, typical, tmp_path / "run")
    found = fb_search.execute(run, 0.35e-15, spice.environment())
    assert set(found) == {"rise_ps", "fall_ps", "delay_rise_ps", "delay_fall_ps", "power_mw", "overlap_fc"}
    assert found["rise_ps"] > 10 and found["fall_ps"] > 10
    assert found["overlap_fc"] == 0
    assert 0 < found["power_mw"] < 5


# the drawn cell

def test_schematic_holds_the_committed_search_best(root):
    report = (root / "doc" / "reports" / "fb_search.txt").read_text()
    found = re.search(r"^best feasible point: (.*?), on the full bench$", report, re.M)
    assert found, "the committed search report names no best point"
    counts = dict((name, int(count)) for name, count in re.findall(r"(\w+) (\d+)", found.group(1)))
    best = Point(**{size: counts[name] for size, name in fb_search.NAMES.items()})
    expected = {name: (f"sg13_hv_{kind}", f"{count * (2.19 if kind == 'pmos' else 0.73):.2f}u", str(count))
                for name, kind, _, _, _, count in fb_search.devices(best)}
    drawn = {device["name"]: (device["model"], device["w"], device["ng"]) for device in cells.devices(fb_search.CELL)}
    assert drawn == expected
