import dataclasses
import json
import re
import tomllib

import pytest

from tehvrow import cells, corners, liberty
from tehvrow.datasheet import DatasheetError, drive_section, interpolate, page
from tehvrow.studies.drive import (DriveError, Rail, Strap, deck, densities, figures, judge, loading, rail_share,
                                   read_values, straps)
from tehvrow.studies.drive import job as drive_job

BUFFER = "tehvrow_buf_tp"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C")
# the datasheet section's cases give two corners of their own
SYNTHETIC = CORNERS[:2]
LIMITS = {"Metal1": ("per_um", 1.0), "Cont": ("each", 0.3)}

# the bench's conditions, in ns and pF
SLEW = 0.3
LOAD = 1.0

# a log of one corner, values in A and s as ngspice prints them
LOG = """Circuit: * tehvrow_buf_tp at 100 MHz
supply              =  -4.414485e-04 from=  1.000000e-08 to=  2.000000e-08
value 0 supply -0.000441449
value 0 sink 0.000441448
value 0 output 0.000673429
value 0 rise 5.77367E-10
value 0 fall 6.10836E-10
"""


@pytest.fixture
def case(cases):
    return cases / "drive"


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return json.dumps(item)
    return repr(item)


def dump(entries):
    """TOML text of a straps.toml as a list of [[strap]] tables."""
    lines = []
    for entry in entries:
        lines += ["[[strap]]"] + [f"{key} = {value(item)}" for key, item in entry.items()] + [""]
    return "\n".join(lines)


def bench(supply=-4.4e-4, sink=4.4e-4, output=6.7e-4, rise=5.8e-10, fall=6.1e-10):
    return {"supply": supply, "sink": sink, "output": output, "rise": rise, "fall": fall}


# read_values
@pytest.fixture
def bench_job(typical, tmp_path):
    return drive_job(cells.load(BUFFER), typical, tmp_path / f"{BUFFER}.spice")


def test_read_values(bench_job):
    assert read_values(LOG, bench_job) == {"supply": -0.000441449, "sink": 0.000441448, "output": 0.000673429,
                                           "rise": 5.77367e-10, "fall": 6.10836e-10}


def test_job(bench_job):
    assert bench_job.name == f"{BUFFER}_typ_3p30V_25C_drive"
    assert bench_job.expected == [(0, "supply"), (0, "sink"), (0, "output"), (0, "rise"), (0, "fall")]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("value 0 fall 6.10836E-10\n", ""), "measurement fall at point 0 did not trigger"),
    (LOG.replace("value 0 supply -0.000441449\n", ""), "measurement supply at point 0 did not trigger"),
    ("", "measurement supply at point 0 did not trigger"),
    (LOG.replace("value 0 rise 5.77367E-10", "value 0 rise failed"), "'value 0 rise failed'"),
    (LOG.replace("value 0 rise 5.77367E-10", "value 0 rise"), "'value 0 rise'"),
    (LOG.replace("value 0 output 0.000673429", "value 0 output 1e-3 A"), "'value 0 output 1e-3 A'"),
], ids=["missing fall", "missing supply", "empty log", "word for a value", "no value", "trailing unit"])
def test_bad_log(bench_job, log, message):
    with pytest.raises(DriveError, match=re.escape(message)):
        read_values(log, bench_job)


# figures
def test_figures():
    found = figures(bench(), 3.3, "here")
    assert found == pytest.approx({"supply_ma": 0.44, "power_mw": 1.452, "output_ma": 0.67,
                                   "rise_ns": 0.58, "fall_ns": 0.61})


@pytest.mark.parametrize("supply, sink", [
    (0.0, 4.4e-4),
    (4.4e-4, 4.4e-4),
    (-4.4e-4, 0.0),
    (-4.4e-4, -4.4e-4),
], ids=["no supply", "supply into VDD", "no sink", "sink out of VSS"])
def test_supply_not_drawn(supply, sink):
    with pytest.raises(DriveError, match="must draw current from VDD and return it to VSS"):
        figures(bench(supply=supply, sink=sink), 3.3, "here")


# the two currents differ by 5.5 % of the smaller and 5.2 % of the larger, or by 4.9 % and 4.7 %
@pytest.mark.parametrize("vdd_ma, vss_ma", [
    (1.055, 1.0),
    (1.0, 1.055),
], ids=["VDD larger", "VSS larger"])
def test_supplies_differ(vdd_ma, vss_ma):
    with pytest.raises(DriveError, match="from VDD but .* into VSS"):
        figures(bench(supply=-vdd_ma * 1e-3, sink=vss_ma * 1e-3), 3.3, "here")


