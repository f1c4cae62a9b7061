import dataclasses
import os
import re
from pathlib import Path

import pytest

from tehvrow import pin_access
from tehvrow.pin_access import PinAccessError, count, main, read_macros, read_tech, smallest

TRACKS = {"m1_pitch": 0.42, "m1_offset": 0.0, "m2_pitch": 0.48, "m2_offset": 0.24}
ROW = re.compile(r"^(\w+)\s+(\w+)\s+(\d+)\s+(\d+)$")

CELL = """VERSION 5.8 ;
MACRO cell_x1
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.000 0.825 2.000 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.100 3.000 0.300 3.500 ;
  END
END cell_x1

END LIBRARY
"""


@pytest.fixture
def case(cases):
    return cases / "pin_access"


@pytest.fixture
def tech(case):
    return read_tech(case / "tech.lef")


@pytest.fixture
def tracks(template):
    return dataclasses.replace(template, **TRACKS)


def hand_counts(path):
    counts = {}
    for line in path.read_text().splitlines():
        match = ROW.match(line.strip())
        if match:
            cell, pin, metal1, metal2 = match.groups()
            counts[cell, pin] = (int(metal1), int(metal2))
    return counts


def counted(macros, tech, template):
    return {(macro.name, pin): value for macro in macros for pin, value in count(macro, tech, template).items()}


def one_cell(tmp_path, text, name="cell.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def pdk_tech_lef():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set; the real cells are checked against the kit's technology LEF")
    path = Path(pdk) / pin_access.TECH_LEF
    if not path.is_file():
        pytest.fail(f"the kit's technology LEF {path} is missing")
    return path


# technology LEF
def test_tech_vias(tech):
    assert sorted(tech.vias) == ["Via1_H", "Via1_V"]
    assert tech.vias["Via1_H"] == [(-145, -105, 145, 105)]
    assert tech.vias["Via1_V"] == [(-105, -145, 105, 145)]
    assert (tech.units, tech.grid) == (1000, 5)


# worked cells
def test_hand_counts(case, tech, tracks):
    expected = hand_counts(case / "hand_counts.txt")
    assert len(expected) == 5
    macros = read_macros([case / "hand.lef"])
    assert [macro.name for macro in macros] == ["hand_a_x1", "hand_b_x1", "hand_tie"]
    assert counted(macros, tech, tracks) == expected


def test_hand_command_line(case, root, tmp_path, capsys):
    out = tmp_path / "table" / "pin_access.tsv"
    code = main(["--tech-lef", str(case / "tech.lef"), "--template", str(root / "tech" / "template.toml"),
                 "--out", str(out), str(case / "hand.lef")])
    printed = capsys.readouterr()
    assert code == 1
    assert printed.err == ""
    assert printed.out.splitlines() == [
        "hand_a_x1: A metal1 1 metal2 1, B metal1 1 metal2 0",
        "hand_b_x1: C metal1 1 metal2 2, D metal1 2 metal2 2, E metal1 0 metal2 0",
        "hand_tie: no signal pins",
        "smallest Metal1 access: 0 (hand_b_x1/E)",
        "smallest Metal2 access: 0 (hand_a_x1/B)",
        "pin access: hand_a_x1/B has no Metal2 access",
        "pin access: hand_b_x1/E has no Metal1 access",
        "pin access: hand_b_x1/E has no Metal2 access",
    ]
    assert out.read_text() == ("cell\tpin\tmetal1\tmetal2\n"
                               "hand_a_x1\tA\t1\t1\n"
                               "hand_a_x1\tB\t1\t0\n"
                               "hand_b_x1\tC\t1\t2\n"
                               "hand_b_x1\tD\t2\t2\n"
                               "hand_b_x1\tE\t0\t0\n")


