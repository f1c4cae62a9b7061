import pytest

from tehvrow import layout as layout_file
from tehvrow.studies import drive
from tehvrow.studies.drive import Rail, Strap

CELL = "tehvrow_buf_tp"


@pytest.fixture(scope="module")
def drawn(root):
    import klayout.db as db
    try:
        layout, top = layout_file.read(root / "build" / "gds" / f"{CELL}.gds", CELL)
    except layout_file.LayoutError as error:
        pytest.fail(f"{error}; run `make layout` first")

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layout_file.LAYERS[name]))).merged()

    def net(label):
        texts = [shape.text for shape in top.shapes(layout.layer(*layout_file.LAYERS["Metal1.text"])).each()
                 if shape.is_text()]
        found = [text.trans.disp for text in texts if text.string == label]
        assert found, f"{CELL} has no label {label}"
        probes = db.Region()
        for point in found:
            probes.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return region("Metal1").interacting(probes)

    def band(low, high):
        return db.Region(db.Box(-10000, round(low * 1000), 100000, round(high * 1000)))

    return db, region, net, band


@pytest.fixture(scope="module")
def conductors(root):
    try:
        return drive.straps(root / "cells" / CELL / "straps.toml",
                            drive.densities(root / "tech" / "current_density.toml"))
    except drive.DriveError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def straps(conductors):
    return {strap.name: strap for strap in conductors if isinstance(strap, Strap)}


def test_output_columns(drawn, straps, template):
    db, region, net, band = drawn
    output = net("Y")
    columns = list((output & band(*template.nmos_band)).each())
    assert len(columns) == straps["drain straps of stage 4"].paths == 14
    for column in columns:
        assert column.bbox().width() / 1000 == pytest.approx(straps["drain straps of stage 4"].width)

    contacts = region("Cont") & output
    assert (contacts & band(*template.nmos_band)).count() == straps["NMOS drain contacts of stage 4"].paths == 28
    assert (contacts & band(*template.pmos_band)).count() == 84


def test_output_bar(drawn, straps, template):
    db, region, net, band = drawn
    gap = net("Y") & band(template.nmos_band[1], template.pmos_band[0])

    # a slice over the last source column, where no drain strap crosses the bar
    last = max((net("VSS") & band(*template.nmos_band)).each(), key=lambda polygon: polygon.bbox().left).bbox()
    middle = last.center().x
    bar = gap & db.Region(db.Box(middle - 10, -10000, middle + 10, 10000))
    assert bar.count() == 1
    assert bar.bbox().height() / 1000 == pytest.approx(straps["output bar Y"].width)


def test_source_columns(drawn, straps, template):
    db, region, net, band = drawn
    pitch = template.gate_length + 2 * template.rules["Cnt.f"] + template.rules["Cnt.a"]
    nmos = band(*template.nmos_band)
    first = min(polygon.bbox().left for polygon in (region("Cont") & net("Y") & nmos).each()) / 1000
    right = db.Region(db.Box(round((first - pitch - 0.1) * 1000), -10000, 100000, 10000))
    sources = net("VSS") & nmos & right
    assert sources.count() == straps["source straps of stage 4"].paths == 14
    for column in sources.each():
        assert column.bbox().width() / 1000 == pytest.approx(straps["source straps of stage 4"].width)
    assert (region("Cont") & sources).count() == straps["NMOS source contacts of stage 4"].paths == 28


def test_rails(conductors, template):
    [rail] = [conductor for conductor in conductors if isinstance(conductor, Rail)]
    assert rail.width == template.rail_width


def test_fills_the_tap_gap(root, template):
    from tehvrow import cells
    width, height = cells.lef_size(root / "views" / "lef" / f"{CELL}.lef")
    assert width == pytest.approx(template.tap_gap)
    assert height == pytest.approx(template.height)


def test_block_feeds_rails_over_the_buffer(root, template):
    from tehvrow import block
    path = root / "build" / "row_block" / "6_final.def"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(root)} is missing; run `make row-block` first")
    grid = block.power_grid(path)
    assert set(grid.straps) == {"VDD", "VSS"}
    design = block.read_def(path)
    assert design.dbu == grid.dbu
    buffers = [c for c in design.components if c.master == CELL]
    assert len(buffers) == 2
    width, height = round(template.tap_gap * grid.dbu), round(template.height * grid.dbu)

    # each rail of each buffer meets a strap of its net, through a Via1 inside the buffer
    for buffer in buffers:
        fed = {(net, y) for net, x, y in grid.vias
               if buffer.x < x < buffer.x + width and y in (buffer.y, buffer.y + height)}
        assert len(fed) == 2 and {net for net, _ in fed} == {"VDD", "VSS"}, f"{buffer.name}: {sorted(fed)}"