@pytest.mark.parametrize("vdd_ma, vss_ma", [
    (1.049, 1.0),
    (1.0, 1.049),
], ids=["VDD larger", "VSS larger"])
def test_supplies_agree(vdd_ma, vss_ma):
    assert figures(bench(supply=-vdd_ma * 1e-3, sink=vss_ma * 1e-3), 3.3, "here")["supply_ma"] == \
        pytest.approx(vdd_ma)


@pytest.mark.parametrize("edge, delay", [
    ("rise", 0.0),
    ("rise", -1e-12),
    ("fall", 0.0),
    ("fall", -1e-12),
], ids=["zero rise", "negative rise", "zero fall", "negative fall"])
def test_delay_not_positive(edge, delay):
    with pytest.raises(DriveError, match=f"the {edge} delay is .* it must be positive"):
        figures(bench(**{edge: delay}), 3.3, "here")


# densities
def test_densities(case):
    assert densities(case / "current_density.toml") == LIMITS


def test_project_densities(root):
    limits = densities(root / "tech" / "current_density.toml")
    assert limits["Metal1"][0] == "per_um"
    assert limits["Metal2"][0] == "per_um"
    assert limits["Cont"][0] == "each"


def test_densities_missing(tmp_path):
    with pytest.raises(DriveError, match="cannot read the current densities .*nowhere.toml"):
        densities(tmp_path / "nowhere.toml")


@pytest.mark.parametrize("text, message", [
    ("[Metal1\nma_per_um = 1.0\n", "is not valid TOML"),
    ("[Metal1]\nma_per_um = 1.0\nma_each = 0.3\n", r"\[Metal1\] needs exactly one of ma_per_um and ma_each"),
    ("[Metal1]\n", r"\[Metal1\] needs exactly one of ma_per_um and ma_each"),
    ("[Metal1]\nma_per_mm = 1.0\n", r"\[Metal1\] needs exactly one of ma_per_um and ma_each"),
    ("Metal1 = 1.0\n", r"\[Metal1\] needs exactly one of ma_per_um and ma_each"),
    ("[Metal1]\nma_per_um = 0\n", r"\[Metal1\] ma_per_um must be a positive number, not 0"),
    ("[Cont]\nma_each = 0.0\n", r"\[Cont\] ma_each must be a positive number, not 0.0"),
    ("[Cont]\nma_each = -0.3\n", r"\[Cont\] ma_each must be a positive number"),
    ("[Cont]\nma_each = \"0.3\"\n", r"\[Cont\] ma_each must be a positive number"),
    ("[Cont]\nma_each = true\n", r"\[Cont\] ma_each must be a positive number"),
    ("", "names no layer"),
    ("# no layer yet\n", "names no layer"),
], ids=["garbled", "both keys", "no key", "unknown key", "not a table", "zero per um", "zero each",
        "negative", "string", "boolean", "empty", "comment only"])
def test_bad_densities(tmp_path, text, message):
    path = tmp_path / "current_density.toml"
    path.write_text(text)
    with pytest.raises(DriveError, match=message):
        densities(path)


# straps
def test_straps(case):
    assert straps(case / "straps.toml", LIMITS) == [Strap("rails", "Metal1", "supply", 2, 0.44),
                                                    Strap("drain contacts", "Cont", "output", 28, 0.0)]


def test_buffer_straps(root):
    found = straps(root / "cells" / BUFFER / "straps.toml", densities(root / "tech" / "current_density.toml"))
    assert [strap for strap in found if isinstance(strap, Strap)] == [
        Strap("output bar Y", "Metal1", "output", 1, 0.88),
        Strap("Y bridge over the second gate feed", "Metal2", "output", 1, 0.42),
        Strap("Via1 at each end of the Y bridge", "Via1", "output", 2, 0.0),
        Strap("drain straps of stage 4", "Metal1", "output", 14, 0.16),
        Strap("source straps of stage 4", "Metal1", "supply", 14, 0.16),
        Strap("NMOS drain contacts of stage 4", "Cont", "output", 28, 0.0),
        Strap("NMOS source contacts of stage 4", "Cont", "supply", 28, 0.0),
    ]


def edit(index, **changes):
    """The case straps with one entry changed; a change of None drops the key."""
    def apply(entries):
        for key, item in changes.items():
            if item is None:
                del entries[index][key]
            else:
                entries[index][key] = item
        return entries
    return apply


