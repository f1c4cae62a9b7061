import dataclasses
import tomllib

import pytest

from tehvrow.layout import LAYERS
from tehvrow.studies.rails import (Case, Columns, RailError, cases, feeds, largest, offsets, placed, read,
                                   segments, summary, worst)

BUFFER = "tehvrow_buf_tp"
DUAL = "tehvrow_buf_dp"


def flows(pieces):
    return [(left, right, pytest.approx(current, abs=1e-9)) for left, right, current in pieces]


# worked cases of segments
def test_two_columns_between_point_straps():
    # straps at 0 and 10 um; a column at 2 um draws 1.0, one at 7 um draws 0.5
    # a column takes from each strap in inverse proportion to its distance from it:
    #   the column at 2 um takes 8/10 * 1.0 = 0.8 from the strap at 0 and 2/10 * 1.0 = 0.2 from the one at 10
    #   the column at 7 um takes 3/10 * 0.5 = 0.15 from 0 and 7/10 * 0.5 = 0.35 from 10
    # so the strap at 0 gives 0.8 + 0.15 = 0.95 and the one at 10 gives 0.2 + 0.35 = 0.55
    #   0 to 2 um carries +0.95, 2 to 7 um carries 0.95 - 1.0 = -0.05, 7 to 10 um carries -0.05 - 0.5 = -0.55
    pieces = segments([(0.0, 0.0), (10.0, 10.0)], [(2.0, 1.0), (7.0, 0.5)])
    assert pieces == flows([(0.0, 2.0, 0.95), (2.0, 7.0, -0.05), (7.0, 10.0, -0.55)])
    assert worst(pieces) == (0.0, 2.0, pytest.approx(0.95))


def test_two_columns_mirrored():
    # the same columns mirrored about 5 um: the worst piece moves to the strap at 10 and flows back
    pieces = segments([(10.0, 10.0), (0.0, 0.0)], [(3.0, 0.5), (8.0, 1.0)])
    assert pieces == flows([(0.0, 3.0, 0.55), (3.0, 8.0, 0.05), (8.0, 10.0, -0.95)])
    assert worst(pieces) == (8.0, 10.0, pytest.approx(-0.95))


def test_wide_straps_and_a_column_under_one():
    # straps over -0.5 to 0.5 and 9.5 to 10.5 um leave 9 um of rail; a column at 3.5 um draws 0.9
    # and takes (9.5 - 3.5) / 9 = 2/3 of it, 0.6, from the left strap and 1/3, 0.3, from the right;
    # a column at 10.2 um, under the right strap, draws straight from it
    pieces = segments([(-0.5, 0.5), (9.5, 10.5)], [(3.5, 0.9), (10.2, 4.0)])
    assert pieces == flows([(0.5, 3.5, 0.6), (3.5, 9.5, -0.3)])


def test_spans_are_solved_apart():
    # a strap at 10 um holds the rail, so the column at 15 um, midway between 10 and 20, sends nothing past it
    pieces = segments([(0.0, 0.0), (10.0, 10.0), (20.0, 20.0)], [(15.0, 2.0)])
    assert pieces == flows([(0.0, 10.0, 0.0), (10.0, 15.0, 1.0), (15.0, 20.0, -1.0)])


def test_columns_at_one_place_add():
    assert segments([(0.0, 0.0), (4.0, 4.0)], [(1.0, 0.5), (1.0, 0.5)]) == flows([(0.0, 1.0, 0.75),
                                                                                 (1.0, 4.0, -0.25)])


@pytest.mark.parametrize("pieces, expected", [
    ([(0.0, 1.0, 0.3), (1.0, 2.0, -0.31)], (1.0, 2.0, -0.31)),
    ([(1.0, 2.0, -0.31), (0.0, 1.0, 0.3)], (1.0, 2.0, -0.31)),
    ([(0.0, 1.0, 0.31), (1.0, 2.0, -0.3)], (0.0, 1.0, 0.31)),
    ([(1.0, 2.0, -0.3), (0.0, 1.0, 0.31)], (0.0, 1.0, 0.31)),
], ids=["backward larger last", "backward larger first", "forward larger first", "forward larger last"])
def test_worst_either_way(pieces, expected):
    assert worst(pieces) == expected


