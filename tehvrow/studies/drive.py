"""Drive bench: a cell switching a load at a fixed frequency, on its extracted netlist.

The figures are the average supply current and power, the 50 % delays, and the average
magnitude of the output current. The cell's straps.toml names the conductors that carry these
currents; each one's share is compared with the current densities of tech/current_density.toml.
A [[strap]] splits its current into equal paths, and the [[rail]] takes the share of its worst
segment from the row's straps and the cell's layout.
"""
import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import function, spice
from tehvrow import template as template_table
from tehvrow.characterise import CharacteriseError, Job, execute
from tehvrow.characterise import read_values as characterise_values
from tehvrow.studies import rails
from tehvrow.template import ROOT

FREQUENCY = 100e6
EDGE = 0.5e-9
LOAD = 1e-12
PERIODS = 2
STEP = 5e-12
DENSITIES = ROOT / "tech" / "current_density.toml"
CARRIES = ("supply", "output")
MEASURES = ("supply", "sink", "output", "rise", "fall")


class DriveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strap:
    name: str
    layer: str
    carries: str
    paths: int
    width: float = 0.0

    @property
    def share(self):
        return 1 / self.paths


@dataclass(frozen=True)
class Rail:
    """The rails of the row under the cell; share stays None until the rail model has given it."""
    name: str
    layer: str
    carries: str
    width: float
    share: float | None = None


