"""Search of the driver sizes of the dual-path buffer for the least power-delay product at the typical corner, with
both dead times of the worst finger pair bounded at every corner.

Each point is scored on the gate-poly bench's netlist of the drawn cell, the extracted netlist with each drawn gate
bar put in as a poly ladder. The fingers of each driver group are set by dropping the group's last fingers or by
adding copies of its last finger, on the same nets and the same ladder node. The last finger is the last in netlist
order, which the bench places at the highest x of its group. A changed count does not move the N1 bar or the wiring
as a redrawn layout would, so a point's figures are those of the drawn wiring with more or fewer fingers on it.

The search deck is the gate-poly bench with one input period instead of three and a largest step of 4 ps instead
of 2 ps. The circuit starts from its DC state with the input low, which is the settled state ahead of every rising
input edge, so the first period stands for the bench's third. At the drawn point the study runs the full bench as
well and stops unless the search deck matches it within DECK_TOLERANCE.
"""
import argparse
import json
import math
import random
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import dead_time, gate_poly, spice, stage
from tehvrow.dead_time import MeasurementError
from tehvrow.gate_poly import GatePolyError
from tehvrow.layout import LayoutError
from tehvrow.netlist import NetlistError
from tehvrow.studies import dual_path
from tehvrow.studies.dual_path import DualPathError

CELL = "tehvrow_buf_dp"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
GDS = Path("build/gds") / f"{CELL}.gds"
OUT = Path("build/studies/dp_search")

SEED = 1
COUNT = 160
WORKERS = 6

SIZES = ("inv2", "inv3", "m3", "m6", "m4", "m5")
NAMES = {"inv2": "INV2", "inv3": "INV3", "m3": "M3", "m6": "M6", "m4": "M4", "m5": "M5"}
BOUNDS = {
    "inv2": range(3, 8, 2),
    "inv3": range(1, 11),
    "m3": range(4, 31),
    "m6": range(3, 25),
    "m4": range(2, 21),
    "m5": range(1, 13),
}
# roles of tehvrow.studies.dual_path that each size sets
GROUPS = {"inv2": ("inv2n", "inv2p"), "inv3": ("inv3n", "inv3p"), "m3": ("m3",), "m6": ("m6",), "m4": ("m4",),
          "m5": ("m5",)}
STEPS = (-2, -1, 1, 2)
STEPPED = 2
LISTED = 10

# rows of the signoff configuration that bind the dead times with the gate poly in
SPEC_ROWS = {"rise": "dead_time_rise_poly", "fall": "dead_time_fall_poly"}

# one input period from the DC state, against the bench's 32 ns at 2 ps; the input first rises at 2 ns
SEARCH_STOP = 10e-9
SEARCH_STEP = 4e-12
SEARCH_WINDOW = (0.0, SEARCH_STOP)
BENCH_WINDOW = (dead_time.CYCLE_START, dead_time.CYCLE_STOP)

# margin of the dead times in ps. At the drawn point the search deck came within 0.07 ps of the full bench on every
# dead time and delay, and the study checks that again at the best point. The model keeps the gate bars and the
# wiring as drawn where a redraw moves them, and at the drawn point the bars move the dead times by up to 3.75 ps,
# so the layout is allowed 4 ps and the study stops if the bars move them further.
DECK_TOLERANCE = 1.0
LAYOUT_ALLOWANCE = 4.0
MARGIN = DECK_TOLERANCE + LAYOUT_ALLOWANCE
POWER_TOLERANCE = 0.002

EDGES = ("rise", "fall")
TIMES = ("rise_ps", "fall_ps", "delay_rise_ps", "delay_fall_ps")


class SearchError(RuntimeError):
    pass


class Point(NamedTuple):
    inv2: int
    inv3: int
    m3: int
    m6: int
    m4: int
    m5: int

    @property
    def label(self):
        return "-".join(str(value) for value in self)

    def describe(self):
        return ", ".join(f"{NAMES[size]} {getattr(self, size)}" for size in SIZES)


def inside(point, bounds=BOUNDS):
    return all(getattr(point, size) in bounds[size] for size in point._fields)


# points

def space(bounds=BOUNDS):
    return math.prod(len(values) for values in bounds.values())


