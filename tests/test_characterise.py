import copy
import dataclasses
import math
import re
import shutil
import time

import pytest

from tehvrow import cells, characterise, corners, dead_time, function, liberty, spice
from tehvrow.characterise import CharacteriseError, Job, extreme, read_values
from tehvrow.characterise.__main__ import main

CELL = "tehvrow_inv_x1"
CURRENT = 20e-6
CURRENT_DELAY = 0.105e-9


@pytest.fixture(scope="module")
def case(cases):
    return cases / "characterise"


@pytest.fixture(scope="module")
def inverter():
    return cells.load(CELL)


@pytest.fixture(scope="module")
def typical():
    return corners.typical(corners.load())


@pytest.fixture(scope="module")
def netlists(root):
    folder = root / "build" / "extracted"
    if not (folder / f"{CELL}.spice").is_file():
        pytest.fail(f"no {folder / CELL}.spice; `make extract` writes it")
    return folder


def small(cell, slews, loads):
    settings = copy.deepcopy(cell.settings)
    settings["grid"] = {"slew": slews, "load": loads}
    return dataclasses.replace(cell, settings=settings)


@pytest.fixture(scope="module")
def waves(tmp_path_factory, inverter, typical, netlists):
    """A 2 by 2 grid at the typical corner, with the waveforms of every run kept."""
    cell = small(inverter, [0.02, 0.35], [0.001, 0.2])
    work = tmp_path_factory.mktemp("work")
    data, cpu = characterise.characterise([cell], [typical], netlists, work, 2, waves=True)
    assert list(cpu[typical.name]) == [CELL] and cpu[typical.name][CELL] > 0
    return cell, work, data[typical.name][CELL]


# hand calculation from the waveform file