# enclosure and seams
@pytest.mark.parametrize("rects, expected", [
    (["0.615 1.000 0.825 2.000"], (2, 1)),
    (["0.615 1.000 0.820 2.000"], (0, 0)),
    (["0.620 1.000 0.825 2.000"], (0, 0)),
    (["0.615 1.535 0.825 1.825"], (1, 1)),
    (["0.615 1.535 0.825 1.820"], (0, 0)),
    (["0.615 1.540 0.825 1.825"], (0, 0)),
    (["0.200 1.575 1.200 1.785"], (1, 1)),
    (["0.200 1.575 1.200 1.780"], (0, 0)),
    (["0.615 1.450 0.825 1.650", "0.615 1.650 0.825 1.850"], (1, 1)),
    (["0.615 1.450 0.825 1.650", "0.615 1.655 0.825 1.850"], (0, 0)),
    (["0.615 1.450 0.825 1.700", "0.615 1.600 0.825 1.850"], (1, 1)),
], ids=["side exact", "side 5 nm short", "other side 5 nm short", "endcap exact", "endcap 5 nm short",
        "other endcap 5 nm short", "wide via exact", "wide via 5 nm short", "abutting", "5 nm gap",
        "overlapping"])
def test_enclosure(tmp_path, tech, tracks, rects, expected):
    shapes = "".join(f"        RECT {rect} ;\n" for rect in rects)
    text = CELL.replace("        RECT 0.615 1.000 0.825 2.000 ;\n", shapes)
    macros = read_macros([one_cell(tmp_path, text)])
    assert count(macros[0], tech, tracks) == {"A": expected}


@pytest.mark.parametrize("rect, origin, anchor, expected", [
    ("0.515 1.000 0.725 2.000", "0.100 0", "  SIZE", (2, 1)),
    ("0.515 1.335 0.725 1.625", "0.100 0.200", "  OBS\n", (1, 1)),
], ids=["along x before the size", "along x and y after the pins"])
def test_origin_shifts_the_pin(tmp_path, tech, tracks, rect, origin, anchor, expected):
    # the pin lies where the side and endcap cases put it once ORIGIN is added
    text = CELL.replace("RECT 0.615 1.000 0.825 2.000", f"RECT {rect}")
    text = text.replace(anchor, f"  ORIGIN {origin} ;\n{anchor}")
    macros = read_macros([one_cell(tmp_path, text)])
    assert (macros[0].width, macros[0].height) == (1440, 5040)
    assert count(macros[0], tech, tracks) == {"A": expected}


# track pitches
@pytest.mark.parametrize("pitch", [0, -0.42], ids=["zero", "negative"])
@pytest.mark.parametrize("key, layer", [("m1_pitch", "Metal1"), ("m2_pitch", "Metal2")], ids=["Metal1", "Metal2"])
def test_pitch_must_be_positive(tmp_path, tech, tracks, key, layer, pitch):
    # template.load refuses such a pitch, so the template is changed after loading
    macros = read_macros([one_cell(tmp_path, CELL)])
    with pytest.raises(PinAccessError, match=f"the {layer} pitch must be positive"):
        count(macros[0], tech, dataclasses.replace(tracks, **{key: pitch}))


# pin shapes other than RECT
@pytest.mark.parametrize("shapes, expected", [
    ("RECT MASK 1 0.615 1.000 0.825 2.000 ;", (2, 1)),
    ("POLYGON 0.615 1.000 0.825 1.000 0.825 2.000 0.615 2.000 ;", (2, 1)),
    ("WIDTH 0.210 ;\n        PATH 0.720 1.105 0.720 1.895 ;", (2, 1)),
    ("RECT 1.100 0.600 1.300 2.000 ;\n        RECT 0.950 1.550 1.150 1.850 ;", (1, 0)),
    ("POLYGON 1.100 0.600 1.300 0.600 1.300 2.000 1.100 2.000 1.100 1.850 0.950 1.850 0.950 1.550 1.100 1.550 ;",
     (1, 0)),
], ids=["mask", "square polygon", "path", "pin B of hand.lef", "pin B as one polygon"])
def test_pin_shapes(tmp_path, tech, tracks, shapes, expected):
    text = CELL.replace("RECT 0.615 1.000 0.825 2.000 ;", shapes)
    macros = read_macros([one_cell(tmp_path, text)])
    assert count(macros[0], tech, tracks) == {"A": expected}