@pytest.mark.parametrize("change, message", [
    (edit(0, layer="Metal9"), "strap 1: layer 'Metal9' has no current density; known: Metal1, Cont"),
    (edit(1, layer=None), "strap 2: layer None has no current density"),
    (edit(0, carries="ground"), "strap 1: carries must be one of supply, output, not 'ground'"),
    (edit(1, carries=None), "strap 2: carries must be one of supply, output, not None"),
    (edit(0, paths=0), "strap 1: paths must be a whole number of at least 1, not 0"),
    (edit(0, paths=-2), "strap 1: paths must be a whole number of at least 1, not -2"),
    (edit(0, paths=1.5), "strap 1: paths must be a whole number of at least 1, not 1.5"),
    (edit(1, paths=True), "strap 2: paths must be a whole number of at least 1, not True"),
    (edit(1, paths=None), "strap 2: paths must be a whole number of at least 1, not None"),
    (edit(0, width=None), "strap 1: missing key width"),
    (edit(1, width=0.16), "strap 2: unknown key width"),
    (edit(0, colour="red"), "strap 1: unknown key colour"),
    (edit(1, colour="red"), "strap 2: unknown key colour"),
    (edit(0, width=0), "strap 1: width must be a positive number, not 0"),
    (edit(0, width=-0.44), "strap 1: width must be a positive number, not -0.44"),
    (edit(0, name=None), "strap 1 has no name"),
    (edit(0, name=""), "strap 1 has no name"),
], ids=["unknown layer", "no layer", "unknown carries", "no carries", "zero paths", "negative paths",
        "fraction of paths", "boolean paths", "no paths", "metal without width", "cut with width",
        "unknown key on metal", "unknown key on cut", "zero width", "negative width", "no name", "empty name"])
def test_bad_straps(case, tmp_path, change, message):
    entries = change(tomllib.loads((case / "straps.toml").read_text())["strap"])
    path = tmp_path / "straps.toml"
    path.write_text(dump(entries))
    with pytest.raises(DriveError, match=re.escape(message)):
        straps(path, LIMITS)


@pytest.mark.parametrize("text, message", [
    ("", "has no [[strap]]"),
    ("# none yet\n", "has no [[strap]]"),
    ("strap = []\n", "has no [[strap]]"),
    ("[strap]\nname = \"rails\"\n", "has no [[strap]]"),
    ("[[strap\nname = \"rails\"\n", "is not valid TOML"),
], ids=["empty", "comment only", "empty list", "table", "garbled"])
def test_no_straps(tmp_path, text, message):
    path = tmp_path / "straps.toml"
    path.write_text(text)
    with pytest.raises(DriveError, match=re.escape(message)):
        straps(path, LIMITS)


def test_straps_missing(tmp_path):
    with pytest.raises(DriveError, match="cannot read the straps"):
        straps(tmp_path / "straps.toml", LIMITS)


# the rail entry
def test_rail_straps(case):
    found = straps(case / "rail_straps.toml", LIMITS)
    assert found == [Rail("rails", "Metal1", "supply", 0.44), Strap("drain contacts", "Cont", "output", 28, 0.0)]
    assert found[0].share is None


def test_buffer_rail(root):
    found = straps(root / "cells" / BUFFER / "straps.toml", densities(root / "tech" / "current_density.toml"))
    rails = [strap for strap in found if isinstance(strap, Rail)]
    assert len(rails) == 1
    assert (rails[0].layer, rails[0].carries, rails[0].width) == ("Metal1", "supply", 0.44)


RAIL_ENTRY = '[[rail]]\nname = "rails"\nlayer = "Metal1"\nwidth = 0.44\ncarries = "supply"\n'
CONTACTS_ENTRY = '[[strap]]\nname = "drain contacts"\nlayer = "Cont"\ncarries = "output"\npaths = 28\n'


@pytest.mark.parametrize("text, message", [
    (RAIL_ENTRY + RAIL_ENTRY + CONTACTS_ENTRY, "[[rail]] must appear once, for both rails"),
    (RAIL_ENTRY.replace("[[rail]]", "[rail]") + CONTACTS_ENTRY, "[[rail]] must appear once, for both rails"),
    (RAIL_ENTRY + "paths = 2\n" + CONTACTS_ENTRY, "rail: unknown key paths"),
    (RAIL_ENTRY.replace("width = 0.44\n", "") + CONTACTS_ENTRY, "rail: missing key width"),
    (RAIL_ENTRY.replace("width = 0.44", "width = 0") + CONTACTS_ENTRY, "rail: width must be a positive number, not 0"),
    (RAIL_ENTRY.replace('"Metal1"', '"Cont"') + CONTACTS_ENTRY, "rail: layer 'Cont' is not a metal"),
    (RAIL_ENTRY.replace('"Metal1"', '"Metal9"') + CONTACTS_ENTRY, "rail: layer 'Metal9' is not a metal"),
    (RAIL_ENTRY.replace('"Metal1"', '["Metal1"]') + CONTACTS_ENTRY, "rail: layer ['Metal1'] is not a metal"),
    (RAIL_ENTRY.replace('"supply"', '"output"') + CONTACTS_ENTRY,
     "rail: a rail carries the supply current, not 'output'"),
    (RAIL_ENTRY.replace('"rails"', '""') + CONTACTS_ENTRY, "rail has no name"),
    (RAIL_ENTRY, "has no [[strap]]"),
], ids=["twice", "table", "paths", "no width", "zero width", "cut", "unknown layer", "list layer", "output",
        "empty name", "rail alone"])
