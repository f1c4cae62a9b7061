import dataclasses
import json
import re
import shutil

import pytest

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import function, liberty
from tehvrow.liberty import Group, LibertyError, parse, table

DRAWN = ["tehvrow_inv_x1", "tehvrow_inv_x2", "tehvrow_inv_x4", "tehvrow_inv_x8", "tehvrow_buf_tp", "tehvrow_tiehi",
         "tehvrow_tielo", "tehvrow_tap", "tehvrow_fill_x1", "tehvrow_fill_x2", "tehvrow_fill_x4"]
TIES = {"tehvrow_tiehi": "1", "tehvrow_tielo": "0"}
CORNERS = [corner.name for corner in corner_table.load()]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
SLEWS = [0.1, 0.4]
LOADS = [0.01, 0.02, 0.05]
THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8}


def typical():
    return corner_table.typical(corner_table.load())


def inverter(slews=SLEWS, loads=LOADS):
    """tehvrow_inv_x1 on a grid of its own."""
    cell = cell_sources.load("tehvrow_inv_x1")
    return dataclasses.replace(cell, settings={**cell.settings, "grid": {"slew": slews, "load": loads}})


def synthetic(slews=SLEWS, loads=LOADS, capacitance=(0.004, 0.006), leakage=(0.002, 0.006)):
    """Characterisation of the inverter whose tables differ in every entry and from each other."""
    def grid(first):
        return [[round(first + 0.1 * i + 0.01 * j, 6) for j in range(len(loads))] for i in range(len(slews))]

    arc = {"input": "A", "output": "Y", "sense": "negative_unate"}
    arc.update((kind, grid(number)) for number, kind in enumerate(KINDS, start=1))
    rise, fall = capacitance
    return {
        "slews": list(slews),
        "loads": list(loads),
        "pins": {"A": {"rise_capacitance": rise, "fall_capacitance": fall,
                       "rise_capacitance_range": [round(rise * 0.9, 6), round(rise * 1.1, 6)],
                       "fall_capacitance_range": [round(fall * 0.8, 6), round(fall * 1.2, 6)]}},
        "leakage": [{"levels": {"A": 0}, "when": "!A", "power": leakage[0]},
                    {"levels": {"A": 1}, "when": "A", "power": leakage[1]}],
        "arcs": [arc],
    }


def written(data, cell=None):
    cell = cell or inverter(data["slews"], data["loads"])
    text = liberty.library(typical(), [cell], {cell.name: 7.2576}, {cell.name: data}, THRESHOLDS)
    return parse(text).one("cell", cell.name)


@pytest.fixture
def characterised(root, tmp_path):
    """Copies of the built characterisation, free to change."""
    folder = tmp_path / "characterised"
    folder.mkdir()
    for corner in CORNERS:
        source = root / "build" / "characterise" / f"tehvrow_{corner}.json"
        if not source.is_file():
            pytest.fail(f"{source.name} is not in build/characterise; run make characterise")
        shutil.copy(source, folder)
    return folder


@pytest.fixture
def lef(root):
    return root / "views" / "lef"


def edit(folder, corner, change):
    path = folder / f"tehvrow_{corner}.json"
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))


def test_reader_takes_written(characterised, lef, tmp_path):
    for path in liberty.write(DRAWN, characterised, lef, tmp_path / "lib"):
        top = liberty.read(path)
        assert [cell.name for cell in top.find("cell")] == DRAWN


# repeat runs
def test_same_bytes_twice(characterised, lef, tmp_path):
    first = liberty.write(DRAWN, characterised, lef, tmp_path / "first")
    second = liberty.write(DRAWN, characterised, lef, tmp_path / "second")
    assert [path.name for path in first] == [path.name for path in second]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


# tables and edges

def test_each_table_under_its_name():
    data = synthetic()
    pin = written(data).one("pin", "Y")
    timing = pin.one("timing")
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert timing.attributes["timing_type"] == "combinational"
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        group = timing.one(kind)
        assert group.name == "tehvrow_inv_x1_delay"
        assert table(group) == (SLEWS, LOADS, data["arcs"][0][kind]), kind

    power = pin.one("internal_power")
    assert power.attributes["related_pin"] == "A"
    assert power.attributes["related_pg_pin"] == "VDD"
    for kind in ("rise_power", "fall_power"):
        group = power.one(kind)
        assert group.name == "tehvrow_inv_x1_energy"
        assert table(group) == (SLEWS, LOADS, data["arcs"][0][kind]), kind


