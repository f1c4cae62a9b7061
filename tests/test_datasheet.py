import dataclasses
import json
import re
from string import Template

import pytest

from tehvrow import cells, corners, datasheet, liberty
from tehvrow.datasheet import (DatasheetError, drive_section, fanout_delay, interpolate, page, sig, worst_leakage,
                               write)

INVERTER = "tehvrow_inv_x1"
DRIVES = ["tehvrow_inv_x2", "tehvrow_inv_x4", "tehvrow_inv_x8"]
DUAL = "tehvrow_buf_dp"
DRIVE_CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]

# unequal steps on both axes, in ns and pF
SLEWS = [0.02, 0.06, 0.15, 0.35, 0.8, 1.6]
LOADS = [0.001, 0.005, 0.012, 0.025, 0.05]

# each table is a + b * slew + k * load, which bilinear interpolation gives exactly
LINEAR = {
    "cell_rise": (0.04, 0.25, 6.0),
    "rise_transition": (0.05, 0.3, 8.0),
    "cell_fall": (0.02, 0.15, 4.0),
    "fall_transition": (0.03, 0.2, 5.0),
}


def linear(coefficients, slew, load):
    a, b, k = coefficients
    return a + b * slew + k * load


def arc_library(cases, sense, coefficients, function="!A"):
    """Liberty text of one cell whose A to Y arc holds linear tables."""
    tables = []
    for kind, terms in coefficients.items():
        rows = ", \\\n".join('"' + ", ".join(f"{linear(terms, slew, load):.9g}" for load in LOADS) + '"'
                             for slew in SLEWS)
        tables += [f"        {kind} (linear_delay) {{",
                   f'          index_1 ("{", ".join(map(str, SLEWS))}");',
                   f'          index_2 ("{", ".join(map(str, LOADS))}");',
                   f"          values ( \\\n{rows} \\\n          );",
                   "        }"]
    text = Template((cases / "datasheet" / "arc.lib").read_text())
    return text.substitute(function=function, sense=sense, tables="\n".join(tables))


def arc(cases, sense, coefficients=LINEAR):
    top = liberty.parse(arc_library(cases, sense, coefficients))
    return top.one("cell", "linear_x1").one("pin", "Y").one("timing")


@pytest.fixture(scope="module")
def libraries(root):
    found = {}
    for corner in corners.load(root / "signoff" / "tehvrow.toml", root):
        path = root / "views" / "lib" / f"tehvrow_{corner.name}.lib"
        if not path.is_file():
            pytest.fail(f"the committed Liberty file {path.relative_to(root)} is missing")
        found[corner.name] = liberty.read(path)
    return found


@pytest.fixture(scope="module")
def inverter_page(libraries):
    return page(cells.load(INVERTER), libraries)


# interpolate
TABLE = ([0.1, 0.3, 1.0], [0.001, 0.004, 0.02], [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 9.0, 20.0]])


@pytest.mark.parametrize("slew, load, expected", [
    (0.3, 0.004, 5.0),
    (0.1, 0.004, 2.0),
    (0.3, 0.001, 3.0),
    (0.1, 0.001, 1.0),
    (1.0, 0.02, 20.0),
    (1.0, 0.001, 4.0),
    (0.1, 0.02, 7.0),
], ids=["middle", "first slew", "first load", "first corner", "last corner", "last slew", "last load"])
def test_interpolate_grid_point(slew, load, expected):
    assert interpolate(TABLE, slew, load) == pytest.approx(expected, abs=1e-12)


def test_interpolate_between():
    slew, load = 0.5, 0.01
    u = (slew - 0.3) / (1.0 - 0.3)
    v = (load - 0.004) / (0.02 - 0.004)
    expected = (1 - u) * (1 - v) * 5.0 + u * (1 - v) * 9.0 + (1 - u) * v * 11.0 + u * v * 20.0
    assert interpolate(TABLE, slew, load) == pytest.approx(expected, rel=1e-12)


def test_interpolate_between_in_first_cell():
    slew, load = 0.2, 0.002
    u = (slew - 0.1) / (0.3 - 0.1)
    v = (load - 0.001) / (0.004 - 0.001)
    expected = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 3.0 + (1 - u) * v * 2.0 + u * v * 5.0
    assert interpolate(TABLE, slew, load) == pytest.approx(expected, rel=1e-12)


