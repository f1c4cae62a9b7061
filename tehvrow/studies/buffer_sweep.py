"""The paper bench of the buffers over output load and input edge at the typical corner."""
import argparse
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tehvrow import corners as corner_table
from tehvrow import dead_time, paper_bench, spice, stage
from tehvrow.command_bench import ERRORS, PERIOD, BenchError, Stimulus
from tehvrow.template import ROOT

# one line a buffer; the kit's cell runs from the kit's netlist at its own supply
CELLS = (
    "tehvrow_buf_tp",
    "tehvrow_buf_dp",
    "tehvrow_buf_fb",
    paper_bench.KIT_CELL,
)
TAPERED, DUAL, FEEDBACK = "tehvrow_buf_tp", "tehvrow_buf_dp", "tehvrow_buf_fb"

# the buffers whose products are set against the tapered buffer's
RIVALS = (("dual-path", DUAL), ("feedback", FEEDBACK))

LOADS = (0.25e-12, 0.5e-12, 1e-12, 2e-12, 4e-12)
EDGES = (0.1e-9, 0.5e-9, 1e-9, 2e-9, 5e-9)

# a point whose output misses a rail in either half period is run again at the next period, for every cell
PERIODS = (PERIOD, 2 * PERIOD, 4 * PERIOD)
RAIL_MARGIN = 0.1

# the figures are drawn at these
PLOT_EDGE = 0.5e-9
PLOT_LOAD = 1e-12

WORKERS = 3
EXTRACTED = ROOT / "build" / "extracted"
OUT = Path("build/studies/buffer_sweep")
REPORT = "buffer_sweep.txt"
COMMAND = "python -m tehvrow.studies.buffer_sweep"

COLUMNS = ("cell", "load_pf", "edge_ns", "period_ns", "vdd_v", "power_mw", "delay_rise_ns", "delay_fall_ns", "pdp_pj",
           "overlap_fc", "high_v", "low_v")
FIGURES = ("power_mw", "delay_rise_ns", "delay_fall_ns", "pdp_pj", "overlap_fc")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    load: float
    edge: float

    @property
    def key(self):
        return self.cell, key_number(self.load * 1e12), key_number(self.edge * 1e9)

    def words(self):
        return f"{self.cell} at {self.load * 1e12:g} pF and {self.edge * 1e9:g} ns"


def key_number(value):
    return round(value, 9)


def settled(high, low, vdd):
    """Whether the output came within RAIL_MARGIN of VDD in its rising half period and of VSS in its falling one."""
    return high >= (1 - RAIL_MARGIN) * vdd and low <= RAIL_MARGIN * vdd


# runs