def draw(seed, count, drawn, bounds=BOUNDS):
    """The drawn point, then count distinct random points of its type, each size uniform over its bounds."""
    if not inside(drawn, bounds):
        raise SearchError(f"the drawn point ({drawn.describe()}) lies outside the bounds of the search")
    if count < 1 or count >= space(bounds):
        raise SearchError(f"a count of {count}; it must be from 1 to {space(bounds) - 1}")
    generator = random.Random(seed)
    points, seen = [drawn], {drawn}
    while len(points) < count + 1:
        point = type(drawn)(*(generator.choice(bounds[size]) for size in drawn._fields))
        if point not in seen:
            seen.add(point)
            points.append(point)
    return points


def steps(centres, scored, bounds=BOUNDS):
    """Each size of each centre moved by STEPS, inside the bounds and not scored yet, in a fixed order.

    INV2 of the dual-path buffer takes odd counts only, so of its steps only those of two fingers are kept.
    """
    found = []
    taken = set(scored)
    for centre in centres:
        for size in centre._fields:
            for step in STEPS:
                point = centre._replace(**{size: getattr(centre, size) + step})
                if inside(point, bounds) and point not in taken:
                    taken.add(point)
                    found.append(point)
    return found


# feasibility and ranking

def limits(config, spec_rows=SPEC_ROWS):
    """The specification's least dead time of each output edge, in ps; by default with the gate poly in."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text(encoding="utf-8"))
    except OSError as error:
        raise SearchError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{config} is not valid TOML: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    found = {}
    for edge, name in spec_rows.items():
        row = rows.get(name)
        if row is None:
            raise SearchError(f"{config} has no spec row {name}")
        least = row.get("min")
        if row.get("unit") != "ns" or not isinstance(least, (int, float)) or isinstance(least, bool):
            raise SearchError(f"{config}: spec row {name} gives no min in ns")
        found[edge] = least * 1e3
    return found


def bounds(config):
    """The least dead time of each edge that a feasible point must reach, in ps."""
    return {edge: value + MARGIN for edge, value in limits(config).items()}


def feasible(figures, least):
    """figures holds each corner's figures of one point; least the bound of each edge in ps."""
    return all(corner[f"{edge}_ps"] >= least[edge] for corner in figures.values() for edge in EDGES)


def pdp(figures):
    """Power-delay product in pJ of one corner's figures."""
    return figures["power_mw"] * (figures["delay_rise_ps"] + figures["delay_fall_ps"]) / 2 * 1e-3


def rank(scores, least, typical):
    """The feasible points, least power-delay product at the typical corner first."""
    chosen = [point for point, figures in scores.items() if feasible(figures, least)]
    return sorted(chosen, key=lambda point: (pdp(scores[point][typical]), point))


def tightest(figures):
    """The least dead time of one point over corners and edges, in ps, with its corner and edge."""
    return min((corner[f"{edge}_ps"], name, edge) for name, corner in figures.items() for edge in EDGES)


# the mended netlist

def drawn_point(cells):
    """The finger counts of the drawn cell as a point."""
    counts = {}
    for size, roles in GROUPS.items():
        found = {cells.fingers[role] for role in roles}
        if len(found) != 1:
            parts = " and ".join(f"{dual_path.NAMES[role]} {cells.fingers[role]}" for role in roles)
            raise SearchError(f"{cells.path}: {parts} differ; the search sets both halves of {NAMES[size]} alike")
        counts[size] = found.pop()
    return Point(**counts)


def mend(text, cells, point):
    """The netlist text with each group's fingers set to the point's count, from the last finger of the group."""
    if not inside(point):
        raise SearchError(f"the point ({point.describe()}) lies outside the bounds of the search")
    lines = text.splitlines()
    taken = {element.name.lower() for element in cells.elements}

    def block(element):
        start = element.line - 1
        stop = start + 1
        while stop < len(lines) and lines[stop].startswith("+"):
            stop += 1
        return start, stop

    dropped, added = set(), {}
    for size, roles in GROUPS.items():
        count = getattr(point, size)
        for role in roles:
            devices = cells.roles[role]
            if cells.fingers[role] != len(devices):
                raise SearchError(f"{cells.path}: {dual_path.NAMES[role]} has {cells.fingers[role]} fingers on "
                                  f"{len(devices)} lines; the model needs one line for each finger")
            dropped |= {device.line for device in devices[count:]}
            last = devices[-1]
            start, stop = block(last)
            copies = []
            for index in range(1, count - len(devices) + 1):
                name = f"{last.name}_{index}"
                if name.lower() in taken:
                    raise SearchError(f"{cells.path} already has {name}, which a copy of {last.name} would use")
                taken.add(name.lower())
                copies.append(re.sub(r"^\s*\S+", name, lines[start], count=1))
                copies += lines[start + 1:stop]
            if copies:
                added[last.line] = copies

    starts = {}
    for element in cells.elements:
        if element.kind == "device":
            starts[element.line - 1] = element
    out, index = [], 0
    while index < len(lines):
        element = starts.get(index)
        if element is None:
            out.append(lines[index])
            index += 1
            continue
        start, stop = block(element)
        if element.line not in dropped:
            out += lines[start:stop]
        out += added.get(element.line, [])
        index = stop
    return "\n".join(out) + "\n"