@pytest.mark.parametrize("shapes", [
    "POLYGON 0.615 1.000 0.825 1.000 0.825 2.000 ;\n RECT 0.615 1.000 0.825 2.000 ;",
    "WIDTH 0.210 ;\n PATH 0.615 1.000 0.825 2.000 ;",
], ids=["triangle", "slanted path"])
def test_slanted_pin_shape(tmp_path, shapes):
    text = CELL.replace("RECT 0.615 1.000 0.825 2.000 ;", shapes)
    with pytest.raises(PinAccessError, match="cell.lef:2: PIN A of MACRO cell_x1 has a Metal1 shape with a "
                                             "slanted edge; only Manhattan shapes are counted"):
        read_macros([one_cell(tmp_path, text)])


# smallest count
@pytest.mark.parametrize("rows, expected", [
    ([("c", "A", 1, 5), ("c", "B", 4, 2)], {"Metal1": (1, "c", "A"), "Metal2": (2, "c", "B")}),
    ([("c", "A", 4, 2), ("c", "B", 1, 5)], {"Metal1": (1, "c", "B"), "Metal2": (2, "c", "A")}),
    ([("c", "B", 3, 3), ("c", "A", 3, 3)], {"Metal1": (3, "c", "A"), "Metal2": (3, "c", "A")}),
    ([("d", "A", 3, 3), ("c", "Y", 3, 3)], {"Metal1": (3, "c", "Y"), "Metal2": (3, "c", "Y")}),
    ([], {"Metal1": None, "Metal2": None}),
], ids=["A less on Metal1", "B less on Metal1", "tie by pin", "tie by cell", "no pins"])
def test_smallest(rows, expected):
    assert smallest(rows) == expected


# garbled LEF
@pytest.mark.parametrize("text, message", [
    (CELL.replace("END cell_x1\n", ""),
     "cell.lef:17: found END LIBRARY, but MACRO cell_x1 of line 2 needs END cell_x1"),
    (CELL.replace("END cell_x1\n", "MACRO cell_x2\n  SIZE 0.480 BY 5.040 ;\nEND cell_x2\n"),
     "cell.lef:16: MACRO inside MACRO cell_x1 of line 2, which has no END cell_x1"),
    (CELL.replace("END cell_x1\n\nEND LIBRARY\n", ""),
     "cell.lef:15: unexpected end of file inside MACRO cell_x1 of line 2"),
    (CELL.replace("  END A\n", ""), "cell.lef:11: OBS inside PIN A of line 5, which has no END A"),
    (CELL.replace("  END A\n", "  PIN B\n    USE SIGNAL ;\n  END B\n"),
     "cell.lef:11: PIN inside PIN A of line 5, which has no END A"),
    (CELL.split("    END\n")[0], "cell.lef:9: unexpected end of file inside PORT of line 7"),
    (CELL.replace("  END\nEND", "END"), "unexpected end of file inside MACRO cell_x1 of line 2"),
    (CELL.replace("END cell_x1", "END cell_x2"), "cell.lef:16: found END cell_x2, but MACRO cell_x1"),
    (CELL.replace("0.825 2.000 ;", "0.825 ;"), "cell.lef:9: RECT needs four numbers, not 0.615 1.000 0.825"),
    (CELL.replace("0.825 2.000", "0.8z5 2.000"), "cell.lef:9: '0.8z5' is not a number"),
    (CELL.replace("0.825 2.000", "0.825 nan"), "cell.lef:9: 'nan' is not a number"),
    (CELL.replace("SIZE 1.440", "SIZE 1.44O"), "cell.lef:4: '1.44O' is not a number"),
    (CELL.replace("SIZE 1.440 BY 5.040", "SIZE 1.440 5.040"), "cell.lef:4: SIZE must read SIZE width BY height"),
    (CELL.replace("  SIZE 1.440 BY 5.040 ;\n", ""), "cell.lef:2: MACRO cell_x1 has no SIZE"),
    (CELL.split("BY")[0], "cell.lef:4: unexpected end of file inside MACRO cell_x1 of line 2"),
    (CELL.replace("0.615 1.000", "0.6151 1.000"), "cell.lef:9: 0.6151 is off the database grid of 1/1000 um"),
    (CELL.replace("  OBS\n", "  PIN A\n    USE SIGNAL ;\n  END A\n  OBS\n"),
     "cell.lef:12: PIN A appears twice in MACRO cell_x1"),
    (CELL.replace("USE SIGNAL", "USE SIGNALS"), "cell.lef:6: USE SIGNALS of PIN A is not a LEF pin use"),
    (CELL.replace("RECT 0.615 1.000 0.825 2.000", "POLYGON 0.615 1.000 0.825 1.000"),
     "cell.lef:9: POLYGON needs three points or more, not 0.615 1.000 0.825 1.000"),
    (CELL.replace("RECT 0.615 1.000 0.825 2.000", "PATH 0.720 1.105 0.720"),
     "cell.lef:9: PATH needs one point or more, not 0.720 1.105 0.720"),
    (CELL.replace("SIZE 1.440", "SIZE 0"), "cell.lef:4: SIZE 0 BY 5.040 is not positive"),
    (CELL.replace("SIZE 1.440", "SIZE -1.440"), "cell.lef:4: SIZE -1.440 BY 5.040 is not positive"),
    (CELL.replace("BY 5.040", "BY 0.000"), "cell.lef:4: SIZE 1.440 BY 0.000 is not positive"),
], ids=["unterminated macro", "macro before end of macro", "macro at end of file", "unterminated pin",
        "pin before end of pin", "port at end of file",
        "unterminated obs", "wrong end", "three numbers", "bad number", "not a number", "bad size",
        "size without by", "no size", "end in a statement", "off the grid", "pin twice", "unknown use",
        "polygon of two points", "path of half a point", "zero width", "negative width", "zero height"])
