"""Supply power, delays, power-delay product and overlap charge of a buffer on the paper's bench, the stimulus of
benches/dead_time.sp (100 MHz, 0.5 ns input edges, 1 pF), and of the kit's sg13g2_buf_16 on the same bench. The
buffer sweep runs the same bench at other loads, edges and periods.

Power is the supply's average over the third input cycle, 20 ns to 30 ns at 100 MHz, and the delays are the 50 %
delays of the two input edges of that cycle. Each output crossing is sought in the half period that starts with
its input edge. The power-delay product takes the mean of the two delays.

The overlap charge is the integral, over one cycle, of the smaller of the two summed terminal currents of the
output fingers over the time in which the PMOS output gate is below VDD less VTP and the NMOS output gate above VTN
at once. VTN and VTP are the constant-current thresholds (100 nA times W/L) of copies of one output finger of each
type, found by a DC sweep in the same deck. A copy of the netlist puts a 0 V source in series with the output
terminal of each output finger, and the sources are summed by type. Both sums are taken in the direction from VDD
to VSS, and a current against that direction counts as zero. A terminal current is the finger's channel current
plus the displacement current into its drain junction and gate-drain overlap, which flows as the output swings
whether or not the other device conducts. The figure counts that current inside the window, so it is an upper
bound on the charge through both output channels at once, not that charge.

The gates are read at the node on which the output fingers have their gates. In tehvrow_buf_tp that is the one
gate net of stage 4. The extraction with wire resistance cuts N2 and N3 of tehvrow_buf_dp into pieces, and the
gates of all fingers of M1, and of M2, sit on one piece of their bar, which the kit's extraction gives no
resistance. The bench reads that piece, because it is the voltage on the fingers' gates, while the piece that
carries the label lies behind the metal of the feeds. Output fingers of one type on more than one gate node stop
the bench, and paper_bench.txt in the run folder names the nodes read.

The kit's sg13g2_buf_16 runs from the kit's standard-cell SPICE netlist, which is a schematic netlist. No
extraction of the kit cell is at hand here, so its figures carry no wiring. Its thin-oxide devices can't take
3.3 V, so it runs on the kit's 1.2 V models at its own 1.2 V at every process, while the tehvrow cells take the
supply of the corner. Its header is the run's header with that supply. The cell's output is X, and its output devices are those whose drain
is X.
"""
import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tehvrow import command_bench, dead_time, spice
from tehvrow.command_bench import PAPER, PORT_NODES, THICK_OXIDE, BenchError, average_power, base, fresh_names
from tehvrow.dead_time import MeasurementError, column, covers, crossing
from tehvrow.netlist import read_subckt

