import re

import pytest

from tehvrow import corners, paper_bench, spice
from tehvrow.studies import buffer_sweep
from tehvrow.studies.buffer_sweep import SweepError

# the written tables hold two cells at two loads and two edges
CELLS = ("tehvrow_buf_tp", "tehvrow_buf_dp")
LOADS = (1e-12, 2e-12)
EDGES = (0.5e-9, 1e-9)

SIGNOFF_LOG = ("build", "signoff", "tehvrow", "spec", "paper_bench_tp", "typ_3p30V_25C", "command.log")


def read_case(cases, name):
    return buffer_sweep.read_results(cases / "buffer_sweep" / name, CELLS, LOADS, EDGES)


def test_clean_table(cases):
    rows = read_case(cases, "clean.txt")
    assert len(rows) == 8
    row = rows[("tehvrow_buf_tp", 1.0, 0.5)]
    assert row["pdp_pj"] == pytest.approx(0.887581)
    assert row["delay_rise_ns"] < row["delay_fall_ns"]
    assert rows[("tehvrow_buf_dp", 2.0, 1.0)]["period_ns"] == 20


@pytest.mark.parametrize("name, message", [
    ("missing_point.txt", "has no row of tehvrow_buf_dp at 2 pF and 0.5 ns"),
    ("high_short.txt", "reaches 2.96 V and 0.32 V, not within 10% of both rails"),
    ("low_short.txt", "reaches 2.98 V and 0.34 V, not within 10% of both rails"),
    ("garbled.txt", "'1. 5' under power_mw is not a number"),
    ("short_row.txt", "has 11 fields, not 12"),
    ("repeated.txt", "repeats tehvrow_buf_tp at 1 pF and 0.5 ns"),
])
def test_bad_table_fails(cases, name, message):
    with pytest.raises(SweepError, match=re.escape(message)):
        read_case(cases, name)


def test_table_with_a_point_the_sweep_does_not_hold(cases):
    with pytest.raises(SweepError, match=re.escape("a row of tehvrow_buf_tp at 2 pF and 0.5 ns, which the sweep")):
        buffer_sweep.read_results(cases / "buffer_sweep" / "clean.txt", CELLS, (1e-12,), EDGES)


def test_missing_table(tmp_path):
    with pytest.raises(SweepError, match="no results table"):
        buffer_sweep.read_results(tmp_path / "none.txt")


def test_rail_margin_just_past_each_side():
    assert buffer_sweep.settled(2.971, 0.329, 3.3)
    assert not buffer_sweep.settled(2.969, 0.329, 3.3)
    assert not buffer_sweep.settled(2.971, 0.331, 3.3)


def test_unsettled_point_is_rerun_for_every_cell():
    rows = [{"cell": cell, "load_pf": 4.0, "edge_ns": edge, "high_v": high, "low_v": 0.0, "vdd_v": 3.3}
            for cell, edge, high in (("tehvrow_buf_tp", 5.0, 3.3), ("tehvrow_buf_dp", 5.0, 2.5),
                                     ("tehvrow_buf_tp", 2.0, 3.3), ("tehvrow_buf_dp", 2.0, 3.3))]
    assert buffer_sweep.unsettled(rows) == {(4.0, 5.0)}


def test_crossing_in_both_orders():
    xs = [1.0, 2.0, 4.0]
    upper, lower = [3.0, 2.0, 1.0], [1.0, 1.5, 2.0]
    assert buffer_sweep.crossings(xs, upper, lower) == [(pytest.approx(2.0 + 2 * 0.5 / 1.5), "below")]
    assert buffer_sweep.crossings(xs, lower, upper) == [(pytest.approx(2.0 + 2 * 0.5 / 1.5), "above")]
    assert buffer_sweep.crossings(xs, [2.0, 2.0, 2.0], [1.0, 1.0, 1.0]) == []
    assert buffer_sweep.crossing_words(xs, [1.0, 1.0, 1.0], [2.0, 2.0, 2.0], "pF") == \
        "no crossing, below over the whole range"
    with pytest.raises(SweepError, match="two or more points"):
        buffer_sweep.crossings([1.0], [1.0], [2.0])


def test_axis_decades_in_both_orders():
    assert buffer_sweep.decades([0.047, 3.2]) == (-2, 1)
    assert buffer_sweep.decades([3.2, 0.047]) == (-2, 1)
    assert buffer_sweep.decades([2.0, 3.0]) == (0, 1)
    with pytest.raises(SweepError, match="positive"):
        buffer_sweep.decades([0.0, 1.0])


def test_plots_are_svg_with_their_source(cases):
    rows = list(read_case(cases, "clean.txt").values())
    figures = buffer_sweep.plots(rows, CELLS, "written by the test", LOADS, EDGES)
    for text in figures.values():
        assert text.startswith("<!-- written by the test -->\n<svg ")
        assert text.rstrip().endswith("</svg>")
        assert all(cell in text for cell in CELLS)
    assert "longer period" not in figures["pdp_edge.svg"]

    # a point of the edge plot at a longer period gets an open marker
    for row in rows:
        if (row["cell"], row["load_pf"], row["edge_ns"]) == ("tehvrow_buf_dp", 1.0, 1.0):
            row["period_ns"] = 20.0
    figures = buffer_sweep.plots(rows, CELLS, "written by the test", LOADS, EDGES)
    assert "longer period" in figures["pdp_edge.svg"] and "longer period" not in figures["pdp_load.svg"]


