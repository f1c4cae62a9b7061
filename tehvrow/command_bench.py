"""Parts shared by the sign-off command benches that run the stimulus of benches/dead_time.sp."""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tehvrow import corners as corner_table
from tehvrow import dead_time, spice
from tehvrow.dead_time import MeasurementError, column, covers
from tehvrow.netlist import NetlistError, number
from tehvrow.template import ROOT

THICK_OXIDE = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PORT_NODES = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}

# one cycle of the run, the third, in which every figure is taken
CYCLE = (dead_time.CYCLE_START, dead_time.CYCLE_STOP)
MEASURED = 3

# the paper's stimulus, and the input's delay before its first edge
PERIOD = 10e-9
EDGE = 0.5e-9
LOAD = 1e-12
DELAY = 2e-9

ERRORS = (MeasurementError, NetlistError, spice.SpiceError, corner_table.CornerError)


class BenchError(RuntimeError):
    pass


def base(node):
    """The net of an extracted node, the part before __."""
    return node.split("__")[0]


def finger_copy(device):
    """Instance text and squares of a copy of one output finger."""
    sizes = {}
    for key in ("w", "l", "ng", "m"):
        text = device.parameter(key)
        if text is None:
            if key in ("w", "l"):
                raise BenchError(f"line {device.line}: {device.name} has no {key}")
            continue
        try:
            sizes[key] = (text, number(text))
        except NetlistError:
            raise BenchError(f"line {device.line}: {device.name} has {key}={text}, not a number") from None
    words = " ".join(f"{key}={text}" for key, (text, _) in sizes.items())
    squares = sizes["w"][1] * sizes.get("m", ("", 1.0))[1] / sizes["l"][1]
    return f"{device.model} {words}", squares


def fresh_names(cell, elements, purpose):
    """A function that hands out node and element names the .subckt does not use yet, failing on a clash."""
    taken = {"node": {node.lower() for element in elements for node in element.nodes},
             "element": {element.name.lower() for element in elements}}

    def fresh(name, kind):
        if name.lower() in taken[kind]:
            raise BenchError(f".subckt {cell} already has {name}, which the {purpose} would use")
        taken[kind].add(name.lower())
        return name
    return fresh


def rewrite(text, cell, elements, nodes, extra):
    """The netlist text with the nodes of some devices replaced, from {device name: nodes}, and lines added
    before the cell's .ends."""
    lines = text.splitlines()
    for element in sorted((element for element in elements if element.name in nodes),
                          key=lambda element: element.line, reverse=True):
        start = element.line - 1
        stop = start + 1
        while stop < len(lines) and lines[stop].startswith("+"):
            stop += 1
        words = [element.name, *nodes[element.name], element.model,
                 *(f"{key}={value}" for key, value in element.parameters)]
        lines[start:stop] = [" ".join(words)]
    opening = next(index for index, line in enumerate(lines)
                   if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\b", line, re.I))
    closing = next(index for index in range(opening + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I))
    lines[closing:closing] = extra
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Stimulus:
    """Input period and edges and the output load of a paper bench, in s and F, and the input cycle, counted from
    1, in which every figure is taken."""
    period: float = PERIOD
    edge: float = EDGE
    load: float = LOAD
    measured: int = MEASURED

    @property
    def cycle(self):
        """Start and end of the measured input cycle."""
        scale = self.period / PERIOD
        shift = (MEASURED - self.measured) * self.period
        return CYCLE[0] * scale - shift, CYCLE[1] * scale - shift

    @property
    def rising(self):
        """Start of the input's rising edge in the cycle."""
        return self.cycle[0] + DELAY

    @property
    def falling(self):
        """Start of the input's falling edge in the cycle."""
        return self.rising + self.period / 2

    @property
    def stop(self):
        """End of the run, where the input's next rising edge starts."""
        return self.cycle[1] + DELAY

    def words(self):
        return (f"{1e-6 / self.period:g} MHz with {self.edge * 1e9:g} ns input edges into "
                f"{self.load * 1e12:g} pF")

    def check(self):
        for name, value in (("period", self.period), ("edge", self.edge), ("load", self.load)):
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"a {name} of {value:g}; it must be positive")
        if self.edge > self.period / 2:
            raise BenchError(f"edges of {self.edge * 1e9:g} ns don't fit in half of a {self.period * 1e9:g} ns period")
        if not isinstance(self.measured, int) or self.measured < 1:
            raise BenchError(f"input cycle {self.measured!r} to measure; cycles count from 1")


PAPER = Stimulus()


def paper_circuit(cell, ports, port_nodes=PORT_NODES, stimulus=PAPER):
    """Input, cell and load of the paper's bench."""
    missing = [port for port in ports if port not in port_nodes]
    if missing:
        raise BenchError(f".subckt {cell} has the port {missing[0]}, which the bench does not drive")
    stimulus.check()

    # ngspice takes a pulse width of 0 as none given and then holds the input high to the end of the run, so an
    # input made of its edges alone gets a plateau of 1 fs
    width = "{period/2-edge}" if stimulus.edge < stimulus.period / 2 else "1f"
    return [
        f".param period={stimulus.period * 1e9:g}n edge={stimulus.edge * 1e9:g}n",
        f"Vinput a 0 PULSE(0 {{vdd}} {DELAY * 1e9:g}n {{edge}} {{edge}} {width} {{period}})",
        f"Xdut {' '.join(port_nodes[port] for port in ports)} {cell}",
        f"Cload y 0 {stimulus.load * 1e12:g}p",
    ]