@pytest.mark.parametrize("feed_list, columns, message", [
    ([], [(1.0, 1.0)], "no strap to feed it"),
    ([(0.0, 0.0), (10.0, 10.0)], [], "no column draws current"),
    ([(0.0, 0.0), (10.0, 10.0)], [(12.0, 1.0)], "the column at 12 um has no strap on its right"),
    ([(0.0, 0.0), (10.0, 10.0)], [(-1.0, 1.0)], "the column at -1 um has no strap on its left"),
    ([(5.0, 5.0)], [(1.0, 1.0)], "the column at 1 um has no strap on its left"),
    ([(0.0, 1.0), (0.5, 2.0)], [(3.0, 1.0)], "two straps overlap at 0.5 um"),
    ([(1.0, 0.0), (5.0, 6.0)], [(3.0, 1.0)], "a strap runs from 1 um back to 0 um"),
    ([(0.0, 0.0), (10.0, 10.0)], [(3.0, 0.0)], "must draw a positive current, not 0.0"),
    ([(0.0, 0.0), (10.0, 10.0)], [(3.0, -1.0)], "must draw a positive current, not -1.0"),
    ([(0.0, 0.0), (10.0, 10.0)], [(3.0, "1")], "must draw a positive current, not '1'"),
], ids=["no strap", "no column", "past the last strap", "before the first strap", "one strap", "overlap",
        "reversed strap", "zero current", "negative current", "text current"])
def test_bad_segments(feed_list, columns, message):
    with pytest.raises(RailError, match=message):
        segments(feed_list, columns)


def test_worst_of_nothing():
    with pytest.raises(RailError, match="no piece"):
        worst([])


# feeds and placement
def test_feeds():
    straps = [("VSS", 1.0, 2.0), ("VDD", 3.0, 4.0)]
    assert feeds("VDD", straps, 10.0) == [(-7.0, -6.0), (3.0, 4.0), (13.0, 14.0)]
    assert feeds("VSS", straps, 10.0, reach=0) == [(1.0, 2.0)]


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_feeds_without_the_net(net):
    other = {"VDD": "VSS", "VSS": "VDD"}[net]
    with pytest.raises(RailError, match=f"the row's grid has no strap of {net}"):
        feeds(net, [(other, 1.0, 2.0)], 10.0)


def test_placed():
    assert placed([1.0, 2.5], 9.0, "N", 1.0) == [2.0, 3.5]
    assert placed([1.0, 2.5], 9.0, "FN", 1.0) == [9.0, 7.5]
    assert placed([0.0, 9.0], 9.0, "N", 0.0) == [0.0, 9.0]


@pytest.mark.parametrize("xs, message", [
    ([-0.01, 2.0], "a column at -0.01 um lies outside the cell, which runs from 0 to 9 um"),
    ([2.0, 9.01], "a column at 9.01 um lies outside the cell, which runs from 0 to 9 um"),
], ids=["left of the cell", "right of the cell"])
def test_placed_outside(xs, message):
    with pytest.raises(RailError, match=message):
        placed(xs, 9.0, "N", 1.0)


def test_placed_unknown_orientation():
    with pytest.raises(RailError, match="orientation must be one of N, FN, not 'S'"):
        placed([1.0], 9.0, "S", 1.0)


# the whole model on a small row
@pytest.fixture
def small(template):
    """A row of 10 um pitch with 1 um tap columns, and a cell of 9 um with one column on each rail."""
    row = dataclasses.replace(template, column_pitch=10.0, tap_width=1.0)
    straps = [("VSS", 4.5, 4.5), ("VDD", 5.5, 5.5)]
    columns = Columns("small", 9.0, "Y", {"VSS": [1.0], "VDD": [8.0]}, {"VSS": [1.0], "VDD": [8.0]})
    return row, straps, columns


def find(found, placement, orientation, net):
    chosen = [case for case in found if (case.placement, case.orientation, case.net) == (placement, orientation, net)]
    assert len(chosen) == 1
    return chosen[0]