def test_feedback_buffer_without_netlist_fails_before_any_run(root, tmp_path):
    typical = corners.typical(corners.load())
    (tmp_path / "tehvrow_buf_tp.spice").write_text((root / "build" / "extracted" / "tehvrow_buf_tp.spice").read_text())
    with pytest.raises(SweepError, match="no extracted netlist .*tehvrow_buf_fb.spice of tehvrow_buf_fb"):
        buffer_sweep.plan_jobs(("tehvrow_buf_tp", "tehvrow_buf_fb"), typical, tmp_path / "work", tmp_path)
    assert not list((tmp_path / "work").rglob("*.sp"))


def test_committed_report_is_complete(root):
    rows = buffer_sweep.read_results(root / "doc" / "reports" / "buffer_sweep.txt")
    assert len(rows) == len(buffer_sweep.CELLS) * len(buffer_sweep.LOADS) * len(buffer_sweep.EDGES)


def signoff_figures(root):
    """The typical-corner figures of sign-off's paper_bench_tp, or None where sign-off has not run it."""
    log = root.joinpath(*SIGNOFF_LOG)
    if not log.is_file():
        return None
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    missing = [name for name in buffer_sweep.FIGURES if name not in found]
    assert not missing, f"{log} prints no {missing[0]}"
    return {name: float(found[name]) for name in buffer_sweep.FIGURES}


def test_sweep_point_matches_the_paper_bench(root, tmp_path):
    cell = "tehvrow_buf_tp"
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; `make extract` writes it")
    rows, history = buffer_sweep.sweep((cell,), tmp_path / "sweep", 1, loads=(1e-12,), edges=(0.5e-9,))
    assert len(rows) == len(history) == 1 and rows[0]["period_ns"] == 10

    expected = signoff_figures(root)
    if expected is None:
        typical = corners.typical(corners.load())
        header = tmp_path / "header.spice"
        header.write_text(spice.header(typical.process, typical.vdd, typical.temperature))
        expected = paper_bench.run(cell, netlist, header, tmp_path / "bench", typical.vdd)

    # within 1 %, which a factor of 2 or the rise and fall swapped (5 % apart) would break
    for name in buffer_sweep.FIGURES:
        assert rows[0][name] == pytest.approx(expected[name], rel=0.01), name
    assert abs(expected["delay_fall_ns"] / expected["delay_rise_ns"] - 1) > 0.02


def crossing_rows(by_cell, loads, edges):
    """Table rows of PDP by cell, one value for each edge, the same at every load."""
    return [{"cell": cell, "load_pf": load * 1e12, "edge_ns": edge * 1e9, "pdp_pj": pdp}
            for cell, values in by_cell.items() for load in loads for edge, pdp in zip(edges, values)]


def test_crossing_notes_each_rival():
    loads, edges = [1e-12, 2e-12], [0.1e-9, 0.5e-9, 1e-9]
    rows = crossing_rows({"tehvrow_buf_tp": [1.0, 1.0, 1.0], "tehvrow_buf_dp": [2.0, 1.5, 1.2],
                          "tehvrow_buf_fb": [1.5, 0.5, 0.5]}, loads, edges)
    cells = ["tehvrow_buf_tp", "tehvrow_buf_dp", "tehvrow_buf_fb"]
    notes = buffer_sweep.crossing_notes(rows, cells, loads, edges)
    assert "dual-path PDP against tapered over edge at 1 pF: no crossing, above over the whole range" in notes
    assert "feedback PDP against tapered over edge at 1 pF: below at 0.3 ns" in notes
    assert "feedback PDP against tapered over load at 0.5 ns: no crossing, below over the whole range" in notes
    assert len(notes) == 2 * (len(loads) + len(edges))
    assert not any(note.startswith("feedback") for note in buffer_sweep.crossing_notes(rows, cells[:2], loads, edges))
    assert buffer_sweep.crossing_notes(rows, cells[1:], loads, edges) == []


def test_crossing_notes_missing_point():
    loads, edges = [1e-12, 2e-12], [0.1e-9, 0.5e-9]
    rows = crossing_rows({"tehvrow_buf_tp": [1.0, 1.0], "tehvrow_buf_fb": [1.0, 2.0]}, loads, edges)
    rows = [row for row in rows if not (row["cell"] == "tehvrow_buf_fb" and row["edge_ns"] == 0.5
                                        and row["load_pf"] == 2.0)]
    with pytest.raises(buffer_sweep.SweepError, match="no point"):
        buffer_sweep.crossing_notes(rows, ["tehvrow_buf_tp", "tehvrow_buf_fb"], loads, edges)