def deck(title, header, netlist, circuit, copies, prefix, columns, lets=(), stop="32n"):
    """A deck that finds the thresholds of the copies of an output finger by a DC sweep and then runs the
    circuit, writing {prefix}_thresholds.txt and {prefix}_wave.txt."""
    (nmos, squares_n), (pmos, squares_p) = copies["nmos"], copies["pmos"]
    lines = [
        title,
        "",
        f".include {header}",
        f".include {netlist}",
        ".csparam supply={vdd}",
        "",
        "Vsupply vdd 0 {vdd}",
        *circuit,
        "",
        "* threshold probes, copies of one output finger of each type with the drain at the far rail",
        "Vgate gate 0 0",
        "Egate gate_p vdd 0 gate 1",
        "Vdrain_n drain_n 0 {vdd}",
        "Vdrain_p drain_p 0 0",
        f"XPROBEn drain_n gate 0 0 {nmos}",
        f"XPROBEp drain_p gate_p vdd vdd {pmos}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc Vgate 0 $&supply 1m",
        f"let per_square_n = -i(Vdrain_n) / {squares_n:.10g}",
        f"let per_square_p = i(Vdrain_p) / {squares_p:.10g}",
        f"wrdata {prefix}_thresholds.txt per_square_n per_square_p",
        f"tran 1p {stop} 0 2p",
        *lets,
        f"wrdata {prefix}_wave.txt {' '.join(dict.fromkeys(columns))}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average_power(table, vdd, start, stop):
    """Power drawn from the supply, averaged over [start, stop] by the trapezoid rule, in W."""
    time_scale = column(table, "time")
    covers(time_scale, start, stop)
    current = column(table, "i(vsupply)")
    charge = 0.0
    for index in range(1, len(time_scale)):
        left, right = max(time_scale[index - 1], start), min(time_scale[index], stop)
        if right <= left:
            continue
        span = time_scale[index] - time_scale[index - 1]

        def at(moment):
            return current[index - 1] + (current[index] - current[index - 1]) * (moment - time_scale[index - 1]) / span

        charge += (at(left) + at(right)) / 2 * (right - left)
    # the source's current flows into its positive node, so the cell's draw is negative
    return -charge / (stop - start) * vdd


# settings of one run

def add_options(parser):
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", type=Path,
                        help="its extracted netlist, build/extracted/CELL.spice outside signoff")
    parser.add_argument("--header", type=Path, help="model and corner lines to include")
    parser.add_argument("--corner", help="a corner of signoff/tehvrow.toml to make the header for; typical by default")
    parser.add_argument("--folder", type=Path, help="run folder")
    parser.add_argument("--vdd", type=float, help="supply in V; the corner's with a header made here")


@dataclass
class Settings:
    folder: Path
    netlist: Path
    header: Path
    vdd: float
    process: str


def settings(args, environment):
    """Folder, netlist, header, supply and process of one run, from the options or else from signoff's
    variables. The process is empty for a given header outside signoff."""
    folder = args.folder or environment.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise BenchError("give --folder or set SIGNOFF_DIR")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST", "").strip() or \
        ROOT / "build" / "extracted" / f"{args.cell}.spice"
    header = args.header or environment.get("SIGNOFF_HEADER", "").strip()
    if args.vdd is not None:
        vdd = args.vdd
    elif environment.get("SIGNOFF_VDD", "").strip():
        vdd = dead_time.supply(environment)
    else:
        vdd = None
    if vdd is not None and (not math.isfinite(vdd) or vdd <= 0):
        raise BenchError(f"a supply of {vdd:g} V; it must be positive")

    if header:
        if args.corner:
            raise BenchError("--corner makes a header, so it can't go with a given header")
        if vdd is None:
            raise BenchError("a given header needs its supply, from --vdd or SIGNOFF_VDD")
        return Settings(folder, Path(netlist), Path(header), vdd, environment.get("SIGNOFF_PROCESS", "").strip())

    corners = corner_table.load()
    if args.corner:
        found = [corner for corner in corners if corner.name == args.corner]
        if not found:
            raise BenchError(f"no corner {args.corner}; known: {', '.join(corner.name for corner in corners)}")
        corner = found[0]
    else:
        corner = corner_table.typical(corners)
    vdd = corner.vdd if vdd is None else vdd
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + spice.header(corner.process, vdd, corner.temperature))
    return Settings(folder, Path(netlist), header, vdd, corner.process)


def inputs(netlist, header):
    """The netlist's path and the header's absolute path, both of which must exist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    header = Path(header).resolve()
    if not header.is_file():
        raise BenchError(f"no header {header}")
    return netlist, header


def print_figures(label, compute, errors=()):
    """Print every figure of compute() as name = number, or the error and nothing else; the exit status."""
    # every figure is found before any is printed, so a failed run prints none
    try:
        figures = compute()
    except (BenchError, *ERRORS, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