def test_garbled_lef(tmp_path, text, message):
    with pytest.raises(PinAccessError, match=re.escape(message)):
        read_macros([one_cell(tmp_path, text)])


def test_skipped_statements(tmp_path, tech, tracks):
    extra = ("  FOREIGN cell_x1 0 0 ;\n  SYMMETRY X Y ;\n  SITE tehvrow_site ;\n"
             "  PROPERTY note \"END cell_x1 ;\" ;\n  DENSITY\n    LAYER Metal1 ;\n"
             "      RECT 0 0 1.44 5.04 45.0 ;\n  END\n")
    text = CELL.replace("  SIZE", extra + "  SIZE").replace("  OBS\n", "  OBS\n    LAYER Via1 ;\n"
                                                           "      RECT 0.625 3.1 0.815 3.29 ;\n")
    macros = read_macros([one_cell(tmp_path, text)])
    assert count(macros[0], tech, tracks) == {"A": (2, 1)}


def test_smallest_size(tmp_path):
    macros = read_macros([one_cell(tmp_path, CELL.replace("SIZE 1.440 BY 5.040", "SIZE 0.001 BY 0.001"))])
    assert (macros[0].width, macros[0].height) == (1, 1)


def test_refused_by_klayout(tmp_path):
    # the tokenizer passes FOREIGN over, so klayout.db is the one to refuse it
    text = CELL.replace("  SIZE", "  FOREIGN cell_x1 0 0z ;\n  SIZE")
    with pytest.raises(PinAccessError, match=r"klayout.db cannot read .*cell.lef: Not a floating-point value: 0z "
                                             r"\(inside MACRO/FOREIGN\) \(line=4"):
        read_macros([one_cell(tmp_path, text)])


def test_macro_named_as_a_via_cell(tmp_path, tech):
    # klayout.db names the cell of a placed via VIA_<name>, so a MACRO of that name refers to itself
    text = CELL.replace("cell_x1", "VIA_Via1_H")
    text = text.replace("0.825 2.000 ;", "0.825 2.000 ;\n        VIA 0.72 1.5 Via1_H ;")
    with pytest.raises(PinAccessError, match="klayout.db cannot read .*cell.lef: Internal error"):
        read_macros([one_cell(tmp_path, text)], tech)


# UNITS
def with_units(text, statement):
    return text.replace("VERSION 5.8 ;\n", f"VERSION 5.8 ;\nUNITS\n  {statement}\nEND UNITS\n", 1)


@pytest.mark.parametrize("statement", ["DATABASE MICRONS 1000 ;", "TIME NANOSECONDS 0.0001 ;"],
                         ids=["database as the tech", "small time"])
def test_cell_units(tmp_path, tech, tracks, statement):
    macros = read_macros([one_cell(tmp_path, with_units(CELL, statement))], tech)
    assert count(macros[0], tech, tracks) == {"A": (2, 1)}


