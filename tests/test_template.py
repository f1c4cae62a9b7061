import pytest

from tehvrow.template import TemplateError, load, parse, violations

# One number is moved just past one check of violations(). The at value meets the
# check exactly, or is None where other checks break first at that value.
LIMITS = [
    ("gate length Gat.a3", "devices", "gate_length", 0.445, 0.45, "Gat.a3", "gate length"),
    ("gate length Gat.a4", "rules", "Gat.a4", 0.455, 0.45, "Gat.a4", "gate length"),
    ("row height", "row", "height", 5.045, None, "row", "12 Metal1 tracks"),
    ("track count", "row", "tracks", 11, None, "row", "11 Metal1 tracks"),
    ("site width", "row", "site_width", 0.485, None, "row", "Metal2 pitch"),
    ("Metal2 offset", "metal2", "offset", 0.48, 0.475, "row", "within one pitch"),
    ("Metal1 offset", "metal1", "offset", 0.005, None, "row", "offset 0"),
    ("rail width", "metal1", "rail_width", 0.155, 0.16, "M1.a", "rail width"),
    ("rail clearance", "metal1", "rail_clearance", 0.215, 0.22, "M1.e", "signal Metal1 from a rail"),
    ("NMOS band to VSS", "devices", "nmos_band", [0.435, 1.17], [0.44, 1.17], "M1.e", "VSS rail"),
    ("PMOS band to VDD", "devices", "pmos_band", [2.41, 4.605], [2.41, 4.60], "M1.e", "VDD rail"),
    ("Activ margin", "devices", "activ_margin", 0.10, 0.105, "Act.b", "across abutted cells"),
    ("NMOS band to NWell", "devices", "nmos_band", [0.445, 1.175], [0.44, 1.17], "NW.d1",
     "NWell edge to the NMOS band"),
    ("substrate tie to NWell", "devices", "nmos_band", [0.445, 1.175], [0.44, 1.17], "NW.f1",
     "substrate tie"),
    ("PMOS band in NWell", "devices", "pmos_band", [2.405, 4.60], [2.41, 4.60], "NW.c1",
     "NWell edge to the PMOS band"),
    ("NWell top", "wells", "nwell_top", 5.215, 5.22, "NW.c1", "NWell top over the PMOS band"),
    ("NWell side", "wells", "nwell_side", 0.51, 0.515, "NW.c1", "Activ at a cell side"),
    ("NWell past the tap's tie", "taps", "tie_width", 1.245, None, "NW.e1", "at the tap's side"),
    ("NWell tie in NWell", "devices", "pmos_band", [2.405, 4.60], [2.41, 4.60], "NW.e1",
     "NWell tie in the PMOS band"),
    ("NWell height", "rules", "NW.a", 3.435, 3.43, "NW.a", "NWell height"),
    ("NWell space", "rules", "NW.b", 3.585, 3.58, "NW.b", "shared VSS rail"),
    ("pSD to NMOS band", "wells", "psd_edge", 1.565, 1.57, "pSD.j1", "pSD edge to the NMOS band"),
    ("pSD to PMOS band", "wells", "psd_edge", 2.015, 2.01, "pSD.i1", "pSD edge to the PMOS band"),
    ("pSD top over PMOS", "wells", "psd_top", 4.995, None, "pSD.i1", "pSD top over the PMOS band"),
    ("pSD gap to next row", "wells", "psd_top", 5.035, None, "pSD.b", "row above"),
    ("pSD band height", "rules", "pSD.a", 3.255, None, "pSD.a", "pSD band height"),
    ("pSD side", "wells", "psd_side", 0.07, 0.075, "pSD.c", "P+Activ at a cell side"),
    ("pSD beside tap hole", "taps", "tie_width", 0.765, 0.76, "pSD.a", "hole over the tap"),
    ("ThickGateOx overlap", "wells", "tgo_extension", 0.425, 0.43, "TGO.e", "overlap of abutted cells"),
    ("ThickGateOx past Activ", "rules", "TGO.a", 0.63, 0.625, "TGO.a", "past the nearest Activ"),
    ("NWell tie reach", "taps", "column_pitch", 40.49, 40.48, "LU.a", "between tap columns"),
    ("substrate tie reach", "taps", "column_pitch", 40.49, 40.48, "LU.b", "between tap columns"),
    ("tap in column", "taps", "column_pitch", 1.435, 1.44, "taps", "wider than the column pitch"),
    ("tie margin", "taps", "tie_width", 1.235, None, "Act.b", "tie margin"),
    ("unit NMOS", "unit", "wn", 0.735, 0.73, "unit", "NMOS width"),
    ("unit PMOS", "unit", "wp", 2.195, 2.19, "unit", "PMOS width"),
    ("grid gate length", "devices", "gate_length", 0.452, None, "grid", "gate_length"),
    ("grid Metal2 offset", "metal2", "offset", 0.2425, None, "grid", "m2_offset"),
    ("tap sites", "taps", "tap_width", 1.2, None, "row", "whole number of sites"),
]