@pytest.mark.parametrize("slews, loads", [(SLEWS, LOADS), (LOADS, SLEWS)], ids=["2 by 3", "3 by 2"])
def test_templates(slews, loads):
    cell = inverter(slews, loads)
    data = synthetic(slews, loads)
    top = parse(liberty.library(typical(), [cell], {cell.name: 1.0}, {cell.name: data}, THRESHOLDS))
    for kind, name, variable in (("lu_table_template", "tehvrow_inv_x1_delay", "input_net_transition"),
                                 ("power_lut_template", "tehvrow_inv_x1_energy", "input_transition_time")):
        template = top.one(kind, name)
        assert template.attributes["variable_1"] == variable
        assert template.attributes["variable_2"] == "total_output_net_capacitance"
        assert template.complex["index_1"] == [[", ".join(map(str, slews))]]
        assert template.complex["index_2"] == [[", ".join(map(str, loads))]]
    timing = top.one("cell", cell.name).one("pin", "Y").one("timing")
    assert table(timing.one("cell_fall")) == (slews, loads, data["arcs"][0]["cell_fall"])


def test_sense_written():
    assert written(synthetic()).one("pin", "Y").one("timing").attributes["timing_sense"] == "negative_unate"


def without(key):
    def change(data):
        del data[key]
    return change


def emptied(key):
    def change(data):
        data[key] = []
    return change


def arc_changed(key, value):
    def change(data):
        data["arcs"][0][key] = value
    return change


def short_table(data):
    data["arcs"][0]["rise_power"] = data["arcs"][0]["rise_power"][:1]


def no_pin(data):
    data["pins"] = {}


def state_dropped(data):
    data["leakage"].pop()


@pytest.mark.parametrize("change, message", [
    (arc_changed("sense", "positive_unate"), "holds the arcs .*positive_unate.* but the functions give"),
    (arc_changed("input", "B"), "holds the arcs .*'B'.* but the functions give"),
    (emptied("arcs"), r"holds the arcs \[\], but the functions give"),
    (short_table, "has no rise_power table of 2 by 3"),
    (emptied("leakage"), "has no leakage state"),
    (without("pins"), "has no pins"),
    (no_pin, "has no capacitance of input A"),
    (without("arcs"), "has no arcs"),
    (state_dropped, r"holds the leakage states \['!A'\], but the inputs give \['!A', 'A'\]"),
], ids=["sense against function", "arc from another pin", "no arc", "short table", "no leakage state",
        "no pins", "pin missing", "no arcs", "state missing"])
def test_data_refused(change, message):
    data = synthetic()
    change(data)
    with pytest.raises(LibertyError, match=message):
        written(data)


# pin and cell figures
@pytest.mark.parametrize("capacitance", [(0.004, 0.006), (0.006, 0.004)], ids=["rise less", "fall less"])
def test_input_capacitance(capacitance):
    data = synthetic(capacitance=capacitance)
    pin = written(data).one("pin", "A")
    rise, fall = capacitance
    assert pin.attributes["direction"] == "input"
    assert pin.number("capacitance") == pytest.approx(0.005, rel=1e-6)
    assert pin.number("rise_capacitance") == rise
    assert pin.number("fall_capacitance") == fall
    assert pin.complex["rise_capacitance_range"] == [[liberty.number(value) for value in
                                                      data["pins"]["A"]["rise_capacitance_range"]]]
    assert pin.complex["fall_capacitance_range"] == [[liberty.number(value) for value in
                                                      data["pins"]["A"]["fall_capacitance_range"]]]


def test_range_written_as_given():
    data = synthetic()
    data["pins"]["A"]["rise_capacitance_range"] = [0.0031, 0.0047]
    data["pins"]["A"]["fall_capacitance_range"] = [0.0052, 0.0068]
    pin = written(data).one("pin", "A")
    assert pin.complex["rise_capacitance_range"] == [["0.0031", "0.0047"]]
    assert pin.complex["fall_capacitance_range"] == [["0.0052", "0.0068"]]


