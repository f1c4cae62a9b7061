import dataclasses

import pytest

from tehvrow import lef
from tehvrow.lef import LefError, abstract


@pytest.fixture
def case(cases):
    return cases / "lef"


@pytest.fixture
def symbol(case):
    return case / "simple_x1.sym"


def drawn(simple_cell, tmp_path, **changes):
    return simple_cell.draw(tmp_path / "simple_x1.gds", **changes)


def test_simple_cell(simple_cell, tmp_path, case, symbol, template):
    gds = drawn(simple_cell, tmp_path)
    assert abstract(gds, symbol, "simple_x1", template) == (case / "simple_x1.lef").read_text()


# pin class
def test_class_core(simple_cell, tmp_path, symbol, template):
    text = abstract(drawn(simple_cell, tmp_path), symbol, "simple_x1", template)
    assert "  CLASS CORE ;\n" in text


def test_class_spacer(simple_cell, tmp_path, case, template):
    gds = drawn(simple_cell, tmp_path, labels={"VDD": (0.72, 5.04), "VSS": (0.72, 0.0)})
    text = abstract(gds, case / "simple_rails.sym", "simple_x1", template)
    assert "  CLASS CORE SPACER ;\n" in text
    assert "RECT 0.240 1.800 0.560 2.600 ;" in text.split("  OBS\n")[1]


def test_class_welltap(simple_cell, tmp_path, case, template):
    gds = drawn(simple_cell, tmp_path, labels={"VDD": (0.72, 5.04), "VSS": (0.72, 0.0)})
    tap = dataclasses.replace(template, tap_cell="simple_x1")
    assert "  CLASS CORE WELLTAP ;\n" in abstract(gds, case / "simple_rails.sym", "simple_x1", tap)


# labels
@pytest.mark.parametrize("labels, message", [
    ({"A": (0.40, 2.20), "VDD": (0.72, 5.04), "VSS": (0.72, 0.0)}, "no label for pin Y of simple_x1"),
    ({"VDD": (0.72, 5.04), "VSS": (0.72, 0.0)}, "no label for pins A Y of simple_x1"),
    ({"A": (0.80, 1.20), "Y": (1.12, 2.50), "VDD": (0.72, 5.04), "VSS": (0.72, 0.0)},
     "label A at (0.800, 1.200) lies on no Metal1"),
    ({"A": (0.40, 2.20), "B": (0.44, 3.40), "Y": (1.12, 2.50), "VDD": (0.72, 5.04), "VSS": (0.72, 0.0)},
     "label B on Metal1 is not a pin of"),
], ids=["missing label", "two missing labels", "label on no metal", "label not a pin"])
def test_bad_labels(simple_cell, tmp_path, symbol, template, labels, message):
    gds = drawn(simple_cell, tmp_path, labels=labels)
    with pytest.raises(LefError) as error:
        abstract(gds, symbol, "simple_x1", template)
    assert message in str(error.value)


def test_inner_net_label(simple_cell, tmp_path, case, template):
    symbol = tmp_path / "simple_x1.sym"
    symbol.write_text((case / "simple_x1.sym").read_text())
    symbol.with_suffix(".sch").write_text("C {lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=B}\n")
    labels = {"A": (0.40, 2.20), "B": (0.44, 3.40), "Y": (1.12, 2.50), "VDD": (0.72, 5.04), "VSS": (0.72, 0.0)}
    gds = drawn(simple_cell, tmp_path, labels=labels)
    assert abstract(gds, symbol, "simple_x1", template) == (case / "simple_x1.lef").read_text()


def test_two_pins_on_one_piece(simple_cell, tmp_path, symbol, template):
    labels = {"A": (0.40, 2.20), "Y": (0.30, 2.00), "VDD": (0.72, 5.04), "VSS": (0.72, 0.0)}
    gds = drawn(simple_cell, tmp_path, labels=labels)
    with pytest.raises(LefError, match="pins A and Y share one piece of Metal1"):
        abstract(gds, symbol, "simple_x1", template)