def crossing(times, values, level, rising):
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    pytest.fail(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def waveform(work, slew_index, load_index, edge):
    found = list(work.rglob(f"{CELL}_*_A_Y_0_{slew_index}_{load_index}_{edge}.txt"))
    assert len(found) == 1, found
    table = dead_time.read_table(found[0])
    return [dead_time.column(table, name) for name in ("time", "v(a)", "v(y)")]


def test_delay_against_waveform(waves, typical):
    cell, work, data = waves
    vdd = typical.vdd
    [arc] = data["arcs"]
    assert arc["sense"] == "negative_unate"

    # slew 20 ps into 200 fF, where rise and fall differ by far more than the tolerance
    time, a, y = waveform(work, 0, 1, 1)
    fall = crossing(time, y, vdd / 2, False) - crossing(time, a, vdd / 2, True)
    fall_slew = crossing(time, y, 0.2 * vdd, False) - crossing(time, y, 0.8 * vdd, False)
    time, a, y = waveform(work, 0, 1, 2)
    rise = crossing(time, y, vdd / 2, True) - crossing(time, a, vdd / 2, False)
    rise_slew = crossing(time, y, 0.8 * vdd, True) - crossing(time, y, 0.2 * vdd, True)

    assert abs(rise - fall) / fall > 0.1
    assert arc["cell_fall"][0][1] == pytest.approx(fall * 1e9, rel=1e-3)
    assert arc["cell_rise"][0][1] == pytest.approx(rise * 1e9, rel=1e-3)
    assert arc["fall_transition"][0][1] == pytest.approx(fall_slew * 1e9, rel=1e-3)
    assert arc["rise_transition"][0][1] == pytest.approx(rise_slew * 1e9, rel=1e-3)

    # the same figures land under the same names in Liberty
    thresholds = cells.settings()["thresholds"]
    text = liberty.library(typical, [cell], {CELL: 7.2576}, {CELL: data}, thresholds)
    timing = liberty.parse(text).one("cell", CELL).one("pin", "Y").one("timing")
    assert liberty.table(timing.one("cell_fall"))[2][0][1] == pytest.approx(fall * 1e9, rel=1e-3)
    assert liberty.table(timing.one("cell_rise"))[2][0][1] == pytest.approx(rise * 1e9, rel=1e-3)


def test_pin_capacitance_against_current_charge(waves, typical, case, netlists, tmp_path):
    _, _, data = waves
    text = (case / "current_charge.sp").read_text()
    text = text.replace("@VDD@", f"{typical.vdd:g}").replace("@CURRENT@", f"{CURRENT:g}")
    deck = tmp_path / "current_charge.sp"
    deck.write_text(text)
    (tmp_path / "header.spice").write_text(spice.header(typical.process, typical.vdd, typical.temperature))
    shutil.copy(netlists / f"{CELL}.spice", tmp_path / "netlist.spice")
    spice.prepare(tmp_path)
    log, _ = spice.run(deck, tmp_path)
    swing = {edge: float(value) for edge, value in re.findall(r"^value 0 (rise|fall) (\S+)$", log, re.M)}
    assert sorted(swing) == ["fall", "rise"], log[-500:]

    # charge over swing, with the charge a constant current delivers
    for edge in ("rise", "fall"):
        capacitance = CURRENT * (swing[edge] - CURRENT_DELAY) / typical.vdd * 1e12
        assert data["pins"]["A"][f"{edge}_capacitance"] == pytest.approx(capacitance, rel=0.03)


def test_same_tables_on_fewer_workers(waves, typical, netlists, tmp_path):
    cell, _, data = waves
    again, _ = characterise.characterise([cell], [typical], netlists, tmp_path, 1)
    assert again[typical.name][CELL] == data


# time step of each load's run

def timed(cell, drive=None, **timing):
    settings = copy.deepcopy(cell.settings)
    settings["timing"].update(timing)
    return dataclasses.replace(cell, settings=settings, drive=drive or cell.drive)


def stepped(cell, drive, input_steps, steps_per_edge):
    cell = timed(cell, drive, input_steps=input_steps, steps_per_edge=steps_per_edge, slew_floor=0.025,
                 slew_per_pf=6.0)
    cell.settings["thresholds"].update(slew_low=0.2, slew_high=0.8)
    return cell


@pytest.mark.parametrize("slew, load, step", [
    # 20 ps over 60 % of the swing in 4 steps, ahead of 25 ps and 6 ns/pF into 5.4 pF at drive 27 (1.225 ns) in 20
    (0.02, 5.4, 0.02 / 0.6 / 4),
    # 25 ps and 6 ns/pF into 54 fF at drive 27 (37 ps) in 20 steps, ahead of 3.2 ns over 60 % of the swing in 4
    (3.2, 0.054, 0.037 / 20),
], ids=["ramp at drive 27", "output at drive 27"])
def test_step_limit(inverter, slew, load, step):
    cell = stepped(inverter, 27, input_steps=4, steps_per_edge=20)
    assert characterise.edge_plan(cell, slew, [load])["steps"] == pytest.approx([step * 1e-9], rel=1e-12)


def test_step_figures(inverter):
    # 20 ps over 60 % of the swing in 4 steps; 25 ps and 6 ns/pF into 1 fF in 20 steps
    cell = stepped(inverter, 1, input_steps=4, steps_per_edge=20)
    assert characterise.edge_plan(cell, 0.02, [0.2])["steps"] == pytest.approx([0.02 / 0.6 / 4 * 1e-9], rel=1e-12)
    assert characterise.edge_plan(cell, 0.8, [0.001])["steps"] == pytest.approx([0.031 / 20 * 1e-9], rel=1e-12)


def test_input_steps_change_ramp_limited_steps_only(inverter):
    # 60 ps over 60 % of the swing is a 100 ps ramp, 25 ps in 4 steps and 12.5 ps in 8; the output takes
    # 31 ps into 1 fF (1.55 ps in 20 steps) and 1.225 ns into 200 fF (61.25 ps in 20 steps)
    loads = [0.001, 0.2]
    coarse = characterise.edge_plan(stepped(inverter, 1, input_steps=4, steps_per_edge=20), 0.06, loads)
    fine = characterise.edge_plan(stepped(inverter, 1, input_steps=8, steps_per_edge=20), 0.06, loads)
    assert coarse["steps"] == pytest.approx([1.55e-12, 25e-12], rel=1e-12)
    assert fine["steps"] == pytest.approx([1.55e-12, 12.5e-12], rel=1e-12)
    assert {key: fine[key] for key in ("ramp", "start", "stop", "end")} == {
        key: coarse[key] for key in ("ramp", "start", "stop", "end")}


def test_library_input_steps(inverter):
    timing = cells.settings()["timing"]
    assert timing["input_steps"] == timing["steps_per_edge"] == 30

    # 20 ps over 60 % of the swing in 30 steps, ahead of 25 ps and 6 ns/pF into 200 fF in 30
    assert characterise.edge_plan(inverter, 0.02, [0.2])["steps"] == pytest.approx([0.02 / 0.6 / 30 * 1e-9],
                                                                                    rel=1e-12)
    # 25 ps and 6 ns/pF into 1 fF in 30 steps, ahead of 3.2 ns over 60 % of the swing in 30
    assert characterise.edge_plan(inverter, 3.2, [0.001])["steps"] == pytest.approx([0.031 / 30 * 1e-9],
                                                                                    rel=1e-12)


# failures of the command

@pytest.mark.parametrize("folder, message", [
    ("absent", "no extracted netlist"),
    ("missing_port", "it lacks VSS"),
    ("bad_model", "ngspice failed"),
    ("slow_output", "did not trigger"),
], ids=["missing netlist", "missing port", "failed run", "no trigger"])
def test_failure_writes_nothing(case, tmp_path, capsys, folder, message):
    out = tmp_path / "out"
    status = main([CELL, "--config", str(case / "typical.toml"), "--netlists", str(case / folder),
                   "--work", str(tmp_path / "work"), "--out", str(out), "--workers", "2"])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unknown_process_writes_nothing(unknown_process, tmp_path, capsys):
    config, message = unknown_process
    out = tmp_path / "out"
    status = main([CELL, "--config", str(config), "--work", str(tmp_path / "work"), "--out", str(out)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


def test_physical_cell_refused(netlists, typical, tmp_path):
    with pytest.raises(CharacteriseError, match="tap cell and has no logic"):
        characterise.characterise([cells.load("tehvrow_tap")], [typical], netlists, tmp_path, 1)


# values read from the log

def job(expected):
    return Job("deck", None, None, "", expected)


def test_values_read():
    log = "value 0 d1 1.5e-10\nvalue 1 d1 2.5E-10\nother line\n"
    assert read_values(log, job([(0, "d1"), (1, "d1")])) == {(0, "d1"): 1.5e-10, (1, "d1"): 2.5e-10}


@pytest.mark.parametrize("log, message", [
    ("value 0 d1 1.5e-10\n", "measurement d1 at point 1 did not trigger"),
    ("value 0 d1 \nvalue 1 d1 1e-10\n", "measurement d1 gave no value"),
    ("value 0 d1 1.5e-10x\nvalue 1 d1 1e-10\n", "measurement d1 gave no value"),
], ids=["missing", "empty", "garbled"])
def test_values_refused(log, message):
    with pytest.raises(CharacteriseError, match=message):
        read_values(log, job([(0, "d1"), (1, "d1")]))


# picks

@pytest.mark.parametrize("values, greatest, expected", [
    ([1.0, 2.0], True, (1, 2.0)),
    ([2.0, 1.0], True, (0, 2.0)),
    ([1.0, 2.0], False, (0, 1.0)),
    ([2.0, 1.0], False, (1, 1.0)),
])
def test_extreme(values, greatest, expected):
    assert extreme(values, greatest) == expected


def test_extreme_of_nothing():
    with pytest.raises(CharacteriseError, match="nothing to choose from"):
        extreme([])


def test_workers(monkeypatch):
    monkeypatch.setenv("TEHVROW_WORKERS", "3")
    assert characterise.workers_default() == 3
    for value in ("0", "two", "-1"):
        monkeypatch.setenv("TEHVROW_WORKERS", value)
        with pytest.raises(CharacteriseError, match="not a positive whole number"):
            characterise.workers_default()


# limits of the checks on one run, on made-up measurements

def timing_values(vdd, y1, y2, transition=0.2e-9, charge=2e-14):
    values = {}
    for point in range(2):
        values.update({
            (point, "d1"): 0.1e-9, (point, "d2"): 0.12e-9, (point, "s1"): transition, (point, "s2"): transition,
            (point, "q1"): -charge, (point, "q2"): charge, (point, "e1"): -1e-15, (point, "e2"): -2e-14,
            (point, "y1"): y1, (point, "y2"): y2,
        })
    return values


@pytest.fixture
def one_deck(inverter, typical, tmp_path):
    # the deck only names the netlist, which is never read here
    cell = small(inverter, [0.1, 0.2], [0.01, 0.02])
    [arc] = function.arcs(function.parse("!A"), ["A"])
    return characterise.timing_job(cell, typical, tmp_path / f"{CELL}.spice", "Y", arc, 0, 0)


LEAKAGE = {"!A": 1.0, "A": 2.0}


def test_settled_just_inside(one_deck, typical):
    vdd = typical.vdd
    rows, charges = characterise._timing(one_deck, timing_values(vdd, 0.0199 * vdd, 0.9801 * vdd), LEAKAGE)
    assert rows["cell_fall"] == [0.1, 0.1] and rows["cell_rise"] == [0.12, 0.12]
    assert charges["rise"][0] == pytest.approx(2e-14 / vdd * 1e12)


@pytest.mark.parametrize("y1, y2", [(0.0201, 1.0), (0.0, 0.9799)], ids=["low edge", "high edge"])
def test_settled_just_past(one_deck, typical, y1, y2):
    vdd = typical.vdd
    with pytest.raises(CharacteriseError, match="lengthen the settling time"):
        characterise._timing(one_deck, timing_values(vdd, y1 * vdd, y2 * vdd), LEAKAGE)


def test_step_resolution_limit(one_deck, typical):
    vdd = typical.vdd
    plan = one_deck.details["plan"]
    steps = one_deck.cell.settings["timing"]["steps_per_edge"]
    limit = max(plan["steps"]) * steps / 3
    characterise._timing(one_deck, timing_values(vdd, 0, vdd, transition=limit * 1.01), LEAKAGE)
    with pytest.raises(CharacteriseError, match="fewer than a third of the planned steps"):
        characterise._timing(one_deck, timing_values(vdd, 0, vdd, transition=limit * 0.99), LEAKAGE)


def at_limit(step, count):
    """The output slew in s that _timing reads as exactly count / 3 steps of step s, in ns."""
    limit = step * 1e9 * count / 3
    slew = limit * 1e-9
    while slew * 1e9 < limit:
        slew = math.nextafter(slew, math.inf)
    while slew * 1e9 > limit:
        slew = math.nextafter(slew, 0.0)
    assert slew * 1e9 == limit
    return slew


@pytest.mark.parametrize("scale, fails", [(1.0, False), (1 - 1e-6, True), (1 + 1e-6, False)],
                         ids=["at the limit", "just under", "just over"])
def test_step_resolution_at_limit(one_deck, typical, scale, fails):
    # the comparison is strict, so a slew of exactly a third of the planned steps passes
    vdd = typical.vdd
    count = one_deck.cell.settings["timing"]["steps_per_edge"]
    values = timing_values(vdd, 0, vdd)
    for point, step in enumerate(one_deck.details["plan"]["steps"]):
        for edge in (1, 2):
            values[(point, f"s{edge}")] = at_limit(step, count) * scale
    if fails:
        with pytest.raises(CharacteriseError, match="at 0.01 pF: an output slew of .* fewer than a third"):
            characterise._timing(one_deck, values, LEAKAGE)
    else:
        rows, _ = characterise._timing(one_deck, values, LEAKAGE)
        assert rows["fall_transition"] == [values[(point, "s1")] * 1e9 for point in range(2)]


def test_charge_must_be_positive(one_deck, typical):
    vdd = typical.vdd
    with pytest.raises(CharacteriseError, match="must be positive"):
        characterise._timing(one_deck, timing_values(vdd, 0, vdd, charge=-1e-18), LEAKAGE)


def test_energy_leaves_out_leakage_and_load(one_deck, typical):
    vdd = typical.vdd
    rows, _ = characterise._timing(one_deck, timing_values(vdd, 0, vdd), LEAKAGE)
    plan = one_deck.details["plan"]
    window = plan["end"][0] - plan["start"]

    # edge 2 charges the load: 2e-14 C from VDD less leakage (A low) and C V^2
    expected = (2e-14 * vdd - 1e-9 * window - 0.01e-12 * vdd ** 2) * 1e12
    assert rows["rise_power"][0] == pytest.approx(expected, rel=1e-9)
    expected = (1e-15 * vdd - 2e-9 * window) * 1e12
    assert rows["fall_power"][0] == pytest.approx(expected, rel=1e-9)


def leakage_values(idd, levels):
    return {(index, "idd"): current for index, current in enumerate(idd)} | {
        (index, "out_y"): level for index, level in enumerate(levels)}


def test_leakage_limits(inverter, typical, netlists):
    deck = characterise.leakage_job(inverter, typical, netlists / f"{CELL}.spice")
    vdd = typical.vdd
    entries = characterise._leakage(deck, leakage_values([0.0, -1e-12], [0.91 * vdd, 0.09 * vdd]))
    assert [entry["when"] for entry in entries] == ["!A", "A"]
    assert entries[1]["power"] == pytest.approx(1e-12 * vdd * 1e9)

    with pytest.raises(CharacteriseError, match="leakage cannot be negative"):
        characterise._leakage(deck, leakage_values([1.01e-16, -1e-12], [vdd, 0.0]))
    with pytest.raises(CharacteriseError, match="but its function !A gives"):
        characterise._leakage(deck, leakage_values([0.0, 0.0], [0.89 * vdd, 0.0]))
    with pytest.raises(CharacteriseError, match="but its function !A gives"):
        characterise._leakage(deck, leakage_values([0.0, 0.0], [vdd, 0.11 * vdd]))


# a current within the floor either way is round-off and no leakage; past it, leakage or a refusal
@pytest.mark.parametrize("idd, power", [
    (-0.99e-16, 0.0),
    (0.99e-16, 0.0),
    (-1.01e-16, 1.01e-16),
    (-1e-12, 1e-12),
], ids=["from VDD inside", "into VDD inside", "from VDD past", "from VDD far past"])
def test_leakage_floor(inverter, typical, netlists, idd, power):
    deck = characterise.leakage_job(inverter, typical, netlists / f"{CELL}.spice")
    entries = characterise._leakage(deck, leakage_values([idd, idd], [typical.vdd, 0.0]))
    assert [entry["power"] for entry in entries] == [pytest.approx(power * typical.vdd * 1e9)] * 2


# whole characterisations on made-up measurements, without ngspice

UNITS = {"leakage": 1.0, "delay": 0.01, "transition": 0.1, "energy": 0.001, "capacitance": 0.002, "cpu": 1.5}


def made_up(job, code):
    """Measurements of one job from which every figure comes out as code times its unit in UNITS."""
    cell, vdd = job.cell, job.corner.vdd
    leakage = UNITS["leakage"] * code * 1e-9
    values = {}
    if job.kind == "leakage":
        for index, levels in enumerate(job.details["vectors"]):
            values[(index, "idd")] = -leakage / vdd
            for output in cell.outputs:
                high = function.evaluate(function.parse(cell.functions[output]), levels)
                values[(index, f"out_{output.lower()}")] = high * vdd
        return values

    details = job.details
    arc, plan = details["arc"], details["plan"]
    tree = function.parse(cell.functions[details["output"]])
    side = dict(arc.side_states[details["side_index"]])
    charge = UNITS["capacitance"] * code * 1e-12 * vdd
    for point, load in enumerate(cell.loads):
        for edge, level in ((1, 1), (2, 0)):
            high = function.evaluate(tree, {**side, arc.input: level})

            # supply charge for the wanted energy plus the leakage and C V^2 that the characteriser takes off
            energy = UNITS["energy"] * code * 1e-12 + leakage * (plan["end"][point] - plan["start"])
            energy += high * load * 1e-12 * vdd ** 2
            values.update({
                (point, f"d{edge}"): UNITS["delay"] * code * 1e-9,
                (point, f"s{edge}"): UNITS["transition"] * code * 1e-9,
                (point, f"q{edge}"): -charge if edge == 1 else charge,
                (point, f"e{edge}"): -energy / vdd,
                (point, f"y{edge}"): high * vdd,
            })
    return values


def flat(grid):
    return [value for row in grid for value in row]


def test_each_corner_and_cell_under_its_own_name(monkeypatch, tmp_path):
    both = [small(cells.load(CELL), [0.1, 0.2, 0.4], [0.01, 0.02]),
            small(cells.load("tehvrow_buf_tp"), [0.05, 0.3, 1.2], [0.2, 1.0])]
    pair = corners.load()[:2]
    assert len(pair) == 2
    codes = {(corner.name, cell.name): 1 + 2 * first + second
             for first, corner in enumerate(pair) for second, cell in enumerate(both)}

    # netlists with the symbol's ports only, and runs that give every corner and cell its own figures
    for cell in both:
        ports = " ".join(name for name, _ in cell.pins)
        (tmp_path / f"{cell.name}.spice").write_text(f".subckt {cell.name} {ports}\n.ends {cell.name}\n")

    def run_jobs(jobs, workers, work):
        return [(made_up(job, codes[job.corner.name, job.cell.name]),
                 UNITS["cpu"] * codes[job.corner.name, job.cell.name]) for job in jobs]

    monkeypatch.setattr(characterise, "run_jobs", run_jobs)
    data, cpu = characterise.characterise(both, pair, tmp_path, tmp_path / "work", 2)

    assert list(data) == list(cpu) == [corner.name for corner in pair]
    for corner in pair:
        assert list(data[corner.name]) == list(cpu[corner.name]) == [cell.name for cell in both]
        for cell in both:
            code = codes[corner.name, cell.name]
            found = data[corner.name][cell.name]
            assert (found["slews"], found["loads"]) == (cell.slews, cell.loads)
            assert [entry["power"] for entry in found["leakage"]] == pytest.approx([UNITS["leakage"] * code] * 2)

            [arc] = found["arcs"]
            points = len(cell.slews) * len(cell.loads)
            for name, unit in (("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "transition"),
                               ("fall_transition", "transition"), ("rise_power", "energy"),
                               ("fall_power", "energy")):
                assert flat(arc[name]) == pytest.approx([UNITS[unit] * code] * points), name

            capacitance = UNITS["capacitance"] * code
            for direction in ("rise", "fall"):
                entry = found["pins"]["A"]
                assert entry[f"{direction}_capacitance"] == pytest.approx(capacitance)
                assert entry[f"{direction}_capacitance_range"] == pytest.approx([capacitance] * 2)

            # one leakage run and one timing run for each slew
            assert cpu[corner.name][cell.name] == pytest.approx(UNITS["cpu"] * code * (1 + len(cell.slews)))


def without(jobs, results, drop):
    kept = [index for index, job in enumerate(jobs) if not drop(job)]
    assert len(kept) == len(jobs) - 1
    return [jobs[index] for index in kept], [results[index] for index in kept]


@pytest.mark.parametrize("slew_index", [0, 1, 2], ids=["first slew", "middle slew", "last slew"])
def test_missing_point_named(inverter, typical, tmp_path, slew_index):
    # the middle slew's run also gives the pin capacitance
    cell = small(inverter, [0.1, 0.2, 0.4], [0.01, 0.02])
    jobs = characterise.plan_jobs([cell], [typical], tmp_path)
    results = [(made_up(job, 1), 1.0) for job in jobs]
    characterise.assemble(cell, typical, jobs, results)

    jobs, results = without(jobs, results, lambda job: job.details.get("slew_index") == slew_index)
    message = (f"{CELL} at {typical.name}: A to Y lacks its cell_rise point at slew {cell.slews[slew_index]:g} ns "
               f"and load 0.01 pF, whose timing run is missing")
    with pytest.raises(CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.assemble(cell, typical, jobs, results)


@pytest.fixture
def oai21(inverter):
    """A made-up gate in which A switches Y with B, C or both high, so three side states merge into each point."""
    pins = (("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
    return dataclasses.replace(small(inverter, [0.1, 0.2, 0.4], [0.01, 0.02]), name="made_up_oai21",
                               functions={"Y": "!(A&(B|C))"}, pins=pins)


def test_missing_point_of_one_side_state_named(oai21, typical, tmp_path):
    cell = oai21
    jobs = characterise.plan_jobs([cell], [typical], tmp_path)
    results = [(made_up(job, 1), 1.0) for job in jobs]
    characterise.assemble(cell, typical, jobs, results)

    def drop(job):
        details = job.details
        return (job.kind == "timing" and details["arc"].input == "A" and details["slew_index"] == 1
                and dict(details["arc"].side_states[details["side_index"]]) == {"B": 1, "C": 0})

    jobs, results = without(jobs, results, drop)
    message = (f"made_up_oai21 at {typical.name}: A to Y lacks its cell_rise point at slew 0.2 ns and load 0.01 pF "
               f"with B&!C, whose timing run is missing")
    with pytest.raises(CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.assemble(cell, typical, jobs, results)


def test_missing_side_state_named(oai21, typical, tmp_path):
    # every run of one side state gone, which once left that state out of the merge
    cell = oai21
    jobs = characterise.plan_jobs([cell], [typical], tmp_path)
    results = [(made_up(job, 1), 1.0) for job in jobs]

    def kept(job):
        details = job.details
        return not (job.kind == "timing" and details["arc"].input == "A"
                    and dict(details["arc"].side_states[details["side_index"]]) == {"B": 1, "C": 0})

    pairs = [(job, result) for job, result in zip(jobs, results) if kept(job)]
    assert len(pairs) == len(jobs) - len(cell.slews)
    message = (f"made_up_oai21 at {typical.name}: A to Y lacks its cell_rise point at slew 0.1 ns and load 0.01 pF "
               f"with B&!C, whose timing run is missing")
    with pytest.raises(CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.assemble(cell, typical, *zip(*pairs))


def test_run_of_no_arc_refused(inverter, typical, tmp_path):
    cell = small(inverter, [0.1, 0.2, 0.4], [0.01, 0.02])
    jobs = characterise.plan_jobs([cell], [typical], tmp_path)
    results = [(made_up(job, 1), 1.0) for job in jobs]
    stray = copy.copy(jobs[1])
    stray.details = {**stray.details, "output": "Z"}
    with pytest.raises(CharacteriseError, match="Y_0_0: A to Z is no arc of tehvrow_inv_x1's function"):
        characterise.assemble(cell, typical, jobs + [stray], results + [results[1]])


def test_own_folders_one_for_each_job(tmp_path):
    with pytest.raises(CharacteriseError, match="1 folders for 2 jobs"):
        characterise.run_jobs(["first", "second"], 1, tmp_path, [tmp_path / "first"])


# the pool that characterisation and the buffer sweep share

def test_pool_results_in_item_order_on_worker_folders(tmp_path):
    def task(item, folder, environment):
        time.sleep(0.01 * (5 - item))
        assert (folder / ".spiceinit").is_file()
        return item * item, folder.name

    results = spice.run_pool(list(range(6)), 3, tmp_path, task)
    assert [square for square, _ in results] == [0, 1, 4, 9, 16, 25]
    assert {name for _, name in results} <= {"worker_0", "worker_1", "worker_2"}


def test_pool_own_folders(tmp_path):
    folders = [tmp_path / "a", tmp_path / "b"]
    results = spice.run_pool(["x", "y"], 2, tmp_path, lambda item, folder, environment: folder, folders)
    assert results == folders


@pytest.mark.parametrize("failing", [(1, 3), (3, 1)], ids=["earlier fails first", "earlier fails last"])
def test_pool_reports_the_first_failure_in_item_order(tmp_path, failing):
    first = min(failing)

    def task(item, folder, environment):
        if item in failing:
            time.sleep(0.05 if item == failing[0] else 0.0)
            raise CharacteriseError(f"item {item}")
        return item

    with pytest.raises(CharacteriseError, match=f"^item {first}$"):
        spice.run_pool(list(range(5)), 2, tmp_path, task)


# tie cells: no input, so only the leakage run, which holds Y at its rail

TIES = {"tehvrow_tiehi": 1, "tehvrow_tielo": 0}


@pytest.mark.parametrize("name", list(TIES))
def test_tie_has_only_the_leakage_run(name, typical, tmp_path):
    cell = cells.load(name)
    [deck] = characterise.plan_jobs([cell], [typical], tmp_path)
    assert deck.kind == "leakage"
    assert deck.details["vectors"] == [{}]
    assert deck.expected == [(0, "idd"), (0, "out_y")]
    assert "vin_" not in deck.deck and "alter" not in deck.deck


@pytest.mark.parametrize("name", list(TIES))
def test_tie_assembled(name, typical, tmp_path):
    cell = cells.load(name)
    jobs = characterise.plan_jobs([cell], [typical], tmp_path)
    data = characterise.assemble(cell, typical, jobs, [(made_up(job, 2), 1.0) for job in jobs])
    assert data["arcs"] == [] and data["pins"] == {}
    assert data["leakage"] == [{"when": "", "levels": {}, "power": pytest.approx(2.0),
                                "outputs": {"Y": TIES[name] * typical.vdd}}]


@pytest.mark.parametrize("name, passes, fails", [
    ("tehvrow_tiehi", 0.91, 0.89),
    ("tehvrow_tielo", 0.09, 0.11),
], ids=["tiehi", "tielo"])
def test_tie_level_limits(name, passes, fails, typical, tmp_path):
    deck = characterise.leakage_job(cells.load(name), typical, tmp_path / f"{name}.spice")
    vdd = typical.vdd
    [entry] = characterise._leakage(deck, leakage_values([-1e-12], [passes * vdd]))
    assert entry["outputs"] == {"Y": pytest.approx(passes * vdd)}
    message = f"Y is {fails * vdd:.3g} V with no input, but its function {TIES[name]} gives {TIES[name] * vdd:.3g} V"
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise._leakage(deck, leakage_values([-1e-12], [fails * vdd]))
    with pytest.raises(CharacteriseError, match="with no input; leakage cannot be negative"):
        characterise._leakage(deck, leakage_values([1.01e-16], [TIES[name] * vdd]))


def test_ties_on_their_netlists(typical, netlists, tmp_path):
    ties = [cells.load(name) for name in TIES]
    for cell in ties:
        if not (netlists / f"{cell.name}.spice").is_file():
            pytest.fail(f"no {netlists / cell.name}.spice; `make extract` writes it")
    data, cpu = characterise.characterise(ties, [typical], netlists, tmp_path, 2)
    for cell in ties:
        [entry] = data[typical.name][cell.name]["leakage"]
        assert entry["outputs"]["Y"] == pytest.approx(TIES[cell.name] * typical.vdd, abs=1e-3)
        # no off device between the rails, so the supply current is round-off below the floor
        assert entry["power"] == 0.0
        assert cpu[typical.name][cell.name] > 0


@pytest.mark.parametrize("folder, message", [
    ("absent", "no extracted netlist"),
    ("wrong_level", "Y is 0 V with no input, but its function 1 gives 3.3 V"),
], ids=["missing netlist", "wrong level"])
def test_tie_failure_writes_nothing(case, tmp_path, capsys, folder, message):
    out = tmp_path / "out"
    status = main(["tehvrow_tiehi", "--config", str(case / "typical.toml"), "--netlists", str(case / folder),
                   "--work", str(tmp_path / "work"), "--out", str(out), "--workers", "1"])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