@pytest.mark.parametrize("leakage", [(0.002, 0.006), (0.006, 0.002)], ids=["low first", "high first"])
def test_leakage(leakage):
    cell = written(synthetic(leakage=leakage))
    assert cell.number("cell_leakage_power") == pytest.approx(0.004, rel=1e-6)
    states = {group.attributes["when"]: group for group in cell.find("leakage_power")}
    assert sorted(states) == ["!A", "A"]
    assert states["!A"].number("value") == leakage[0]
    assert states["A"].number("value") == leakage[1]
    assert all(group.attributes["related_pg_pin"] == "VDD" for group in states.values())


def test_grid_limits():
    cell = written(synthetic([0.05, 0.2, 0.9], [0.003, 0.04]))
    assert cell.one("pin", "A").number("max_transition") == 0.9
    output = cell.one("pin", "Y")
    assert output.number("max_capacitance") == 0.04
    assert output.number("min_capacitance") == 0.003
    assert output.attributes["function"] == "!A"


def test_logic_cell_attributes():
    cell = written(synthetic())
    assert cell.number("area") == 7.2576
    assert cell.attributes["cell_footprint"] == "inv"
    assert "dont_use" not in cell.attributes
    assert "dont_touch" not in cell.attributes
    assert "is_filler_cell" not in cell.attributes
    assert [pin.name for pin in cell.find("pin")] == ["A", "Y"]
    assert [pin.name for pin in cell.find("pg_pin")] == ["VDD", "VSS"]
    for pin in cell.find("pin"):
        assert pin.attributes["related_power_pin"] == "VDD"
        assert pin.attributes["related_ground_pin"] == "VSS"


def test_corner_and_thresholds():
    corner = corner_table.load()[1]
    thresholds = {"delay": 0.4, "slew_low": 0.1, "slew_high": 0.9}
    cell = inverter()
    top = parse(liberty.library(corner, [cell], {cell.name: 1.0}, {cell.name: synthetic()}, thresholds))
    assert top.name == "tehvrow_slow_3p00V_125C"
    assert top.number("nom_voltage") == 3.0
    assert top.number("nom_temperature") == 125
    assert top.complex["voltage_map"] == [["VDD", "3"], ["VSS", "0"]]
    conditions = top.one("operating_conditions", "slow_3p00V_125C")
    assert conditions.number("voltage") == 3.0
    assert conditions.number("temperature") == 125
    assert top.attributes["default_operating_conditions"] == "slow_3p00V_125C"
    for edge in ("rise", "fall"):
        assert top.number(f"input_threshold_pct_{edge}") == 40
        assert top.number(f"output_threshold_pct_{edge}") == 40
        assert top.number(f"slew_lower_threshold_pct_{edge}") == 10
        assert top.number(f"slew_upper_threshold_pct_{edge}") == 90


# tie cells: a function and no arc

def arcs_of_constants(top):
    """(cell, pin, group) of each timing or internal_power group in a cell whose functions read no input."""
    found = []
    for cell in top.find("cell"):
        functions = [pin.attributes["function"] for pin in cell.find("pin") if "function" in pin.attributes]
        if not functions or any(function.pins(function.parse(text)) for text in functions):
            continue
        found += [(cell.name, pin.name, group.kind) for pin in cell.find("pin") for group in pin.groups
                  if group.kind in ("timing", "internal_power")]
    return found


def test_constants_check_passes_clean_case(cases):
    top = liberty.read(cases / "liberty" / "tie.lib")
    assert arcs_of_constants(top) == []
    assert top.one("cell", "one_x1").one("pin", "Y").one("timing")


def test_constants_check_finds_arc(cases):
    top = liberty.read(cases / "liberty" / "tie_arc.lib")
    assert arcs_of_constants(top) == [("tehvrow_tiehi", "Y", "timing")]


