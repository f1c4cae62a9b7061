"""Search of the driver sizes of the feedback buffer for the least power-delay product at the typical corner, with
both dead times bounded at every corner.

Each point is scored on a schematic-level subcircuit that the study writes from the sizes, with a capacitor from
each inner net to VSS for its wiring. The wiring is estimated per finger terminal on the net (gate, drain or source
of one finger), at the mean that the extracted netlist of the dual-path buffer gives over its inner nets. The bench
is the paper's, run by the deck of tehvrow.paper_bench, and the dead times are those of tehvrow.dead_time on N2
and N3.

The search deck takes its figures from the first input period, run from the DC state with the input low, which is
the settled state ahead of every rising input edge, so its first period stands for the bench's third. It runs on to
the start of the second rising edge, as the full bench runs past its third period. The initial and the best point
run the full bench as well, and the study stops unless the search deck matches it within DECK_TOLERANCE.
"""
import argparse
import json
import re
import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

from tehvrow import cells as cell_sources
from tehvrow import command_bench, dead_time, paper_bench, spice, stage
from tehvrow import corners as corner_table
from tehvrow.command_bench import BenchError
from tehvrow.dead_time import MeasurementError
from tehvrow.netlist import NetlistError, read_subckt
from tehvrow.studies import dp_search, dual_path
from tehvrow.studies.dp_search import EDGES, TIMES, SearchError, pdp, tightest
from tehvrow.studies.dual_path import DualPathError

CELL = "tehvrow_buf_fb"
PORTS = ("A", "Y", "VDD", "VSS")
EXTRACTED = Path("build/extracted")
OUT = Path("build/studies/fb_search")

SEED = 1
COUNT = 100
WORKERS = 3
STEPPED = 2

SIZES = ("inv2", "nand_p1", "nand_p3", "nand_n1", "nand_n3", "nor_n1", "nor_n2", "nor_p1", "nor_p2", "fb2", "fb3")
NAMES = {"inv2": "INV2", "nand_p1": "MNANDP1", "nand_p3": "MNANDP3", "nand_n1": "MNANDN1", "nand_n3": "MNANDN3",
         "nor_n1": "MNORN1", "nor_n2": "MNORN2", "nor_p1": "MNORP1", "nor_p2": "MNORP2", "fb2": "MFB2P",
         "fb3": "MFB3N"}
# fb2 and fb3 are the skews of the feedback inverters: FB2 has fb2 PMOS fingers on one NMOS finger, which raises
# its threshold, and FB3 has fb3 NMOS fingers on one PMOS finger, which lowers it
BOUNDS = {
    "inv2": range(1, 9),
    "nand_p1": range(3, 21),
    "nand_p3": range(1, 3),
    "nand_n1": range(1, 13),
    "nand_n3": range(1, 13),
    "nor_n1": range(2, 15),
    "nor_n2": range(1, 3),
    "nor_p1": range(1, 11),
    "nor_p2": range(1, 11),
    "fb2": range(1, 4),
    "fb3": range(1, 4),
}
OUTPUT_FINGERS = 27

SPEC_ROWS = {"rise": "dead_time_rise_fb", "fall": "dead_time_fall_fb"}

# Margin of the dead times in ps. The wiring estimate is checked on the dual-path buffer, whose schematic with the
# estimate came within 11.1 ps of its extracted netlist on every dead time; the study stops if it comes further
# than WIRING_ALLOWANCE. POLY_ALLOWANCE covers the gate bars of the output stage, which moved the dual-path
# buffer's dead times by at most 3.75 ps on the same 27-finger devices, and DECK_TOLERANCE the search deck.
WIRING_ALLOWANCE = 12.0
POLY_ALLOWANCE = 4.0
DECK_TOLERANCE = 1.0
MARGIN = WIRING_ALLOWANCE + POLY_ALLOWANCE + DECK_TOLERANCE

# inner nets of the dual-path buffer whose wiring sets the estimate
REFERENCE_NETS = ("N0", "N1", "N2", "N3", "N4")
REFERENCES = ("tehvrow_buf_tp", "tehvrow_buf_dp")

FIGURES = (*TIMES, "power_mw")

# The kit's models add their own estimate of the layout's overlap and fringe capacitance to a device unless
# pre_layout=0, which the extracted netlists set. The study sets it too, because the wiring estimate stands for
# the layout, and with the kit's estimate as well the schematic of the dual-path buffer ran up to 230 ps slower
# than its extracted netlist.
LAYOUT = " pre_layout=0"

