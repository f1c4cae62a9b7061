import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from tehvrow import function, spice
from tehvrow.netlist import NetlistError, subckt_ports

VALUE = re.compile(r"^value (\d+) (\w+) (\S+)\s*$")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

# ngspice resolves the supply current at DC only to a round-off of about 2e-17 A either way. A current
# below this floor, in A, is written as no leakage, which is where a tie cell lands, with no off device
# between the rails.
LEAKAGE_FLOOR = 1e-16


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    corner: object
    cell: object
    deck: str
    expected: list              # (point, measurement) that the log must hold
    kind: str = "timing"
    details: dict = field(default_factory=dict)


def workers_default():
    value = os.environ.get("TEHVROW_WORKERS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise CharacteriseError(f"TEHVROW_WORKERS={value} is not a positive whole number")
        return int(value)
    return len(os.sched_getaffinity(0))


def check_netlist(path, cell):
    """The extracted netlist's ports, which must be the symbol's pins in the same order."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run `signoff extract` on {cell.name} first")
    try:
        ports = subckt_ports(path.read_text(), cell.name)
    except NetlistError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    pins = [name for name, _ in cell.pins]
    if ports != pins:
        missing = [pin for pin in pins if pin not in ports]
        detail = f"it lacks {' '.join(missing)}" if missing else "the order differs"
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} are not the symbol's {' '.join(pins)} ({detail})")
    return ports


def _node(pin):
    return pin.lower()


def _si(value):
    return f"{value:.6g}"


def _instance(cell, netlist):
    ports = " ".join(_node(name) for name, _ in cell.pins)
    return [f".include {Path(netlist).resolve()}", f"xdut {ports} {cell.name}"]


def _supplies(vdd):
    return [f"vvdd vdd 0 {_si(vdd)}", "vvss vss 0 0"]


def edge_plan(cell, slew, loads):
    """Times in s of one timing deck: the input edge, and the end and largest step of each load's run."""
    timing = cell.settings["timing"]
    thresholds = cell.settings["thresholds"]
    ramp = slew / (thresholds["slew_high"] - thresholds["slew_low"])
    plan = {"ramp": ramp * 1e-9, "start": timing["lead"] * 1e-9, "stop": [], "end": [], "steps": []}
    for load in loads:
        guess = timing["slew_floor"] + timing["slew_per_pf"] * load / cell.drive
        stop = timing["lead"] + ramp + timing["settle"] + timing["settle_slews"] * guess
        plan["stop"].append(stop * 1e-9)
        plan["end"].append((stop - timing["lead"] / 4) * 1e-9)
        plan["steps"].append(min(ramp / timing["input_steps"], guess / timing["steps_per_edge"]) * 1e-9)
    return plan


def timing_job(cell, corner, netlist, output, arc, side_index, slew_index, waves=False):
    """One deck: each input edge of one arc at one input slew, a run for every load of the grid."""
    thresholds = cell.settings["thresholds"]
    vdd = corner.vdd
    slew = cell.slews[slew_index]
    loads = cell.loads
    plan = edge_plan(cell, slew, loads)
    side = dict(arc.side_states[side_index])
    pin, out = _node(arc.input), _node(output)
    start, ramp = plan["start"], plan["ramp"]
    tree = function.parse(cell.functions[output])
    mid, low_level, high_level = (thresholds[key] * vdd for key in ("delay", "slew_low", "slew_high"))

    # edge 1: the input rises; edge 2: it falls
    edges = {}
    for edge, (before, after) in {1: (0, 1), 2: (1, 0)}.items():
        high = function.evaluate(tree, {**side, arc.input: after})
        edges[edge] = {
            "input": "rise" if after else "fall",
            "output": "rise" if high else "fall",
            "pwl": f"0 {_si(vdd * before)} {_si(start)} {_si(vdd * before)} {_si(start + ramp)} {_si(vdd * after)}",
        }

    name = f"{cell.name}_{corner.name}_{arc.input}_{output}_{side_index}_{slew_index}"
    lines = [
        f"* {cell.name} {arc.input} to {output}, side state {side_index}, slew {slew} ns, {corner.name}",
        spice.header(corner.process, vdd, corner.temperature).rstrip(),
        *_supplies(vdd),
        f"vin_{pin} {pin} 0 pwl({edges[1]['pwl']})",
    ]
    for other, level in side.items():
        lines.append(f"vin_{_node(other)} {_node(other)} 0 {_si(vdd * level)}")
    lines += _instance(cell, netlist)
    lines += [f"cload {out} 0 {_si(loads[0] * 1e-12)}", ".control", "set num_threads=1"]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames"]

    expected = []
    for index, load in enumerate(loads):
        step, stop, end = plan["steps"][index], plan["stop"][index], plan["end"][index]
        lines.append(f"alter cload = {_si(load * 1e-12)}")
        for edge, plan_edge in edges.items():
            direction = plan_edge["output"]
            first, second = (low_level, high_level) if direction == "rise" else (high_level, low_level)
            lines += [
                f"alter @vin_{pin}[pwl] = [ {plan_edge['pwl']} ]",
                f"tran {_si(step)} {_si(stop)} 0 {_si(step)}",
                f"meas tran d{edge} trig v({pin}) val={_si(mid)} {plan_edge['input']}=1 "
                f"targ v({out}) val={_si(mid)} td={_si(start)} {direction}=1",
                f"meas tran s{edge} trig v({out}) val={_si(first)} td={_si(start)} {direction}=1 "
                f"targ v({out}) val={_si(second)} td={_si(start)} {direction}=1",
                f"meas tran q{edge} integ i(vin_{pin}) from={_si(start)} to={_si(end)}",
                f"meas tran e{edge} integ i(vvdd) from={_si(start)} to={_si(end)}",
                f"meas tran y{edge} find v({out}) at={_si(end)}",
            ]
            names = [f"{kind}{edge}" for kind in "dsqey"]
            lines += [f'echo "value {index} {measure} $&{measure}"' for measure in names]
            if waves:
                lines.append(f"wrdata {name}_{index}_{edge}.txt v({pin}) v({out})")
            lines.append("destroy all")
            expected += [(index, measure) for measure in names]
    lines += [".endc", ".end", ""]

    details = {"output": output, "arc": arc, "side_index": side_index, "slew_index": slew_index,
               "plan": plan}
    return Job(name, corner, cell, "\n".join(lines), expected, "timing", details)


def leakage_job(cell, corner, netlist):
    vdd = corner.vdd
    vectors = function.states(cell.inputs)
    lines = [
        f"* {cell.name} leakage in every input state, {corner.name}",
        spice.header(corner.process, vdd, corner.temperature).rstrip(),
        *_supplies(vdd),
    ]
    lines += [f"vin_{_node(pin)} {_node(pin)} 0 0" for pin in cell.inputs]
    lines += _instance(cell, netlist)
    lines += [".control", "set num_threads=1"]
    expected = []
    for index, levels in enumerate(vectors):
        lines += [f"alter vin_{_node(pin)} dc = {_si(vdd * level)}" for pin, level in levels.items()]
        lines += ["op", "let idd = i(vvdd)"]
        names = ["idd"]
        for output in cell.outputs:
            lines.append(f"let out_{_node(output)} = v({_node(output)})")
            names.append(f"out_{_node(output)}")
        lines += [f'echo "value {index} {name} $&{name}"' for name in names]
        lines.append("destroy all")
        expected += [(index, name) for name in names]
    lines += [".endc", ".end", ""]
    return Job(f"{cell.name}_{corner.name}_leakage", corner, cell, "\n".join(lines), expected, "leakage",
               {"vectors": vectors})


def read_values(log, job):
    values = {}
    for line in log.splitlines():
        if not line.startswith("value "):
            continue
        found = VALUE.match(line)
        try:
            if not found:
                raise ValueError
            values[(int(found.group(1)), found.group(2))] = float(found.group(3))
        except ValueError:
            name = line.split()[2] if len(line.split()) > 2 else "?"
            raise CharacteriseError(f"{job.name}: measurement {name} gave no value (it did not trigger): "
                                    f"{line.strip()!r}") from None
    for point, name in job.expected:
        if (point, name) not in values:
            raise CharacteriseError(f"{job.name}: measurement {name} at point {point} did not trigger")
    return values


def execute(job, folder, env):
    deck = Path(folder) / f"{job.name}.sp"
    deck.write_text(job.deck)
    try:
        log, cpu = spice.run(deck, folder, env, measures_checked=True)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{job.name}: {error}") from None
    return read_values(log, job), cpu


def run_jobs(jobs, workers, work, folders=None):
    """Run every job in a pool of workers; the first failure in job order stops all. Each worker has its own
    folder, or, given folders, each job has its own, where its files stay for the caller to read."""
    if folders is not None and len(folders) != len(jobs):
        raise CharacteriseError(f"{len(folders)} folders for {len(jobs)} jobs")
    return spice.run_pool(jobs, workers, work, execute, folders)


def _table(rows, columns):
    return [[None] * columns for _ in range(rows)]


def extreme(values, greatest=True):
    """The greatest or least of several values, with its index; refuses an empty list."""
    if not values:
        raise CharacteriseError("nothing to choose from")
    pick = max if greatest else min
    index = pick(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def _leakage(job, values):
    cell, corner = job.cell, job.corner
    entries = []
    for index, levels in enumerate(job.details["vectors"]):
        state = function.when(levels) or "no input"
        current = -values[(index, "idd")]
        if current < -LEAKAGE_FLOOR:
            raise CharacteriseError(f"{job.name}: the supply takes in {-current * corner.vdd * 1e9:.3g} nW with "
                                    f"{state}; leakage cannot be negative")
        power = current * corner.vdd * 1e9 if current > LEAKAGE_FLOOR else 0.0
        outputs = {}
        for output in cell.outputs:
            level = values[(index, f"out_{_node(output)}")]
            expected = function.evaluate(function.parse(cell.functions[output]), levels) * corner.vdd
            if abs(level - expected) > 0.1 * corner.vdd:
                raise CharacteriseError(f"{job.name}: {output} is {level:.3g} V with {state}, "
                                        f"but its function {cell.functions[output]} gives {expected:.3g} V")
            outputs[output] = level
        entries.append({"when": function.when(levels), "levels": levels, "power": power, "outputs": outputs})
    return entries


def _timing(job, values, leakage_by_when):
    """Tables of one timing job, one row (its input slew) of each, and its input charges."""
    cell, corner, details = job.cell, job.corner, job.details
    vdd = corner.vdd
    plan = details["plan"]
    share = cell.settings["timing"]["settled_share"]
    arc, side = details["arc"], dict(details["arc"].side_states[details["side_index"]])
    output = details["output"]
    tree = function.parse(cell.functions[output])
    input_level = {1: 1, 2: 0}
    rows = {key: [] for key in TABLES}
    charges = {"rise": [], "fall": []}

    for point, load in enumerate(cell.loads):
        where = f"{job.name} at {load:g} pF"
        for edge in (1, 2):
            levels = {**side, arc.input: input_level[edge]}
            expected = function.evaluate(tree, levels)
            settled = values[(point, f"y{edge}")]
            if abs(settled - expected * vdd) > share * vdd:
                raise CharacteriseError(f"{where}: {output} is {settled:.3g} V at the end of edge {edge}, "
                                        f"not within {share:.0%} of {expected * vdd:.3g} V; lengthen the "
                                        f"settling time of the cell's [timing]")
            direction = "rise" if expected else "fall"
            delay = values[(point, f"d{edge}")] * 1e9
            transition = values[(point, f"s{edge}")] * 1e9
            step = plan["steps"][point] * 1e9
            if transition < step * cell.settings["timing"]["steps_per_edge"] / 3:
                raise CharacteriseError(f"{where}: an output slew of {transition * 1e3:.3g} ps is resolved in "
                                        f"fewer than a third of the planned steps of {step * 1e3:.3g} ps; "
                                        f"lower the slew guess of the cell's [timing]")

            supplied = -values[(point, f"e{edge}")] * vdd
            leak = leakage_by_when[function.when({pin: levels[pin] for pin in cell.inputs})] * 1e-9
            energy = supplied - leak * (plan["end"][point] - plan["start"])
            if direction == "rise":
                energy -= load * 1e-12 * vdd ** 2
            rows[f"cell_{direction}"].append(delay)
            rows[f"{direction}_transition"].append(transition)
            rows[f"{direction}_power"].append(energy * 1e12)

            charge = values[(point, f"q{edge}")] * (-1 if edge == 1 else 1)
            if charge <= 0:
                raise CharacteriseError(f"{where}: input {arc.input} took a charge of {charge:.3g} C on its "
                                        f"{'rising' if edge == 1 else 'falling'} edge; it must be positive")
            charges["rise" if edge == 1 else "fall"].append(charge / vdd * 1e12)
    return rows, charges


def assemble(cell, corner, jobs, results):
    """The characterisation of one cell at one corner from its finished jobs."""
    leakage = None
    for job, (values, _) in zip(jobs, results):
        if job.kind == "leakage":
            leakage = _leakage(job, values)
    if leakage is None:
        raise CharacteriseError(f"{cell.name} at {corner.name}: no leakage run")
    leakage_by_when = {entry["when"]: entry["power"] for entry in leakage}

    slews, loads = cell.slews, cell.loads

    # every arc and side state of the function gets empty tables, so that a run missing from
    # any of them is named below rather than dropped from the merge
    arcs = {}
    for output in cell.outputs:
        for arc in function.arcs(function.parse(cell.functions[output]), cell.inputs):
            arcs[(output, arc.input)] = {
                "sense": arc.sense, "side_states": arc.side_states,
                "sides": {index: {name: _table(len(slews), len(loads)) for name in TABLES}
                          for index in range(len(arc.side_states))}}

    samples = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    middle = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for job, (values, _) in zip(jobs, results):
        if job.kind != "timing":
            continue
        details = job.details
        arc, output, slew_index = details["arc"], details["output"], details["slew_index"]
        tables = arcs.get((output, arc.input))
        if tables is None or details["side_index"] not in tables["sides"]:
            raise CharacteriseError(f"{job.name}: {arc.input} to {output} is no arc of {cell.name}'s function")
        side = tables["sides"][details["side_index"]]
        rows, charges = _timing(job, values, leakage_by_when)
        for name, row in rows.items():
            side[name][slew_index] = row
        for direction in ("rise", "fall"):
            samples[arc.input][direction] += charges[direction]
            if slew_index == len(slews) // 2:
                middle[arc.input][direction].append(charges[direction][len(loads) // 2])

    # the slowest side state at each point, as Liberty's arc without a when condition must be
    finished = []
    for (output, pin), tables in sorted(arcs.items()):
        merged = {}
        for name in TABLES:
            grid = _table(len(slews), len(loads))
            for row in range(len(slews)):
                for column in range(len(loads)):
                    candidates = [side[name][row][column] for _, side in sorted(tables["sides"].items())]
                    if any(value is None for value in candidates):
                        index = next(index for index, side in sorted(tables["sides"].items())
                                     if side[name][row][column] is None)
                        state = function.when(dict(tables["side_states"][index]))
                        state = f" with {state}" if state else ""
                        raise CharacteriseError(f"{cell.name} at {corner.name}: {pin} to {output} lacks its "
                                                f"{name} point at slew {slews[row]:g} ns and load "
                                                f"{loads[column]:g} pF{state}, whose timing run is missing")
                    grid[row][column] = extreme(candidates)[1]
            merged[name] = grid
        finished.append({"output": output, "input": pin, "sense": tables["sense"], **merged})

    pins = {}
    for pin in cell.inputs:
        if not samples[pin]["rise"]:
            raise CharacteriseError(f"{cell.name}: input {pin} switches no output, so its capacitance "
                                    f"was not measured")
        entry = {}
        for direction in ("rise", "fall"):
            entry[f"{direction}_capacitance"] = extreme(middle[pin][direction])[1]
            entry[f"{direction}_capacitance_range"] = [extreme(samples[pin][direction], greatest=False)[1],
                                                      extreme(samples[pin][direction])[1]]
        pins[pin] = entry
    return {"slews": slews, "loads": loads, "leakage": leakage, "pins": pins, "arcs": finished}


def plan_jobs(cells, corners, netlists, waves=False):
    jobs = []
    for corner in corners:
        for cell in cells:
            netlist = Path(netlists) / f"{cell.name}.spice"
            jobs.append(leakage_job(cell, corner, netlist))
            for output in cell.outputs:
                for arc in function.arcs(function.parse(cell.functions[output]), cell.inputs):
                    if arc.sense == "non_unate":
                        raise CharacteriseError(f"{cell.name}: {arc.input} to {output} is not unate, "
                                                f"which the characteriser does not handle yet")
                    for side_index in range(len(arc.side_states)):
                        for slew_index in range(len(cell.slews)):
                            jobs.append(timing_job(cell, corner, netlist, output, arc, side_index,
                                                   slew_index, waves))
    return jobs


def characterise(cells, corners, netlists, work, workers, waves=False):
    """Characterise logic cells at each corner; returns ({corner: {cell: data}}, {corner: {cell: CPU seconds}})."""
    for cell in cells:
        if cell.kind != "logic":
            raise CharacteriseError(f"{cell.name} is a {cell.kind} cell and has no logic to characterise")
        check_netlist(Path(netlists) / f"{cell.name}.spice", cell)
    jobs = plan_jobs(cells, corners, netlists, waves)
    results = run_jobs(jobs, workers, work)

    data, cpu = {}, {}
    for corner in corners:
        data[corner.name] = {}
        cpu[corner.name] = {}
        for cell in cells:
            mine = [(job, result) for job, result in zip(jobs, results) if job.corner is corner and job.cell is cell]
            cpu[corner.name][cell.name] = sum(result[1] for _, result in mine)
            data[corner.name][cell.name] = assemble(cell, corner, *zip(*mine))
    return data, cpu


def write(data, corners, out):
    """One JSON file for each corner, written only once every corner is finished."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        document = {
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "temperature": corner.temperature},
            "cells": data[corner.name],
        }
        target = out / f"tehvrow_{corner.name}.json"
        temporary = target.with_suffix(".json.part")
        temporary.write_text(json.dumps(document, indent=1, sort_keys=True) + "\n")
        temporary.replace(target)