def test_constants_check_finds_energy(cases):
    text = (cases / "liberty" / "tie.lib").read_text()
    old = '      function : "0";\n'
    assert text.count(old) == 1
    energy = ('      internal_power () {\n        rise_power (energy) {\n          index_1 ("0.1");\n'
              '          index_2 ("0.01");\n          values ("1");\n        }\n      }\n')
    assert arcs_of_constants(parse(text.replace(old, old + energy))) == [("tehvrow_tielo", "Y", "internal_power")]


def test_written_ties(characterised, lef, tmp_path):
    for path in liberty.write(DRAWN, characterised, lef, tmp_path / "lib"):
        top = liberty.read(path)
        assert arcs_of_constants(top) == []
        assert top.one("cell", "tehvrow_inv_x1").one("pin", "Y").one("timing")
        for name, level in TIES.items():
            cell, loads = top.one("cell", name), cell_sources.load(name).loads
            assert [pin.name for pin in cell.find("pin")] == ["Y"]
            pin = cell.one("pin", "Y")
            assert pin.attributes["direction"] == "output"
            assert pin.attributes["function"] == level
            assert pin.number("max_capacitance") == loads[-1]
            assert pin.number("min_capacitance") == loads[0]
            assert pin.groups == []
            [state] = cell.find("leakage_power")
            assert "when" not in state.attributes
            assert state.number("value") == cell.number("cell_leakage_power") >= 0
            assert cell.attributes["cell_footprint"] == name.split("_")[1]
            assert top.find("lu_table_template", f"{name}_delay") == []
            assert top.find("power_lut_template", f"{name}_energy") == []


def tie_data(cell, power=0.25):
    return {"slews": cell.slews, "loads": cell.loads, "pins": {},
            "leakage": [{"levels": {}, "when": "", "power": power}], "arcs": []}


def test_tie_written_from_data():
    cell = cell_sources.load("tehvrow_tielo")
    top = parse(liberty.library(typical(), [cell], {cell.name: 7.2576}, {cell.name: tie_data(cell)}, THRESHOLDS))
    group = top.one("cell", "tehvrow_tielo")
    assert group.number("cell_leakage_power") == 0.25
    assert group.one("leakage_power").number("value") == 0.25
    assert group.one("pin", "Y").attributes["function"] == "0"
    assert arcs_of_constants(top) == []


def arc_added(data):
    data["arcs"] = synthetic()["arcs"]


def pin_added(data):
    data["pins"] = synthetic()["pins"]


def states_added(data):
    data["leakage"] = synthetic()["leakage"]


def state_added(data):
    data["leakage"].append({"levels": {}, "when": "", "power": 0.5})


@pytest.mark.parametrize("change, message", [
    (arc_added, r"holds the arcs \[\('Y', 'A', 'negative_unate'\)\], but the functions give \[\]"),
    (pin_added, "has a capacitance of A, which is no input"),
    (states_added, r"holds the leakage states \['!A', 'A'\], but the inputs give \[''\]"),
    (state_added, r"holds the leakage states \['', ''\], but the inputs give \[''\]"),
    (emptied("leakage"), "has no leakage state"),
    (without("arcs"), "has no arcs"),
], ids=["arc", "input capacitance", "inverter's states", "two states", "no leakage", "no arcs"])
def test_tie_data_refused(change, message):
    cell = cell_sources.load("tehvrow_tiehi")
    data = tie_data(cell)
    change(data)
    with pytest.raises(LibertyError, match=message):
        liberty.library(typical(), [cell], {cell.name: 7.2576}, {cell.name: data}, THRESHOLDS)


# physical cells
@pytest.mark.parametrize("name, filler", [
    ("tehvrow_tap", False),
    ("tehvrow_fill_x1", True),
    ("tehvrow_fill_x4", True),
], ids=["tap", "fill_x1", "fill_x4"])
def test_physical_cell(name, filler):
    physical = cell_sources.load(name)
    top = parse(liberty.library(typical(), [physical], {name: 4.8384}, {}, THRESHOLDS))
    cell = top.one("cell", name)
    assert cell.number("area") == 4.8384
    assert cell.attributes["dont_use"] == "true"
    assert cell.attributes["dont_touch"] == "true"
    assert cell.attributes.get("is_filler_cell") == ("true" if filler else None)
    assert cell.number("cell_leakage_power") == 0
    assert [group.kind for group in cell.groups] == ["pg_pin", "pg_pin"]
    assert {group.name: group.attributes["pg_type"] for group in cell.groups} == {
        "VDD": "primary_power", "VSS": "primary_ground"}
    assert top.find("lu_table_template") == []
    assert top.find("power_lut_template") == []