def test_interpolate_along_edge():
    v = (0.01 - 0.004) / (0.02 - 0.004)
    assert interpolate(TABLE, 1.0, 0.01) == pytest.approx(9.0 + v * (20.0 - 9.0), rel=1e-12)


@pytest.mark.parametrize("slew, load, message", [
    (0.1 - 1e-6, 0.004, "input slew 0.1 lies outside the table's 0.1 to 1"),
    (1.0 + 1e-6, 0.004, "input slew 1 lies outside the table's 0.1 to 1"),
    (0.3, 0.001 - 1e-7, "load 0.0009999 lies outside the table's 0.001 to 0.02"),
    (0.3, 0.02 + 1e-7, "load 0.02 lies outside the table's 0.001 to 0.02"),
    (-0.3, 0.004, "input slew -0.3 lies outside"),
    (0.3, 0.0, "load 0 lies outside"),
], ids=["below first slew", "above last slew", "below first load", "above last load", "negative slew",
        "zero load"])
def test_interpolate_outside(slew, load, message):
    with pytest.raises(DatasheetError, match=message):
        interpolate(TABLE, slew, load)


# fanout_delay
def test_linear_tables_read_back(cases):
    timing = arc(cases, "negative_unate")
    slews, loads, rows = liberty.table(timing.one("cell_fall"))
    assert (slews, loads) == (SLEWS, LOADS)
    assert rows[2][3] == pytest.approx(linear(LINEAR["cell_fall"], SLEWS[2], LOADS[3]))


@pytest.mark.parametrize("load", [0.001, 0.02, 0.05], ids=["first load", "between loads", "last load"])
def test_fanout_negative_unate(cases, load):
    # an inverter's output rises on a falling input, whose slew is the previous stage's fall slew
    a_rise, b_rise, k_rise = LINEAR["rise_transition"]
    a_fall, b_fall, k_fall = LINEAR["fall_transition"]
    rise_slew = (a_rise + k_rise * load + b_rise * (a_fall + k_fall * load)) / (1 - b_rise * b_fall)
    fall_slew = a_fall + k_fall * load + b_fall * rise_slew
    assert rise_slew == pytest.approx(linear(LINEAR["rise_transition"], fall_slew, load))

    rise, fall = fanout_delay(arc(cases, "negative_unate"), load)
    assert rise == pytest.approx(linear(LINEAR["cell_rise"], fall_slew, load), abs=1e-6)
    assert fall == pytest.approx(linear(LINEAR["cell_fall"], rise_slew, load), abs=1e-6)


@pytest.mark.parametrize("load", [0.001, 0.02, 0.05], ids=["first load", "between loads", "last load"])
def test_fanout_positive_unate(cases, load):
    # a buffer's output rises on a rising input, whose slew is the previous stage's rise slew
    a_rise, b_rise, k_rise = LINEAR["rise_transition"]
    a_fall, b_fall, k_fall = LINEAR["fall_transition"]
    rise_slew = (a_rise + k_rise * load) / (1 - b_rise)
    fall_slew = (a_fall + k_fall * load) / (1 - b_fall)

    rise, fall = fanout_delay(arc(cases, "positive_unate"), load)
    assert rise == pytest.approx(linear(LINEAR["cell_rise"], rise_slew, load), abs=1e-6)
    assert fall == pytest.approx(linear(LINEAR["cell_fall"], fall_slew, load), abs=1e-6)


def test_fanout_swapped_edges_differ(cases):
    # the expected figures of the two tests above only catch a swapped edge if the edges differ
    load = 0.02
    rise, fall = fanout_delay(arc(cases, "negative_unate"), load)
    swapped = {"cell_rise": LINEAR["cell_fall"], "rise_transition": LINEAR["fall_transition"],
               "cell_fall": LINEAR["cell_rise"], "fall_transition": LINEAR["rise_transition"]}
    other_rise, other_fall = fanout_delay(arc(cases, "negative_unate", swapped), load)
    assert other_rise == pytest.approx(fall, abs=1e-6)
    assert other_fall == pytest.approx(rise, abs=1e-6)
    assert abs(rise - fall) > 0.01


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_fanout_runs_away(cases, sense):
    # each stage's output slew is half again its input slew, so the slews climb off the grid
    growing = dict(LINEAR, rise_transition=(0.05, 1.5, 0.0), fall_transition=(0.04, 1.5, 0.0))
    with pytest.raises(DatasheetError, match="input slew .* lies outside the table"):
        fanout_delay(arc(cases, sense, growing), 0.02)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_fanout_never_settles(cases, sense):
    # each stage adds 1 ps of slew, which stays on the grid for the whole iteration and has no fixed point
    creeping = dict(LINEAR, rise_transition=(0.001, 1.0, 0.0), fall_transition=(0.001, 1.0, 0.0))
    with pytest.raises(DatasheetError, match="the stage slews did not settle in 100 steps"):
        fanout_delay(arc(cases, sense, creeping), 0.02)