def test_tech_units_carry_to_the_cells(case, tmp_path, tracks):
    text = (case / "tech.lef").read_text().replace("DATABASE MICRONS 1000", "DATABASE MICRONS 2000")
    tech = read_tech(one_cell(tmp_path, text, "tech.lef"))
    assert (tech.units, tech.grid) == (2000, 10)
    assert tech.vias["Via1_H"] == [(-290, -210, 290, 210)]
    macros = read_macros([case / "hand.lef"], tech)
    assert (macros[0].width, macros[0].height) == (2880, 10080)
    assert counted(macros, tech, tracks) == hand_counts(case / "hand_counts.txt")


@pytest.mark.parametrize("statement, message", [
    ("DATABASE 2000 ;", "cell.lef:3: UNITS must read DATABASE MICRONS and a number, not DATABASE 2000"),
    ("DATABASE MICRONS ;", "cell.lef:3: UNITS must read DATABASE MICRONS and a number, not DATABASE MICRONS"),
    ("DATABASE MICRONS 0 ;", "cell.lef:3: DATABASE MICRONS needs a whole number, not 0"),
    ("DATABASE MICRONS 2000 ;", "cell.lef:3: DATABASE MICRONS 2000 differs from 1000, the database unit the cells "
                                "are read in"),
    ("TIME 1 ;", "cell.lef:3: UNITS must read TIME NANOSECONDS and a number, not TIME 1"),
    ("TIME NANOSECONDS 0 ;", "cell.lef:3: TIME NANOSECONDS 0 is not a positive number"),
    ("TIME NANOSECONDS nan ;", "cell.lef:3: TIME NANOSECONDS nan is not a positive number"),
    ("DISTANCE MICRONS 1000 ;", "cell.lef:3: DISTANCE is no statement of UNITS"),
], ids=["database without microns", "database without a number", "database zero", "database of another unit",
        "time without nanoseconds", "time zero", "time not a number", "unknown unit"])
def test_garbled_cell_units(tmp_path, tech, statement, message):
    with pytest.raises(PinAccessError, match=re.escape(message)):
        read_macros([one_cell(tmp_path, with_units(CELL, statement))], tech)


@pytest.mark.parametrize("statement, message", [
    ("DATABASE 2000 ;", "tech.lef:6: UNITS must read DATABASE MICRONS and a number, not DATABASE 2000"),
    ("DATABASE MICRONS 1000.5 ;", "tech.lef:6: DATABASE MICRONS needs a whole number, not 1000.5"),
    ("DATABASE MICRONS 1000 5 ;", "tech.lef:6: UNITS must read DATABASE MICRONS and a number, not DATABASE "
                                  "MICRONS 1000 5"),
], ids=["database without microns", "database not whole", "database of two numbers"])
def test_garbled_tech_units(case, tmp_path, statement, message):
    text = (case / "tech.lef").read_text().replace("DATABASE MICRONS 1000 ;", statement)
    with pytest.raises(PinAccessError, match=re.escape(message)):
        read_tech(one_cell(tmp_path, text, "tech.lef"))


# stray END at library level
@pytest.mark.parametrize("old, new, line", [
    ("END UNITS\n", "END UNITS\nEND FOO\n", 8),
    ("END Via1_H\n", "END Via1_H\nEND FOO\n", 58),
    ("END LIBRARY\n", "END FOO\n", 98),
    ("END LIBRARY\n", "END LIBRARY\nEND FOO\n", 99),
], ids=["after units", "after a via", "last statement", "after end library"])
def test_stray_end_in_tech_lef(case, tmp_path, old, new, line):
    text = (case / "tech.lef").read_text()
    assert old in text
    with pytest.raises(PinAccessError, match=re.escape(f"tech.lef:{line}: END FOO with no open block")):
        read_tech(one_cell(tmp_path, text.replace(old, new), "tech.lef"))


@pytest.mark.parametrize("text, line", [
    (with_units(CELL, "DATABASE MICRONS 1000 ;").replace("END UNITS\n", "END UNITS\nEND FOO\n"), 5),
    (CELL.replace("END cell_x1\n", "END cell_x1\nEND FOO\n"), 17),
    (CELL.replace("END LIBRARY\n", "END FOO\n"), 18),
    (CELL + "END FOO\n", 19),
], ids=["after units", "after the macro", "last statement", "after end library"])
def test_stray_end_in_cell_lef(tmp_path, tech, text, line):
    with pytest.raises(PinAccessError, match=re.escape(f"cell.lef:{line}: END FOO with no open block")):
        read_macros([one_cell(tmp_path, text)], tech)