# failures of write
def test_missing_characterisation(characterised, lef, tmp_path):
    (characterised / "tehvrow_slow_3p00V_125C.json").unlink()
    with pytest.raises(LibertyError, match="cannot read the characterisation .*tehvrow_slow_3p00V_125C.json"):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, message", [
    ('{"corner": {"name": "slow_3p00V_125C"', "tehvrow_slow_3p00V_125C.json is not valid JSON"),
    ("", "tehvrow_slow_3p00V_125C.json is not valid JSON"),
    ("[1, 2]", "tehvrow_slow_3p00V_125C.json"),
], ids=["truncated", "empty", "not an object"])
def test_garbled_characterisation(characterised, lef, tmp_path, text, message):
    (characterised / "tehvrow_slow_3p00V_125C.json").write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("key, value", [
    ("name", "typ_3p30V_26C"),
    ("process", "ss"),
    ("vdd", 3.0),
    ("temperature", 26.0),
], ids=["name", "process", "vdd", "temperature"])
def test_other_corner(characterised, lef, tmp_path, key, value):
    edit(characterised, "typ_3p30V_25C", lambda document: document["corner"].update({key: value}))
    with pytest.raises(LibertyError, match="tehvrow_typ_3p30V_25C.json was made for corner .*, not "):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_no_corner_block(characterised, lef, tmp_path):
    edit(characterised, "slow_3p00V_125C", lambda document: document.pop("corner"))
    with pytest.raises(LibertyError, match=r"was made for corner \{\}"):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")


def test_failure_leaves_old_files(characterised, lef, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "tehvrow_typ_3p30V_25C.lib").write_text("old\n")
    edit(characterised, "slow_3p00V_125C", lambda document: document["cells"].pop("tehvrow_inv_x1"))
    with pytest.raises(LibertyError):
        liberty.write(DRAWN, characterised, lef, out)
    assert [path.name for path in out.iterdir()] == ["tehvrow_typ_3p30V_25C.lib"]
    assert (out / "tehvrow_typ_3p30V_25C.lib").read_text() == "old\n"


def test_logic_cell_absent(characterised, lef, tmp_path):
    edit(characterised, "slow_3p00V_125C", lambda document: document["cells"].pop("tehvrow_inv_x1"))
    with pytest.raises(LibertyError, match="tehvrow_inv_x1 has no characterisation at slow_3p00V_125C"):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_physical_cells_need_no_data(characterised, lef, tmp_path):
    paths = liberty.write(["tehvrow_tap", "tehvrow_fill_x2"], characterised, lef, tmp_path / "out")
    top = liberty.read(paths[0])
    assert [cell.name for cell in top.find("cell")] == ["tehvrow_tap", "tehvrow_fill_x2"]
    assert top.one("cell", "tehvrow_fill_x2").number("area") == pytest.approx(4.8384)