def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise DriveError(f"cannot read the {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DriveError(f"{path} is not valid TOML: {error}") from None


def _positive(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise DriveError(f"{where} must be a positive number, not {value!r}")
    return value


def densities(path=DENSITIES):
    """Allowed average current of each layer: ('per_um', mA) for a metal, ('each', mA) for a cut."""
    table = _toml(path, "current densities")
    limits = {}
    for layer, entry in table.items():
        if not isinstance(entry, dict) or len(entry) != 1 or not set(entry) <= {"ma_per_um", "ma_each"}:
            raise DriveError(f"{path}: [{layer}] needs exactly one of ma_per_um and ma_each")
        key, value = next(iter(entry.items()))
        limits[layer] = ("per_um" if key == "ma_per_um" else "each", _positive(value, f"{path}: [{layer}] {key}"))
    if not limits:
        raise DriveError(f"{path} names no layer")
    return limits


def straps(path, limits):
    """The conductors of a cell's straps.toml, checked against the layers that have a density: the rail
    first, if there is one, then each [[strap]]."""
    table = _toml(path, "straps")
    entries = table.get("strap")
    if not isinstance(entries, list) or not entries:
        raise DriveError(f"{path} has no [[strap]]")
    found = _rails(path, table.get("rail"), limits)
    for index, entry in enumerate(entries):
        where = f"{path}: strap {index + 1}"
        if not isinstance(entry, dict):
            raise DriveError(f"{where} is not a table")
        name, layer, carries = entry.get("name"), entry.get("layer"), entry.get("carries")
        if not isinstance(name, str) or not name:
            raise DriveError(f"{where} has no name")
        if layer not in limits:
            raise DriveError(f"{where}: layer {layer!r} has no current density; known: {', '.join(limits)}")
        if carries not in CARRIES:
            raise DriveError(f"{where}: carries must be one of {', '.join(CARRIES)}, not {carries!r}")
        paths = entry.get("paths")
        if not isinstance(paths, int) or isinstance(paths, bool) or paths < 1:
            raise DriveError(f"{where}: paths must be a whole number of at least 1, not {paths!r}")
        kind = limits[layer][0]
        expected = {"name", "layer", "carries", "paths"} | ({"width"} if kind == "per_um" else set())
        if set(entry) != expected:
            odd = sorted(set(entry) ^ expected)
            raise DriveError(f"{where}: {'unknown' if odd[0] in entry else 'missing'} key {odd[0]}")
        width = _positive(entry["width"], f"{where}: width") if kind == "per_um" else 0.0
        found.append(Strap(name, layer, carries, paths, float(width)))
    return found


def _rails(path, entries, limits):
    if entries is None:
        return []
    if not isinstance(entries, list) or len(entries) != 1:
        raise DriveError(f"{path}: [[rail]] must appear once, for both rails")
    entry = entries[0]
    where = f"{path}: rail"
    if not isinstance(entry, dict):
        raise DriveError(f"{where} is not a table")
    expected = {"name", "layer", "carries", "width"}
    if set(entry) != expected:
        odd = sorted(set(entry) ^ expected)
        raise DriveError(f"{where}: {'unknown' if odd[0] in entry else 'missing'} key {odd[0]}")
    name, layer, carries = entry["name"], entry["layer"], entry["carries"]
    if not isinstance(name, str) or not name:
        raise DriveError(f"{where} has no name")
    if not isinstance(layer, str) or layer not in limits or limits[layer][0] != "per_um":
        raise DriveError(f"{where}: layer {layer!r} is not a metal with a current density")
    if carries != "supply":
        raise DriveError(f"{where}: a rail carries the supply current, not {carries!r}")
    width = float(_positive(entry["width"], f"{where}: width"))
    return [Rail(name, layer, carries, width)]


def rail_share(rail, cell, gds, template=None):
    """The rail with the share of its worst segment, and the figures the bench writes of it."""
    template = template or template_table.load()
    if abs(rail.width - template.rail_width) > 1e-9:
        raise DriveError(f"{cell.name}: the rail is {rail.width:g} um wide in straps.toml but "
                         f"{template.rail_width:g} um in the template")
    if len(cell.outputs) != 1:
        raise DriveError(f"{cell.name}: the rail model takes a cell of one output")
    try:
        columns = rails.read(Path(gds) / f"{cell.name}.gds", cell.name, cell.outputs[0], template)
        found = rails.cases(columns, template)
        summary = rails.summary(rail.name, columns, found, template)
    except rails.RailError as error:
        raise DriveError(f"{cell.name}: {error}") from None
    return Rail(rail.name, rail.layer, rail.carries, rail.width, summary["share"]), summary


def deck(cell, corner, netlist):
    """The bench of one corner: a trapezoid input of EDGE from rail to rail into the cell and LOAD."""
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise DriveError(f"{cell.name}: the drive bench takes a cell of one input and one output")
    tree = function.parse(cell.functions[cell.outputs[0]])
    high, low = (function.evaluate(tree, {cell.inputs[0]: level}) for level in (1, 0))
    if high == low:
        raise DriveError(f"{cell.name}: {cell.outputs[0]} does not follow {cell.inputs[0]}")

    # the input edge that makes the output rise, and the one that makes it fall
    cause = {"rise": "rise", "fall": "fall"} if high else {"rise": "fall", "fall": "rise"}
    pin, out = cell.inputs[0].lower(), cell.outputs[0].lower()
    vdd = corner.vdd
    period = 1 / FREQUENCY
    width = period / 2 - EDGE
    start, stop = (PERIODS - 1) * period, PERIODS * period
    ports = " ".join("load" if name == cell.outputs[0] else name.lower() for name, _ in cell.pins)
    mid = vdd / 2
    lines = [
        f"* {cell.name} at {FREQUENCY / 1e6:g} MHz, {EDGE * 1e9:g} ns edges, {LOAD * 1e12:g} pF, {corner.name}",
        spice.header(corner.process, vdd, corner.temperature).rstrip(),
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vin {pin} 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {width:g} {period:g})",
        f".include {Path(netlist).resolve()}",
        f"xdut {ports} {cell.name}",
        f"vsense load {out} 0",
        f"cload {out} 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"meas tran supply avg i(vvdd) from={start:g} to={stop:g}",
        f"meas tran sink avg i(vvss) from={start:g} to={stop:g}",
        "let magnitude = abs(i(vsense))",
        f"meas tran output avg magnitude from={start:g} to={stop:g}",
        f"meas tran rise trig v({pin}) val={mid:g} {cause['rise']}={PERIODS} targ v({out}) val={mid:g} rise={PERIODS}",
        f"meas tran fall trig v({pin}) val={mid:g} {cause['fall']}={PERIODS} targ v({out}) val={mid:g} fall={PERIODS}",
    ]
    lines += [f'echo "value 0 {name} $&{name}"' for name in MEASURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def job(cell, corner, netlist):
    """The bench of one corner as a job of the characteriser, whose runner and reader it shares."""
    return Job(f"{cell.name}_{corner.name}_drive", corner, cell, deck(cell, corner, netlist),
               [(0, name) for name in MEASURES], "drive")


def read_values(log, bench):
    try:
        return _named(characterise_values(log, bench))
    except CharacteriseError as error:
        raise DriveError(str(error)) from None


def _named(found):
    return {name: found[(0, name)] for name in MEASURES}


def figures(values, vdd, where):
    """mA, mW and ns from the bench's values; ngspice counts current into a source's positive node."""
    supply, sink = -values["supply"], values["sink"]
    if supply <= 0 or sink <= 0:
        raise DriveError(f"{where}: the supplies gave {supply * 1e3:.3g} mA and {sink * 1e3:.3g} mA; the cell "
                         f"must draw current from VDD and return it to VSS")
    if abs(supply - sink) > 0.05 * supply:
        raise DriveError(f"{where}: {supply * 1e3:.3g} mA from VDD but {sink * 1e3:.3g} mA into VSS")
    for edge in ("rise", "fall"):
        if values[edge] <= 0:
            raise DriveError(f"{where}: the {edge} delay is {values[edge] * 1e9:.3g} ns; it must be positive")
    return {"supply_ma": supply * 1e3, "power_mw": supply * vdd * 1e3, "output_ma": values["output"] * 1e3,
            "rise_ns": values["rise"] * 1e9, "fall_ns": values["fall"] * 1e9}


def allowed(strap, limits):
    kind, value = limits[strap.layer]
    return value * strap.width if kind == "per_um" else value


def loading(strap, limits, currents):
    """The current of one path of a strap at each corner, its limit, and the corner that loads it most."""
    if strap.share is None:
        raise DriveError(f"{strap.name}: the rail's share has not been worked out")
    carried = {corner: figure[f"{strap.carries}_ma"] * strap.share for corner, figure in currents.items()}
    if not carried:
        raise DriveError("no corner to judge the straps at")
    worst = max(carried, key=lambda corner: carried[corner])
    return carried, allowed(strap, limits), worst


def judge(straps_list, limits, currents):
    """A line for each strap whose worst corner is over its limit; empty when all hold."""
    problems = []
    for strap in straps_list:
        carried, limit, worst = loading(strap, limits, currents)
        if carried[worst] > limit:
            where = "in the worst segment" if isinstance(strap, Rail) else "a path"
            problems.append(f"{strap.name}: {carried[worst]:.3g} mA {where} at {worst}, over the "
                            f"{limit:.3g} mA that {strap.layer} allows")
    return problems


def run(names, config, netlists, work, out, gds="build/gds"):
    corners = corner_table.load(config)
    limits = densities()
    env = spice.environment()
    results = {}
    for name in names:
        cell = cell_sources.load(name)
        conductors = straps(ROOT / "cells" / name / "straps.toml", limits)
        rail = None
        for index, conductor in enumerate(conductors):
            if isinstance(conductor, Rail):
                conductors[index], rail = rail_share(conductor, cell, gds)
        netlist = Path(netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise DriveError(f"no extracted netlist {netlist}; run `signoff extract` on {name} first")
        currents = {}
        for corner in corners:
            bench = job(cell, corner, netlist)
            try:
                found, _ = execute(bench, spice.prepare(Path(work) / name / corner.name), env)
            except CharacteriseError as error:
                raise DriveError(str(error)) from None
            currents[corner.name] = figures(_named(found), corner.vdd, f"{name} at {corner.name}")
        problems = judge(conductors, limits, currents)
        if problems:
            raise DriveError(f"{name}: " + "; ".join(problems))
        results[name] = {"frequency_mhz": FREQUENCY / 1e6, "edge_ns": EDGE * 1e9, "load_pf": LOAD * 1e12,
                         "corners": currents}
        if rail is not None:
            results[name]["rail"] = rail
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, result in results.items():
        (out / f"{name}.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.studies.drive",
                                     description="a cell driving a load at a fixed frequency, with its straps judged")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/studies/drive/work")
    parser.add_argument("--out", default="build/studies/drive")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds, for the rail model")
    args = parser.parse_args(argv)
    try:
        results = run(args.cells, args.config, args.netlists, args.work, args.out, args.gds)
    except (DriveError, cell_sources.CellError, corner_table.CornerError, spice.SpiceError,
            template_table.TemplateError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        for corner, figure in result["corners"].items():
            print(f"drive: {name} at {corner}: {figure['supply_ma']:.3f} mA, {figure['power_mw']:.3f} mW, "
                  f"delay {figure['rise_ns']:.3f}/{figure['fall_ns']:.3f} ns")
        for case in result.get("rail", {}).get("cases", []):
            beside = f" beside {'/'.join(case['neighbours'])}" if case["neighbours"] else ""
            print(f"drive: {name} {case['placement']} {case['orientation']}{beside} at {case['offset']:g} um from a "
                  f"tap column's left edge, {case['net']} rail: {case['share']:.3f} of the supply current from "
                  f"{case['left']:g} to {case['right']:g} um")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