def plan_jobs(cells, corner, work, extracted=EXTRACTED):
    """One job of the paper bench for each cell, every netlist read before any run."""
    if not cells:
        raise SweepError("no cell to sweep")
    if len(set(cells)) != len(cells):
        raise SweepError(f"a cell is named twice in {', '.join(cells)}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(f"* {corner.name}\n" + spice.header(corner.process, corner.vdd, corner.temperature))
    jobs = {}
    for cell in cells:
        if cell == paper_bench.KIT_CELL:
            folder = work / "kit"
            folder.mkdir(exist_ok=True)
            jobs[cell] = paper_bench.kit_job(cell, header.resolve(), paper_bench.kit_supply(corner.process), folder)
            continue
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise SweepError(f"no extracted netlist {netlist} of {cell}; sign-off's extraction writes it from the "
                             f"cell's layout")
        jobs[cell] = paper_bench.cell_job(cell, netlist, header, corner.vdd)
    return jobs


def run_points(jobs, points, periods, work, workers):
    """Rows of the given points, each at the period of its load and edge; the first failure stops all."""
    def task(point, folder, environment):
        job = jobs[point.cell]
        stimulus = Stimulus(periods[point.key[1:]], point.edge, point.load)
        try:
            cpu, wall = paper_bench.simulate(job, folder, environment, stimulus)
            wave = dead_time.read_table(folder / f"{job.name}_wave.txt")
            high, low = paper_bench.swing(wave, stimulus)
            row = {"cell": point.cell, "load_pf": point.load * 1e12, "edge_ns": point.edge * 1e9,
                   "period_ns": stimulus.period * 1e9, "vdd_v": job.vdd, "high_v": high, "low_v": low,
                   "cpu_s": cpu, "wall_s": wall}
            if settled(high, low, job.vdd):
                figures, _ = paper_bench.measure(folder, job.name, job.vdd, job.bench, stimulus)
                row |= figures
            return row
        except (*ERRORS, BenchError) as error:
            raise SweepError(f"{point.words()}: {error}") from None

    return spice.run_pool(points, workers, work, task)


def unsettled(rows):
    """The loads and edges, in pF and ns, at which some cell's output missed a rail."""
    return {(key_number(row["load_pf"]), key_number(row["edge_ns"])) for row in rows
            if not settled(row["high_v"], row["low_v"], row["vdd_v"])}


def sweep(cells, work, workers=WORKERS, loads=LOADS, edges=EDGES, extracted=EXTRACTED, periods=PERIODS):
    """Every row of the sweep, in the order of cells, loads and edges, and the rows of every run made, those at a
    shorter period included."""
    corner = corner_table.typical(corner_table.load())
    jobs = plan_jobs(cells, corner, work, extracted)
    pending = {(key_number(load * 1e12), key_number(edge * 1e9)) for load in loads for edge in edges}
    chosen, rows, history = {}, {}, []
    for period in periods:
        chosen |= {place: period for place in pending}
        points = [Point(cell, load, edge) for cell in cells for load in loads for edge in edges
                  if (key_number(load * 1e12), key_number(edge * 1e9)) in pending]
        found = run_points(jobs, points, chosen, work, workers)
        rows |= {point.key: row for point, row in zip(points, found)}
        history += found
        pending = unsettled(found)
        if not pending:
            break
    if pending:
        missed = ", ".join(f"{load:g} pF and {edge:g} ns" for load, edge in sorted(pending))
        raise SweepError(f"the output misses a rail by more than {RAIL_MARGIN:.0%} of VDD at {missed}, even at a "
                         f"{periods[-1] * 1e9:g} ns period")
    return [rows[Point(cell, load, edge).key] for cell in cells for load in loads for edge in edges], history


# the results table

def format_row(row):
    words = [row["cell"]] + [f"{row[name]:.6g}" for name in COLUMNS[1:]]
    return "\t".join(words)


def write_results(path, rows, notes):
    lines = [f"# {note}" for note in notes] + ["\t".join(COLUMNS)] + [format_row(row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path, cells=CELLS, loads=LOADS, edges=EDGES):
    """Rows of a results table by (cell, load in pF, edge in ns). Every point must be there once, and its output
    must have reached both rails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no results table {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].split("\t") != list(COLUMNS):
        raise SweepError(f"{path} does not start with the columns {' '.join(COLUMNS)}")

    rows = {}
    for number, line in lines[1:]:
        words = line.split("\t")
        if len(words) != len(COLUMNS):
            raise SweepError(f"{path} line {number} has {len(words)} fields, not {len(COLUMNS)}")
        row = {"cell": words[0]}
        for name, word in zip(COLUMNS[1:], words[1:]):
            try:
                row[name] = float(word)
            except ValueError:
                raise SweepError(f"{path} line {number}: {word!r} under {name} is not a number") from None
            if not math.isfinite(row[name]):
                raise SweepError(f"{path} line {number}: {name} is {word}")
        key = (row["cell"], key_number(row["load_pf"]), key_number(row["edge_ns"]))
        if key in rows:
            raise SweepError(f"{path} line {number} repeats {row['cell']} at {word_point(key)}")
        if row["vdd_v"] <= 0 or row["period_ns"] <= 0:
            raise SweepError(f"{path} line {number} has a supply or period that is not positive")
        if not settled(row["high_v"], row["low_v"], row["vdd_v"]):
            raise SweepError(f"{path} line {number}: the output of {row['cell']} at {word_point(key)} reaches "
                             f"{row['high_v']:.4g} V and {row['low_v']:.4g} V, not within {RAIL_MARGIN:.0%} of both "
                             f"rails of {row['vdd_v']:g} V")
        rows[key] = row

    expected = [Point(cell, load, edge).key for cell in cells for load in loads for edge in edges]
    missing = [key for key in expected if key not in rows]
    if missing:
        raise SweepError(f"{path} has no row of {missing[0][0]} at {word_point(missing[0])}"
                         + (f" nor of {len(missing) - 1} more points" if len(missing) > 1 else ""))
    extra = [key for key in rows if key not in set(expected)]
    if extra:
        raise SweepError(f"{path} has a row of {extra[0][0]} at {word_point(extra[0])}, which the sweep does not hold")
    return rows


def word_point(key):
    return f"{key[1]:g} pF and {key[2]:g} ns"


# where the dual path's product falls below the tapered buffer's

def crossings(xs, dual, tapered):
    """Each x, interpolated linearly, at which dual passes tapered, with "below" or "above" for its side after."""
    if not len(xs) == len(dual) == len(tapered) or len(xs) < 2:
        raise SweepError("crossings need two or more points of each series, on one scale")
    difference = [first - second for first, second in zip(dual, tapered)]
    found = []
    for index in range(1, len(xs)):
        before, after = difference[index - 1], difference[index]
        if before > 0 >= after:
            side = "below"
        elif before < 0 <= after:
            side = "above"
        else:
            continue
        fraction = before / (before - after)
        found.append((xs[index - 1] + fraction * (xs[index] - xs[index - 1]), side))
    return found


def crossing_words(xs, dual, tapered, unit):
    found = crossings(xs, dual, tapered)
    if found:
        return ", ".join(f"{side} at {x:.3g} {unit}" for x, side in found)
    side = "below" if dual[0] < tapered[0] else "above"
    return f"no crossing, {side} over the whole range"


def crossing_notes(rows, cells, loads=LOADS, edges=EDGES):
    """Where each rival's product passes the tapered buffer's, over load at each edge and over edge at each load."""
    table = {(row["cell"], key_number(row["load_pf"]), key_number(row["edge_ns"])): row["pdp_pj"] for row in rows}

    def series(cell, pairs):
        try:
            return [table[(cell, key_number(load * 1e12), key_number(edge * 1e9))] for load, edge in pairs]
        except KeyError as error:
            raise SweepError(f"the table has no point {error.args[0]} for the crossings") from None

    notes = []
    if TAPERED not in cells:
        return notes
    for label, rival in RIVALS:
        if rival not in cells:
            continue
        for edge in edges:
            pairs = [(load, edge) for load in loads]
            words = crossing_words([load * 1e12 for load in loads], series(rival, pairs), series(TAPERED, pairs), "pF")
            notes.append(f"{label} PDP against tapered over load at {edge * 1e9:g} ns: {words}")
        for load in loads:
            pairs = [(load, edge) for edge in edges]
            words = crossing_words([edge * 1e9 for edge in edges], series(rival, pairs), series(TAPERED, pairs), "ns")
            notes.append(f"{label} PDP against tapered over edge at {load * 1e12:g} pF: {words}")
    return notes


# figures

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")


def decades(values):
    """The powers of ten just below the least and just above the greatest value."""
    if not values or min(values) <= 0:
        raise SweepError("a logarithmic axis needs positive values")
    low, high = math.floor(math.log10(min(values))), math.ceil(math.log10(max(values)))
    return low, max(high, low + 1)


def svg_plot(first_line, title, axis_label, xs, series, lengthened):
    """A log-log plot of the power-delay product, one line a cell; lengthened holds (cell, index) of points taken at
    a longer period, which get an open marker."""
    width, height = 560, 340
    left, right, top, bottom = 70, 170, 36, 52
    plot_width, plot_height = width - left - right, height - top - bottom
    low, high = decades([value for values in series.values() for value in values])
    x_low, x_high = math.log10(min(xs)), math.log10(max(xs))

    def place(x, y):
        return (left + (math.log10(x) - x_low) / (x_high - x_low) * plot_width,
                top + (high - math.log10(y)) / (high - low) * plot_height)

    parts = [f"<!-- {first_line} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left + plot_width / 2:.1f}" y="20" text-anchor="middle" font-size="13">{title}</text>']

    # grid and ticks
    for power in range(low, high + 1):
        _, y = place(min(xs), 10.0 ** power)
        parts.append(f'<line x1="{left}" y1="{y:.1f}" x2="{left + plot_width}" y2="{y:.1f}" stroke="#ccc"/>')
        parts.append(f'<text x="{left - 6}" y="{y + 4:.1f}" text-anchor="end">{10.0 ** power:g}</text>')
    for x in xs:
        position, _ = place(x, 10.0 ** low)
        parts.append(f'<line x1="{position:.1f}" y1="{top}" x2="{position:.1f}" y2="{top + plot_height}" '
                     f'stroke="#ccc"/>')
        parts.append(f'<text x="{position:.1f}" y="{top + plot_height + 16}" text-anchor="middle">{x:g}</text>')
    parts.append(f'<rect x="{left}" y="{top}" width="{plot_width}" height="{plot_height}" fill="none" '
                 f'stroke="black"/>')
    parts.append(f'<text x="{left + plot_width / 2:.1f}" y="{height - 12}" text-anchor="middle">{axis_label}</text>')
    parts.append(f'<text x="16" y="{top + plot_height / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {top + plot_height / 2:.1f})">power-delay product (pJ)</text>')

    # one line a cell, with its legend entry
    for index, (cell, values) in enumerate(series.items()):
        colour = COLOURS[index % len(COLOURS)]
        points = [place(x, y) for x, y in zip(xs, values)]
        path = " L ".join(f"{x:.1f} {y:.1f}" for x, y in points)
        parts.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for number, (x, y) in enumerate(points):
            fill = "white" if (cell, number) in lengthened else colour
            parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="{fill}" stroke="{colour}"/>')
        legend = top + 10 + 18 * index
        parts.append(f'<line x1="{left + plot_width + 12}" y1="{legend}" x2="{left + plot_width + 32}" y2="{legend}" '
                     f'stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{left + plot_width + 38}" y="{legend + 4}">{cell}</text>')
    if lengthened:
        legend = top + 10 + 18 * len(series)
        parts.append(f'<circle cx="{left + plot_width + 22}" cy="{legend}" r="3" fill="white" stroke="black"/>')
        parts.append(f'<text x="{left + plot_width + 38}" y="{legend + 4}">longer period</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def plots(rows, cells, first_line, loads=LOADS, edges=EDGES):
    """The SVG text of PDP against load at PLOT_EDGE and against edge at PLOT_LOAD."""
    table = {(row["cell"], key_number(row["load_pf"]), key_number(row["edge_ns"])): row for row in rows}

    def figure(pairs, xs, title, axis_label):
        series, lengthened = {}, set()
        for cell in cells:
            picked = [table[(cell, key_number(load * 1e12), key_number(edge * 1e9))] for load, edge in pairs]
            series[cell] = [row["pdp_pj"] for row in picked]
            lengthened |= {(cell, index) for index, row in enumerate(picked) if row["period_ns"] > PERIOD * 1e9 + 1e-6}
        return svg_plot(first_line, title, axis_label, xs, series, lengthened)

    return {
        "pdp_load.svg": figure([(load, PLOT_EDGE) for load in loads], [load * 1e12 for load in loads],
                               f"PDP against load, {PLOT_EDGE * 1e9:g} ns input edges", "load (pF)"),
        "pdp_edge.svg": figure([(PLOT_LOAD, edge) for edge in edges], [edge * 1e9 for edge in edges],
                               f"PDP against input edge, {PLOT_LOAD * 1e12:g} pF load", "input edge (ns)"),
    }


def commit():
    """The checked-out commit, marked where the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"can't name the commit the sweep runs on: {error}") from None
    return head + (" with uncommitted changes" if changes else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.studies.buffer_sweep",
                                     description="the paper bench of the buffers over load and input edge at the "
                                                 "typical corner")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help=f"default: {' '.join(CELLS)}")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs (default {WORKERS})")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    started, own_cpu = time.monotonic(), time.process_time()

    try:
        if args.workers < 1:
            raise SweepError("--workers must be at least 1")
        source = commit()
        rows, history = sweep(args.cells, args.out / "work", args.workers)
        crossing = crossing_notes(rows, args.cells)
    except (SweepError, *ERRORS, BenchError) as error:
        print(f"buffer sweep: {error}", file=sys.stderr)
        return 1

    misses = [row for row in history if not settled(row["high_v"], row["low_v"], row["vdd_v"])]
    ngspice = sum(row["cpu_s"] for row in history)
    wall = time.monotonic() - started
    cpu = ngspice + time.process_time() - own_cpu
    corner = corner_table.typical(corner_table.load())
    lengthened = sorted({(row["load_pf"], row["edge_ns"], row["period_ns"]) for row in rows
                         if row["period_ns"] > PERIOD * 1e9 + 1e-6})
    first_line = f"written by {command} on commit {source}"
    notes = [
        first_line,
        f"{corner.name}, tehvrow buffers at {corner.vdd:g} V on their extracted netlists, "
        f"{paper_bench.KIT_CELL} at {paper_bench.kit_supply(corner.process):g} V on the kit's netlist",
        f"{len(history)} runs on {args.workers} workers, {wall:.0f} s wall, {cpu:.0f} s CPU ({ngspice:.0f} s of it in ngspice)",
        f"period {PERIOD * 1e9:g} ns at every point" + "".join(
            f", {period:g} ns at {load:g} pF and {edge:g} ns" for load, edge, period in lengthened),
        *(f"{row['cell']} at {row['load_pf']:g} pF and {row['edge_ns']:g} ns reached {row['high_v']:.3g} V and "
          f"{row['low_v']:.3g} V of {row['vdd_v']:g} V at a {row['period_ns']:g} ns period" for row in misses),
        *crossing,
    ]
    args.out.mkdir(parents=True, exist_ok=True)
    write_results(args.out / REPORT, rows, notes)
    read_results(args.out / REPORT, args.cells)
    # an XML comment can't hold a double hyphen, so the figures leave the options to the report
    words = f"written by {COMMAND} on commit {source}" + (f", with the options in {REPORT}" if "--" in command else "")
    for name, text in plots(rows, args.cells, words).items():
        (args.out / name).write_text(text)
    stage.part("ngspice", ngspice)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