def test_fanout_load_off_grid(cases):
    with pytest.raises(DatasheetError, match="load 0.06 lies outside"):
        fanout_delay(arc(cases, "negative_unate"), 0.06)


def test_fanout_of_inverter(libraries):
    # the slow corner must be slower, and the delays must lie between the grid's least and greatest
    delays = {}
    for corner, top in libraries.items():
        group = top.one("cell", INVERTER)
        timing = group.one("pin", "Y").one("timing")
        rise, fall = fanout_delay(timing, 4 * group.one("pin", "A").number("capacitance"))
        _, _, rows = liberty.table(timing.one("cell_rise"))
        assert min(map(min, rows)) < rise < max(map(max, rows))
        delays[corner] = (rise + fall) / 2
    assert delays["slow_3p00V_125C"] > delays["typ_3p30V_25C"]


# worst_leakage
@pytest.mark.parametrize("states, expected", [
    ([("!A", 0.000288327), ("A", 0.000772655)], ("A", 0.000772655)),
    ([("A", 0.000772655), ("!A", 0.000288327)], ("A", 0.000772655)),
    ([("!A&!B", 0.0002), ("A&!B", 0.000772655), ("!A&B", 0.0005), ("A&B", 0.0001)], ("A&!B", 0.000772655)),
    ([("A", 0.000772655)], ("A", 0.000772655)),
], ids=["worst last", "worst first", "worst inside", "one state"])
def test_worst_leakage(states, expected):
    assert worst_leakage(states) == expected


def test_worst_leakage_names_state():
    assert worst_leakage([("!A", 2.0), ("A", 1.0)]) == ("!A", 2.0)
    assert worst_leakage([("A", 1.0), ("!A", 2.0)]) == ("!A", 2.0)


def test_no_leakage_state():
    with pytest.raises(DatasheetError, match="the cell has no leakage state"):
        worst_leakage([])


# sig
@pytest.mark.parametrize("value, text", [
    (0.000288327, "0.000288"),
    (1.0, "1.00"),
    (25.0, "25.0"),
    (142.4, "142"),
    (1720.4, "1720"),
    (0, "0"),
    (0.0, "0"),
    (-6.534, "-6.53"),
    (-0.0123456, "-0.0123"),
    (5.87, "5.87"),
    (0.99951, "1.00"),
    (99.96, "100"),
    (123456.0, "123000"),
], ids=["small", "one", "twenty five", "anchor delay", "thousands", "zero", "float zero", "negative",
        "negative small", "anchor capacitance", "rounds up to one", "rounds up to hundred", "large"])
def test_sig(value, text):
    assert sig(value) == text
    assert "e" not in sig(value)


# page of the inverter
def test_page_function(inverter_page):
    assert inverter_page.startswith(f"{INVERTER}\n{'=' * len(INVERTER)}\n")
    assert "The cell computes Y = !A. Its area is 7.26 um2." in inverter_page
    assert "Unit inverter, the reference for the sizes of the library." in inverter_page


def test_page_sections(inverter_page):
    headings = re.findall(r"^(\S[^\n]*)\n(-+)$", inverter_page, re.M)
    assert [text for text, _ in headings] == ["Pins", "Devices", "Timing", "Power", "Fanout of four"]
    assert all(len(text) == len(rule) for text, rule in headings)


def test_page_devices(root, inverter_page):
    schematic = (root / "cells" / INVERTER / f"{INVERTER}.sch").read_text()
    sizes = {name: dict(re.findall(r"(\w+)=(\S+)", body))
             for name, body in re.findall(r"\{name=(M\w+)\n(.*?)\}", schematic, re.S)}
    assert sorted(sizes) == ["MN", "MP"]
    for name, model in (("MP", "sg13_hv_pmos"), ("MN", "sg13_hv_nmos")):
        size = sizes[name]
        row = (f"   * - {name}\n     - {model}\n     - {size['w']}\n     - {size['l']}\n"
               f"     - {size['ng']}\n     - {size['m']}\n")
        assert row in inverter_page
    assert "     - 2.19u\n     - 0.45u\n" in inverter_page
    assert "     - 0.73u\n     - 0.45u\n" in inverter_page