def test_small_row(small):
    row, straps, columns = small
    found = cases(columns, row, straps)
    assert len(found) == 8

    # the cell stands at 1 um; VSS straps at -5.5, 4.5 and 14.5 um
    # N: the VSS column at 1 + 1 = 2 um takes (2 + 5.5) / 10 = 0.75 from the strap at 4.5 um,
    # through the piece 2 to 4.5 um, or 1 to 3.5 um from the cell's left edge
    assert find(found, "lone", "N", "VSS") == Case("lone", "N", (), "VSS", 1.0, 3.5, pytest.approx(0.75), 1.0,
                                                   ((3.5, 3.5),))

    # FN: the column stands at 1 + 9 - 1 = 9 um and takes (14.5 - 9) / 10 = 0.55 from the strap at 4.5 um
    assert find(found, "lone", "FN", "VSS") == Case("lone", "FN", (), "VSS", 3.5, 8.0, pytest.approx(0.55), 1.0,
                                                    ((3.5, 3.5),))

    # VDD straps at -4.5, 5.5 and 15.5 um; N: the column at 9 um takes (15.5 - 9) / 10 = 0.65 from 5.5 um
    assert find(found, "lone", "N", "VDD") == Case("lone", "N", (), "VDD", 4.5, 8.0, pytest.approx(0.65), 1.0,
                                                   ((4.5, 4.5),))

    # row, N: a neighbour in FN on the left has its VSS column at 1 - 10 + 8 = -1 um, which takes
    # (-1 + 5.5) / 10 = 0.45 from the strap at 4.5 um through the same piece: 0.75 + 0.45 = 1.2;
    # a neighbour in N on the left has its column at -8 um, past the strap at -5.5 um
    case = find(found, "row", "N", "VSS")
    assert (case.left, case.right, case.share) == (1.0, 3.5, pytest.approx(1.2))
    assert case.neighbours[0] == "FN"


def test_small_row_without_vdd_strap(small):
    row, straps, columns = small
    with pytest.raises(RailError, match="the row's grid has no strap of VDD"):
        cases(columns, row, straps[:1])


@pytest.mark.parametrize("drawing, message", [
    ({"VSS": [1.0], "VDD": []}, "small draws no current from its VDD rail"),
    ({"VSS": [1.0]}, "small draws no current from its VDD rail"),
    ({"VSS": [9.5], "VDD": [8.0]}, "a column at 9.5 um lies outside the cell"),
], ids=["empty column list", "no column list", "column outside the cell"])
def test_small_row_bad_columns(small, drawing, message):
    row, straps, columns = small
    with pytest.raises(RailError, match=message):
        cases(dataclasses.replace(columns, drawing=drawing), row, straps)


def test_cell_must_fill_the_gap(small):
    row, straps, columns = small
    with pytest.raises(RailError, match="small is 8.5 um wide; the rail model takes a cell that fills the 9 um gap"):
        cases(dataclasses.replace(columns, width=8.5), row, straps)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["larger first", "larger last"])
def test_largest(order):
    pair = [Case("lone", "N", (), "VSS", 0.0, 1.0, 0.6, 1.0, ()),
            Case("lone", "FN", (), "VDD", 0.0, 1.0, 0.59, 1.0, ())]
    assert largest([pair[index] for index in order]).share == 0.6


def test_largest_of_nothing():
    with pytest.raises(RailError, match="no rail case"):
        largest([])


def test_summary(small):
    row, straps, columns = small
    found = cases(columns, row, straps)
    written = summary("rails", columns, found, row, straps)
    assert written["share"] == pytest.approx(1.2)
    assert written["straps"] == [{"net": "VSS", "left": 3.5, "right": 3.5}, {"net": "VDD", "left": 4.5, "right": 4.5}]
    assert written["columns"] == {"VSS": 1, "VDD": 1}
    assert (written["fit"], written["offsets"]) == ("gap", 1)
    assert len(written["cases"]) == 8
    assert all(isinstance(case["neighbours"], list) for case in written["cases"])
    assert {case["offset"] for case in written["cases"]} == {1.0}
    assert written["cases"][0]["straps"] == [{"left": 3.5, "right": 3.5}]


# a cell wider than the gap, placed at every site
@pytest.fixture
def wide(cases, template):
    table = tomllib.loads((cases / "rails" / "wide.toml").read_text())
    row = dataclasses.replace(template, **table["row"])
    straps = [(strap["net"], strap["left"], strap["right"]) for strap in table["strap"]]
    cell = table["cell"]
    columns = Columns(cell["name"], cell["width"], cell["output"], cell["drawing"], cell["drawing"])
    return row, straps, columns