def test_bad_rail(tmp_path, text, message):
    path = tmp_path / "straps.toml"
    path.write_text(text)
    with pytest.raises(DriveError, match=re.escape(message)):
        straps(path, LIMITS)


def test_rail_share(root, buffer, template):
    rail, summary = rail_share(Rail("rails", "Metal1", "supply", 0.44), buffer, root / "build" / "gds", template)
    assert rail == Rail("rails", "Metal1", "supply", 0.44, summary["share"])

    # the worst case is a row in which the segment beside a strap takes stage 4 of two cells
    assert rail.share == pytest.approx(0.6821, abs=1e-4)
    assert summary["output"] == "Y"
    assert summary["columns"] == {"VSS": 14, "VDD": 14}
    assert summary["straps"] == [{"net": "VSS", "left": 16.08, "right": 16.88},
                                 {"net": "VDD", "left": 17.68, "right": 18.48}]
    assert sorted((case["placement"], case["orientation"], case["net"]) for case in summary["cases"]) == sorted(
        (placement, orientation, net) for placement in ("lone", "row") for orientation in ("N", "FN")
        for net in ("VSS", "VDD"))


def test_rail_share_width_against_template(root, buffer, template):
    with pytest.raises(DriveError, match="the rail is 0.5 um wide in straps.toml but 0.44 um in the template"):
        rail_share(Rail("rails", "Metal1", "supply", 0.5), buffer, root / "build" / "gds", template)


def test_rail_share_without_layout(tmp_path, buffer, template):
    with pytest.raises(DriveError, match="tehvrow_buf_tp: no layout .*tehvrow_buf_tp.gds"):
        rail_share(Rail("rails", "Metal1", "supply", 0.44), buffer, tmp_path, template)


def test_rail_share_of_two_outputs(root, buffer, template):
    cell = dataclasses.replace(buffer, pins=(("A", "INPUT"), ("Y", "OUTPUT"), ("Z", "OUTPUT"), ("VDD", "INOUT"),
                                             ("VSS", "INOUT")))
    with pytest.raises(DriveError, match="the rail model takes a cell of one output"):
        rail_share(Rail("rails", "Metal1", "supply", 0.44), cell, root / "build" / "gds", template)


# judge and loading
RAIL = Strap("rail", "Metal1", "supply", 2, 0.5)
CONTACTS = Strap("contacts", "Cont", "output", 4, 0.0)


def currents(supply_ma, output_ma=0.1):
    return {"supply_ma": supply_ma, "output_ma": output_ma}


def test_loading():
    carried, limit, worst = loading(RAIL, LIMITS, {"typ": currents(0.8), "slow": currents(0.6)})
    assert carried == pytest.approx({"typ": 0.4, "slow": 0.3})
    assert limit == pytest.approx(0.5)
    assert worst == "typ"


def test_loading_cut():
    carried, limit, worst = loading(CONTACTS, LIMITS, {"typ": currents(0.1, 1.0)})
    assert carried == pytest.approx({"typ": 0.25})
    assert limit == pytest.approx(0.3)


def test_loading_no_corner():
    with pytest.raises(DriveError, match="no corner"):
        loading(RAIL, LIMITS, {})


def test_loading_rail_without_share():
    with pytest.raises(DriveError, match="the rail's share has not been worked out"):
        loading(Rail("rails", "Metal1", "supply", 0.44), LIMITS, {"typ": currents(0.3)})


# a rail of 0.44 um may carry 0.44 mA; with a share of 0.5 that is a supply current of 0.88 mA
@pytest.mark.parametrize("supply, over", [
    (0.882, True),
    (0.878, False),
], ids=["just over", "just under"])
def test_judge_rail(supply, over):
    rail = Rail("rails", "Metal1", "supply", 0.44, 0.5)
    carried, limit, _ = loading(rail, LIMITS, {"typ": currents(supply)})
    assert carried["typ"] == pytest.approx(supply / 2)
    assert limit == pytest.approx(0.44)
    problems = judge([rail], LIMITS, {"typ": currents(supply)})
    if over:
        assert problems == ["rails: 0.441 mA in the worst segment at typ, over the 0.44 mA that Metal1 allows"]
    else:
        assert problems == []


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")], ids=["larger first", "larger last"])
def test_judge_rail_worst_corner(order):
    rail = Rail("rails", "Metal1", "supply", 0.44, 0.5)
    by_corner = {"typ": currents(0.882), "slow": currents(0.7)}
    problems = judge([rail], LIMITS, {corner: by_corner[corner] for corner in order})
    assert problems == ["rails: 0.441 mA in the worst segment at typ, over the 0.44 mA that Metal1 allows"]


