import pytest

from tehvrow import showcase
from tehvrow.showcase import ShowcaseError

TAP = "tehvrow_tap"
SMALL = {TAP: 3, "inv": 3, "fill": 1}
KINDS = {"tehvrow_inv_x1": "inverter", "tehvrow_tiehi": "tie", TAP: "tap", "tehvrow_fill_x1": "fill"}


def covers(segments, widths, gap):
    return showcase.shown_pairs(segments, TAP) >= showcase.wanted_pairs(widths, TAP, gap)


def test_pack_small():
    segments = showcase.pack(SMALL, TAP, 8, slots=4, trials=50)
    assert covers(segments, SMALL, 8)
    assert all(sum(SMALL[cell] for cell in segment) == 8 for segment in segments)


def test_pack_is_seeded():
    assert showcase.pack(SMALL, TAP, 8, slots=4, trials=20) == showcase.pack(SMALL, TAP, 8, slots=4, trials=20)


def sequences(widths, gap):
    """Every sequence of cells that fills a gap exactly."""
    found = []

    def extend(cells, room):
        if room == 0:
            found.append(cells)
        for cell, width in sorted(widths.items()):
            if width <= room:
                extend(cells + [cell], room - width)

    extend([], gap)
    return found


def test_pack_one_slot_short():
    # no single gap of eight sites shows the nine pairs, as the enumeration shows, and two do
    every = sequences(SMALL, 8)
    assert not any(covers([cells], SMALL, 8) for cells in every)
    segments = showcase.pack(SMALL, TAP, 8, slots=2, trials=200)
    assert len(segments) == 2 and covers(segments, SMALL, 8)
    with pytest.raises(ShowcaseError, match="no packing of every pair into 1 gaps of 8 sites"):
        showcase.pack(SMALL, TAP, 8, slots=1, trials=200)


def test_pack_needs_the_tap():
    with pytest.raises(ShowcaseError, match="tap cell tehvrow_tap is not among the cells"):
        showcase.pack({"inv": 3}, TAP, 8)


def test_pack_no_cell_fits():
    with pytest.raises(ShowcaseError, match="no cell fits in the last 1 sites"):
        showcase.pack({TAP: 3, "inv": 3}, TAP, 7, trials=1)


def test_real_library(root):
    t = showcase.template_table.load()
    gap = t.sites(t.tap_gap)
    widths = showcase.narrow_cells(root / "views" / "lef", gap)
    assert "tehvrow_buf_tp" not in widths and "tehvrow_buf_dp" not in widths
    segments = showcase.pack(widths, TAP, gap)
    assert covers(segments, widths, gap)
    assert all(sum(widths[cell] for cell in segment) == gap for segment in segments)

    # the bound: every cell shows one pair to its right, so each must stand once for each cell
    least = sum(len(widths) * width for cell, width in widths.items() if cell != TAP)
    assert least > (showcase.SLOTS - 1) * gap
    with pytest.raises(ShowcaseError, match=f"into {showcase.SLOTS - 1} gaps"):
        showcase.pack(widths, TAP, gap, slots=showcase.SLOTS - 1, trials=20)


def test_committed_netlist(root):
    text, _ = showcase.netlist()
    assert (root / "flow" / "row_block" / "row_block.v").read_text() == text, \
        "flow/row_block/row_block.v differs from python -m tehvrow.showcase; write it again"


def test_narrow_cells_missing_tap(tmp_path, root):
    source = root / "views" / "lef" / "tehvrow_inv_x1.lef"
    (tmp_path / "tehvrow_inv_x1.lef").write_text(source.read_text())
    with pytest.raises(ShowcaseError, match="no LEF of the tap cell tehvrow_tap"):
        showcase.narrow_cells(tmp_path, 72)


def test_narrow_cells_garbled(tmp_path, root):
    (tmp_path / "tehvrow_tap.lef").write_text((root / "views" / "lef" / "tehvrow_tap.lef").read_text())
    (tmp_path / "tehvrow_inv_x1.lef").write_text("MACRO tehvrow_inv_x1\n  SIZE 1.44 ;\nEND tehvrow_inv_x1\n")
    with pytest.raises(ShowcaseError):
        showcase.narrow_cells(tmp_path, 72)


def test_narrow_cells_width_at_half_the_gap(tmp_path, root):
    (tmp_path / "tehvrow_tap.lef").write_text((root / "views" / "lef" / "tehvrow_tap.lef").read_text())
    (tmp_path / "tehvrow_inv_x1.lef").write_text((root / "views" / "lef" / "tehvrow_inv_x1.lef").read_text())
    (tmp_path / "tehvrow_fill_x4.lef").write_text((root / "views" / "lef" / "tehvrow_fill_x4.lef").read_text())
    assert showcase.narrow_cells(tmp_path, 8) == {TAP: 3, "tehvrow_fill_x4": 4, "tehvrow_inv_x1": 3}
    assert showcase.narrow_cells(tmp_path, 7) == {TAP: 3, "tehvrow_inv_x1": 3}
    with pytest.raises(ShowcaseError, match="tap cell tehvrow_tap is wider than half of a gap of 5 sites"):
        showcase.narrow_cells(tmp_path, 5)


def test_lines_tie_starts_a_piece():
    segments = [["tehvrow_inv_x1", "tehvrow_fill_x1", "tehvrow_tiehi", "tehvrow_inv_x1", TAP, "tehvrow_inv_x1"]]
    lines = showcase.showcase_lines("sc", segments, KINDS, "in0", "end")
    assert lines == [
        "  wire sc_0_y, sc_2_y, sc_3_y;",
        "  tehvrow_inv_x1 sc_0 (.A(in0), .Y(sc_0_y));",
        "  tehvrow_fill_x1 sc_1 ();",
        "  tehvrow_tiehi sc_2 (.Y(sc_2_y));",
        "  tehvrow_inv_x1 sc_3 (.A(sc_2_y), .Y(sc_3_y));",
        "  tehvrow_tap sc_4 ();",
        "  tehvrow_inv_x1 sc_5 (.A(sc_3_y), .Y(end));",
    ]


def test_lines_tie_at_the_end_drives_the_sink():
    lines = showcase.showcase_lines("sc", [["tehvrow_inv_x1", "tehvrow_tiehi"]], KINDS, "in0", "end")
    assert lines[-1] == "  tehvrow_tiehi sc_1 (.Y(end));"


def test_lines_tie_first():
    with pytest.raises(ShowcaseError, match="must begin its logic with an inverter"):
        showcase.showcase_lines("sc", [[TAP, "tehvrow_tiehi", "tehvrow_inv_x1"]], KINDS, "in0", "end")


def test_inverter_first_order():
    first = [TAP, "tehvrow_tiehi", "tehvrow_inv_x1"]
    second = ["tehvrow_fill_x1", "tehvrow_inv_x1", "tehvrow_tiehi"]
    assert showcase.inverter_first([first, second], KINDS) == [second, first]
    assert showcase.inverter_first([second, first], KINDS) == [second, first]
    with pytest.raises(ShowcaseError, match="no gap of the showcase begins its logic with an inverter"):
        showcase.inverter_first([first], KINDS)