def test_page_pin_capacitance(libraries, inverter_page):
    figures = [sig(top.one("cell", INVERTER).one("pin", "A").number("capacitance") * 1000)
               for top in libraries.values()]
    assert "   * - A\n     - input\n     - signal\n" + "".join(f"     - {figure}\n" for figure in figures) \
        in inverter_page
    assert "   * - Y\n     - output\n     - signal, Y = !A\n" in inverter_page


def test_page_leakage(inverter_page):
    assert "   * - typ_3p30V_25C\n     - !A\n     - 0.288\n" in inverter_page
    assert "   * - typ_3p30V_25C\n     - worst (A)\n     - 0.773\n" in inverter_page
    assert "A leakage of 0" not in inverter_page


def test_page_fanout(libraries, inverter_page):
    fanout = inverter_page.split("Fanout of four\n--------------\n")[1]
    assert "   * - sg13g2_stdcell_hv inv_1, typical\n     - 142\n     - \n     - \n     - 5.87\n" in fanout
    for corner, top in libraries.items():
        group = top.one("cell", INVERTER)
        capacitance = group.one("pin", "A").number("capacitance")
        rise, fall = fanout_delay(group.one("pin", "Y").one("timing"), 4 * capacitance)
        row = (f"   * - {INVERTER}, {corner}\n     - {sig((rise + fall) / 2 * 1000)}\n     - {sig(rise * 1000)}\n"
               f"     - {sig(fall * 1000)}\n     - {sig(capacitance * 1000)}\n")
        assert row in fanout


def fanout_rows(libraries, name):
    rows = []
    for corner, top in libraries.items():
        group = top.one("cell", name)
        capacitance = group.one("pin", "A").number("capacitance")
        rise, fall = fanout_delay(group.one("pin", "Y").one("timing"), 4 * capacitance)
        rows.append(f"   * - {name}, {corner}\n     - {sig((rise + fall) / 2 * 1000)}\n     - {sig(rise * 1000)}\n"
                    f"     - {sig(fall * 1000)}\n     - {sig(capacitance * 1000)}\n")
    return rows


# fanout of every inverter, with an anchor row only where the cell has one
@pytest.mark.parametrize("name", DRIVES)
def test_fanout_of_each_drive(libraries, name):
    text = page(cells.load(name), libraries)
    headings = re.findall(r"^(\S[^\n]*)\n-+$", text, re.M)
    assert headings == ["Pins", "Devices", "Timing", "Power", "Fanout of four"]
    fanout = text.split("Fanout of four\n--------------\n")[1]
    rows = fanout_rows(libraries, name)
    assert len(rows) == 3
    assert all(row in fanout for row in rows)
    assert fanout.count("   * - ") == 1 + len(rows)
    assert "sg13g2_stdcell_hv" not in fanout
    assert fanout.strip().split("\n\n")[0].endswith("interpolated in the Liberty tables.")


def test_fanout_without_anchor(libraries):
    text = page(dataclasses.replace(cells.load(INVERTER), anchor=None), libraries)
    fanout = text.split("Fanout of four\n--------------\n")[1]
    assert all(row in fanout for row in fanout_rows(libraries, INVERTER))
    assert "sg13g2_stdcell_hv" not in fanout
    assert "quoted" not in fanout


def test_no_fanout_outside_inverters(libraries):
    # the section follows the footprint, not the function or the anchor
    text = page(dataclasses.replace(cells.load(INVERTER), footprint="buf"), libraries)
    assert "Fanout" not in text


def test_fanout_missing_timing(cases, libraries):
    lacking = liberty.read(cases / "datasheet" / "no_timing.lib")
    with pytest.raises(DatasheetError, match="tehvrow_inv_x2 at slow_3p00V_125C: no single arc from A to Y"):
        page(cells.load("tehvrow_inv_x2"), {"typ_3p30V_25C": libraries["typ_3p30V_25C"], "slow_3p00V_125C": lacking})


def test_page_is_repeatable(libraries, inverter_page):
    assert page(cells.load(INVERTER), libraries) == inverter_page