# each path of the rail may carry 0.5 mA, and of the contacts 0.3 mA
@pytest.mark.parametrize("strap, figures_of_corner", [
    (RAIL, currents(1.002)),
    (CONTACTS, currents(0.1, 1.202)),
], ids=["metal", "cut"])
def test_judge_over(strap, figures_of_corner):
    problems = judge([strap], LIMITS, {"typ": figures_of_corner})
    assert len(problems) == 1
    assert problems[0].startswith(f"{strap.name}: ")
    assert "at typ, over the" in problems[0]
    assert strap.layer in problems[0]


@pytest.mark.parametrize("strap, figures_of_corner", [
    (RAIL, currents(0.998)),
    (CONTACTS, currents(0.1, 1.198)),
], ids=["metal", "cut"])
def test_judge_within(strap, figures_of_corner):
    assert judge([strap], LIMITS, {"typ": figures_of_corner}) == []


def test_judge_names_each_strap():
    problems = judge([RAIL, CONTACTS, Strap("bar", "Metal1", "output", 1, 2.0)], LIMITS,
                     {"typ": currents(1.2, 1.4)})
    assert [problem.split(":")[0] for problem in problems] == ["rail", "contacts"]


@pytest.mark.parametrize("order", [
    ("typ", "slow"),
    ("slow", "typ"),
], ids=["larger first", "larger last"])
def test_worst_corner(order):
    by_corner = {"typ": currents(1.002), "slow": currents(0.8)}
    table = {corner: by_corner[corner] for corner in order}
    assert loading(RAIL, LIMITS, table)[2] == "typ"
    problems = judge([RAIL], LIMITS, table)
    assert len(problems) == 1
    assert "a path at typ" in problems[0]

    # the smaller corner alone holds
    assert judge([RAIL], LIMITS, {"slow": by_corner["slow"]}) == []


# deck
@pytest.fixture(scope="module")
def buffer():
    return cells.load(BUFFER)


@pytest.fixture(scope="module")
def typical(root):
    return corners.typical(corners.load(root / "signoff" / "tehvrow.toml", root))


@pytest.fixture
def buffer_deck(buffer, typical, tmp_path):
    return deck(buffer, typical, tmp_path / f"{BUFFER}.spice")


def elements(text, prefix):
    return [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]


def test_deck_input(buffer_deck, typical):
    assert typical.vdd == 3.3
    found = re.findall(r"^vin a 0 pulse\(([^)]*)\)$", buffer_deck, re.M)
    assert len(found) == 1
    low, high, delay, rise, fall, width, period = map(float, found[0].split())
    assert (low, high, delay) == (0, 3.3, 0)
    assert rise == pytest.approx(0.5e-9)
    assert fall == pytest.approx(0.5e-9)
    assert period == pytest.approx(10e-9)

    # half the period from one 50 % point to the next
    assert width + (rise + fall) / 2 == pytest.approx(period / 2)


def test_deck_load_and_supplies(buffer_deck):
    loads = elements(buffer_deck, "cload")
    assert len(loads) == 1
    assert loads[0][1:3] == ["y", "0"]
    assert float(loads[0][3]) == pytest.approx(1e-12)
    assert elements(buffer_deck, "vvdd") == [["vvdd", "vdd", "0", "3.3"]]
    assert elements(buffer_deck, "vvss") == [["vvss", "vss", "0", "0"]]
    assert elements(buffer_deck, "vsense") == [["vsense", "load", "y", "0"]]
    assert elements(buffer_deck, "xdut") == [["xdut", "a", "load", "vdd", "vss", BUFFER]]


def test_deck_control(buffer_deck, tmp_path):
    lines = buffer_deck.splitlines()
    assert "set num_threads=1" in lines
    assert f".include {(tmp_path / f'{BUFFER}.spice').resolve()}" in lines
    assert ".lib" in buffer_deck and ".temp 25" in lines
    measured = [fields[2] for fields in elements(buffer_deck, "meas tran")]
    assert measured == ["supply", "sink", "output", "rise", "fall"]
    for name in measured:
        assert f'echo "value 0 {name} $&{name}"' in lines


def test_deck_measures(buffer_deck):
    measures = {fields[2]: " ".join(fields) for fields in elements(buffer_deck, "meas tran")}
    assert "avg i(vvdd)" in measures["supply"]
    assert "avg i(vvss)" in measures["sink"]
    assert "avg magnitude" in measures["output"]
    assert "trig v(a) val=1.65 rise=" in measures["rise"]
    assert "targ v(y) val=1.65 rise=" in measures["rise"]
    assert "trig v(a) val=1.65 fall=" in measures["fall"]
    assert "targ v(y) val=1.65 fall=" in measures["fall"]


