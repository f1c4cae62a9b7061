import pytest

from tehvrow import layout


def centres(spans):
    return [round((left + right) / 2, 3) for left, right in spans]


def test_tap_has_one_tie_of_each_kind(draw, template):
    found = layout.ties(draw("tehvrow_tap"), "tehvrow_tap", template)
    middle = round(template.tap_width / 2, 3)
    assert centres(found["substrate"]) == [middle]
    assert centres(found["well"]) == [middle]
    assert [right - left for left, right in found["substrate"]] == [pytest.approx(template.tie_width)]


def test_tapless_cells_have_none(draw, template):
    for cell in ("tehvrow_inv_x1", "tehvrow_buf_tp", "tehvrow_tiehi", "tehvrow_tielo"):
        assert layout.ties(draw(cell), cell, template) == {"substrate": [], "well": []}


def test_dual_path_buffer_ties_reach_every_activ(draw, template):
    cell = "tehvrow_buf_dp"
    gds = draw(cell)
    found = layout.ties(gds, cell, template)
    width = 107 * template.site_width
    reach = template.rules["LU.a"]
    for kind in ("substrate", "well"):
        middles = centres(found[kind])
        assert len(middles) == 3, kind

        # a tie at each end, so that the cell can take a tap column's place
        assert middles[0] < template.tap_width and width - middles[-1] < template.tap_width
        assert all(right - left <= 2 * reach for left, right in zip(middles, middles[1:]))


def test_missing_layout(tmp_path, template):
    with pytest.raises(layout.LayoutError, match="no layout"):
        layout.ties(tmp_path / "nothing.gds", "tehvrow_tap", template)


def test_wrong_cell(draw, template):
    with pytest.raises(layout.LayoutError, match="has no cell tehvrow_buf_tp"):
        layout.ties(draw("tehvrow_tap"), "tehvrow_buf_tp", template)