# the first input period from the DC state; the run ends where the second rising edge starts
SEARCH = command_bench.Stimulus(measured=1)
POWER_TOLERANCE = 0.002

# The stack nodes n4 and n5 start from their DC state in the search deck, which moved the rising delay of the
# initial point by up to 1.3 ps against the bench's third period. Delays only rank the points, so they are
# allowed more than the dead times.
DELAY_TOLERANCE = 2.0


class Point(NamedTuple):
    inv2: int
    nand_p1: int
    nand_p3: int
    nand_n1: int
    nand_n3: int
    nor_n1: int
    nor_n2: int
    nor_p1: int
    nor_p2: int
    fb2: int
    fb3: int

    @property
    def label(self):
        return "-".join(str(value) for value in self)

    def describe(self):
        return ", ".join(f"{NAMES[size]} {getattr(self, size)}" for size in SIZES)


INITIAL = Point(inv2=3, nand_p1=9, nand_p3=1, nand_n1=4, nand_n3=4, nor_n1=6, nor_n2=1, nor_p1=3, nor_p2=3, fb2=1,
                fb3=1)


class Reference(NamedTuple):
    """A drawn buffer run on the same deck, from its extracted netlist or its schematic."""
    cell: str
    netlist: str
    schematic: bool = False

    @property
    def label(self):
        return f"{self.cell}-{'schematic' if self.schematic else 'extracted'}"


# the subcircuit

def devices(point):
    """Name, kind, drain, gate, source and fingers of each device. The late input of each stack, F3 or F2, is
    placed next to the output node."""
    if not dp_search.inside(point, BOUNDS):
        raise SearchError(f"the point ({point.describe()}) lies outside the bounds of the search")
    return [
        ("MINV1P", "pmos", "n0", "A", "VDD", 1),
        ("MINV1N", "nmos", "n0", "A", "VSS", 1),
        ("MINV2P", "pmos", "N1", "n0", "VDD", point.inv2),
        ("MINV2N", "nmos", "N1", "n0", "VSS", point.inv2),
        ("MNANDP1", "pmos", "N2", "N1", "VDD", point.nand_p1),
        ("MNANDP3", "pmos", "N2", "F3", "VDD", point.nand_p3),
        ("MNANDN3", "nmos", "N2", "F3", "n4", point.nand_n3),
        ("MNANDN1", "nmos", "n4", "N1", "VSS", point.nand_n1),
        ("MNORN1", "nmos", "N3", "N1", "VSS", point.nor_n1),
        ("MNORN2", "nmos", "N3", "F2", "VSS", point.nor_n2),
        ("MNORP2", "pmos", "N3", "F2", "n5", point.nor_p2),
        ("MNORP1", "pmos", "n5", "N1", "VDD", point.nor_p1),
        ("MFB2P", "pmos", "F2", "N2", "VDD", point.fb2),
        ("MFB2N", "nmos", "F2", "N2", "VSS", 1),
        ("MFB3P", "pmos", "F3", "N3", "VDD", 1),
        ("MFB3N", "nmos", "F3", "N3", "VSS", point.fb3),
        ("M1", "pmos", "Y", "N2", "VDD", OUTPUT_FINGERS),
        ("M2", "nmos", "Y", "N3", "VSS", OUTPUT_FINGERS),
    ]


