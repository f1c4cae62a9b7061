import json
import re
import shutil
import tomllib

import pytest

from tehvrow.cells import CellError, devices, lef_size, load, settings

INVERTER = "tehvrow_inv_x1"


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    return repr(item)


def dump(data):
    """TOML text of a cell.toml as a dict of keys and one level of tables."""
    lines = [f"{key} = {value(item)}" for key, item in data.items() if not isinstance(item, dict)]
    for key, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def copy_cell(root, cells_dir, name):
    folder = cells_dir / name
    folder.mkdir(parents=True)
    for suffix in ("cell.toml", f"{name}.sym", f"{name}.sch"):
        shutil.copy(root / "cells" / name / suffix, folder / suffix)
    return folder


def edited(root, tmp_path, name, edit):
    """A copy of a cell under tmp_path/cells whose cell.toml is passed through edit."""
    folder = copy_cell(root, tmp_path / "cells", name)
    data = tomllib.loads((folder / "cell.toml").read_text())
    edit(data)
    (folder / "cell.toml").write_text(dump(data))
    return tmp_path / "cells"


@pytest.fixture(scope="module")
def library(root):
    return tomllib.loads((root / "tech" / "characterise.toml").read_text())


# real cells
def test_inverter(library):
    cell = load(INVERTER)
    assert cell.name == INVERTER
    assert cell.kind == "logic"
    assert cell.footprint == "inv"
    assert cell.drive == 1.0
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.pins == (("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
    assert cell.functions == {"Y": "!A"}
    assert cell.description == "Unit inverter, the reference for the sizes of the library"
    assert cell.slews == library["grid"]["slew"]
    assert cell.loads == pytest.approx(library["grid"]["load"])
    assert cell.settings["thresholds"] == library["thresholds"]
    assert cell.settings["timing"] == library["timing"]


@pytest.mark.parametrize("drive", [2, 4, 8])
def test_inverter_drives(library, drive):
    cell = load(f"tehvrow_inv_x{drive}")
    assert (cell.footprint, cell.drive, cell.functions, cell.anchor) == ("inv", drive, {"Y": "!A"}, None)
    assert cell.pins == load(INVERTER).pins

    # w is the total of ng unit fingers, as the PCell and the kit's netlists write it
    sizes = {device["model"]: device for device in devices(cell.name)}
    for model, unit in (("sg13_hv_nmos", 0.73), ("sg13_hv_pmos", 2.19)):
        assert sizes[model]["w"] == f"{unit * drive:.2f}u"
        assert sizes[model]["l"] == "0.45u"
        assert sizes[model]["ng"] == str(drive)


def test_inverter_drives_first_load(library):
    # the first load of every inverter stays below one input of the unit inverter, about 5.4 fF
    for drive in (2, 4, 8):
        assert load(f"tehvrow_inv_x{drive}").loads[0] <= 0.005
    assert load("tehvrow_inv_x8").loads[1:] == pytest.approx([8 * value for value in library["grid"]["load"][1:]])


def test_inverter_anchor():
    anchor = load(INVERTER).anchor
    assert set(anchor) == {"cell", "corner", "fo4_delay_ps", "input_capacitance_ff", "note"}
    assert anchor["cell"] == "sg13g2_stdcell_hv inv_1"
    assert anchor["corner"] == "typical"
    assert anchor["fo4_delay_ps"] == 142.4
    assert anchor["input_capacitance_ff"] == 5.87


def test_tapered_buffer(library):
    cell = load("tehvrow_buf_tp")
    assert cell.kind == "logic"
    assert cell.drive == 27.0
    assert cell.functions == {"Y": "A"}
    assert cell.settings["timing"]["input_steps"] == 4
    assert cell.settings["timing"]["steps_per_edge"] == 20
    assert cell.settings["timing"]["lead"] == library["timing"]["lead"]

    # the buffers' load axis must reach 4 pF
    assert cell.loads[-1] >= 4.0
    assert cell.loads == sorted(cell.loads)


@pytest.mark.parametrize("name, kind, footprint", [
    ("tehvrow_tap", "tap", "tap"),
    ("tehvrow_fill_x1", "fill", "fill"),
], ids=["tap", "fill"])
def test_physical_cells(name, kind, footprint):
    cell = load(name)
    assert cell.kind == kind
    assert cell.footprint == footprint
    assert cell.inputs == []
    assert cell.outputs == []
    assert cell.pins == (("VDD", "INOUT"), ("VSS", "INOUT"))
    assert cell.functions == {}
    assert cell.drive == 0.0
    assert cell.anchor is None
    assert cell.description


@pytest.mark.parametrize("name, footprint, level", [
    ("tehvrow_tiehi", "tiehi", "1"),
    ("tehvrow_tielo", "tielo", "0"),
], ids=["tiehi", "tielo"])
def test_tie_cells(library, name, footprint, level):
    cell = load(name)
    assert cell.kind == "logic"
    assert cell.footprint == footprint
    assert cell.drive == 1.0
    assert cell.inputs == []
    assert cell.outputs == ["Y"]
    assert cell.pins == (("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
    assert cell.functions == {"Y": level}
    assert cell.loads == pytest.approx(library["grid"]["load"])
    assert cell.description


@pytest.mark.parametrize("name", ["tehvrow_tiehi", "tehvrow_tielo"])
def test_tie_devices_are_units(name):
    assert sorted((device["model"], device["w"], device["l"], device["ng"]) for device in devices(name)) == [
        ("sg13_hv_nmos", "0.73u", "0.45u", "1"), ("sg13_hv_pmos", "2.19u", "0.45u", "1")]


@pytest.mark.parametrize("text, message", [
    ("A", "Y: the function reads A, which is not an input"),
    ("!B", "Y: the function reads B, which is not an input"),
    ("1 0", "Y: function '1 0' has something left over"),
    ("", "Y: empty function"),
], ids=["reads a pin", "reads another pin", "two constants", "empty"])
def test_tie_function_refused(root, tmp_path, text, message):
    cells_dir = edited(root, tmp_path, "tehvrow_tiehi", put("Y", text, "function"))
    with pytest.raises(CellError, match=f"tehvrow_tiehi: {message}"):
        load("tehvrow_tiehi", cells_dir)


def test_unchanged_copy(root, tmp_path):
    cells_dir = edited(root, tmp_path, INVERTER, lambda data: None)
    assert load(INVERTER, cells_dir) == load(INVERTER)


# cell.toml variants
def drop(key, section=None):
    def edit(data):
        del (data[section] if section else data)[key]
    return edit


def put(key, item, section=None):
    def edit(data):
        (data.setdefault(section, {}) if section else data)[key] = item
    return edit


@pytest.mark.parametrize("edit, message", [
    (put("colour", "blue"), "cell.toml: unknown key colour"),
    (put("kind", "analog"), "kind 'analog' is not one of logic, tap, fill"),
    (drop("footprint"), "cell.toml has no footprint"),
    (put("footprint", ""), "cell.toml has no footprint"),
    (put("description", 3), "the description must be a string"),
    (put("drive", 0), "needs a positive drive"),
    (put("drive", -1), "needs a positive drive"),
    (put("drive", "1"), "needs a positive drive"),
    (put("drive", True), "needs a positive drive"),
    (drop("drive"), "needs a positive drive"),
    (drop("function"), "a logic cell needs a \\[function\\] table"),
    (put("Z", "A", "function"), "\\[function\\] names Y, Z, the symbol's outputs are Y"),
    (put("function", {"A": "!A"}), "\\[function\\] names A, the symbol's outputs are Y"),
    (put("Y", "!B", "function"), "Y: the function reads B, which is not an input"),
    (put("Y", "!A &", "function"), "Y: function '!A &' ends early"),
    (put("Y", 1, "function"), "the function of Y must be a string"),
    (drop("note", "anchor"), "\\[anchor\\] needs exactly the keys cell, corner, fo4_delay_ps"),
    (put("extra", 1.0, "anchor"), "\\[anchor\\] needs exactly the keys"),
    (put("fo4_delay_ps", 0, "anchor"), "\\[anchor\\] fo4_delay_ps must be a positive number"),
    (put("fo4_delay_ps", -142.4, "anchor"), "\\[anchor\\] fo4_delay_ps must be a positive number"),
    (put("input_capacitance_ff", 0.0, "anchor"), "\\[anchor\\] input_capacitance_ff must be a positive number"),
    (put("input_capacitance_ff", "5.87", "anchor"), "\\[anchor\\] input_capacitance_ff must be a positive number"),
    (put("cell", "", "anchor"), "\\[anchor\\] cell must be a string"),
    (put("slope", 1.0, "timing"), "unknown key \\[timing\\] slope"),
    (put("function", "!A"), "a logic cell needs a \\[function\\] table"),
    (put("grid", [0.001, 0.01]), "\\[grid\\]"),
    (put("timing", 1), "\\[timing\\]"),
], ids=["unknown key", "unknown kind", "no footprint", "empty footprint", "description number", "drive zero",
        "drive negative", "drive text", "drive bool", "no drive", "no function", "function of a second pin",
        "function of an input", "function reads other pin", "garbled function", "function number",
        "anchor missing key", "anchor extra key", "anchor delay zero", "anchor delay negative",
        "anchor capacitance zero", "anchor capacitance text", "anchor cell empty", "unknown timing key",
        "function not a table", "grid not a table", "timing not a table"])
def test_bad_cell_toml(root, tmp_path, edit, message):
    cells_dir = edited(root, tmp_path, INVERTER, edit)
    with pytest.raises(CellError, match=message):
        load(INVERTER, cells_dir)


def test_error_names_the_cell(root, tmp_path):
    cells_dir = edited(root, tmp_path, INVERTER, put("drive", 0))
    with pytest.raises(CellError, match=f"^{INVERTER}: "):
        load(INVERTER, cells_dir)


@pytest.mark.parametrize("name, edit", [
    ("tehvrow_tap", put("Y", "!A", "function")),
    ("tehvrow_fill_x1", put("Y", "!A", "function")),
], ids=["tap", "fill"])
def test_physical_cell_with_function(root, tmp_path, name, edit):
    cells_dir = edited(root, tmp_path, name, edit)
    with pytest.raises(CellError, match=f"{name}: a (tap|fill) cell has no signal pin and no function"):
        load(name, cells_dir)


def test_physical_cell_with_signal_pin(root, tmp_path):
    cells_dir = edited(root, tmp_path, "tehvrow_tap", lambda data: None)
    shutil.copy(root / "cells" / INVERTER / f"{INVERTER}.sym", cells_dir / "tehvrow_tap" / "tehvrow_tap.sym")
    with pytest.raises(CellError, match="a tap cell has no signal pin and no function"):
        load("tehvrow_tap", cells_dir)


def test_missing_cell_toml(root, tmp_path):
    folder = copy_cell(root, tmp_path / "cells", INVERTER)
    (folder / "cell.toml").unlink()
    with pytest.raises(CellError, match="cannot read .*cell.toml"):
        load(INVERTER, tmp_path / "cells")


def test_garbled_cell_toml(root, tmp_path):
    folder = copy_cell(root, tmp_path / "cells", INVERTER)
    (folder / "cell.toml").write_text('footprint = "inv\n')
    with pytest.raises(CellError, match="cell.toml is not valid TOML"):
        load(INVERTER, tmp_path / "cells")


def test_missing_symbol(root, tmp_path):
    folder = copy_cell(root, tmp_path / "cells", INVERTER)
    (folder / f"{INVERTER}.sym").unlink()
    with pytest.raises(CellError, match="cannot read the symbol"):
        load(INVERTER, tmp_path / "cells")


def test_supply_pins_out_of_order(root, tmp_path):
    folder = copy_cell(root, tmp_path / "cells", INVERTER)
    symbol = folder / f"{INVERTER}.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    vdd = next(line for line in lines if "name=VDD" in line)
    vss = next(line for line in lines if "name=VSS" in line)
    symbol.write_text("".join(vss if line is vdd else vdd if line is vss else line for line in lines))
    with pytest.raises(CellError, match="supply pins VDD and VSS, in that order"):
        load(INVERTER, tmp_path / "cells")


# settings
def test_settings_of_library(library):
    merged = settings()
    assert merged["grid"] == {key: [float(item) for item in items] for key, items in library["grid"].items()}
    assert merged["thresholds"] == library["thresholds"]
    assert merged["timing"] == library["timing"]


def test_grid_override(library):
    merged = settings({"grid": {"slew": [0.1, 0.5, 2.0]}})
    assert merged["grid"]["slew"] == [0.1, 0.5, 2.0]
    assert merged["grid"]["load"] == library["grid"]["load"]


def test_timing_override(library):
    merged = settings({"timing": {"steps_per_edge": 60}})
    assert merged["timing"]["steps_per_edge"] == 60
    assert merged["timing"]["lead"] == library["timing"]["lead"]


def test_input_steps_override(library):
    merged = settings({"timing": {"input_steps": 1}})
    assert merged["timing"]["input_steps"] == 1
    assert merged["timing"]["steps_per_edge"] == library["timing"]["steps_per_edge"]


def test_cell_input_steps_override(root, tmp_path, library):
    cells_dir = edited(root, tmp_path, INVERTER, put("input_steps", 4, "timing"))
    timing = load(INVERTER, cells_dir).settings["timing"]
    assert timing["input_steps"] == 4
    assert {key: item for key, item in timing.items() if key != "input_steps"} == {
        key: item for key, item in library["timing"].items() if key != "input_steps"}


def test_cell_grid_override(root, tmp_path, library):
    cells_dir = edited(root, tmp_path, INVERTER, put("grid", {"load": [0.002, 0.02, 0.3]}))
    cell = load(INVERTER, cells_dir)
    assert cell.loads == [0.002, 0.02, 0.3]
    assert cell.slews == library["grid"]["slew"]


def test_override_leaves_library_alone(library):
    settings({"grid": {"slew": [0.1, 0.5]}})
    assert settings()["grid"]["slew"] == library["grid"]["slew"]


@pytest.mark.parametrize("overrides, message", [
    ({"grid": {"slew": [0.1, 0.1, 0.2]}}, "\\[grid\\] slew must rise strictly"),
    ({"grid": {"slew": [0.2, 0.1]}}, "\\[grid\\] slew must rise strictly"),
    ({"grid": {"load": [0.001, 0.01, 0.005]}}, "\\[grid\\] load must rise strictly"),
    ({"grid": {"slew": [0.1]}}, "\\[grid\\] slew must be a list of at least two numbers"),
    ({"grid": {"load": []}}, "\\[grid\\] load must be a list of at least two numbers"),
    ({"grid": {"load": 0.01}}, "\\[grid\\] load must be a list of at least two numbers"),
    ({"grid": {"load": [0, 0.01]}}, "\\[grid\\] load holds 0, not a positive number"),
    ({"grid": {"slew": [-0.1, 0.1]}}, "\\[grid\\] slew holds -0.1, not a positive number"),
    ({"grid": {"slew": [0.1, "0.2"]}}, "\\[grid\\] slew holds '0.2', not a positive number"),
    ({"grid": {"slew": [True, 2]}}, "\\[grid\\] slew holds True, not a positive number"),
    ({"grid": {"slope": [0.1, 0.2]}}, "unknown key \\[grid\\] slope"),
    ({"thresholds": {"rise": 0.5}}, "unknown key \\[thresholds\\] rise"),
    ({"thresholds": {"slew_low": 0.6}}, "thresholds must satisfy 0 < slew_low < delay < slew_high < 1"),
    ({"thresholds": {"slew_low": 0.5}}, "thresholds must satisfy"),
    ({"thresholds": {"delay": 0.9}}, "thresholds must satisfy"),
    ({"thresholds": {"slew_high": 0.5}}, "thresholds must satisfy"),
    ({"thresholds": {"slew_high": 1.0}}, "thresholds must satisfy"),
    ({"thresholds": {"slew_low": 0}}, "\\[thresholds\\] slew_low must be a positive number, not 0"),
    ({"timing": {"lead": 0}}, "\\[timing\\] lead must be a positive number, not 0"),
    ({"timing": {"settle": "0.5"}}, "\\[timing\\] settle must be a positive number, not '0.5'"),
    ({"timing": {"input_steps": 0}}, "\\[timing\\] input_steps must be a positive number, not 0"),
    ({"timing": {"input_steps": -4}}, "\\[timing\\] input_steps must be a positive number, not -4"),
    ({"timing": {"input_steps": "4"}}, "\\[timing\\] input_steps must be a positive number, not '4'"),
], ids=["slew flat", "slew falls", "load falls", "one slew", "no load", "load not a list", "load zero",
        "slew negative", "slew text", "slew bool", "unknown grid key", "unknown threshold key", "low above delay",
        "low at delay", "delay above high", "high at delay", "high at one", "low zero", "timing zero",
        "timing text", "input steps zero", "input steps negative", "input steps text"])
def test_bad_settings(overrides, message):
    with pytest.raises(CellError, match=message):
        settings(overrides)


def test_thresholds_just_inside():
    merged = settings({"thresholds": {"slew_low": 0.49, "slew_high": 0.51}})
    assert merged["thresholds"] == {"delay": 0.5, "slew_low": 0.49, "slew_high": 0.51}


@pytest.mark.parametrize("key", ["settle_slews", "input_steps"])
def test_settings_file_missing_key(root, tmp_path, key):
    text = (root / "tech" / "characterise.toml").read_text()
    shorter = re.sub(rf"^{key} = .*\n", "", text, flags=re.M)
    assert shorter != text
    (tmp_path / "characterise.toml").write_text(shorter)
    with pytest.raises(CellError, match=f"missing key \\[timing\\] {key} in .*characterise.toml"):
        settings(path=tmp_path / "characterise.toml")


def test_settings_file_missing(tmp_path):
    with pytest.raises(CellError, match="cannot read .*characterise.toml"):
        settings(path=tmp_path / "characterise.toml")


def test_settings_file_passed_by_load(root, tmp_path):
    text = (root / "tech" / "characterise.toml").read_text().replace("slew_low = 0.2", "slew_low = 0.7")
    (tmp_path / "characterise.toml").write_text(text)
    with pytest.raises(CellError, match="thresholds must satisfy"):
        load(INVERTER, settings_path=tmp_path / "characterise.toml")


# drive scaling
@pytest.mark.parametrize("drive", [2, 4, 0.5], ids=["x2", "x4", "half"])
def test_drive_scales_loads(root, tmp_path, library, drive):
    cells_dir = edited(root, tmp_path, INVERTER, put("drive", drive))
    cell = load(INVERTER, cells_dir)
    assert cell.drive == drive
    assert cell.loads == pytest.approx([load * drive for load in library["grid"]["load"]])
    assert cell.slews == library["grid"]["slew"]


def test_drive_scales_overridden_grid(root, tmp_path):
    def edit(data):
        data["drive"] = 2
        data["grid"] = {"load": [0.003, 0.03]}
    cell = load(INVERTER, edited(root, tmp_path, INVERTER, edit))
    assert cell.loads == pytest.approx([0.006, 0.06])


# devices and sizes
def test_devices():
    assert devices(INVERTER) == [
        {"name": "MP", "model": "sg13_hv_pmos", "w": "2.19u", "l": "0.45u", "ng": "1", "m": "1"},
        {"name": "MN", "model": "sg13_hv_nmos", "w": "0.73u", "l": "0.45u", "ng": "1", "m": "1"},
    ]


def test_physical_cell_has_no_devices():
    assert devices("tehvrow_fill_x1") == []


def test_device_without_width(cases, tmp_path):
    folder = tmp_path / INVERTER
    folder.mkdir()
    shutil.copy(cases / "cells" / "no_width.sch", folder / f"{INVERTER}.sch")
    with pytest.raises(CellError, match="a sg13_hv_pmos has no w"):
        devices(INVERTER, tmp_path)


def test_device_defaults(root, tmp_path):
    folder = tmp_path / INVERTER
    folder.mkdir()
    text = (root / "cells" / INVERTER / f"{INVERTER}.sch").read_text()
    (folder / f"{INVERTER}.sch").write_text(text.replace("ng=1\nm=1\n", "").replace("w=0.73u", "w=0.73u ng=2 m=3"))
    assert devices(INVERTER, tmp_path) == [
        {"name": "MP", "model": "sg13_hv_pmos", "w": "2.19u", "l": "0.45u", "ng": "1", "m": "1"},
        {"name": "MN", "model": "sg13_hv_nmos", "w": "0.73u", "l": "0.45u", "ng": "2", "m": "3"},
    ]


def test_missing_schematic(tmp_path):
    with pytest.raises(CellError, match="cannot read the schematic"):
        devices(INVERTER, tmp_path)


def test_lef_size(root):
    assert lef_size(root / "views" / "lef" / f"{INVERTER}.lef") == (1.44, 5.04)
    assert lef_size(root / "views" / "lef" / "tehvrow_fill_x1.lef") == (0.48, 5.04)


def test_lef_without_size(cases):
    with pytest.raises(CellError, match="no_size.lef:5: MACRO tehvrow_inv_x1 has no SIZE"):
        lef_size(cases / "cells" / "no_size.lef")


def test_lef_size_garbled(root, tmp_path):
    text = (root / "views" / "lef" / f"{INVERTER}.lef").read_text()
    path = tmp_path / f"{INVERTER}.lef"
    path.write_text(text.replace("SIZE 1.440 BY", "SIZE 1.440"))
    with pytest.raises(CellError, match=f"{INVERTER}.lef:9: SIZE must read SIZE width BY height"):
        lef_size(path)


@pytest.mark.parametrize("names, message", [
    ([], "no MACRO in"),
    (["tehvrow_fill_x1", "tehvrow_fill_x2"], "holds 2 MACROs, not one"),
], ids=["none", "two"])
def test_lef_size_needs_one_macro(root, tmp_path, names, message):
    views = root / "views" / "lef"
    texts = [(views / f"{name}.lef").read_text().replace("END LIBRARY\n", "") for name in names]
    path = tmp_path / "cells.lef"
    path.write_text("".join(texts) + "END LIBRARY\n")
    with pytest.raises(CellError, match=message):
        lef_size(path)


def test_missing_lef(tmp_path):
    with pytest.raises(CellError, match="cannot read the LEF"):
        lef_size(tmp_path / f"{INVERTER}.lef")