def test_deck_inverting_cell(typical, tmp_path):
    inverter = deck(cells.load("tehvrow_inv_x1"), typical, tmp_path / "tehvrow_inv_x1.spice")
    measures = {fields[2]: " ".join(fields) for fields in elements(inverter, "meas tran")}

    # the output rises on the input's fall
    assert "trig v(a) val=1.65 fall=2 targ v(y) val=1.65 rise=2" in measures["rise"]
    assert "trig v(a) val=1.65 rise=2 targ v(y) val=1.65 fall=2" in measures["fall"]


def test_deck_buffer_edges(buffer_deck):
    measures = {fields[2]: " ".join(fields) for fields in elements(buffer_deck, "meas tran")}
    assert "trig v(a) val=1.65 rise=2 targ v(y) val=1.65 rise=2" in measures["rise"]
    assert "trig v(a) val=1.65 fall=2 targ v(y) val=1.65 fall=2" in measures["fall"]


def test_deck_refuses_a_constant(buffer, typical, tmp_path):
    cell = dataclasses.replace(buffer, name="fake_x1", functions={"Y": "A | !A"})
    with pytest.raises(DriveError, match="fake_x1: Y does not follow A"):
        deck(cell, typical, tmp_path / "fake_x1.spice")


@pytest.mark.parametrize("pins", [
    (("A", "INPUT"), ("B", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")),
    (("A", "INPUT"), ("Y", "OUTPUT"), ("Z", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")),
    (("VDD", "INOUT"), ("VSS", "INOUT")),
], ids=["two inputs", "two outputs", "no signal"])
def test_deck_refuses(buffer, typical, tmp_path, pins):
    cell = dataclasses.replace(buffer, name="fake_x1", pins=pins)
    with pytest.raises(DriveError, match="fake_x1: the drive bench takes a cell of one input and one output"):
        deck(cell, typical, tmp_path / "fake_x1.spice")


# built result against other figures
@pytest.fixture(scope="module")
def result(root):
    path = root / "build" / "studies" / "drive" / f"{BUFFER}.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(root)} is missing; run `make drive`")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def voltages(root):
    return {corner.name: corner.vdd for corner in corners.load(root / "signoff" / "tehvrow.toml", root)}


@pytest.fixture(scope="module")
def libraries(root):
    found = {}
    for name in CORNERS:
        path = root / "views" / "lib" / f"tehvrow_{name}.lib"
        if not path.is_file():
            pytest.fail(f"the committed Liberty file {path.relative_to(root)} is missing")
        found[name] = liberty.read(path)
    return found


def watts(unit):
    found = re.fullmatch(r"(\d+(?:\.\d+)?)([munpf]?)W", unit)
    if not found:
        pytest.fail(f"leakage_power_unit {unit!r} is not a power")
    return float(found.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}[found.group(2)]


def test_result_corners(result, voltages):
    assert tuple(voltages) == CORNERS
    assert sorted(result["corners"]) == sorted(CORNERS)
    assert (result["frequency_mhz"], result["edge_ns"], result["load_pf"]) == (100, 0.5, 1)


@pytest.mark.parametrize("corner", CORNERS)
def test_power(result, voltages, corner):
    figure = result["corners"][corner]
    assert figure["power_mw"] == pytest.approx(figure["supply_ma"] * voltages[corner], rel=1e-6)


@pytest.mark.parametrize("corner", CORNERS)
def test_output_current(result, voltages, corner):
    expected = 2 * 1e-12 * voltages[corner] * 100e6 * 1e3
    assert result["corners"][corner]["output_ma"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_against_liberty(result, libraries, voltages, corner):
    top = libraries[corner]
    assert top.attributes["time_unit"] == "1ns"
    assert top.complex["capacitive_load_unit"] == [["1", "pf"]]
    group = top.one("cell", BUFFER)
    energy = group.one("pin", "Y").one("internal_power")
    assert energy.attributes["related_pin"] == "A"
    rise = interpolate(liberty.table(energy.one("rise_power")), SLEW, LOAD)
    fall = interpolate(liberty.table(energy.one("fall_power")), SLEW, LOAD)
    states = group.find("leakage_power")
    assert states
    leakage = sum(state.number("value") for state in states) / len(states) * watts(top.attributes["leakage_power_unit"])

    vdd = voltages[corner]
    expected = 100e6 * (LOAD * 1e-12 * vdd ** 2 + (rise + fall) * 1e-12) / vdd + leakage / vdd
    assert result["corners"][corner]["supply_ma"] == pytest.approx(expected * 1e3, rel=0.10)


@pytest.mark.parametrize("corner", CORNERS)
def test_delays_against_liberty(result, libraries, corner):
    timing = libraries[corner].one("cell", BUFFER).one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A"
    cell_rise = interpolate(liberty.table(timing.one("cell_rise")), SLEW, LOAD)
    cell_fall = interpolate(liberty.table(timing.one("cell_fall")), SLEW, LOAD)
    figure = result["corners"][corner]
    assert figure["rise_ns"] == pytest.approx(cell_rise, rel=0.015)
    assert figure["fall_ns"] == pytest.approx(cell_fall, rel=0.015)

    # a swapped rise and fall must fall outside the window
    assert figure["rise_ns"] != pytest.approx(cell_fall, rel=0.015)


# datasheet section
def rail_case(placement, orientation, net, share, neighbours=()):
    return {"placement": placement, "orientation": orientation, "neighbours": list(neighbours), "net": net,
            "left": 16.48, "right": 16.705, "share": share, "offset": 1.44, "straps": [{"left": 15.68, "right": 16.48}]}


def rail_result(share=0.5):
    cases = []
    for placement, neighbours in (("lone", ()), ("row", ("N", "FN"))):
        for orientation in ("N", "FN"):
            cases += [rail_case(placement, orientation, "VSS", share, neighbours),
                      rail_case(placement, orientation, "VDD", share - 0.01, neighbours)]
    return {"name": "VDD and VSS rails, fed by the row's straps", "output": "Y", "fit": "gap", "offsets": 1,
            "share": share, "columns": {"VSS": 14, "VDD": 14},
            "straps": [{"net": "VSS", "left": 15.68, "right": 16.48}, {"net": "VDD", "left": 17.28, "right": 18.08}],
            "cases": cases}


def drive_result(supplies, share=0.5):
    figure = {"power_mw": 1.4, "rise_ns": 0.58, "fall_ns": 0.61, "output_ma": 0.67}
    return {"frequency_mhz": 100.0, "edge_ns": 0.5, "load_pf": 1.0,
            "corners": {corner: dict(figure, supply_ma=supply) for corner, supply in supplies.items()},
            "rail": rail_result(share)}


def last_paragraph(lines):
    return "\n".join(lines).strip().split("\n\n")[-1]


def test_section(buffer, tmp_path):
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(drive_result({CORNERS[0]: 0.3, CORNERS[1]: 0.25})))
    text = "\n".join(drive_section(buffer, list(SYNTHETIC), tmp_path))
    assert text.startswith("Drive\n-----\n")
    assert "   * - typ_3p30V_25C\n     - 0.300\n     - 1.40\n     - 580\n     - 610\n     - 0.670\n" in text


def test_section_missing(buffer, tmp_path):
    with pytest.raises(DatasheetError, match="cannot read the drive bench .*tehvrow_buf_tp.json"):
        drive_section(buffer, list(SYNTHETIC), tmp_path)


@pytest.mark.parametrize("text", [
    "{\"corners\": ",
    json.dumps({"frequency_mhz": 100.0, "edge_ns": 0.5, "load_pf": 1.0, "corners": {}}),
    json.dumps({key: item for key, item in drive_result({CORNERS[0]: 0.3, CORNERS[1]: 0.3}).items()
                if key != "load_pf"}),
    json.dumps([1, 2]),
], ids=["garbled", "no corner", "no load", "list"])
def test_section_garbled(buffer, tmp_path, text):
    (tmp_path / f"{BUFFER}.json").write_text(text)
    with pytest.raises(DatasheetError, match="is not a drive bench result"):
        drive_section(buffer, list(SYNTHETIC), tmp_path)


# a rail of 0.44 um may carry 0.44 mA; with a share of 0.5 that is a supply current of 0.88 mA
@pytest.mark.parametrize("supplies, verdict", [
    ({CORNERS[0]: 0.881, CORNERS[1]: 0.3}, "over"),
    ({CORNERS[0]: 0.3, CORNERS[1]: 0.881}, "over"),
    ({CORNERS[0]: 0.879, CORNERS[1]: 0.3}, "within"),
    ({CORNERS[0]: 0.3, CORNERS[1]: 0.879}, "within"),
], ids=["over at typical", "over at slow", "within at typical", "within at slow"])
def test_section_rail(buffer, tmp_path, supplies, verdict):
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(drive_result(supplies)))
    lines = drive_section(buffer, list(SYNTHETIC), tmp_path)
    worst = max(supplies, key=lambda corner: supplies[corner])
    assert last_paragraph(lines) == (f"The worst segment carries {supplies[worst] / 2:.3f} mA at {worst}, {verdict} "
                                     f"the 0.440 mA that the rail may carry.")
    text = "\n".join(lines)
    assert "The rails are the row's, 0.440 um wide, and the row's grid feeds them only through its Metal4 straps" \
        in text
    assert ("the VSS strap stands over 15.68 to 16.48 um and the VDD strap stands over 17.28 to 18.08 um from the "
            "cell's left edge") in text
    assert "in equal parts at the 14 source columns beside the drain columns of Y" in text
    assert "fed from both sides" not in text


def test_section_rail_rows(buffer, tmp_path):
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(drive_result({CORNERS[0]: 0.4, CORNERS[1]: 0.3})))
    text = "\n".join(drive_section(buffer, list(SYNTHETIC), tmp_path))

    # the conductor table charges the rail with its share
    assert ("   * - VDD and VSS rails, fed by the row's straps\n     - Metal1\n     - 0.440 um\n"
            "     - worst segment\n     - 0.440\n     - 0.200\n     - 0.150\n") in text

    # the worse rail of each placement and orientation
    assert ("   * - row, left N, right FN\n     - N\n     - VSS\n     - 16.48 to 16.705\n     - 50.0 %\n"
            "     - 0.200\n     - 0.150\n") in text
    assert text.count("     - VDD\n") == 0


@pytest.mark.parametrize("order", [("VSS", "VDD"), ("VDD", "VSS")], ids=["VSS first", "VDD first"])
def test_section_rail_picks_the_worse_rail(buffer, tmp_path, order):
    result = drive_result({CORNERS[0]: 0.4, CORNERS[1]: 0.3})
    shares = {"VSS": 0.5, "VDD": 0.6}
    result["rail"]["cases"] = [rail_case("lone", orientation, net, shares[net]) for orientation in ("N", "FN")
                               for net in order] + \
        [rail_case("row", orientation, net, shares[net] + 0.1, ("N", "N")) for orientation in ("N", "FN")
         for net in order]
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(result))
    text = "\n".join(drive_section(buffer, list(SYNTHETIC), tmp_path))
    assert "   * - lone\n     - N\n     - VDD\n     - 16.48 to 16.705\n     - 60.0 %\n" in text
    assert "     - VSS\n" not in text.split("share of the supply current")[1]


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("rail"), "is not a drive bench result with the rail's figures"),
    (lambda result: result["rail"].pop("share"), "is not a drive bench result with the rail's figures"),
    (lambda result: result["rail"].update(share="half"), "is not a drive bench result with the rail's figures"),
    (lambda result: result["rail"].update(cases=[]), "no case, strap or column"),
    (lambda result: result["rail"].update(straps=[]), "no case, strap or column"),
    (lambda result: result["rail"]["cases"][0].pop("net"), "is not a drive bench result with the rail's figures"),
    (lambda result: result["rail"].update(cases=result["rail"]["cases"][:4]),
     "the drive bench gives no rail case for a row cell in N"),
    (lambda result: result["rail"]["cases"][-1].update(neighbours=["N"]), "one on each side"),
    (lambda result: result["rail"].pop("fit"), "is not a drive bench result with the rail's figures"),
    (lambda result: result["rail"].update(fit="narrow"), "the cell must fill the gap or be wider, not 'narrow'"),
    (lambda result: result["rail"].update(offsets=0), "0 offsets"),
    (lambda result: result["rail"]["cases"][0].pop("offset"), "is not a drive bench result with the rail's figures"),
], ids=["no rail", "no share", "share not a number", "no case", "no strap", "case without net", "no row case",
        "one neighbour", "no fit", "unknown fit", "no offset", "case without offset"])