def broken(data):
    return violations(parse(data))


def test_real_table_loads(template):
    assert template.site == "tehvrow_site"
    assert (template.tracks, template.height, template.site_width) == (12, 5.04, 0.48)
    assert template.nmos_band == (0.44, 1.17)
    assert violations(template) == []


def test_derived_numbers(template):
    tracks = template.m1_tracks()
    assert len(tracks) == 13 and tracks[0] == 0.0 and tracks[-1] == 5.04
    assert template.m2_tracks(1.44) == [0.24, 0.72, 1.2]
    assert template.sites(1.44) == 3
    assert template.tie_reach == pytest.approx(17.76)


@pytest.mark.parametrize("section, key, past, at, rule, phrase",
                         [row[1:] for row in LIMITS], ids=[row[0] for row in LIMITS])
def test_limit(table, section, key, past, at, rule, phrase):
    table[section][key] = past
    found = broken(table)
    assert any(name == rule and phrase in message for name, message in found), found
    if at is not None:
        table[section][key] = at
        assert broken(table) == []


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["row"].pop("height"), "missing key [row] height"),
    (lambda data: data.pop("wells"), "missing section [wells]"),
    (lambda data: data["rules"].pop("NW.d1"), "missing rule [rules] NW.d1"),
    (lambda data: data["row"].update(hieght=5.04), "unknown key [row] hieght"),
    (lambda data: data.update(unit=3), "[unit] must be a table"),
    (lambda data: data["row"].update(height="5.04"), "[row] height must be a number"),
    (lambda data: data["row"].update(height=True), "[row] height must be a number"),
    (lambda data: data["row"].update(tracks=True), "[row] tracks must be an integer"),
    (lambda data: data["row"].update(tracks=12.0), "[row] tracks must be an integer"),
    (lambda data: data["row"].update(site=""), "[row] site must be a name"),
    (lambda data: data["taps"].update(tap_cell=7), "[taps] tap_cell must be a name"),
    (lambda data: data["devices"].update(nmos_band=[0.44]), "nmos_band must be a pair"),
    (lambda data: data["devices"].update(nmos_band=[0.44, 1.17, 2.0]), "nmos_band must be a pair"),
    (lambda data: data["devices"].update(nmos_band=0.44), "nmos_band must be a pair"),
    (lambda data: data["devices"].update(pmos_band=[2.41, "4.60"]), "pmos_band must be a pair"),
    (lambda data: data["devices"].update(pmos_band=[4.60, 2.41]), "pmos_band must run from low to high"),
    (lambda data: data["rules"].update({"Gat.a3": "0.45"}), "[rules] Gat.a3 must be a number"),
    (lambda data: data["rules"].update({"Gat.a3": 0}), "[rules] Gat.a3 must be positive"),
], ids=["missing key", "missing section", "missing rule", "unknown key", "section not a table",
        "string for number", "bool for number", "bool for int", "float for int", "empty name",
        "number for name", "band of one", "band of three", "band not a list", "band of a string",
        "band reversed", "rule as string", "rule of zero"])
def test_parse_refuses(table, edit, message):
    edit(table)
    with pytest.raises(TemplateError) as error:
        parse(table)
    assert message in str(error.value)


def test_int_for_float_is_taken(table):
    table["row"]["height"] = 5
    table["row"]["tracks"] = 12
    assert parse(table).height == 5.0


@pytest.fixture
def text(root):
    return (root / "tech" / "template.toml").read_text()


def test_load_names_broken_rules(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text.replace("nmos_band = [0.44, 1.17]", "nmos_band = [0.445, 1.175]"))
    with pytest.raises(TemplateError) as error:
        load(path)
    assert "breaks the rules" in str(error.value)
    assert "NW.d1: NWell edge to the NMOS band is 0.615 um, below NW.d1 = 0.62 um" in str(error.value)


def test_load_missing_key(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text.replace("wp = 2.19", ""))
    with pytest.raises(TemplateError, match=r"missing key \[unit\] wp"):
        load(path)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("[row]", "[row"),
    lambda text: text.replace("tracks = 12", "tracks = 12 12"),
    lambda text: text[:text.index("nmos_band") + 16],
], ids=["open bracket", "two values", "cut short"])
def test_load_garbled_toml(tmp_path, text, garble):
    path = tmp_path / "template.toml"
    path.write_text(garble(text))
    with pytest.raises(TemplateError, match="is not valid TOML"):
        load(path)


def test_load_binary_garbage(tmp_path):
    path = tmp_path / "template.toml"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00\x01rails")
    with pytest.raises(TemplateError, match="template.toml"):
        load(path)


@pytest.mark.parametrize("name", ["absent.toml", "."], ids=["missing file", "folder"])
def test_load_unreadable_path(tmp_path, name):
    with pytest.raises(TemplateError, match="cannot read the template table"):
        load(tmp_path / name)