def test_pin_labelled_twice(simple_cell, tmp_path, case, symbol, template):
    labels = [("A", (0.40, 2.20)), ("Y", (1.12, 2.50)), ("Y", (1.12, 4.00)), ("VDD", (0.72, 5.04)),
              ("VSS", (0.72, 0.0))]
    gds = drawn(simple_cell, tmp_path, labels=labels)
    assert abstract(gds, symbol, "simple_x1", template) == (case / "simple_x1.lef").read_text()


# outline
@pytest.mark.parametrize("size, message", [
    ({"height": 5.46}, "simple_x1 is 5.460 um high, not one row of 5.04 um"),
    ({"width": 1.50}, "simple_x1 is 1.500 um wide, not a whole number of 0.48 um sites"),
], ids=["height", "width"])
def test_bad_outline(simple_cell, tmp_path, symbol, template, size, message):
    gds = drawn(simple_cell, tmp_path, **size)
    with pytest.raises(LefError, match=message):
        abstract(gds, symbol, "simple_x1", template)


# layout files
def test_garbage_gds(tmp_path, symbol, template):
    gds = tmp_path / "simple_x1.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\xff\xfe not a stream" * 8)
    with pytest.raises(LefError, match="cannot read the layout"):
        abstract(gds, symbol, "simple_x1", template)


def test_missing_gds(tmp_path, symbol, template):
    with pytest.raises(LefError, match="no layout"):
        abstract(tmp_path / "simple_x1.gds", symbol, "simple_x1", template)


def test_gds_without_the_cell(simple_cell, tmp_path, symbol, template):
    gds = drawn(simple_cell, tmp_path, name="other_x1")
    with pytest.raises(LefError, match="has no cell simple_x1"):
        abstract(gds, symbol, "simple_x1", template)


# symbols
def test_bad_symbol(simple_cell, tmp_path, symbol, template):
    path = tmp_path / "simple_x1.sym"
    path.write_text(symbol.read_text().replace("{name=A dir=in}", "{name=A dir=sideways}"))
    with pytest.raises(LefError, match="unreadable pin line"):
        abstract(drawn(simple_cell, tmp_path), path, "simple_x1", template)


def test_missing_symbol(simple_cell, tmp_path, template):
    with pytest.raises(LefError, match="cannot read the symbol"):
        abstract(drawn(simple_cell, tmp_path), tmp_path / "none.sym", "simple_x1", template)


# real cells, drawn from source
@pytest.mark.parametrize("cell, kind", [
    ("tehvrow_inv_x1", "CORE"),
    ("tehvrow_tap", "CORE WELLTAP"),
    ("tehvrow_fill_x1", "CORE SPACER"),
])
def test_real_cell_class(draw, root, template, cell, kind):
    text = abstract(draw(cell), root / "cells" / cell / f"{cell}.sym", cell, template)
    assert f"  CLASS {kind} ;\n" in text


def test_command_line(draw, root, template, tmp_path):
    gds = draw("tehvrow_inv_x1")
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(gds.parent), "--out", str(out), "tehvrow_inv_x1"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["tehvrow_inv_x1.lef", "tehvrow_site.lef"]
    expected = abstract(gds, root / "cells" / "tehvrow_inv_x1" / "tehvrow_inv_x1.sym", "tehvrow_inv_x1", template)
    assert (out / "tehvrow_inv_x1.lef").read_text() == expected
    assert (out / "tehvrow_site.lef").read_text() == lef.site(template)


def test_command_line_site_only(tmp_path, template):
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(tmp_path), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["tehvrow_site.lef"]
    text = (out / "tehvrow_site.lef").read_text()
    assert text == lef.site(template)
    assert "SITE tehvrow_site\n" in text and "  SIZE 0.480 BY 5.040 ;\n" in text


def test_command_line_missing_gds(tmp_path, capsys):
    assert lef.main(["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "tehvrow_inv_x1"]) == 1
    assert "lef: no layout" in capsys.readouterr().err