@dataclass
class Model:
    netlist: Path
    gds: Path
    bench: gate_poly.Plan
    cells: dual_path.Netlist
    text: str
    drawn: Point

    def mend(self, point):
        return mend(self.text, self.cells, point)


def prepare(netlist, gds, work):
    """The gate-poly bench's plan of the drawn cell and its netlist with the ladders, read by role."""
    netlist, gds = Path(netlist), Path(gds)
    if not netlist.is_file():
        raise SearchError(f"no netlist {netlist}; run `make extract` or name one with --netlist")
    if not gds.is_file():
        raise SearchError(f"no layout {gds}; run `make layout` or name one with --gds")
    sheet, contact = gate_poly.interconnect()
    bench = gate_poly.plan(netlist.read_text(), CELL, gate_poly.drawn_nets(gds, CELL), sheet, contact)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "poly_cells.spice"
    path.write_text(bench.texts["poly"])
    cells = dual_path.read(path)
    return Model(netlist, gds, bench, cells, bench.texts["poly"], drawn_point(cells))


# decks and measurement

def _replace(lines, prefix, new):
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise SearchError(f"the gate-poly deck has {len(found)} lines that start with {prefix!r}, not one")
    lines[found[0]] = new(lines[found[0]])


def deck(bench, header, netlist, search=True):
    """The gate-poly bench, which writes the supply current; the search deck runs one period at a looser step."""
    lines = gate_poly.deck(bench, "poly", header, netlist).splitlines()
    if search:
        _replace(lines, "tran ", lambda line: f"tran 1p {SEARCH_STOP:.9g} 0 {SEARCH_STEP:.9g}")
    return "\n".join(lines) + "\n"


def measure(folder, vdd, probes, start, stop):
    """Dead times of the worst finger pair, delays and supply power of one run of deck()."""
    folder = Path(folder)
    vtn, vtp = dead_time.thresholds(dead_time.read_table(folder / "poly_thresholds.txt"), vdd)
    wave = dead_time.read_table(folder / "poly_wave.txt")
    pmos = [f"v(xdut.{node})" for node in probes["pmos"]]
    nmos = [f"v(xdut.{node})" for node in probes["nmos"]]
    rise, fall = gate_poly.worst_pair(wave, vdd, vtn, vtp, start, stop, pmos, nmos)
    delay_rise, delay_fall = dead_time.delays(wave, vdd, start, stop, {"a": "v(a)", "y": "v(y)"})

    power = gate_poly.average_power(wave, vdd, start, stop)
    if not power > 0:
        raise MeasurementError(f"{folder}: the supply delivers {power * 1e3:.4g} mW over the period")
    return {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "delay_rise_ps": delay_rise * 1e12,
            "delay_fall_ps": delay_fall * 1e12, "power_mw": power * 1e3}


# runs

@dataclass(frozen=True)
class Run:
    kind: str
    point: Point
    corner: corner_table.Corner
    folder: Path

    @property
    def name(self):
        return f"{self.kind} run of {self.point.label} at {self.corner.name}"


def runs(kind, points, corners, work):
    return [Run(kind, point, corner, Path(work) / kind / point.label / corner.name)
            for point in points for corner in corners]


def execute(run, model, environment):
    corner = run.corner
    folder = spice.prepare(run.folder)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + spice.header(corner.process, corner.vdd, corner.temperature))
    try:
        if run.kind == "bench":
            if run.point != model.drawn:
                raise SearchError("the full bench runs on the drawn cell only")
            figures = gate_poly.run(CELL, model.gds, model.netlist, header, folder, corner.vdd)
            return {key[:-3] + "_ps": value * 1e3 for key, value in figures.items() if key.endswith("_ns")}
        (folder / "cells.spice").write_text(model.mend(run.point))
        path = folder / f"{run.kind}.sp"
        path.write_text(deck(model.bench, header.name, "cells.spice", run.kind == "search"))
        spice.run(path, folder, environment)
        window = SEARCH_WINDOW if run.kind == "search" else BENCH_WINDOW
        return measure(folder, corner.vdd, model.bench.probes["poly"], *window)
    except (SearchError, GatePolyError, MeasurementError, NetlistError, LayoutError, spice.SpiceError) as error:
        raise SearchError(f"{run.name}: {error}") from None