def test_statement_after_end_library(tmp_path):
    with pytest.raises(PinAccessError, match=re.escape("cell.lef:19: VERSION after END LIBRARY of line 18")):
        read_macros([one_cell(tmp_path, CELL + "VERSION 5.8 ;\n")])


def test_duplicate_macro(tmp_path):
    first = one_cell(tmp_path, CELL, "first.lef")
    second = one_cell(tmp_path, CELL, "second.lef")
    with pytest.raises(PinAccessError, match="second.lef:2: MACRO cell_x1 is also defined at .*first.lef:2"):
        read_macros([first, second])


def test_missing_lef(tmp_path):
    with pytest.raises(PinAccessError, match="cannot read the LEF .*none.lef"):
        read_macros([tmp_path / "none.lef"])


def test_binary_lef(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe MACRO")
    with pytest.raises(PinAccessError, match="the LEF .*cell.lef is not a text file"):
        read_macros([path])


def test_no_macro(root):
    with pytest.raises(PinAccessError, match="no MACRO in .*tehvrow_site.lef"):
        read_macros([root / "views" / "lef" / "tehvrow_site.lef"])


def test_no_signal_pins(root, case, tmp_path, capsys):
    out = tmp_path / "pin_access.tsv"
    code = main(["--tech-lef", str(case / "tech.lef"), "--out", str(out),
                 str(root / "views" / "lef" / "tehvrow_tap.lef"), str(root / "views" / "lef" / "tehvrow_site.lef")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["tehvrow_tap: no signal pins",
                                                     "smallest Metal1 access: none (no signal pins)",
                                                     "smallest Metal2 access: none (no signal pins)"]
    assert out.read_text() == "cell\tpin\tmetal1\tmetal2\n"


def test_site_among_cells(root, case, tech, tracks):
    macros = read_macros([root / "views" / "lef" / "tehvrow_site.lef", case / "hand.lef"])
    assert [macro.name for macro in macros] == ["hand_a_x1", "hand_b_x1", "hand_tie"]
    assert count(macros[2], tech, tracks) == {}


# garbled technology LEF
def without_blocks(text, *names):
    for name in names:
        text, found = re.subn(rf"(?ms)^\w+\s+{name}\b.*?^\s*END {name}\n", "", text)
        assert found == 1, name
    return text


@pytest.mark.parametrize("change, message", [
    (lambda text: without_blocks(text, "Via1_H", "Via1_V"), "tech.lef: no VIA with a cut on Via1"),
    (lambda text: text.replace("MANUFACTURINGGRID 0.005 ;\n", ""), "tech.lef: no MANUFACTURINGGRID"),
    (lambda text: text.replace("MANUFACTURINGGRID 0.005", "MANUFACTURINGGRID 0.0O5"),
     "tech.lef:9: '0.0O5' is not a number"),
    (lambda text: text.replace("END Via1_H\n", ""), "found END Via1_V, but VIA Via1_H of line 49 needs END Via1_H"),
    (lambda text: text.replace("END Via1\n", ""), "unexpected end of file inside LAYER Via1 of line 27"),
    (lambda text: text.replace("RECT -0.105 -0.145 0.105 0.145", "RECT -0.105 -0.145 0.105"),
     "tech.lef:62: RECT needs four numbers"),
    (lambda text: text.replace("  LAYER Metal1 ;\n    RECT -0.145", "  LAYER Metal2 ;\n    RECT -0.145"),
     "tech.lef:49: VIA Via1_H has a Via1 cut but no Metal1 RECT"),
    (lambda text: text.replace("RECT -0.145 -0.105 0.145 0.105", "POLYGON -0.145 -0.105 0.145 -0.105 0.145 0.105"),
     "tech.lef:52: POLYGON on Metal1 in VIA Via1_H of line 49; only RECTs are read"),
], ids=["no via1", "no grid", "bad grid", "unterminated via", "unterminated layer", "three numbers",
        "no metal1", "polygon"])
def test_garbled_tech_lef(case, tmp_path, change, message):
    path = tmp_path / "tech.lef"
    path.write_text(change((case / "tech.lef").read_text()))
    with pytest.raises(PinAccessError, match=re.escape(message)):
        read_tech(path)


def test_layer_via1_is_no_via(case, tmp_path):
    text = without_blocks((case / "tech.lef").read_text(), "Via1_H", "Via1_V")
    assert "LAYER Via1\n" in text and "via1Array" in text
    path = tmp_path / "tech.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError, match="no VIA with a cut on Via1"):
        read_tech(path)


def test_missing_tech_lef(tmp_path):
    with pytest.raises(PinAccessError, match="cannot read the technology LEF .*nokit"):
        read_tech(tmp_path / "nokit" / "sg13g2_tech.lef")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PinAccessError, match="PDK_ROOT is not set"):
        pin_access.default_tech_lef()


# template table
def test_template_errors(root, tmp_path):
    with pytest.raises(PinAccessError, match="cannot read the template table .*none.toml"):
        pin_access.load_template(tmp_path / "none.toml")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[metal2\npitch = 0.48\n")
    with pytest.raises(PinAccessError, match="garbled.toml is not valid TOML"):
        pin_access.load_template(garbled)

    missing = tmp_path / "missing.toml"
    text = (root / "tech" / "template.toml").read_text()
    missing.write_text(text.replace("offset = 0.24\n", ""))
    with pytest.raises(PinAccessError, match=r"template table .*missing.toml: missing key \[metal2\] offset"):
        pin_access.load_template(missing)

    assert issubclass(PinAccessError, ValueError)


# failed runs leave no table
def failed_inputs(broken, case, root, tmp_path):
    lefs = [case / "hand.lef"]
    tech = case / "tech.lef"
    template = root / "tech" / "template.toml"
    if broken == "missing lef":
        lefs.append(tmp_path / "none.lef")
    elif broken == "garbled lef":
        lefs.append(one_cell(tmp_path, CELL.replace("0.825 2.000 ;", "0.825 ;")))
    elif broken == "no macro":
        lefs = [root / "views" / "lef" / "tehvrow_site.lef"]
    elif broken == "missing tech lef":
        tech = tmp_path / "nokit.lef"
    elif broken == "no via1":
        tech = one_cell(tmp_path, without_blocks(tech.read_text(), "Via1_H", "Via1_V"), "tech.lef")
    elif broken == "missing template":
        template = tmp_path / "none.toml"
    elif broken == "garbled template":
        template = one_cell(tmp_path, "[metal2\npitch = 0.48\n", "template.toml")
    return ["--tech-lef", str(tech), "--template", str(template)] + [str(lef) for lef in lefs]


@pytest.mark.parametrize("broken, message", [
    ("missing lef", "cannot read the LEF"),
    ("garbled lef", "RECT needs four numbers"),
    ("no macro", "no MACRO in"),
    ("missing tech lef", "cannot read the technology LEF"),
    ("no via1", "no VIA with a cut on Via1"),
    ("missing template", "cannot read the template table"),
    ("garbled template", "is not valid TOML"),
])
def test_failed_run(case, root, tmp_path, capsys, broken, message):
    out = tmp_path / "table" / "pin_access.tsv"
    out.parent.mkdir()
    out.write_text("cell\tpin\tmetal1\tmetal2\nstale\tA\t1\t1\n")
    assert main(failed_inputs(broken, case, root, tmp_path) + ["--out", str(out)]) == 2
    printed = capsys.readouterr()
    assert printed.err.startswith("pin access: ")
    assert message in printed.err
    assert printed.out == ""
    assert not out.exists()


def test_failed_run_without_pdk_root(case, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "pin_access.tsv"
    out.write_text("stale\n")
    assert main(["--out", str(out), str(case / "hand.lef")]) == 2
    assert "pin access: PDK_ROOT is not set" in capsys.readouterr().err
    assert not out.exists()


# real cells
def real_lefs(root):
    lefs = sorted((root / "views" / "lef").glob("*.lef"))
    if not lefs:
        pytest.fail("no committed LEF views in views/lef")
    return [str(path) for path in lefs]


def test_real_cells(root, tmp_path, capsys):
    pdk_tech_lef()
    out = tmp_path / "pin_access.tsv"
    assert main(["--out", str(out)] + real_lefs(root)) == 0
    printed = capsys.readouterr()
    assert printed.err == ""
    lines = printed.out.splitlines()
    assert "tehvrow_inv_x1: A metal1 2 metal2 1, Y metal1 9 metal2 1" in lines
    assert "tehvrow_buf_dp: A metal1 1 metal2 1, Y metal1 2 metal2 45" in lines
    assert "tehvrow_buf_fb: A metal1 1 metal2 2, Y metal1 2 metal2 45" in lines
    assert "tehvrow_buf_tp: A metal1 1 metal2 1, Y metal1 2 metal2 42" in lines
    assert "tehvrow_inv_x2: A metal1 1 metal2 1, Y metal1 9 metal2 2" in lines
    assert "tehvrow_inv_x4: A metal1 1 metal2 2, Y metal1 9 metal2 2" in lines
    assert "tehvrow_inv_x8: A metal1 1 metal2 1, Y metal1 9 metal2 4" in lines
    assert "tehvrow_tiehi: Y metal1 4 metal2 1" in lines
    assert "tehvrow_tielo: Y metal1 2 metal2 1" in lines
    assert "tehvrow_tap: no signal pins" in lines
    assert "tehvrow_fill_x1: no signal pins" in lines
    assert lines[-2:] == ["smallest Metal1 access: 1 (tehvrow_buf_dp/A)",
                          "smallest Metal2 access: 1 (tehvrow_buf_dp/A)"]
    assert out.read_text().startswith("cell\tpin\tmetal1\tmetal2\ntehvrow_buf_dp\tA\t1\t1\n"
                                      "tehvrow_buf_dp\tY\t2\t45\ntehvrow_buf_fb\tA\t1\t2\n"
                                      "tehvrow_buf_fb\tY\t2\t45\ntehvrow_buf_tp\tA\t1\t1\n"
                                      "tehvrow_buf_tp\tY\t2\t42\n")
    assert "tehvrow_inv_x1\tA\t2\t1\ntehvrow_inv_x1\tY\t9\t1\n" in out.read_text()


def test_real_cells_off_track(root, tmp_path, capsys):
    pdk_tech_lef()
    text, found = re.subn(r"(\[metal2\][^\[]*?offset\s*=\s*)[0-9.]+", r"\g<1>0.0",
                          (root / "tech" / "template.toml").read_text())
    assert found == 1
    template = one_cell(tmp_path, text, "template.toml")
    out = tmp_path / "pin_access.tsv"
    assert main(["--template", str(template), "--out", str(out)] + real_lefs(root)) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "tehvrow_inv_x1: A metal1 2 metal2 0, Y metal1 9 metal2 0" in lines
    assert "pin access: tehvrow_inv_x1/A has no Metal2 access" in lines
    assert "pin access: tehvrow_inv_x1/Y has no Metal2 access" in lines
    assert "tehvrow_inv_x1\tA\t2\t0\n" in out.read_text()


# candidate points of a via along a track
def test_candidates_at_rect_edges():
    rects = [(100, 0, 200, 50), (300, 0, 400, 50)]
    shape = (-10, -5, 10, 5)
    # the corner at x - 10 lies in a rect for x of 110 to 210 and 310 to 410, on a grid of 5
    found = pin_access._candidates(rects, shape, 5, 0, 1000, 5)
    assert found[0] == 110 and found[-1] == 410
    assert 210 in found and 215 not in found and 305 not in found and 310 in found


def test_candidates_corner_off_every_rect():
    rects = [(100, 0, 200, 50)]
    assert pin_access._candidates(rects, (-10, -5, 10, 5), 60, 0, 1000, 5) == []
    assert pin_access._candidates(rects, (-10, -5, 10, 5), 55, 0, 1000, 5) == list(range(110, 211, 5))
    assert pin_access._candidates(rects, (-10, -5, 10, 5), 56, 0, 1000, 5) == []


def test_candidates_within_start_and_stop():
    rects = [(100, 0, 200, 50)]
    assert pin_access._candidates(rects, (-10, -5, 10, 5), 5, 150, 160, 5) == [150, 155, 160]