def test_wide_lone(wide):
    row, straps, columns = wide
    found = cases(columns, row, straps)
    assert len(found) == 8

    # VSS straps every 4 um from 0.5 um; in N the column stands at 1.4 + offset:
    #   offset 0: 1.4 um takes (4.5 - 1.4) / 4 = 0.775 from the strap at 0.5 um
    #   offset 1: 2.4 um takes (4.5 - 2.4) / 4 = 0.525 from 0.5 um
    #   offset 2: 3.4 um takes (3.4 - 0.5) / 4 = 0.725 from 4.5 um
    #   offset 3: 4.4 um takes (4.4 - 0.5) / 4 = 0.975 from 4.5 um, through 4.4 to 4.5 um, or 1.4 to 1.5 um
    # from the cell's left edge, the greatest at the last offset; the straps at 4.5 and 8.5 um stand over the cell
    case = find(found, "lone", "N", "VSS")
    assert (case.offset, case.left, case.right, case.straps) == (3.0, 1.4, 1.5, ((1.5, 1.5), (5.5, 5.5)))
    assert case.share == pytest.approx(0.975)

    # in FN the column stands at 6 - 1.4 + offset: 4.6 um takes (8.5 - 4.6) / 4 = 0.975 from 4.5 um, and
    # 5.6, 6.6 and 7.6 um take 0.725, 0.525 and 0.775, so the greatest is at the first offset
    case = find(found, "lone", "FN", "VSS")
    assert (case.offset, case.left, case.right, case.straps) == (0.0, 4.5, 4.6, ((0.5, 0.5), (4.5, 4.5)))
    assert case.share == pytest.approx(0.975)

    # VDD straps every 4 um from 2.5 um; in N the column at 2.4 um, offset 1, takes (2.4 + 1.5) / 4 = 0.975
    case = find(found, "lone", "N", "VDD")
    assert (case.offset, case.left, case.right) == (1.0, 1.4, 1.5)
    assert case.share == pytest.approx(0.975)


def test_wide_row(wide):
    row, straps, columns = wide
    found = cases(columns, row, straps)

    # in N at offset 3 the cell runs from 3 to 9 um; a neighbour in FN on the left, from -3 to 3 um, has its
    # column at -3 + 4.6 = 1.6 um, in the same span as the cell's own at 4.4 um. The strap at 4.5 um gives
    # (1.6 - 0.5) / 4 + (4.4 - 0.5) / 4 = 1.25 through 4.4 to 4.5 um.
    # At offsets 0, 1 and 2 no piece under the cell carries more than 0.775, 0.525 and 0.75, and the
    # neighbour on the right, from 9 um, sends nothing over 4.5 to 8.5 um
    case = find(found, "row", "N", "VSS")
    assert (case.offset, case.left, case.right) == (3.0, 1.4, 1.5)
    assert case.share == pytest.approx(1.25)
    assert case.neighbours[0] == "FN"


@pytest.mark.parametrize("width, kind", [(2.99, None), (3.0, "gap"), (3.01, "wide")],
                         ids=["just narrower", "exactly the gap", "just wider"])
def test_wide_limit(wide, width, kind):
    row, straps, columns = wide
    cell = dataclasses.replace(columns, width=width)
    if kind is None:
        with pytest.raises(RailError, match="wide is 2.99 um wide; the rail model takes a cell that fills the 3 um "
                                            "gap between tap columns or one wider than it"):
            cases(cell, row, straps)
        return
    found = cases(cell, row, straps)
    assert len(found) == 8
    assert summary("rails", cell, found, row, straps)["fit"] == kind
    expected = {1.0} if kind == "gap" else {0.0, 1.0, 2.0, 3.0}
    assert {case.offset for case in found} <= expected


def test_wide_column_beyond_every_strap(wide):
    # a VSS strap 40 um outside the pitch leaves the grid's straps from 24.5 um on, past every column
    row, straps, columns = wide
    with pytest.raises(RailError, match="wide at 0 um from a tap column, N, VSS rail: the column at 1.4 um has no "
                                        "strap on its left"):
        cases(columns, row, [("VSS", 40.5, 40.5), straps[1]])


