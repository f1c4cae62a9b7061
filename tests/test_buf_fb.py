import importlib.util

import pytest

from tehvrow import layout

CELL = "tehvrow_buf_fb"


@pytest.fixture(scope="module")
def sizes(root):
    path = root / "cells" / CELL / "layout.py"
    spec = importlib.util.spec_from_file_location("buf_fb_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.FINGERS


@pytest.fixture(scope="module")
def drawn(draw):
    import klayout.db as db
    gds = draw(CELL)
    top_layout, top = layout.read(gds, CELL)

    def region(name):
        return db.Region(top.begin_shapes_rec(top_layout.find_layer(*layout.LAYERS[name]))).merged()

    labels = {}
    for shape in top.shapes(top_layout.find_layer(*layout.LAYERS["Metal1.text"])).each():
        labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return db, gds, region, labels


def feeds(db, region, bar):
    """Contacts on one poly bar outside Activ, grouped into feed points: a count for each point, left to right."""
    cuts = (region("Cont") & db.Region(bar)).not_interacting(region("Activ"))
    groups = cuts.sized(100).merged()
    points = sorted(groups.each(), key=lambda group: group.bbox().left)
    return [(cuts & db.Region(group)).count() for group in points], [group.bbox() for group in points]


def test_probe_labels_on_metal(drawn):
    db, _, region, labels = drawn
    metal = region("Metal1")
    for net in ("N2", "N3"):
        assert len(labels.get(net, [])) == 1, f"{CELL} needs one {net} label in its top cell"
        [point] = labels[net]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert metal.interacting(probe).count() == 1, f"the {net} label lies on no Metal1"


def test_wide_gates_fed_at_several_points(drawn, sizes):
    db, _, region, _ = drawn
    poly, activ = region("GatPoly"), region("Activ")
    n1 = sizes["MNANDP1"] + sizes["MNORP1"] + sizes["MNORN1"] + sizes["MNANDN1"]
    bars = {}
    for bar in poly.each():
        fingers = (db.Region(bar) & activ).count()
        if fingers >= 9:
            bars.setdefault(fingers, []).append(bar)
    assert sorted(bars) == sorted({n1, sizes["M1"]})
    assert len(bars[sizes["M1"]]) == 2 and len(bars[n1]) == 1

    # N1 along its bar, the output bars at both ends
    counts, _ = feeds(db, region, bars[n1][0])
    assert len(counts) >= 3 and min(counts) >= 2
    for bar in bars[sizes["M1"]]:
        counts, points = feeds(db, region, bar)
        gates = db.Region(bar) & activ
        assert counts == [2, 2]
        assert points[0].right < gates.bbox().left and points[-1].left > gates.bbox().right


def test_ties_reach_every_activ(drawn, template):
    db, gds, region, _ = drawn
    spans = layout.ties(gds, CELL, template)
    devices = region("Activ").interacting(region("GatPoly"))
    bands = {"substrate": (template.nmos_band, template.rules["LU.b"]),
             "well": (template.pmos_band, template.rules["LU.a"])}
    for kind, ((low, high), reach) in bands.items():
        ties = spans[kind]
        assert len(ties) >= 2

        # the farthest point of an Activ from a tie is one of its ends or a midpoint between two ties
        for polygon in devices.each():
            box = polygon.bbox()
            if box.bottom < round(low * 1000) or box.top > round(high * 1000):
                continue
            left, right = box.left / 1000, box.right / 1000
            points = [left, right] + [min(max((a[1] + b[0]) / 2, left), right) for a, b in zip(ties, ties[1:])]
            worst = max(min(max(a - x, x - b, 0) for a, b in ties) for x in points)
            assert worst <= reach, f"{kind} tie {worst:.2f} um from Activ at {left:.2f}..{right:.2f}"