@pytest.mark.parametrize("name, area", [
    ("tehvrow_tap", "7.26"),
    ("tehvrow_fill_x1", "2.42"),
], ids=["tap", "fill"])
def test_page_physical(libraries, name, area):
    text = page(cells.load(name), libraries)
    assert "Timing" not in text
    assert "Fanout" not in text
    assert "Devices" not in text
    assert "The cell has no logic and no signal pin." in text
    assert f"Its area is {area} um2." in text
    assert "   * - VDD\n     - inout\n     - supply\n" in text


# tie cells: function, pins, devices, area and leakage, and no timing or energy
@pytest.fixture(scope="module")
def tie_page(cases):
    return page(cells.load("tehvrow_tiehi"), {"typ_3p30V_25C": liberty.read(cases / "liberty" / "tie.lib")})


def test_tie_page_sections(tie_page):
    headings = re.findall(r"^(\S[^\n]*)\n(-+)$", tie_page, re.M)
    assert [text for text, _ in headings] == ["Pins", "Devices", "Power"]
    assert "The cell has no input and ties Y = 1. Its area is 7.26 um2." in tie_page
    assert "Internal energy" not in tie_page and "worst" not in tie_page


def test_tie_page_tables(tie_page):
    assert ".. list-table::\n   :header-rows: 1\n\n   * - pin\n     - direction\n     - use\n   * - Y\n" in tie_page
    assert "   * - Y\n     - output\n     - signal, Y = 1\n" in tie_page
    assert "   * - MP\n     - sg13_hv_pmos\n     - 2.19u\n     - 0.45u\n" in tie_page
    assert "   * - MN\n     - sg13_hv_nmos\n     - 0.73u\n     - 0.45u\n" in tie_page
    assert "Leakage from VDD in its one state:" in tie_page
    assert "   * - typ_3p30V_25C\n     - no input\n     - 0\n" in tie_page
    assert "A leakage of 0 is a supply current below the floor of the characterisation" in tie_page


def test_tie_page_refuses_arc(cases):
    with pytest.raises(DatasheetError, match="tehvrow_tiehi has no input, but its Liberty gives it an arc"):
        page(cells.load("tehvrow_tiehi"), {"typ_3p30V_25C": liberty.read(cases / "liberty" / "tie_arc.lib")})


@pytest.mark.parametrize("name, level", [("tehvrow_tiehi", "1"), ("tehvrow_tielo", "0")], ids=["tiehi", "tielo"])
def test_committed_tie_pages(libraries, name, level):
    text = page(cells.load(name), libraries)
    assert f"The cell has no input and ties Y = {level}. Its area is 7.26 um2." in text
    assert "Timing" not in text and "Internal energy" not in text
    for corner, top in libraries.items():
        value = top.one("cell", name).one("leakage_power").number("value")
        assert f"   * - {corner}\n     - no input\n     - {sig(value * 1000)}\n" in text


# missing input
@pytest.mark.parametrize("name", ["tehvrow_tiehi", "tehvrow_tielo"])
def test_tie_without_cell(cases, name):
    lacking = liberty.read(cases / "datasheet" / "no_cell.lib")
    with pytest.raises(DatasheetError, match=f"the Liberty file of typ_3p30V_25C has no cell {name}"):
        page(cells.load(name), {"typ_3p30V_25C": lacking})


def test_library_without_cell(cases, libraries):
    lacking = liberty.read(cases / "datasheet" / "no_cell.lib")
    with pytest.raises(DatasheetError, match=f"the Liberty file of slow_3p00V_125C has no cell {INVERTER}"):
        page(cells.load(INVERTER), {"typ_3p30V_25C": libraries["typ_3p30V_25C"], "slow_3p00V_125C": lacking})


@pytest.mark.parametrize("name", [INVERTER, "tehvrow_tap"], ids=["logic", "tap"])
def test_library_without_cell_alone(cases, name):
    lacking = liberty.read(cases / "datasheet" / "no_cell.lib")
    with pytest.raises(DatasheetError, match=f"the Liberty file of typ_3p30V_25C has no cell {name}"):
        page(cells.load(name), {"typ_3p30V_25C": lacking})