@pytest.mark.parametrize("axis, change", [
    ("slews", lambda values: values[:-1]),
    ("slews", lambda values: values[:-1] + [round(values[-1] * 1.01, 6)]),
    ("loads", lambda values: values + [values[-1] * 2]),
    ("loads", lambda values: [round(values[0] * 1.01, 6)] + values[1:]),
], ids=["slew dropped", "last slew off", "load added", "first load off"])
def test_grid_differs(characterised, lef, tmp_path, axis, change):
    def alter(document):
        data = document["cells"]["tehvrow_inv_x1"]
        data[axis] = change(data[axis])

    edit(characterised, "typ_3p30V_25C", alter)
    with pytest.raises(LibertyError, match="tehvrow_inv_x1: the characterisation's grid differs from the cell's"):
        liberty.write(DRAWN, characterised, lef, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_lef(characterised, tmp_path):
    with pytest.raises(cell_sources.CellError, match="cannot read the LEF"):
        liberty.write(DRAWN, characterised, tmp_path / "nolef", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line(characterised, lef, tmp_path, capsys):
    out = tmp_path / "out"
    assert liberty.main([*DRAWN, "--characterised", str(characterised), "--lef", str(lef), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"tehvrow_{corner}.lib" for corner in CORNERS)
    assert f"liberty: {out / 'tehvrow_typ_3p30V_25C.lib'}" in capsys.readouterr().out


def test_command_line_release(root, characterised, lef, tmp_path):
    out = tmp_path / "first"
    release = root / "signoff" / "tehvrow_first.toml"
    arguments = ["--release", str(release), "--name", "tehvrow_first", "--characterised", str(characterised),
                 "--lef", str(lef), "--out", str(out)]
    assert liberty.main(arguments) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"tehvrow_first_{corner}.lib" for corner in CORNERS)
    text = (out / "tehvrow_first_typ_3p30V_25C.lib").read_text()
    document = parse(text)
    assert document.name == "tehvrow_first_typ_3p30V_25C"
    cells = sorted(group.name for group in document.find("cell"))
    assert cells == sorted(corner_table.library_cells(release))
    assert "tehvrow_tiehi" not in cells and "tehvrow_inv_x8" not in cells


@pytest.mark.parametrize("cells", [[], ["tehvrow_inv_x1"]], ids=["neither", "both"])
def test_command_line_cells_or_release(root, characterised, lef, tmp_path, capsys, cells):
    release = [] if not cells else ["--release", str(root / "signoff" / "tehvrow_first.toml")]
    arguments = [*cells, *release, "--characterised", str(characterised), "--lef", str(lef),
                 "--out", str(tmp_path / "out")]
    assert liberty.main(arguments) == 1
    assert "name the cells, or a release's configuration with --release, not both" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_line_missing_data(tmp_path, lef, capsys):
    arguments = ["tehvrow_inv_x1", "--characterised", str(tmp_path), "--lef", str(lef), "--out", str(tmp_path / "out")]
    assert liberty.main(arguments) == 1
    assert "liberty: cannot read the characterisation" in capsys.readouterr().err


def test_unknown_process_writes_nothing(characterised, lef, unknown_process, tmp_path, capsys):
    config, message = unknown_process
    out = tmp_path / "out"
    arguments = [*DRAWN, "--characterised", str(characterised), "--lef", str(lef), "--out", str(out),
                 "--config", str(config)]
    assert liberty.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# reader
@pytest.fixture
def small(cases):
    return (cases / "liberty" / "small.lib").read_text()


def test_parse(small):
    top = parse(small)
    assert (top.kind, top.name) == ("library", "small")
    assert top.attributes["time_unit"] == "1ns"
    assert top.complex["capacitive_load_unit"] == [["1", "pf"]]
    cell = top.one("cell", "one_x1")
    assert cell.number("area") == 2.5
    assert cell.one("pin", "Y").attributes["function"] == "!A"
    group = cell.one("pin", "Y").one("timing").one("cell_rise")
    assert table(group) == ([0.1, 0.4], [0.01, 0.02, 0.05], [[1, 2, 3], [4, 5, 6]])


@pytest.mark.parametrize("old, new, message", [
    ("      capacitance : 0.004;\n    }\n", "      capacitance : 0.004;\n", r"line \d+"),
    ("area : 2.5;", "area : 2.5", "line 8: 'cell_footprint' where ';' is expected"),
    ("  }\n}\n", "  }\n}\ncell (two_x1) {\n}\n", "line 30: text after the library group"),
    ("library (small)", "\ncell (small)", r"line \d+"),
    ("    area : 2.5;", "    area 2.5;", "line 7: area is neither an attribute nor a group"),
    ("    area : 2.5;", "    ; area : 2.5;", r"line 7: ';' where an attribute or group name is expected"),
], ids=["unclosed group", "missing semicolon", "text after library", "top group not library",
        "no colon", "stray semicolon"])
def test_garbled_text(small, old, new, message):
    assert old in small
    with pytest.raises(LibertyError, match=message) as error:
        parse(small.replace(old, new, 1))
    assert re.search(r"line \d+", str(error.value)), "no line number"


def test_unclosed_group_names_it(small):
    with pytest.raises(LibertyError, match="is not closed"):
        parse(small.replace("      capacitance : 0.004;\n    }\n", "      capacitance : 0.004;\n"))


def test_top_group_names_it(small):
    with pytest.raises(LibertyError, match="the top group is cell, not library"):
        parse(small.replace("library (small)", "cell (small)"))


@pytest.mark.parametrize("text", ["", "/* nothing */\n", "library"], ids=["empty", "comment only", "bare word"])
def test_no_library(text):
    with pytest.raises(LibertyError, match="no library group"):
        parse(text)


def test_read_names_the_file(small, tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(small.replace("area : 2.5;", "area : 2.5"))
    with pytest.raises(LibertyError, match=r"garbled.lib: line 8"):
        liberty.read(path)
    with pytest.raises(LibertyError, match="cannot read .*absent.lib"):
        liberty.read(tmp_path / "absent.lib")


# table shape
def grid(first, second, rows):
    return Group("cell_rise", "grid", complex={"index_1": [[first]], "index_2": [[second]], "values": [rows]})


@pytest.mark.parametrize("rows, message", [
    (["1, 2, 3"], "values are not 2 by 3"),
    (["1, 2, 3", "4, 5, 6", "7, 8, 9"], "values are not 2 by 3"),
    (["1, 2, 3", "4, 5"], "values are not 2 by 3"),
    (["1, 2", "3, 4", "5, 6"], "values are not 2 by 3"),
    (["1, 2, 3", "4, 5, 6, 7"], "values are not 2 by 3"),
    (["1, 2, 3", "4, x, 6"], "is not a list of numbers"),
], ids=["row short", "row extra", "column short", "transposed", "column extra", "not a number"])
def test_table_shape(rows, message):
    with pytest.raises(LibertyError, match=message):
        table(grid("0.1, 0.4", "0.01, 0.02, 0.05", rows))


def test_table_parts_missing():
    group = Group("cell_rise", "grid", complex={"index_1": [["0.1, 0.4"]], "values": [["1, 2", "3, 4"]]})
    with pytest.raises(LibertyError, match=r"cell_rise \(grid\) lacks index_1, index_2 or values"):
        table(group)


# group look-ups
def test_one(small):
    cell = parse(small).one("cell")
    assert cell.one("pin", "A").attributes["direction"] == "input"
    with pytest.raises(LibertyError, match=r"cell \(one_x1\) has 0 groups pin \(B\), not one"):
        cell.one("pin", "B")
    with pytest.raises(LibertyError, match=r"cell \(one_x1\) has 2 groups pin, not one"):
        cell.one("pin")
    with pytest.raises(LibertyError, match="has 0 groups leakage_power, not one"):
        cell.one("leakage_power")


def test_number(small):
    cell = parse(small).one("cell")
    assert cell.number("area") == 2.5
    with pytest.raises(LibertyError, match=r"cell \(one_x1\): cell_footprint is 'one', not a number"):
        cell.number("cell_footprint")
    with pytest.raises(LibertyError, match=r"cell \(one_x1\) has no attribute dont_use"):
        cell.number("dont_use")


# the least load of every table lies below one inverter input, so a path never extrapolates
def test_first_load_below_one_inverter_input(root):
    paths = sorted((root / "views" / "lib").glob("tehvrow_*.lib"))
    assert [path.name for path in paths] == sorted(f"tehvrow_{corner.name}.lib" for corner in corner_table.load())
    for path in paths:
        top = liberty.read(path)
        inverter = top.one("cell", "tehvrow_inv_x1").one("pin", "A")
        limit = min(inverter.number("rise_capacitance"), inverter.number("fall_capacitance"))
        checked = 0
        for cell in top.find("cell"):
            for timing in (timing for pin in cell.find("pin") for timing in pin.find("timing")):
                for group in timing.groups:
                    _, loads, _ = table(group)
                    assert loads[0] <= limit, f"{path.name}: {cell.name} {group.kind} starts at {loads[0]} pF"
                    checked += 1
        assert checked >= 3 * len(liberty.TABLES), f"{path.name}: only {checked} tables"