def test_wide_sites_off_the_pitch(wide):
    row, straps, columns = wide
    with pytest.raises(RailError, match="the column pitch of 4 um is not a whole number of 0.48 um sites"):
        cases(columns, dataclasses.replace(row, site_width=0.48), straps)


def test_offsets(template):
    found = offsets(template)
    assert (len(found), found[0], found[1], found[-1]) == (75, 0.0, 0.48, 35.52)


def test_wide_summary(wide):
    row, straps, columns = wide
    written = summary("rails", columns, cases(columns, row, straps), row, straps)
    assert (written["fit"], written["offsets"], written["share"]) == ("wide", 4, pytest.approx(1.25))

    # the grid counts from a tap column's left edge, as the offsets do
    assert written["straps"] == [{"net": "VSS", "left": 0.5, "right": 0.5}, {"net": "VDD", "left": 2.5, "right": 2.5}]
    lone = [case for case in written["cases"] if (case["placement"], case["orientation"], case["net"])
            == ("lone", "FN", "VSS")]
    assert lone[0]["offset"] == 0.0
    assert lone[0]["straps"] == [{"left": 0.5, "right": 0.5}, {"left": 4.5, "right": 4.5}]


# the layout reader on small drawn cells
WIDTH, HEIGHT = 9.6, 5.04


def box(db, left, bottom, right, top):
    return db.Box(*(round(value * 1000) for value in (left, bottom, right, top)))