KINDS = THICK_OXIDE | {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = ("VDD", "VSS")
OUTPUT = "Y"

KIT_CELL = "sg13g2_buf_16"
KIT_OUTPUT = "X"
KIT_LIBRARY = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_PORT_NODES = PORT_NODES | {KIT_OUTPUT: "y"}

# the kit's 1.2 V cells at their own nominal supply, by process
KIT_SUPPLY = {"tt": 1.2, "ss": 1.2, "ff": 1.2}

# both in the direction from VDD to VSS
PMOS_CURRENT = "i_pmos"
NMOS_CURRENT = "i_nmos"

REPORT = "paper_bench.txt"


@dataclass
class Plan:
    cell: str
    ports: list
    port_nodes: dict
    text: str
    gates: dict
    sources: dict
    copies: dict

    def gate_column(self, kind):
        """The wave column of the output gate of one type, inside the cell or at a port."""
        node = self.gates[kind]
        ports = {port.lower(): port for port in self.ports}
        # ngspice takes the netlist in lower case but not the vector names of its control lines
        if node.lower() in ports:
            return f"v({self.port_nodes[ports[node.lower()]]})"
        return f"v(xdut.{node.lower()})"


def plan(text, cell, output=OUTPUT, port_nodes=PORT_NODES):
    """The netlist with a 0 V source in series with each output finger, the gate node of each type of output
    finger, the sources by type, and copies of one output finger of each type. port_nodes gives the bench's
    node on each port."""
    ports, elements = read_subckt(text, cell)
    for port in (output, *RAILS):
        if port.lower() not in (name.lower() for name in ports):
            raise BenchError(f".subckt {cell} has no port {port}")
    missing = [port for port in ports if port not in port_nodes]
    if missing:
        raise BenchError(f".subckt {cell} has the port {missing[0]}, which the bench does not drive")

    fingers = {"pmos": [], "nmos": []}
    for element in elements:
        if element.kind != "device":
            continue
        kind = KINDS.get(element.model.lower())
        if kind is None:
            raise BenchError(f"line {element.line}: {element.name} is a {element.model}, not a MOS of the kit")
        terminals = [index for index in (0, 2) if base(element.nodes[index]).lower() == output.lower()]
        if len(terminals) == 2:
            raise BenchError(f"line {element.line}: {element.name} has both drain and source on {output}")
        if terminals:
            fingers[kind].append((element, terminals[0]))

    gates = {}
    for kind, found in fingers.items():
        if not found:
            raise BenchError(f".subckt {cell} has no {kind.upper()} device on its output {output}")
        nodes = list(dict.fromkeys(element.nodes[1] for element, _ in found))
        if len(nodes) > 1:
            raise BenchError(f"the {kind.upper()} output fingers of {cell} have their gates on {', '.join(nodes)}; "
                             f"the overlap window needs one gate node of each type")
        gates[kind] = nodes[0]

    fresh = fresh_names(cell, elements, "current probes")

    nodes, extra, sources = {}, ["* current probes, one 0 V source in series with each output finger"], {}
    for kind, found in fingers.items():
        sources[kind] = []
        for index, (element, terminal) in enumerate(found, 1):
            source = fresh(f"Vi{kind[0]}{index}", "element")
            net = element.nodes[terminal]
            inner = fresh(f"{base(net)}__i{kind[0]}{index}", "node")
            changed = list(element.nodes)
            changed[terminal] = inner
            nodes[element.name] = tuple(changed)
            extra.append(f"{source} {net} {inner} 0")
            sources[kind].append(source)
    copies = {kind: command_bench.finger_copy(found[0][0]) for kind, found in fingers.items()}
    return Plan(cell, ports, port_nodes, command_bench.rewrite(text, cell, elements, nodes, extra), gates, sources,
                copies)


def current_lets(plan):
    """Control lines that sum the probe currents of each type, from VDD towards VSS."""
    # a source's current flows from its first node, the output, into the finger
    terms = {kind: " + ".join(f"i(v.xdut.{source.lower()})" for source in sources)
             for kind, sources in plan.sources.items()}
    return [f"let {PMOS_CURRENT} = -({terms['pmos']})", f"let {NMOS_CURRENT} = {terms['nmos']}"]


def deck(plan, title, header, netlist, circuit, prefix, columns=("v(a)", "v(y)", "i(vsupply)"), stop="32n"):
    gates = [plan.gate_column("pmos"), plan.gate_column("nmos")]
    return command_bench.deck(title, header, netlist, circuit, plan.copies, prefix,
                              [*columns, *gates, PMOS_CURRENT, NMOS_CURRENT], current_lets(plan), stop)


# measurement

def _crossing(time_0, time_1, value_0, value_1, level):
    if value_0 == value_1 or (value_0 - level) * (value_1 - level) >= 0:
        return None
    return time_0 + (level - value_0) / (value_1 - value_0) * (time_1 - time_0)


def overlap_charge(table, vdd, vtn, vtp, start, stop, pmos_gate, nmos_gate):
    """Integral in C over [start, stop] of the smaller of the two summed output terminal currents, and of none below
    zero, while the PMOS gate column is below vdd - vtp and the NMOS gate column above vtn."""
    time_scale = column(table, "time")
    covers(time_scale, start, stop)
    gate_p, gate_n = column(table, pmos_gate), column(table, nmos_gate)
    current_p, current_n = column(table, PMOS_CURRENT), column(table, NMOS_CURRENT)
    level_p = vdd - vtp
    charge = 0.0
    for index in range(1, len(time_scale)):
        time_0, time_1 = time_scale[index - 1], time_scale[index]
        if time_1 < time_0:
            raise MeasurementError(f"the scale runs backwards at point {index}, from {time_0:.6g} to {time_1:.6g}")
        left, right = max(time_0, start), min(time_1, stop)
        if right <= left:
            continue

        def at(values, moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time_0) / (time_1 - time_0)

        def smaller(moment):
            return max(0.0, min(at(current_p, moment), at(current_n, moment)))

        # within the step every wave is a line, so it splits where a gate crosses its threshold, a current
        # crosses zero, or the two currents cross
        difference = [current_p[index - 1] - current_n[index - 1], current_p[index] - current_n[index]]
        moments = {left, right}
        for values, level in ((gate_p, level_p), (gate_n, vtn), (current_p, 0.0), (current_n, 0.0), (None, 0.0)):
            pair = difference if values is None else values[index - 1:index + 1]
            moment = _crossing(time_0, time_1, *pair, level)
            if moment is not None and left < moment < right:
                moments.add(moment)
        points = sorted(moments)
        for first, second in zip(points, points[1:]):
            middle = (first + second) / 2
            if at(gate_p, middle) < level_p and at(gate_n, middle) > vtn:
                charge += (smaller(first) + smaller(second)) / 2 * (second - first)
    return charge


def delays(table, vdd, stimulus=PAPER):
    """50 % delay from A to Y in the cycle, rising and falling, in s. Each crossing is sought from the start of its
    input edge to the start of the next, so a slow edge may give a negative delay."""
    time_scale = column(table, "time")
    covers(time_scale, stimulus.cycle[0], stimulus.stop)
    a, y = column(table, "v(a)"), column(table, "v(y)")
    found = []
    for direction, start, stop in (("rise", stimulus.rising, stimulus.falling),
                                   ("fall", stimulus.falling, stimulus.stop)):
        edge = crossing(time_scale, a, vdd / 2, direction, start, stop, "A")
        found.append(crossing(time_scale, y, vdd / 2, direction, start, stop, "Y") - edge)
    return tuple(found)


def swing(table, stimulus=PAPER):
    """The highest Y in the half period from the start of the input's rising edge, and the lowest Y in the half
    period from the start of its falling edge, in V."""
    time_scale = column(table, "time")
    covers(time_scale, stimulus.cycle[0], stimulus.stop)
    y = column(table, "v(y)")
    high = [value for moment, value in zip(time_scale, y) if stimulus.rising <= moment <= stimulus.falling]
    low = [value for moment, value in zip(time_scale, y) if stimulus.falling <= moment <= stimulus.stop]
    return max(high), min(low)


def measure(folder, prefix, vdd, bench, stimulus=PAPER):
    """Every figure of one cell's run over the stimulus's measured cycle, in the units of its name."""
    folder = Path(folder)
    vtn, vtp = dead_time.thresholds(dead_time.read_table(folder / f"{prefix}_thresholds.txt"), vdd)
    wave = dead_time.read_table(folder / f"{prefix}_wave.txt")
    start, stop = stimulus.cycle
    delay_rise, delay_fall = delays(wave, vdd, stimulus)
    power = average_power(wave, vdd, start, stop)
    charge = overlap_charge(wave, vdd, vtn, vtp, start, stop, bench.gate_column("pmos"), bench.gate_column("nmos"))
    return {
        "power_mw": power * 1e3,
        "delay_rise_ns": delay_rise * 1e9,
        "delay_fall_ns": delay_fall * 1e9,
        "pdp_pj": power * (delay_rise + delay_fall) / 2 * 1e12,
        "overlap_fc": charge * 1e15,
    }, (vtn, vtp)


# the kit's cell

def kit_subckt(library, cell):
    """The text of one .subckt of the kit's standard-cell netlist, from its .subckt line to its .ends."""
    library = Path(library)
    if not library.is_file():
        raise BenchError(f"no standard-cell netlist {library}")
    lines = library.read_text(errors="replace").splitlines()
    opening = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(opening) != 1:
        raise BenchError(f"{library} has {len(opening)} .subckt {cell}, not one")
    closing = next((index for index in range(opening[0] + 1, len(lines))
                    if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if closing is None:
        raise BenchError(f"{library}: .subckt {cell} has no .ends")
    return "\n".join([f"* {cell}, from the kit's standard-cell netlist", *lines[opening[0]:closing + 1]]) + "\n"


def kit_supply(process):
    if process not in KIT_SUPPLY:
        raise BenchError(f"the kit's cell has no supply for the process {process or '(not known)'}; it knows "
                         f"{', '.join(KIT_SUPPLY)}, and --kit-vdd names one")
    return KIT_SUPPLY[process]


def kit_header(header, vdd):
    """The run's header with the kit cell's supply in place of its own."""
    text = Path(header).read_text()
    pattern = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{header} sets vdd {len(found)} times, not once, so the kit cell's supply can't replace it")
    return pattern.sub(f".param vdd={vdd:g}", text)


# runs

@dataclass
class Job:
    prefix: str
    bench: Plan
    header: Path
    vdd: float

    @property
    def name(self):
        return self.prefix or "cell"


def cell_job(cell, netlist, header, vdd):
    """A tehvrow cell on its netlist, planned before any run so that a missing device or net costs none."""
    netlist, header = command_bench.inputs(netlist, header)
    return Job("", plan(netlist.read_text(), cell), header, vdd)


def kit_job(kit_cell, header, vdd, folder, library=None):
    """The kit's cell from its standard-cell netlist, with the run's header at its own supply in folder."""
    text = kit_subckt(library or spice.kit_root() / KIT_LIBRARY, kit_cell)
    path = Path(folder) / "kit_header.spice"
    path.write_text(kit_header(header, vdd))
    return Job("kit", plan(text, kit_cell, KIT_OUTPUT, KIT_PORT_NODES), path.resolve(), vdd)


def simulate(job, folder, environment, stimulus=PAPER):
    """Run the deck of one job in folder, which holds the kit's .spiceinit; its CPU and wall seconds."""
    folder = Path(folder)
    cells = folder / f"{job.name}_cells.spice"
    cells.write_text(job.bench.text)
    circuit = command_bench.paper_circuit(job.bench.cell, job.bench.ports, job.bench.port_nodes, stimulus)
    title = f"paper bench of {job.bench.cell} at {job.vdd:g} V, {stimulus.words()}"
    path = folder / f"{job.name}.sp"
    path.write_text(deck(job.bench, title, job.header, cells.name, circuit, job.name,
                         stop=f"{stimulus.stop * 1e9:.6g}n"))
    started = time.monotonic()
    _, cpu = spice.run(path, folder, environment)
    return cpu, time.monotonic() - started


def run(cell, netlist, header, folder, vdd, kit_cell=None, kit_vdd=None, kit_library=None):
    """Every figure of one corner for the cell and, with kit_cell, for the kit's cell; the report and the decks
    go to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [cell_job(cell, netlist, header, vdd)]
    if kit_cell:
        jobs.append(kit_job(kit_cell, jobs[0].header, kit_vdd, folder, kit_library))

    folder = spice.prepare(folder)
    environment = spice.environment()
    seconds = [simulate(each, folder, environment) for each in jobs]

    figures, lines = {}, []
    for each, (cpu, wall) in zip(jobs, seconds):
        found, (vtn, vtp) = measure(folder, each.name, each.vdd, each.bench)
        figures |= {(f"{each.prefix}_{key}" if each.prefix else key): value for key, value in found.items()}
        bench = each.bench
        lines.append(f"{bench.cell} at {each.vdd:g} V: gates {bench.gates['pmos']} (PMOS) and {bench.gates['nmos']} "
                     f"(NMOS) of {len(bench.sources['pmos'])} and {len(bench.sources['nmos'])} output device lines, "
                     f"VTN {vtn:.4g} V, VTP {vtp:.4g} V; ngspice {cpu:.1f} s CPU, {wall:.1f} s wall")
    (folder / REPORT).write_text("\n".join(lines) + "\n")
    return figures


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="tehvrow.paper_bench",
        description="supply power, delays, power-delay product and overlap charge on the paper's bench; a signoff "
                    "command bench, which reads SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD and "
                    "SIGNOFF_PROCESS")
    command_bench.add_options(parser)
    parser.add_argument("--kit-cell", help=f"a cell of the kit's standard-cell netlist to run as well, such as "
                                           f"{KIT_CELL}; its figures are printed as kit_NAME")
    parser.add_argument("--kit-vdd", type=float, help="its supply in V; by default that of the kit's Liberty "
                                                      "corner of the run's process")
    parser.add_argument("--kit-library", type=Path, help="the kit's standard-cell netlist, below PDK_ROOT by default")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    corner = args.corner or environment.get("SIGNOFF_CORNER", "").strip()

    def compute():
        found = command_bench.settings(args, environment)
        kit_vdd = None
        if args.kit_cell:
            kit_vdd = args.kit_vdd if args.kit_vdd is not None else kit_supply(found.process)
            if kit_vdd <= 0:
                raise BenchError(f"a kit supply of {kit_vdd:g} V; it must be positive")
        return run(args.cell, found.netlist, found.header, found.folder, found.vdd, args.kit_cell, kit_vdd,
                   args.kit_library)

    return command_bench.print_figures(f"paper bench of {args.cell}" + (f" at {corner}" if corner else ""), compute)


if __name__ == "__main__":
    sys.exit(main())