class Runner:
    """A pool of ngspice runs, one folder each; the first failure cancels every run not yet started."""

    def __init__(self, workers, model, job=None):
        if workers < 1:
            raise SearchError("--workers must be at least 1")
        self.model = model
        self.job = job
        self.environment = spice.environment()
        self.pool = ThreadPoolExecutor(max_workers=workers)

    def submit(self, batch):
        job = self.job or execute
        return [(run, self.pool.submit(job, run, self.model, self.environment)) for run in batch]

    def results(self, submitted):
        """Figures by point and corner name."""
        done, _ = wait([future for _, future in submitted], return_when=FIRST_EXCEPTION)
        for run, future in submitted:
            if future in done and future.exception() is not None:
                self.pool.shutdown(wait=True, cancel_futures=True)
                raise future.exception()
        found = {}
        for run, future in submitted:
            found.setdefault(run.point, {})[run.corner.name] = future.result()
        return found

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# checks of the search deck

def calibration(bench, reference, search, corners):
    """Search deck less full bench at one point, in ps and for power in parts; raises past a tolerance."""
    found = {}
    for corner in corners:
        name = corner.name
        row = {key: search[name][key] - bench[name][key] for key in TIMES}
        row["power"] = search[name]["power_mw"] / reference[name]["power_mw"] - 1
        for key in TIMES:
            if abs(row[key]) > DECK_TOLERANCE:
                what = key[:-3].replace("_", " ")
                raise SearchError(f"at {name} the search deck's {what} is {search[name][key]:.2f} ps against "
                                  f"{bench[name][key]:.2f} ps on the full bench, more than {DECK_TOLERANCE:g} ps apart")
        if abs(row["power"]) > POWER_TOLERANCE:
            raise SearchError(f"at {name} the search deck's power is {search[name]['power_mw']:.4f} mW against "
                              f"{reference[name]['power_mw']:.4f} mW over the bench's third period, "
                              f"{row['power']:+.2%} apart")
        found[name] = row
    return found


def apart(first, second, corners):
    """The largest difference in ps between two runs' dead times and delays over the corners."""
    return max(abs(first[corner.name][key] - second[corner.name][key]) for corner in corners for key in TIMES)


def bar_effect(bench, corners):
    """How far the drawn gate bars move each dead time at the drawn point, in ps; raises past the allowance."""
    found = {}
    for corner in corners:
        row = {edge: bench[corner.name][f"{edge}_ps"] - bench[corner.name][f"extracted_{edge}_ps"] for edge in EDGES}
        for edge, shift in row.items():
            if abs(shift) > LAYOUT_ALLOWANCE:
                raise SearchError(f"at {corner.name} the gate bars move the {edge} dead time by {shift:+.2f} ps, "
                                  f"more than the layout allowance of {LAYOUT_ALLOWANCE:g} ps in the margin")
        found[corner.name] = row
    return found