def draw(path, template, change=None):
    """A cell of sources at 2, 4 and 6 um and drains at 3 um (Y) and 5 um, on both rails."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    shapes = {name: top.shapes(layout.layer(*LAYERS[name]))
              for name in ("Metal1", "Metal1.text", "prBoundary", "Activ", "GatPoly")}
    half = template.rail_width / 2
    n_low, n_high = template.nmos_band
    p_low, p_high = template.pmos_band
    parts = {
        "boundary": [("prBoundary", (0, 0, WIDTH, HEIGHT))],
        "rails": [("Metal1", (0, -half, WIDTH, half)), ("Metal1", (0, HEIGHT - half, WIDTH, HEIGHT + half))],
        "sources": [("Metal1", (x - 0.08, 0, x + 0.08, n_high)) for x in (2.0, 4.0, 6.0)]
        + [("Metal1", (x - 0.08, p_low, x + 0.08, HEIGHT)) for x in (2.0, 4.0, 6.0)],
        "drains": [("Metal1", (2.92, n_low, 3.08, p_high)), ("Metal1", (4.92, n_low, 5.08, n_high)),
                   ("Metal1", (4.92, p_low, 5.08, p_high))],
        "labels": [("VSS", 4.8, 0.0), ("VDD", 4.8, HEIGHT), ("Y", 3.0, 1.8)],
        "devices": [],
    }
    if change:
        change(parts)
    for name, corners in parts["boundary"] + parts["rails"] + parts["sources"] + parts["drains"] + parts["devices"]:
        shapes[name].insert(box(db, *corners))
    for text, x, y in parts["labels"]:
        shapes["Metal1.text"].insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
    layout.write(str(path))
    return path


def test_read_small(tmp_path, template):
    columns = read(draw(tmp_path / "small.gds", template), "small", "Y", template)
    assert columns.width == WIDTH
    assert columns.sources == {"VSS": [2.0, 4.0, 6.0], "VDD": [2.0, 4.0, 6.0]}

    # the sources either side of the drain of Y at 3 um; the one at 6 um has the drain at 5 um only
    assert columns.drawing == {"VSS": [2.0, 4.0], "VDD": [2.0, 4.0]}


def output_in_two_pieces(parts):
    parts["labels"].append(("Y", 5.0, 0.8))


def test_read_output_in_pieces(tmp_path, template):
    # an output bar cut and bridged in Metal2 has a label on each piece; the lower drain at 5 um joins Y
    columns = read(draw(tmp_path / "small.gds", template, output_in_two_pieces), "small", "Y", template)
    assert columns.drawing == {"VSS": [2.0, 4.0, 6.0], "VDD": [2.0, 4.0]}


def tie_beside_drain(parts):
    parts["devices"].append(("Activ", (3.76, 0.44, 4.24, 1.17)))


def source_beside_drain(parts):
    parts["devices"] += [("Activ", (1.76, 0.44, 4.24, 1.17)), ("GatPoly", (2.3, 0.3, 2.7, 1.3))]


@pytest.mark.parametrize("change, vss", [(tie_beside_drain, [2.0]), (source_beside_drain, [2.0, 4.0])],
                         ids=["tie", "gated Activ"])
def test_read_skips_ties(tmp_path, template, change, vss):
    # Activ that no GatPoly crosses is a tie, whose column joins the rail but draws no source current
    columns = read(draw(tmp_path / "small.gds", template, change), "small", "Y", template)
    assert columns.drawing == {"VSS": vss, "VDD": [2.0, 4.0]}
    assert columns.sources["VSS"] == [2.0, 4.0, 6.0]


def label_twice(parts):
    parts["labels"].append(("VSS", 7.0, 0.0))


def no_label(parts):
    parts["labels"] = [label for label in parts["labels"] if label[0] != "VDD"]


def label_off_metal(parts):
    parts["labels"][2] = ("Y", 8.5, 1.8)


def label_off_rail(parts):
    parts["labels"][0] = ("VSS", 2.0, 0.6)


def short_rail(parts):
    parts["rails"][0] = ("Metal1", (0, -0.22, WIDTH - 1.0, 0.22))


def column_outside(parts):
    parts["rails"][0] = ("Metal1", (-1.0, -0.22, WIDTH, 0.22))
    parts["sources"].append(("Metal1", (-0.58, 0, -0.42, 1.17)))


def column_far_outside(parts):
    parts["rails"][0] = ("Metal1", (-20.0, -0.22, WIDTH, 0.22))
    parts["sources"].append(("Metal1", (-19.58, 0, -19.42, 1.17)))


def no_output_drain(parts):
    parts["drains"][0] = ("Metal1", (2.92, 2.41, 3.08, 4.60))
    parts["labels"][2] = ("Y", 3.0, 3.0)


def no_boundary(parts):
    parts["boundary"] = []


def moved_boundary(parts):
    parts["boundary"] = [("prBoundary", (0.48, 0, WIDTH, HEIGHT))]


def no_column(parts):
    parts["sources"] = [source for source in parts["sources"] if source[1][1] != 0]


@pytest.mark.parametrize("change, message", [
    (label_twice, "small has 2 Metal1 labels VSS; the rail model needs one"),
    (no_label, "small has 0 Metal1 labels VDD; the rail model needs one"),
    (label_off_metal, "the label Y of small stands on no Metal1"),
    (label_off_rail, "the label VSS of small is not on the bottom or top rail"),
    (short_rail, "the VSS rail of small does not run the cell's width"),
    (column_outside, "a VSS column of small at -0.5 um lies outside the cell"),
    (column_far_outside, "a VSS column of small at -19.5 um lies outside the cell"),
    (no_output_drain, "no VSS column of small stands beside a drain column of Y"),
    (no_column, "no column of small reaches its VSS rail"),
    (no_boundary, "small has no prBoundary"),
    (moved_boundary, "small's prBoundary must start at the origin"),
], ids=["label twice", "no label", "label off metal", "label off the rail", "short rail", "column outside", "column far outside",
        "no source beside the output", "no column", "no boundary", "moved boundary"])
def test_read_bad_layout(tmp_path, template, change, message):
    path = draw(tmp_path / "small.gds", template, change)
    with pytest.raises(RailError, match=message):
        read(path, "small", "Y", template)


def test_read_missing(tmp_path, template):
    with pytest.raises(RailError, match="no layout .*small.gds"):
        read(tmp_path / "small.gds", "small", "Y", template)


def test_read_not_a_layout(tmp_path, template):
    path = tmp_path / "small.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RailError, match="cannot read the layout"):
        read(path, "small", "Y", template)


def test_read_wrong_cell(tmp_path, template):
    path = draw(tmp_path / "small.gds", template)
    with pytest.raises(RailError, match="has no cell other"):
        read(path, "other", "Y", template)


# the buffers as built
def built(root, template, cell):
    path = root / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(root)} is missing; run `make layout` first")
    return read(path, cell, "Y", template)


@pytest.fixture(scope="module")
def buffer_columns(root, template):
    return built(root, template, BUFFER)


def test_buffer_columns(buffer_columns):
    assert buffer_columns.width == 34.56
    for net in ("VSS", "VDD"):
        assert len(buffer_columns.sources[net]) == 20
        drawing = buffer_columns.drawing[net]
        assert len(drawing) == 14
        assert drawing[0] == pytest.approx(11.725)
        assert drawing[-1] == pytest.approx(33.305)
        steps = {round(second - first, 6) for first, second in zip(drawing, drawing[1:])}
        assert steps == {1.66}


def test_buffer_lone_n(buffer_columns, template):
    found = cases(buffer_columns, template)

    # the VSS straps stand over 16.08 to 16.88 um from the cell's left edge and 36 um either side;
    # N: the 10 columns from 18.365 to 33.305 um lie between 16.88 and 52.08 um (35.2 um of rail),
    # with a mean of 25.835 um, so the piece beside the strap carries
    # 10 * (52.08 - 25.835) / 35.2 / 14 = 0.53257 of the supply current
    case = find(found, "lone", "N", "VSS")
    assert (case.left, case.right) == (16.88, 18.365)
    assert case.share == pytest.approx(10 * (52.08 - 25.835) / 35.2 / 14, rel=1e-9)
    assert case.share == pytest.approx(0.53257, abs=1e-5)

    # FN: 9 columns from 1.255 to 14.535 um lie between -19.12 and 16.08 um, mean 7.895 um, so the piece
    # left of the strap carries 9 * (7.895 + 19.12) / 35.2 / 14 = 0.49337
    case = find(found, "lone", "FN", "VSS")
    assert (case.left, case.right) == (14.535, 16.08)
    assert case.share == pytest.approx(0.49337, abs=1e-5)


def test_buffer_row(buffer_columns, template):
    found = cases(buffer_columns, template)

    # a neighbour in FN to the right puts 9 columns, 37.255 to 50.535 um (mean 43.895 um), before the next
    # VSS strap at 52.08 um; they add 9 * (52.08 - 43.895) / 35.2 / 14 = 0.14948 to the lone cell's 0.53257
    case = find(found, "row", "N", "VSS")
    assert (case.left, case.right) == (16.88, 18.365)
    assert case.share == pytest.approx(0.53257 + 0.14948, abs=1e-5)

    # in FN beside two in N, the same load falls on the left neighbour's piece from its strap at -19.12 um to
    # its first column at -36 + 18.365 um; the gap-filling cell is judged over every piece of the three straps
    case = find(found, "row", "FN", "VSS")
    assert (case.left, case.right, case.neighbours, case.offset) == (-19.12, -17.635, ("N", "N"), 1.44)
    assert case.share == pytest.approx(0.53257 + 0.14948, abs=1e-5)


@pytest.fixture(scope="module")
def dual_columns(root, template):
    return built(root, template, DUAL)


def test_dual_columns(dual_columns):
    # the tie columns at both ends and inside are no sources; the one at 58.205 um stands beside a drain of Y
    assert dual_columns.width == 59.04
    for net in ("VSS", "VDD"):
        drawing = dual_columns.drawing[net]
        assert len(drawing) == 14
        assert (drawing[0], drawing[-1]) == (pytest.approx(35.195), pytest.approx(56.775))
        assert 58.205 in dual_columns.sources[net]


def test_dual_lone_n(dual_columns, template):
    found = cases(dual_columns, template)
    assert len(found) == 8

    # at 19.2 um from a tap column the VSS strap stands over 34.32 to 35.12 um from the cell's left edge, just
    # left of the first column at 35.195 um, and the next one at 70.32 um lies past the cell; the 14 columns
    # (mean 45.985 um) then take (70.32 - 45.985) / 35.2 = 0.69134 through 35.12 to 35.195 um
    case = find(found, "lone", "N", "VSS")
    assert (case.offset, case.left, case.right, case.straps) == (19.2, 35.12, 35.195, ((34.32, 35.12),))
    assert case.share == pytest.approx((70.32 - 45.985) / 35.2, rel=1e-9)