def test_missing_liberty_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read .*tehvrow_typ_3p30V_25C.lib"):
        write([INVERTER], tmp_path / "lib", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_write(root, tmp_path, libraries, inverter_page):
    written = write([INVERTER, "tehvrow_tap"], root / "views" / "lib", tmp_path / "out")
    assert written == [tmp_path / "out" / f"{INVERTER}.rst", tmp_path / "out" / "tehvrow_tap.rst"]
    assert written[0].read_text() == inverter_page


def test_main_reports_missing_liberty(tmp_path, capsys):
    assert datasheet.main([INVERTER, "--lib", str(tmp_path / "lib"), "--out", str(tmp_path / "out")]) == 1
    assert "datasheet: cannot read" in capsys.readouterr().err


# rail paragraph of a cell wider than the gap between tap columns
@pytest.fixture
def wide_result(cases):
    return json.loads((cases / "datasheet" / f"{DUAL}.json").read_text())


def wide_section(folder, result):
    (folder / f"{DUAL}.json").write_text(json.dumps(result))
    return "\n".join(drive_section(cells.load(DUAL), DRIVE_CORNERS, folder))


def test_wide_rail_paragraph(cases):
    text = "\n".join(drive_section(cells.load(DUAL), DRIVE_CORNERS, cases / "datasheet"))
    assert "one VSS and one VDD strap every 36 um. The cell carries its own ties, so it stands in for the tap " \
        "columns it covers and can be placed at any site of the row." in text
    assert "The cell is placed at each of the 75 sites of one column pitch" in text
    assert "the segment that carries the most over these offsets" in text
    assert "where the straps of that rail stand over the cell in that worst case" in text
    assert "In the gap that the cell fills" not in text
    assert "     - straps of the rail (um)\n     - share of the supply current\n" in text

    # the share 0.755 of 0.5 mA at typical
    assert text.rstrip().endswith("The worst segment carries 0.378 mA at typ_3p30V_25C, within the 0.440 mA that "
                                  "the rail may carry.")


@pytest.mark.parametrize("reverse", [False, True], ids=["as written", "reversed"])
def test_wide_rail_rows(tmp_path, wide_result, reverse):
    # the worse rail of each placement and orientation, whichever comes first
    if reverse:
        wide_result["rail"]["cases"].reverse()
    text = wide_section(tmp_path, wide_result)
    assert ("   * - lone\n     - N\n     - VDD\n     - 27.6 to 27.62\n     - 26.8 to 27.6\n     - 69.0 %\n"
            "     - 0.345\n     - 0.276\n") in text
    assert ("   * - lone\n     - FN\n     - VSS\n     - 23.74 to 23.76\n     - 23.76 to 24.56\n     - 70.0 %\n"
            in text)
    assert ("   * - row, left N, right N\n     - FN\n     - VSS\n     - 8.8 to 8.88\n"
            "     - 8.88 to 9.68, 44.88 to 45.68\n     - 75.5 %\n     - 0.378\n     - 0.302\n") in text
    assert "   * - row, left N, right FN\n     - N\n     - VDD\n" in text


# 0.44 mA over a share of 0.755 is a supply current of 0.5828 mA
@pytest.mark.parametrize("supplies, verdict", [
    ((0.583, 0.3), "over"),
    ((0.3, 0.583), "over"),
    ((0.582, 0.3), "within"),
    ((0.3, 0.582), "within"),
], ids=["over at typical", "over at slow", "within at typical", "within at slow"])
def test_wide_rail_verdict(tmp_path, wide_result, supplies, verdict):
    for corner, supply in zip(DRIVE_CORNERS, supplies):
        wide_result["corners"][corner]["supply_ma"] = supply
    text = wide_section(tmp_path, wide_result)
    worst = DRIVE_CORNERS[supplies.index(max(supplies))]
    assert text.rstrip().endswith(f"at {worst}, {verdict} the 0.440 mA that the rail may carry.")


@pytest.mark.parametrize("change, message", [
    (lambda rail: rail["cases"][2].update(straps=[]), "a case of a wide cell has no strap over the cell"),
    (lambda rail: rail["cases"][2]["straps"][0].pop("left"), "is not a drive bench result with the rail's figures"),
    (lambda rail: rail["cases"][2].pop("straps"), "is not a drive bench result with the rail's figures"),
    (lambda rail: rail.update(offsets="all"), "is not a drive bench result with the rail's figures"),
], ids=["no strap over the cell", "strap without left", "case without straps", "offsets not a number"])
def test_wide_rail_garbled(tmp_path, wide_result, change, message):
    change(wide_result["rail"])
    with pytest.raises(DatasheetError, match=re.escape(message)):
        wide_section(tmp_path, wide_result)