def subckt(point):
    """The schematic-level .subckt of the feedback buffer at one point."""
    lines = [f"* {CELL} at {point.describe()}", f".subckt {CELL} {' '.join(PORTS)}"]
    for name, kind, drain, gate, source, fingers in devices(point):
        body = dual_path.RAILS[kind]
        width = fingers * dual_path.UNIT[kind] * 1e6
        lines.append(f"X{name} {drain} {gate} {source} {body} sg13_hv_{kind} w={width:.2f}u "
                     f"l={dual_path.LENGTH * 1e6:.2f}u ng={fingers} m=1{LAYOUT}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def fingers(element):
    count = element.parameter("ng") or "1"
    multiplier = element.parameter("m") or "1"
    try:
        return int(float(count)) * int(float(multiplier))
    except ValueError:
        raise SearchError(f"line {element.line}: {element.name} has ng={count} and m={multiplier}") from None


def terminals(elements, net):
    """Finger terminals on a net: each finger's drain, gate and source that lie on it."""
    return sum(fingers(element) for element in elements if element.kind == "device"
               for node in element.nodes[:3] if dual_path.base(node) == net.upper())


def wiring_estimate(netlist):
    """Wiring capacitance per finger terminal in F, the mean over the inner nets of an extracted dual-path
    buffer, with the capacitance and terminals of each net."""
    cells = dual_path.read(netlist)
    nets = {net: (cells.wiring(net), terminals(cells.elements, net)) for net in REFERENCE_NETS}
    total = sum(terminal for _, terminal in nets.values())
    capacitance = sum(value for value, _ in nets.values())
    if not capacitance > 0 or not total:
        raise SearchError(f"{netlist}: the inner nets carry {capacitance * 1e15:.3g} fF of wiring on {total} "
                          f"finger terminals, so no estimate can be made; is the netlist extracted?")
    return capacitance / total, nets


def with_wiring(text, cell, per_terminal):
    """The netlist with a capacitor from each inner net to VSS, per_terminal F for each finger terminal on it."""
    ports, elements = read_subckt(text, cell)
    taken = {port.upper() for port in ports}
    nets = dict.fromkeys(dual_path.base(node) for element in elements if element.kind == "device"
                         for node in element.nodes[:3])
    fresh = command_bench.fresh_names(cell, elements, "wiring estimate")
    extra = ["* wiring estimate"]
    for net in nets:
        if net in taken:
            continue
        name = fresh(f"Cwire_{net}", "element")
        node = next(node for element in elements for node in element.nodes if dual_path.base(node) == net)
        extra.append(f"{name} {node} VSS {per_terminal * terminals(elements, net):.4e}")
    return command_bench.rewrite(text, cell, elements, {}, extra)


def instances(text):
    """A schematic netlist with its M lines as X lines, since the kit's devices are subcircuits in ngspice, and
    with the kit's estimate of layout parasitics turned off."""
    return re.sub(r"(?m)^M(.*)$", rf"XM\1{LAYOUT}", text)


# feasibility and ranking

def bounds(config):
    """The least dead time of each edge that a feasible point must reach, in ps."""
    return {edge: value + MARGIN for edge, value in dp_search.limits(config, SPEC_ROWS).items()}


def complete(scores, corners):
    """Raises unless every point has every figure at every corner."""
    names = [corner.name for corner in corners]
    for point, figures in scores.items():
        for name in names:
            if name not in figures:
                raise SearchError(f"the point ({point.describe()}) has no figures at {name}")
            missing = [key for key in FIGURES if not isinstance(figures[name].get(key), (int, float))]
            if missing:
                raise SearchError(f"the point ({point.describe()}) has no {missing[0]} at {name}")
        extra = sorted(set(figures) - set(names))
        if extra:
            raise SearchError(f"the point ({point.describe()}) has figures at {extra[0]}, which is no corner")


def rank(scores, least, corners):
    """The feasible points, least power-delay product at the typical corner first."""
    complete(scores, corners)
    return dp_search.rank(scores, least, corner_table.typical(corners).name)


def search(evaluate, drawn, seed, count, least, corners):
    """The random points and the steps around the best two; evaluate maps a list of points to their figures."""
    points = dp_search.draw(seed, count, drawn, BOUNDS)
    scores = evaluate(points)
    leaders = rank(scores, least, corners)[:STEPPED]
    if not leaders:
        raise SearchError(f"none of the {len(points)} points drawn is feasible")
    stepped = dp_search.steps(leaders, scores, BOUNDS)
    scores = scores | evaluate(stepped)
    return scores, rank(scores, least, corners), len(points) - 1, len(stepped)


# runs

def measure(folder, vdd, bench, stimulus=command_bench.PAPER):
    """Dead times, delays, power and overlap charge of one run of the paper bench's deck."""
    folder = Path(folder)
    found, (vtn, vtp) = paper_bench.measure(folder, "cell", vdd, bench, stimulus)
    wave = dead_time.read_table(folder / "cell_wave.txt")
    nets = {"a": "v(a)", "y": "v(y)", "n2": bench.gate_column("pmos"), "n3": bench.gate_column("nmos")}
    rise, fall = dead_time.dead_times(wave, vdd, vtn, vtp, *stimulus.cycle, nets)
    if not found["power_mw"] > 0:
        raise MeasurementError(f"{folder}: the supply delivers {found['power_mw']:.4g} mW over the cycle")
    return {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "delay_rise_ps": found["delay_rise_ns"] * 1e3,
            "delay_fall_ps": found["delay_fall_ns"] * 1e3, "power_mw": found["power_mw"],
            "overlap_fc": found["overlap_fc"]}


def netlist_text(point, per_terminal):
    if isinstance(point, Reference):
        text = Path(point.netlist).read_text()
        if point.schematic:
            return point.cell, with_wiring(instances(text), point.cell, per_terminal)
        return point.cell, text
    return CELL, with_wiring(subckt(point), CELL, per_terminal)


def execute(run, per_terminal, environment):
    corner = run.corner
    try:
        folder = spice.prepare(run.folder)
        header = folder / "header.spice"
        header.write_text(f"* {corner.name}\n" + spice.header(corner.process, corner.vdd, corner.temperature))
        cell, text = netlist_text(run.point, per_terminal)
        job = paper_bench.Job("", paper_bench.plan(text, cell), header.name, corner.vdd)
        stimulus = SEARCH if run.kind == "search" else command_bench.PAPER
        paper_bench.simulate(job, folder, environment, stimulus)
        return measure(folder, corner.vdd, job.bench, stimulus)
    except (SearchError, BenchError, MeasurementError, NetlistError, spice.SpiceError, OSError) as error:
        raise SearchError(f"{run.name}: {error}") from None


def deck_error(search, bench, corners):
    """Search deck less full bench at one point, in ps and for power in parts; raises past a tolerance."""
    found = {}
    for corner in corners:
        name = corner.name
        row = {key: search[name][key] - bench[name][key] for key in TIMES}
        row["power"] = search[name]["power_mw"] / bench[name]["power_mw"] - 1
        for key in TIMES:
            tolerance = DELAY_TOLERANCE if key.startswith("delay") else DECK_TOLERANCE
            if abs(row[key]) > tolerance:
                raise SearchError(f"at {name} the search deck's {key[:-3].replace('_', ' ')} is "
                                  f"{search[name][key]:.2f} ps against {bench[name][key]:.2f} ps on the full bench, "
                                  f"more than {tolerance:g} ps apart")
        if abs(row["power"]) > POWER_TOLERANCE:
            raise SearchError(f"at {name} the search deck's power is {search[name]['power_mw']:.4f} mW against "
                              f"{bench[name]['power_mw']:.4f} mW on the full bench, {row['power']:+.2%} apart")
        found[name] = row
    return found


def calibration(schematic, extracted, corners):
    """The dual-path buffer's schematic with the wiring estimate less its extracted netlist, in ps; raises where a
    dead time lies further apart than the wiring allowance."""
    found = {}
    for corner in corners:
        row = {key: schematic[corner.name][key] - extracted[corner.name][key] for key in TIMES}
        for edge in EDGES:
            if abs(row[f"{edge}_ps"]) > WIRING_ALLOWANCE:
                raise SearchError(f"at {corner.name} the estimate puts the {edge} dead time of {REFERENCES[1]} "
                                  f"{row[f'{edge}_ps']:+.2f} ps from its extracted netlist, more than the wiring "
                                  f"allowance of {WIRING_ALLOWANCE:g} ps in the margin")
        found[corner.name] = row
    return found


def study(extracted, schematic, config, seed, count, workers, work):
    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    corners = corner_table.load(config)
    least = bounds(config)
    netlists = {cell: Path(extracted) / f"{cell}.spice" for cell in REFERENCES}
    for path in [*netlists.values(), Path(schematic)]:
        if not path.is_file():
            raise SearchError(f"no netlist {path}; run `make extract` and `make netlist`")
    per_terminal, reference_nets = wiring_estimate(netlists[REFERENCES[1]])
    references = [Reference(cell, str(path)) for cell, path in netlists.items()]
    drawn_schematic = Reference(REFERENCES[1], str(schematic), True)

    runner = dp_search.Runner(workers, per_terminal, execute)
    try:
        checks = runner.results(runner.submit(dp_search.runs("reference", [*references, drawn_schematic], corners,
                                                             work)))
        estimate_error = calibration(checks[drawn_schematic], checks[references[1]], corners)
        initial_bench = runner.results(runner.submit(dp_search.runs("bench", [INITIAL], corners, work)))[INITIAL]

        def evaluate(points):
            return runner.results(runner.submit(dp_search.runs("search", points, corners, work)))

        scores, ranked, drawn_count, stepped = search(evaluate, INITIAL, seed, count, least, corners)
        initial_error = deck_error(scores[INITIAL], initial_bench, corners)
        best = ranked[0]
        best_bench = runner.results(runner.submit(dp_search.runs("bench", [best], corners, work)))[best]
        best_error = deck_error(scores[best], best_bench, corners)
    finally:
        runner.close()

    used, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return {
        "seed": seed, "count": count, "workers": workers,
        "corners": [corner.name for corner in corners], "typical": corner_table.typical(corners).name,
        "limits_ps": dp_search.limits(config, SPEC_ROWS), "bounds_ps": least, "margin_ps": MARGIN,
        "wiring_allowance_ps": WIRING_ALLOWANCE, "poly_allowance_ps": POLY_ALLOWANCE,
        "deck_tolerance_ps": DECK_TOLERANCE,
        "wiring_ff_per_terminal": per_terminal * 1e15,
        "reference_nets": {net: {"wiring_ff": value * 1e15, "terminals": count}
                           for net, (value, count) in reference_nets.items()},
        "best_wiring_ff": {net: per_terminal * terminals(read_subckt(subckt(best), CELL)[1], net) * 1e15
                           for net in ("n0", "N1", "N2", "N3", "F2", "F3", "n4", "n5")},
        "initial": INITIAL._asdict(), "random": drawn_count, "stepped": stepped,
        "references": {reference.label: checks[reference] for reference in [*references, drawn_schematic]},
        "estimate_less_extracted": estimate_error,
        "best": best._asdict(), "best_bench": best_bench,
        "deck_error": {"initial": initial_error, "best": best_error},
        "ranked": [point.label for point in ranked],
        "scores": {point.label: figures for point, figures in scores.items()},
        "ngspice_cpu_s": used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime,
        "python_cpu_s": own.ru_utime + own.ru_stime,
        "wall_s": time.monotonic() - started,
    }


# report

# the report's column beyond those of the dual-path search
OVERLAP = (("overlap", "fC", "overlap_fc", 2),)


def table(report, command):
    corners, typical = report["corners"], report["typical"]
    scores = {dp_search.point_of(label, Point): figures for label, figures in report["scores"].items()}
    ranked = [dp_search.point_of(label, Point) for label in report["ranked"]]
    initial, best = Point(**report["initial"]), Point(**report["best"])
    limit, least = max(report["limits_ps"].values()), max(report["bounds_ps"].values())
    apart = max(abs(row[f"{edge}_ps"]) for row in report["estimate_less_extracted"].values() for edge in EDGES)
    nets = ", ".join(f"{net} {entry['wiring_ff']:.1f} fF on {entry['terminals']}"
                     for net, entry in report["reference_nets"].items())
    dead_apart = {which: max(abs(row[f"{edge}_ps"]) for row in rows.values() for edge in EDGES)
                  for which, rows in report["deck_error"].items()}
    delay_apart = {which: max(abs(row[f"delay_{edge}_ps"]) for row in rows.values() for edge in EDGES)
                   for which, rows in report["deck_error"].items()}
    power_apart = {which: max(abs(row["power"]) for row in rows.values()) for which, rows in report["deck_error"].items()}
    lines = [
        f"Search of the driver sizes of {CELL} on its schematic with a wiring estimate",
        "",
        f"command: {command}",
        f"seed {report['seed']}, count {report['count']}: the initial point, {report['random']} random points and "
        f"{report['stepped']} steps around the two best, {len(scores)} points at {len(corners)} corners, "
        f"{len(ranked)} feasible",
        "full bench: the deck of tehvrow.paper_bench, three periods at a largest step of 2 ps, figures of the third",
        f"search deck: one period from the DC state, within {DECK_TOLERANCE:g} ps on dead times, {DELAY_TOLERANCE:g} ps "
        f"on delays and {POWER_TOLERANCE:.1%} on power of the full bench at the initial point ({dead_apart['initial']:.2f}, "
        f"{delay_apart['initial']:.2f} ps, {power_apart['initial']:.3%} here) and at the best point "
        f"({dead_apart['best']:.2f}, {delay_apart['best']:.2f} ps, {power_apart['best']:.3%})",
        "",
        f"wiring: {report['wiring_ff_per_terminal']:.3f} fF per finger terminal, from the inner nets of the extracted "
        f"{REFERENCES[1]} ({nets})",
        "  at the best point (fF): " + ", ".join(f"{net} {value:.1f}" for net, value in report["best_wiring_ff"].items()),
        "",
        f"margin {report['margin_ps']:g} ps, so both dead times must reach {least:g} ps at every corner "
        f"(specification {limit:g} ps):",
        f"  {report['wiring_allowance_ps']:g} ps for the wiring and layout. The schematic of {REFERENCES[1]} with the "
        f"estimate must come within it of its extracted netlist on every dead time ({apart:.2f} ps here).",
        f"  {report['poly_allowance_ps']:g} ps for the gate poly of the output stage, which the model leaves out.",
        f"  {report['deck_tolerance_ps']:g} ps for the search deck.",
        "",
        f"check of the estimate on {REFERENCES[1]}: schematic with the estimate less extracted (ps)",
        f"  {'corner':<18}{'rise':>8}{'fall':>8}{'delay r':>9}{'delay f':>9}",
    ]
    for name in corners:
        row = report["estimate_less_extracted"][name]
        lines.append(f"  {name:<18}{row['rise_ps']:>+8.2f}{row['fall_ps']:>+8.2f}{row['delay_rise_ps']:>+9.2f}"
                     f"{row['delay_fall_ps']:>+9.2f}")
    lines += ["", f"best feasible point: {best.describe()}, on the full bench",
              *dp_search.figure_lines(report["best_bench"], corners, OVERLAP),
              "",
              f"initial point: {initial.describe()}, {'feasible' if initial in ranked else 'infeasible'}, "
              "on the search deck",
              *dp_search.figure_lines(scores[initial], corners, OVERLAP)]
    for label, figures in report["references"].items():
        lines += ["", f"{label} on the same deck", *dp_search.figure_lines(figures, corners, OVERLAP)]
    lines += [
        "",
        f"every point, by power-delay product at {typical}; * marks a feasible point",
        "  " + "".join(f"{NAMES[size]:>8}" for size in SIZES) + f"{'PDP (pJ)':>10}{'power (mW)':>12}"
        f"{'delay (ps)':>12}  least dead time (ps)",
    ]
    for point in sorted(scores, key=lambda point: (pdp(scores[point][typical]), point)):
        row = scores[point][typical]
        value, name, edge = tightest(scores[point])
        mark = "*" if point in ranked else " "
        lines.append(f"{mark} " + "".join(f"{count:>8}" for count in point) + f"{pdp(row):>10.3f}"
                     f"{row['power_mw']:>12.4f}{(row['delay_rise_ps'] + row['delay_fall_ps']) / 2:>12.1f}  "
                     f"{value:.1f}, {edge} at {name}")
    lines += ["", f"ngspice {report['ngspice_cpu_s'] / 60:.1f} CPU-minutes and Python "
                  f"{report['python_cpu_s'] / 60:.1f}, {report['wall_s'] / 60:.1f} minutes wall on "
                  f"{report['workers']} workers"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.studies.fb_search",
                                     description="search of the feedback buffer's driver sizes for the least "
                                                 "power-delay product with the dead times bounded")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the drawn buffers' extracted netlists")
    parser.add_argument("--schematic", default=str(Path("build/netlist") / f"{REFERENCES[1]}.spice"),
                        help=f"the schematic netlist of {REFERENCES[1]}, for the check of the wiring estimate")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT, help="random points to draw")
    parser.add_argument("--workers", type=int, default=WORKERS, help="parallel ngspice runs")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    for name in ("report.txt", "report.json"):
        (out / name).unlink(missing_ok=True)
    command = f"python -m tehvrow.studies.fb_search --seed {args.seed} --count {args.count} --workers {args.workers}"
    try:
        report = study(args.extracted, args.schematic, args.config, args.seed, args.count, args.workers,
                       out / "work")
    except (SearchError, DualPathError, BenchError, MeasurementError, NetlistError, corner_table.CornerError,
            cell_sources.CellError, spice.SpiceError) as error:
        print(f"fb search: {error}", file=sys.stderr)
        return 1
    text = table(report, command)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    (out / "report.txt").write_text(text)
    print(text, end="")
    stage.part("ngspice", report["ngspice_cpu_s"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