def test_section_rail_garbled(buffer, tmp_path, change, message):
    result = drive_result({CORNERS[0]: 0.4, CORNERS[1]: 0.3})
    change(result)
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(result))
    with pytest.raises(DatasheetError, match=re.escape(message)):
        drive_section(buffer, list(SYNTHETIC), tmp_path)


@pytest.mark.parametrize("corner", CORNERS)
def test_result_rail(result, corner):
    rail = result["rail"]
    assert len(rail["cases"]) == 8
    assert rail["share"] == max(case["share"] for case in rail["cases"])
    assert rail["share"] * result["corners"][corner]["supply_ma"] <= 0.44


def test_page_names_its_sources(buffer, tmp_path, root):
    libraries = {corner: liberty.read(root / "views" / "lib" / f"tehvrow_{corner}.lib") for corner in CORNERS}
    (tmp_path / f"{BUFFER}.json").write_text(json.dumps(drive_result({CORNERS[0]: 0.3, CORNERS[1]: 0.25,
                                                                      CORNERS[2]: 0.35})))
    first = page(buffer, libraries, tmp_path).splitlines()[3]
    assert first.startswith(f".. written by tehvrow.datasheet from the Liberty files, cells/{BUFFER} and the drive "
                            f"bench's results;")
    inverter = page(cells.load("tehvrow_inv_x1"), libraries, tmp_path).splitlines()[3]
    assert inverter.startswith(".. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_inv_x1;")