def study(netlist, gds, config, seed, count, workers, work):
    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    corners = corner_table.load(config)
    typical = corner_table.typical(corners).name
    least = bounds(config)
    model = prepare(netlist, gds, work)
    drawn = model.drawn
    points = draw(seed, count, drawn)

    runner = Runner(workers, model)
    try:
        # the long runs go first, so that they do not trail the pool
        checks = runner.submit(runs("bench", [drawn], corners, work))
        references = runner.submit(runs("reference", [drawn], corners, work))
        searched = runner.submit(runs("search", points, corners, work))
        bench = runner.results(checks)[drawn]
        reference = runner.results(references)[drawn]
        scores = runner.results(searched)
        deck_error = calibration(bench, reference, scores[drawn], corners)
        # the reference deck is the bench with the supply current written, and stands for it at the best point
        reference_error = apart(reference, bench, corners)
        if reference_error > DECK_TOLERANCE:
            raise SearchError(f"the reference deck lies {reference_error:.2f} ps from the full bench at the drawn "
                              f"point, more than {DECK_TOLERANCE:g} ps")
        bars = bar_effect(bench, corners)

        leaders = rank(scores, least, typical)[:STEPPED]
        if not leaders:
            raise SearchError(f"none of the {len(points)} points drawn is feasible")
        stepped = steps(leaders, scores)
        scores |= runner.results(runner.submit(runs("search", stepped, corners, work)))

        ranked = rank(scores, least, typical)
        best = ranked[0]
        best_bench = runner.results(runner.submit(runs("reference", [best], corners, work)))[best]
        best_error = calibration(best_bench, best_bench, scores[best], corners)
    finally:
        runner.close()

    used, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return {
        "netlist": str(netlist), "gds": str(gds), "seed": seed, "count": count, "workers": workers,
        "corners": [corner.name for corner in corners], "typical": typical,
        "limits_ps": limits(config), "bounds_ps": least, "margin_ps": MARGIN,
        "deck_tolerance_ps": DECK_TOLERANCE, "layout_allowance_ps": LAYOUT_ALLOWANCE,
        "drawn": drawn._asdict(), "random": len(points) - 1, "stepped": len(stepped),
        "calibration": {"bench": bench, "reference": reference, "search_less_bench": deck_error, "bars": bars,
                        "reference_apart_ps": reference_error},
        "best": best._asdict(), "best_check": {"reference": best_bench, "search_less_reference": best_error},
        "ranked": [point.label for point in ranked],
        "scores": {point.label: figures for point, figures in scores.items()},
        "ngspice_cpu_s": used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime,
        "python_cpu_s": own.ru_utime + own.ru_stime,
        "wall_s": time.monotonic() - started,
    }


# report

def point_of(label, kind=Point):
    """The point of a report's label, sizes joined by dashes."""
    return kind(*(int(value) for value in label.split("-")))


def figure_lines(scores, corners, extra=()):
    """A corner's figures a line; extra columns are given as (heading, unit, key, decimals)."""
    lines = [f"  {'corner':<18}{'rise':>8}{'fall':>8}{'delay rise':>12}{'delay fall':>12}{'power':>9}{'PDP':>8}"
             + "".join(f"{heading:>9}" for heading, _, _, _ in extra),
             f"  {'':<18}{'(ps)':>8}{'(ps)':>8}{'(ps)':>12}{'(ps)':>12}{'(mW)':>9}{'(pJ)':>8}"
             + "".join(f"{f'({unit})':>9}" for _, unit, _, _ in extra)]
    for name in corners:
        row = scores[name]
        lines.append(f"  {name:<18}{row['rise_ps']:>8.1f}{row['fall_ps']:>8.1f}{row['delay_rise_ps']:>12.1f}"
                     f"{row['delay_fall_ps']:>12.1f}{row['power_mw']:>9.4f}{pdp(row):>8.3f}"
                     + "".join(f"{row[key]:>9.{decimals}f}" for _, _, key, decimals in extra))
    return lines


