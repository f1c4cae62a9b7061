import pytest

from tehvrow import cells, layout

LOGIC = ["tehvrow_inv_x1", "tehvrow_inv_x2", "tehvrow_inv_x4", "tehvrow_inv_x8", "tehvrow_buf_tp", "tehvrow_buf_dp",
         "tehvrow_buf_fb"]
# fingers and sites of the inverters drawn by Cell.inverter
DRIVES = {"tehvrow_inv_x2": (2, 5), "tehvrow_inv_x4": (4, 8), "tehvrow_inv_x8": (8, 15)}


def boxes(top, index):
    return sorted((shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top)
                  for shape in top.shapes(index).each())


def pin_layers(gds):
    """Every pin-purpose layer of a written cell as (layer, datatype) to its polygons, and the Metal1 labels."""
    drawn, top = layout.read(gds, gds.stem)
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if info.datatype == layout.PIN_PURPOSE and top.shapes(index).size():
            found[(info.layer, info.datatype)] = [shape.polygon for shape in top.shapes(index).each()]
    labels = {}
    for shape in top.shapes(drawn.find_layer(*layout.LAYERS["Metal1.text"])).each():
        labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found, labels


def test_stray_pin_shapes_dropped(template, tmp_path):
    cell = layout.Cell("tehvrow_strays", 6, template)
    cell.frame()
    cell.pin("A", 0.5, 1.5, 0.8, 2.5)
    cell.box("Metal1", 0.5, 1.5, 0.8, 2.5)

    # a terminal as the PCells mark it, one under an inner net's label and one on GatPoly
    cell.box("Metal1.pin", 1.5, 0.5, 1.7, 4.5)
    cell.box("Metal1.pin", 2.2, 1.5, 2.5, 2.5)
    cell.top.shapes(cell.layers["Metal1.text"]).insert(cell.db.Text("N1", cell.db.Trans(2350, 2000)))
    gat_pin = cell.layout.layer(5, layout.PIN_PURPOSE)
    cell.top.shapes(gat_pin).insert(cell.db.Box(1000, 1000, 1300, 1300))

    written = cell.write(tmp_path / "tehvrow_strays.gds")
    found, labels = pin_layers(written)
    assert list(found) == [layout.LAYERS["Metal1.pin"]]
    drawn, top = layout.read(written, "tehvrow_strays")
    assert boxes(top, drawn.find_layer(*layout.LAYERS["Metal1.pin"])) == [
        (0, -220, 2880, 220), (0, 4820, 2880, 5260), (500, 1500, 800, 2500)]
    assert sorted(labels) == ["A", "N1", "VDD", "VSS"]


def test_pin_under_port_label_kept(template, tmp_path):
    cell = layout.Cell("tehvrow_kept", 6, template)
    cell.frame()
    cell.pin("Y", 1.0, 1.0, 1.4, 4.0)
    cell.box("Metal1.pin", 1.1, 2.0, 1.3, 3.0)
    drawn, top = layout.read(cell.write(tmp_path / "tehvrow_kept.gds"), "tehvrow_kept")
    assert (1100, 2000, 1300, 3000) in boxes(top, drawn.find_layer(*layout.LAYERS["Metal1.pin"]))


def test_label_on_the_pin_edge(template, tmp_path):
    cell = layout.Cell("tehvrow_edge", 6, template)
    cell.frame()
    cell.box("Metal1.pin", 1.0, 1.0, 1.4, 4.0)
    cell.ports.append("A")
    cell.top.shapes(cell.layers["Metal1.text"]).insert(cell.db.Text("A", cell.db.Trans(1400, 2000)))
    cell.box("Metal1.pin", 1.41, 1.0, 1.8, 4.0)
    drawn, top = layout.read(cell.write(tmp_path / "tehvrow_edge.gds"), "tehvrow_edge")
    assert (1000, 1000, 1400, 4000) in boxes(top, drawn.find_layer(*layout.LAYERS["Metal1.pin"]))
    assert (1410, 1000, 1800, 4000) not in boxes(top, drawn.find_layer(*layout.LAYERS["Metal1.pin"]))


@pytest.mark.parametrize("name", LOGIC)
def test_drawn_cells_pin_only_their_ports(draw, name):
    found, labels = pin_layers(draw(name))
    ports = {pin for pin, _ in cells.load(name).pins}
    assert list(found) == [layout.LAYERS["Metal1.pin"]], f"{name} has pin shapes on {sorted(found)}"
    carried = set()
    for polygon in found[layout.LAYERS["Metal1.pin"]]:
        names = {label for label in ports for point in labels.get(label, []) if polygon.inside(point)}
        assert names, f"{name}: pin shape {polygon.bbox()} carries no port label"
        carried |= names
    assert carried == ports


@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_feed(template, side):
    import klayout.db as db
    cell = layout.Cell("tehvrow_feed", 6, template)
    landing, via = cell.gate_feed(1.5, 1.35, via=side)

    def boxes(name):
        return [shape.box for shape in cell.top.shapes(cell.layers[name]).each()]

    r = template.rules
    cuts = boxes("Cont")
    assert len(cuts) == 2 and all(round(box.width() / 1000, 3) == r["Cnt.a"] for box in cuts)
    assert min(abs(a.left - b.right) for a in cuts for b in cuts if a != b) / 1000 == pytest.approx(r["Cnt.b"])
    [cut] = boxes("Via1")
    metal = db.Box(*(layout.um(value) for value in landing))
    assert all(metal.contains(box.p1) and metal.contains(box.p2) for box in cuts + [cut])
    assert (cut.center().x < min(box.left for box in cuts)) == (side == "left")
    assert landing[3] - landing[1] == pytest.approx(r["V1.a"] + 2 * r["V1.c"])
    assert (via[0], via[1]) == pytest.approx((cut.center().x / 1000, cut.center().y / 1000))
    assert boxes("Metal2") and boxes("GatPoly")


@pytest.mark.parametrize("name", DRIVES)
def test_inverter_gate_bar(draw, template, name):
    import klayout.db as db
    fingers, sites = DRIVES[name]
    drawn, top = layout.read(draw(name), name)

    def region(layer):
        return db.Region(top.begin_shapes_rec(drawn.find_layer(*layout.LAYERS[layer]))).merged()

    width = region("prBoundary").bbox().width()
    assert width == round(sites * template.site_width * 1000)
    activ, poly, cuts = region("Activ"), region("GatPoly"), region("Cont")
    assert min(activ.bbox().left, width - activ.bbox().right) >= round(template.activ_margin * 1000)

    # one poly shape joins every gate, and the A landing holds two rows of contacts on it
    assert poly.count() == 1
    assert (poly & activ).count() == 2 * fingers
    [landing] = [polygon for polygon in region("Metal1.pin").each()
                 if polygon.bbox().bottom > round(template.nmos_band[1] * 1000)
                 and polygon.bbox().top < round(template.pmos_band[0] * 1000)]
    feed = (cuts & poly).not_interacting(activ) & db.Region(landing)
    assert feed.count() == 6
    assert len({box.bottom for box in (cut.bbox() for cut in feed.each())}) == 2


@pytest.mark.parametrize("name", DRIVES)
def test_inverter_fewest_sites(template, name):
    fingers, sites = DRIVES[name]
    with pytest.raises(ValueError, match=f"{fingers} fingers leave less than 0.105 um"):
        layout.Cell(name, sites - 1, template).inverter(fingers)


def test_inverter_needs_two_fingers(template):
    with pytest.raises(ValueError, match="two fingers or more, not 1"):
        layout.Cell("tehvrow_one", 3, template).inverter(1)