def table(report, command):
    corners, typical = report["corners"], report["typical"]
    scores = {point_of(label): figures for label, figures in report["scores"].items()}
    drawn, best = Point(**report["drawn"]), Point(**report["best"])
    limit = max(report["limits_ps"].values())
    least = max(report["bounds_ps"].values())
    calibration = report["calibration"]
    feasible_count = len(report["ranked"])
    drawn_apart = max(abs(row[key]) for row in calibration["search_less_bench"].values() for key in TIMES)
    best_apart = max(abs(row[key]) for row in report["best_check"]["search_less_reference"].values() for key in TIMES)
    bars = max(abs(shift) for row in calibration["bars"].values() for shift in row.values())
    lines = [
        f"Search of the driver sizes of {CELL} on the mended-layout model",
        "",
        f"command: {command}",
        f"seed {report['seed']}, count {report['count']}: the drawn point, {report['random']} random points and "
        f"{report['stepped']} steps around the two best, {len(scores)} points at {len(corners)} corners, "
        f"{feasible_count} feasible",
        f"netlist {report['netlist']} with the gate bars of {report['gds']}; the N1 bar and the wiring stay as drawn",
        f"search deck: one input period, largest step {SEARCH_STEP * 1e12:g} ps; full bench: three periods, 2 ps",
        "",
        f"margin {report['margin_ps']:g} ps, so both dead times must reach {least:g} ps at every corner "
        f"(specification {limit:g} ps):",
        f"  {report['deck_tolerance_ps']:g} ps for the search deck, which must match the full bench within it at the "
        f"drawn point ({drawn_apart:.2f} ps here) and at the best point ({best_apart:.2f} ps here)",
        f"  {report['layout_allowance_ps']:g} ps for the layout. The model keeps the gate bars and the wiring as drawn "
        f"where a redraw moves them, and the allowance must cover the whole shift of the dead times by the drawn bars "
        f"at the drawn point ({bars:.2f} ps here).",
        "",
        "calibration at the drawn point: full gate-poly bench, search deck less bench (ps; power in %), and the "
        "gate bars' shift (poly in less extracted, ps)",
        f"  {'corner':<18}{'rise':>8}{'fall':>8}{'d rise':>9}{'d fall':>9}{'delay r':>9}{'delay f':>9}"
        f"{'power':>8}{'bars r':>8}{'bars f':>8}",
    ]
    for name in corners:
        bench, error, bars = (calibration["bench"][name], calibration["search_less_bench"][name],
                              calibration["bars"][name])
        lines.append(f"  {name:<18}{bench['rise_ps']:>8.1f}{bench['fall_ps']:>8.1f}{error['rise_ps']:>+9.2f}"
                     f"{error['fall_ps']:>+9.2f}{error['delay_rise_ps']:>+9.2f}{error['delay_fall_ps']:>+9.2f}"
                     f"{error['power'] * 100:>+8.3f}{bars['rise']:>+8.2f}{bars['fall']:>+8.2f}")
    lines += [
        "",
        f"best feasible point: {best.describe()}",
        *figure_lines(scores[best], corners),
        f"  on the full bench, with the supply current written, its dead times and delays lie within {best_apart:.2f} "
        f"ps of these",
        "",
        f"drawn point: {drawn.describe()}, {'feasible' if drawn in map(point_of, report['ranked']) else 'infeasible'}",
        *figure_lines(scores[drawn], corners),
        "",
        f"the {min(LISTED, feasible_count)} best feasible points, by power-delay product at {typical}",
        f"  {'':<5}{'INV2':>5}{'INV3':>5}{'M3':>5}{'M6':>5}{'M4':>5}{'M5':>5}{'PDP (pJ)':>10}{'power (mW)':>12}"
        f"{'delay (ps)':>12}  least dead time (ps)",
    ]
    for place, label in enumerate(report["ranked"][:LISTED], 1):
        point = point_of(label)
        row = scores[point][typical]
        value, name, edge = tightest(scores[point])
        sizes = "".join(f"{count:>5}" for count in point)
        lines.append(f"  {place:<5}{sizes}{pdp(row):>10.3f}{row['power_mw']:>12.4f}"
                     f"{(row['delay_rise_ps'] + row['delay_fall_ps']) / 2:>12.1f}  {value:.1f}, {edge} at {name}")
    lines += ["", f"ngspice {report['ngspice_cpu_s'] / 60:.1f} CPU-minutes and Python "
                  f"{report['python_cpu_s'] / 60:.1f}, {report['wall_s'] / 60:.1f} minutes wall on "
                  f"{report['workers']} workers"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.studies.dp_search",
                                     description="search of the dual-path buffer's driver sizes for the least "
                                                 "power-delay product with the dead times bounded")
    parser.add_argument("--netlist", default=str(NETLIST), help="the cell's extracted netlist")
    parser.add_argument("--gds", default=str(GDS), help="the cell's layout, for its gate bars")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT, help="random points to draw")
    parser.add_argument("--workers", type=int, default=WORKERS, help="parallel ngspice runs")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    for name in ("report.txt", "report.json"):
        (out / name).unlink(missing_ok=True)
    command = f"python -m tehvrow.studies.dp_search --seed {args.seed} --count {args.count} --workers {args.workers}"
    for option, default in (("netlist", str(NETLIST)), ("gds", str(GDS)), ("config", str(corner_table.CONFIGURATION))):
        if getattr(args, option) != default:
            command += f" --{option} {getattr(args, option)}"
    try:
        report = study(args.netlist, args.gds, args.config, args.seed, args.count, args.workers, out / "work")
    except (SearchError, DualPathError, GatePolyError, MeasurementError, NetlistError, LayoutError,
            corner_table.CornerError, cell_sources.CellError, spice.SpiceError) as error:
        print(f"dp search: {error}", file=sys.stderr)
        return 1
    text = table(report, command)
    (out / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    (out / "report.txt").write_text(text)
    print(text, end="")
    stage.part("ngspice", report["ngspice_cpu_s"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
