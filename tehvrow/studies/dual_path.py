"""Sizing study of the dual-path buffer on inequalities (3) and (4) of section IV of the paper "A New CMOS Buffer
for Low Power with Self-Controlled Dual Driving Path".

The inequalities size the cell from the on-resistances of its switches and the capacitances of N2 and N3. The
study fits the devices' on-resistance model at each corner, takes r and c from the netlist, and sets the gaps the
inequalities predict beside the dead times that the paper's bench simulates on the same netlist.
"""
import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from tehvrow import cells as cell_sources
from tehvrow import characterise
from tehvrow import corners as corner_table
from tehvrow import dead_time, spice, stage
from tehvrow.characterise import CharacteriseError, Job, check_netlist, workers_default
from tehvrow.netlist import NetlistError, number, read_subckt
from tehvrow.template import ROOT

CELL = "tehvrow_buf_dp"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
OUT = Path("build/studies/dual_path")

LENGTH = 0.45e-6
UNIT = {"nmos": 0.73e-6, "pmos": 2.19e-6}
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# linear-region fit of Id/Vds at 20 mV, gate from 70 % to 100 % of VDD in 13 even steps
DRAIN = 0.02
GATE_FROM = 0.7
GATE_POINTS = 13
TOLERANCE = 0.02

# the dead_time bench, run as it stands with the charge measurement added; the timing of its input,
# which the charge windows follow
BENCH = ROOT / "benches" / "dead_time.sp"
FREQUENCY = 100e6
EDGE = 0.5e-9
DELAY = 2e-9
CYCLE = 2

# c of the output's two edges must agree this closely, and each node must swing this share of VDD
AGREE = 0.02
SWING = 0.9

FINGER_LIMIT = 200

# the least dead time that the sizes were searched for at the fast corner
AIM = 40e-12

# kind, gate net and channel nets of each role, * standing for any net (the node between INV1 and INV2)
ROLES = {
    "inv1n": ("nmos", "A", ("*", "VSS")),
    "inv1p": ("pmos", "A", ("*", "VDD")),
    "inv2n": ("nmos", "*", ("N1", "VSS")),
    "inv2p": ("pmos", "*", ("N1", "VDD")),
    "inv3n": ("nmos", "N1", ("N4", "VSS")),
    "inv3p": ("pmos", "N1", ("N4", "VDD")),
    "m3": ("pmos", "N1", ("N2", "VDD")),
    "m4": ("nmos", "N1", ("N2", "N4")),
    "m5": ("pmos", "N1", ("N3", "N4")),
    "m6": ("nmos", "N1", ("N3", "VSS")),
    "m1": ("pmos", "N2", ("Y", "VDD")),
    "m2": ("nmos", "N3", ("Y", "VSS")),
}
SYMBOLS = {"inv3n": "r3n", "inv3p": "r3p", "m3": "r3", "m4": "r4", "m5": "r5", "m6": "r6"}
NAMES = {"inv1n": "INV1 NMOS", "inv1p": "INV1 PMOS", "inv2n": "INV2 NMOS", "inv2p": "INV2 PMOS",
         "inv3n": "INV3 NMOS", "inv3p": "INV3 PMOS", "m1": "M1", "m2": "M2", "m3": "M3", "m4": "M4", "m5": "M5",
         "m6": "M6"}
DRIVERS = {"N2": ("m3", "m4"), "N3": ("m6", "m5")}

# The wire of a path is the resistance of each net it crosses, from the rail's port or the driving device's
# terminals on the net (all joined) to the terminals of what it drives there (all joined).
WIRES = {
    "inv3n": (("VSS", None, "inv3n"), ("N4", "inv3n", "m4")),
    "m4": (("N2", "m4", "m1"),),
    "m6": (("VSS", None, "m6"), ("N3", "m6", "m2")),
    "inv3p": (("VDD", None, "inv3p"), ("N4", "inv3p", "m5")),
    "m5": (("N3", "m5", "m2"),),
    "m3": (("VDD", None, "m3"), ("N2", "m3", "m1")),
}

PIECE = re.compile(r"(.+?)__\w+")
START, END = "<start>", "<end>"


class DualPathError(RuntimeError):
    pass


def base(node):
    """The net of a node, with the suffix of a wire piece (__1, __label5xt0) taken off, in upper case."""
    found = PIECE.fullmatch(node)
    return (found.group(1) if found else node).upper()


@dataclass
class Netlist:
    path: Path
    ports: list
    elements: list
    roles: dict
    fingers: dict

    def nodes(self, net):
        return {node for element in self.elements for node in element.nodes if base(node) == net}

    def resistors(self, net):
        return [(*element.nodes, element.value) for element in self.elements
                if element.kind == "resistor" and base(element.nodes[0]) == net]

    def wiring(self, net):
        return sum(element.value for element in self.elements
                   if element.kind == "capacitor" and any(base(node) == net for node in element.nodes))

    def touching(self, role, net):
        return {node for device in self.roles[role] for node in device.nodes[:3] if base(node) == net}


def _size(device, key, where):
    text = device.parameter(key)
    if text is None:
        if key in ("ng", "m"):
            return 1.0
        raise DualPathError(f"{where}: {device.name} has no {key}")
    try:
        value = float(text) if key in ("ng", "m") else number(text)
    except (ValueError, NetlistError):
        raise DualPathError(f"{where}: {device.name} has {key}={text}, which is not a number") from None
    return value


def _fingers(device, kind, where):
    width, length = _size(device, "w", where), _size(device, "l", where)
    count, multiplier = _size(device, "ng", where), _size(device, "m", where)
    if count < 1 or multiplier < 1 or count != int(count) or multiplier != int(multiplier):
        raise DualPathError(f"{where}: {device.name} has ng={count:g} and m={multiplier:g}; both must be whole "
                            f"numbers of at least 1")
    if abs(width / count - UNIT[kind]) > 1e-9 or abs(length - LENGTH) > 1e-9:
        raise DualPathError(f"{where}: {device.name} has fingers of {width / count * 1e6:.4g} by "
                            f"{length * 1e6:.4g} um, not the {kind.upper()} unit of {UNIT[kind] * 1e6:g} by "
                            f"{LENGTH * 1e6:g} um")
    return int(count * multiplier)


def _describe(role):
    kind, gate, nets = ROLES[role]
    gate, nets = (name.replace("*", "any net") for name in (gate, " and ".join(nets)))
    return f"{NAMES[role]} ({kind}, gate {gate}, between {nets})"


def _matches(role, kind, gate, channel):
    role_kind, role_gate, nets = ROLES[role]

    def fits(pattern, net):
        return pattern == "*" or pattern == net

    return role_kind == kind and fits(role_gate, gate) and any(
        fits(nets[0], first) and fits(nets[1], second) for first, second in (channel, channel[::-1]))


def read(path):
    """The buffer's devices by role, with their finger counts, from a schematic or extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise DualPathError(f"no netlist {path}; run `signoff extract` on {CELL} or name one with --netlist")
    try:
        check_netlist(path, cell_sources.load(CELL))
        ports, elements = read_subckt(path.read_text(), CELL)
    except (CharacteriseError, NetlistError) as error:
        raise DualPathError(f"{path}: {error}") from None

    nodes = {node.upper() for element in elements for node in element.nodes}
    for net in ("N1", "N2", "N3", "N4"):
        if net not in nodes:
            raise DualPathError(f"{path}: the netlist has no net {net}")

    roles = {role: [] for role in ROLES}
    fingers = dict.fromkeys(ROLES, 0)
    for element in elements:
        where = f"{path} line {element.line}"
        if element.kind == "resistor" and base(element.nodes[0]) != base(element.nodes[1]):
            raise DualPathError(f"{where}: {element.name} joins {element.nodes[0]} and {element.nodes[1]}, "
                                f"which are pieces of two nets")
        if element.kind != "device":
            continue
        kind = MODELS.get(element.model.lower())
        if kind is None:
            raise DualPathError(f"{where}: {element.name} is a {element.model}, not a thick-oxide MOS of the kit")
        gate, channel = base(element.nodes[1]), sorted(base(node) for node in (element.nodes[0], element.nodes[2]))
        found = [role for role in ROLES if _matches(role, kind, gate, channel)]
        if len(found) != 1:
            what = f"fits both {NAMES[found[0]]} and {NAMES[found[1]]}" if found else \
                "is no device of the dual-path buffer"
            raise DualPathError(f"{where}: {element.name} ({kind}, gate {gate}, between {channel[0]} and "
                                f"{channel[1]}) {what}")
        if base(element.nodes[3]) != RAILS[kind]:
            raise DualPathError(f"{where}: {element.name} has its body on {element.nodes[3]}, not on {RAILS[kind]}")
        roles[found[0]].append(element)
        fingers[found[0]] += _fingers(element, kind, where)

    for role, devices in roles.items():
        if not devices:
            raise DualPathError(f"{path}: no {_describe(role)}")
    return Netlist(path, ports, elements, roles, fingers)


# wire resistance

def _solve(matrix, vector):
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise DualPathError("the resistor network is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def resistance(resistors, start, end, where="the net"):
    """Ohms between two groups of nodes, each group joined, through a network of (node, node, ohms)."""
    start, end = set(start), set(end)
    if not start or not end:
        raise DualPathError(f"{where}: a path has no terminal on the net")
    if start & end:
        return 0.0

    def merged(node):
        return START if node in start else END if node in end else node

    neighbours = defaultdict(list)
    for first, second, ohms in resistors:
        if ohms <= 0:
            raise DualPathError(f"{where}: a wire resistor of {ohms:g} ohm")
        first, second = merged(first), merged(second)
        if first != second:
            neighbours[first].append((second, 1 / ohms))
            neighbours[second].append((first, 1 / ohms))

    reached, queue = {START}, [START]
    while queue:
        for other, _ in neighbours[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if END not in reached:
        raise DualPathError(f"{where}: no wire joins {' '.join(sorted(start))} to {' '.join(sorted(end))}")

    # END is the reference, and one ampere goes in at START
    order = [START] + sorted(reached - {START, END})
    index = {node: position for position, node in enumerate(order)}
    matrix = [[0.0] * len(order) for _ in order]
    for node in order:
        for other, conductance in neighbours[node]:
            matrix[index[node]][index[node]] += conductance
            if other != END:
                matrix[index[node]][index[other]] -= conductance
    return _solve(matrix, [1.0] + [0.0] * (len(order) - 1))[0]


def wires(netlist):
    """The extracted wire resistance of each path of (3) and (4), in ohm; zero on a schematic netlist."""
    found = {}
    for role, legs in WIRES.items():
        total = 0.0
        for net, start, end in legs:
            origin = {node for node in netlist.nodes(net) if node.upper() == net} if start is None \
                else netlist.touching(start, net)
            total += resistance(netlist.resistors(net), origin, netlist.touching(end, net),
                                f"{netlist.path}: {net} from {NAMES.get(start, 'its port')} to {NAMES[end]}")
        found[role] = total
    return found


# on-resistance model

@dataclass(frozen=True)
class Fit:
    """Id = beta (Vgs - Vt - Vds / 2) Vds of one unit finger, in magnitudes, with its held-out misses."""
    kind: str
    beta: float
    vt: float
    drain: float
    misses: tuple = ()

    def current(self, gate):
        return self.beta * (gate - self.vt - self.drain / 2) * self.drain

    @property
    def worst(self):
        return max(self.misses, key=lambda miss: abs(miss[1]))


def fit(kind, points, drain=DRAIN, tolerance=TOLERANCE, where=""):
    """The line of Id/Vds against Vgs through the even points; each odd point is held out and must lie within
    tolerance of it."""
    used, held = points[0::2], points[1::2]
    if len(used) < 2 or not held:
        raise DualPathError(f"{where}: {len(points)} bias points are too few for a fit with held-out points")
    for gate, current in points:
        if not current > 0:
            raise DualPathError(f"{where}: the {kind} carries {current:.4g} A at Vgs {gate:.4g} V")
    gates = [gate for gate, _ in used]
    conductances = [current / drain for _, current in used]
    mean_gate, mean_conductance = sum(gates) / len(gates), sum(conductances) / len(conductances)
    spread = sum((gate - mean_gate) ** 2 for gate in gates)
    if spread <= 0:
        raise DualPathError(f"{where}: the fitted points share one gate voltage")
    slope = sum((gate - mean_gate) * (value - mean_conductance) for gate, value in zip(gates, conductances)) / spread
    if slope <= 0:
        raise DualPathError(f"{where}: the {kind} current does not rise with the gate voltage")
    intercept = mean_conductance - slope * mean_gate
    line = Fit(kind, slope, -intercept / slope - drain / 2, drain)

    misses = tuple((gate, line.current(gate) / current - 1) for gate, current in held)
    result = Fit(kind, line.beta, line.vt, drain, misses)
    gate, miss = result.worst
    if abs(miss) > tolerance:
        raise DualPathError(f"{where}: the {kind} fit misses the held-out point at Vgs {gate:.4g} V by "
                            f"{miss:+.2%}, more than the {tolerance:.0%} allowed")
    return result


def on_resistance(unit, fingers, vdd, wire=0.0):
    """1 / (beta fingers (VDD - Vt)) with the gate at the full swing, plus the path's wire."""
    if fingers < 1:
        raise DualPathError(f"a {unit.kind} of {fingers} fingers")
    overdrive = vdd - unit.vt
    if overdrive <= 0:
        raise DualPathError(f"the {unit.kind} Vt of {unit.vt:.3g} V is not below VDD {vdd:g} V")
    return 1 / (unit.beta * fingers * overdrive) + wire


def resistances(units, fingers, vdd, wire=None):
    """The paper's r3n, r3p, r3, r4, r5 and r6 in ohm."""
    wire = wire or {}
    return {symbol: on_resistance(units[ROLES[role][0]], fingers[role], vdd, wire.get(role, 0.0))
            for role, symbol in SYMBOLS.items()}


def gaps(r, c2, c3):
    """dt_LH by the left side of (3) and dt_HL by that of (4), in s, for r in ohm and c in F."""
    rising = (r["r3n"] + r["r4"]) * c2 - r["r6"] * c3
    falling = (r["r3p"] + r["r5"]) * c3 - r["r3"] * c2
    return rising, falling


def _gap(units, fingers, vdd, c2, c3, role, count, wire):
    # (3) holds no r3 and (4) no r6, so the trial sets both
    trial = {**fingers, "m3": count, "m6": count}
    return gaps(resistances(units, trial, vdd, wire), c2, c3)[0 if role == "m6" else 1]


def size(units, fingers, vdd, c2, c3, target, wire=None, limit=FINGER_LIMIT):
    """The least M6 that meets (3) and the least M3 that meets (4) for a target gap in s, with INV3, M4 and M5
    as given and c2 and c3 held."""
    chosen = {}
    for role in ("m6", "m3"):
        for count in range(1, limit + 1):
            if _gap(units, fingers, vdd, c2, c3, role, count, wire) > target:
                chosen[role] = count
                break
        else:
            raise DualPathError(f"no {NAMES[role]} of up to {limit} fingers gives a gap over "
                                f"{target * 1e12:.4g} ps by ({'3' if role == 'm6' else '4'})")
    return chosen


def window(units, fingers, vdd, c2, c3, role, count, wire=None):
    """The targets, from low up to but not including high, for which size() picks count fingers of role."""
    low = -math.inf if count == 1 else _gap(units, fingers, vdd, c2, c3, role, count - 1, wire)
    return low, _gap(units, fingers, vdd, c2, c3, role, count, wire)


# decks

def _number(value):
    return f"{value:.9g}"


def gate_points(vdd):
    return [vdd * (GATE_FROM + (1 - GATE_FROM) * index / (GATE_POINTS - 1)) for index in range(GATE_POINTS)]


def fit_job(corner):
    vdd = corner.vdd
    lines = [
        f"* sg13_hv_nmos and sg13_hv_pmos unit fingers at |Vds| {DRAIN * 1e3:g} mV, {corner.name}",
        spice.header(corner.process, vdd, corner.temperature).rstrip(),
        f"vvdd vdd 0 {_number(vdd)}",
        "vgate gate 0 0",
        "egate gate_p vdd 0 gate 1",
        f"vdrain_n drain_n 0 {_number(DRAIN)}",
        f"vdrain_p drain_p 0 {_number(vdd - DRAIN)}",
        f"xunit_n drain_n gate 0 0 sg13_hv_nmos w={_number(UNIT['nmos'])} l={_number(LENGTH)} ng=1",
        f"xunit_p drain_p gate_p vdd vdd sg13_hv_pmos w={_number(UNIT['pmos'])} l={_number(LENGTH)} ng=1",
        ".control",
        "set num_threads=1",
    ]
    expected = []
    for index, gate in enumerate(gate_points(vdd)):
        lines += [f"alter vgate dc = {_number(gate)}", "op", "let vgs = v(gate)", "let nmos = -i(vdrain_n)",
                  "let pmos = i(vdrain_p)"]
        lines += [f'echo "value {index} {name} $&{name}"' for name in ("vgs", "nmos", "pmos")]
        lines.append("destroy all")
        expected += [(index, name) for name in ("vgs", "nmos", "pmos")]
    lines += [".endc", ".end", ""]
    return Job(f"fit_{corner.name}", corner, None, "\n".join(lines), expected, "fit")


def fits(job, values, tolerance=TOLERANCE):
    vdd = job.corner.vdd
    found = {}
    for kind in ("nmos", "pmos"):
        points = []
        for index, gate in enumerate(gate_points(vdd)):
            applied = values[(index, "vgs")]
            if abs(applied - gate) > 1e-6:
                raise DualPathError(f"{job.name}: point {index} ran at {applied:.6g} V, not {gate:.6g} V")
            points.append((gate, values[(index, kind)]))
        found[kind] = fit(kind, points, DRAIN, tolerance, f"{job.corner.name}")
    return found


def copy(netlist):
    """The netlist as ngspice takes it, with a 0 V source between each driver of N2 and N3 and its terminal on
    the node; returns the lines and the sources of each node."""
    lines = [f".subckt {CELL} {' '.join(netlist.ports)}"]
    sources = {net: [] for net in DRIVERS}
    role_of = {device.name: role for role, devices in netlist.roles.items() for device in devices}
    for element in netlist.elements:
        nodes = list(element.nodes)
        extra = "".join(f" {key}={text}" for key, text in element.parameters)
        if element.kind != "device":
            lines.append(f"{element.name} {' '.join(nodes)} {element.value!r}{extra}")
            continue
        for net, drivers in DRIVERS.items():
            if role_of[element.name] not in drivers:
                continue
            for terminal in (0, 2):
                if base(nodes[terminal]) == net:
                    source = f"vq{net[1]}_{len(sources[net])}"
                    lines.append(f"{source} {nodes[terminal]} {source}_t 0")
                    nodes[terminal] = f"{source}_t"
                    sources[net].append(source)
        name = element.name if element.name[0] in "xX" else f"x{element.name}"
        lines.append(f"{name} {' '.join(nodes)} {element.model}{extra}")
    lines.append(f".ends {CELL}")
    return lines, sources


def ghosts(netlist, net, ramp):
    """Copies of the node's drivers, gate and far side at their off rail, with the node's side on the ramp: the
    charge they take is the drivers' own capacitance, which their terminal current on the node leaves out."""
    lines = []
    for role in DRIVERS[net]:
        rail = "vdd" if ROLES[role][0] == "pmos" else "0"
        for device in netlist.roles[role]:
            nodes = [rail] * 4
            nodes[next(terminal for terminal in (0, 2) if base(device.nodes[terminal]) == net)] = ramp
            extra = "".join(f" {key}={text}" for key, text in device.parameters)
            lines.append(f"x{ramp}_{len(lines)} {' '.join(nodes)} {device.model}{extra}")
    return lines


def instants():
    period = 1 / FREQUENCY
    rising = DELAY + CYCLE * period
    return rising, rising + period / 2, rising + period


def bench_deck(path=BENCH):
    """The circuit lines and the control lines of the dead_time bench, without its title, .endc and .end."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
    except OSError as error:
        raise DualPathError(f"cannot read the bench {path}: {error.strerror}") from None
    words = [line.strip().lower() for line in lines]
    if words.count(".control") != 1 or words.count(".endc") != 1 or words.index(".control") > words.index(".endc"):
        raise DualPathError(f"{path} has no single .control block")
    return lines[:words.index(".control")], lines[words.index(".control"):words.index(".endc")]


def bench_job(netlist, corner):
    vdd = corner.vdd
    rising, falling, end = instants()
    subckt, sources = copy(netlist)
    circuit, control = bench_deck()
    ramp = (f"pwl(0 {_number(vdd)} {_number(rising)} {_number(vdd)} {_number(rising + EDGE)} 0 "
            f"{_number(falling)} 0 {_number(falling + EDGE)} {_number(vdd)})")
    lines = [
        f"* {CELL} on the dead_time bench with the charge on N2 and N3, {corner.name}",
        spice.header(corner.process, vdd, corner.temperature).rstrip(),
        *subckt,
        *circuit,
        f"vramp2 ramp2 0 {ramp}",
        f"vramp3 ramp3 0 {ramp}",
        *ghosts(netlist, "N2", "ramp2"),
        *ghosts(netlist, "N3", "ramp3"),
        *control,
    ]
    names = []
    for net, ramp_node in (("N2", "ramp2"), ("N3", "ramp3")):
        node = net.lower()
        lines.append(f"let q_{node} = " + " + ".join(f"i(v.xdut.{source})" for source in sources[net]))
        for edge, start, stop in (("rise", rising, falling), ("fall", falling, end)):
            lines += [
                f"meas tran q_{node}_{edge} integ q_{node} from={_number(start)} to={_number(stop)}",
                f"meas tran own_{node}_{edge} integ i(v{ramp_node}) from={_number(start)} to={_number(stop)}",
            ]
            names += [f"q_{node}_{edge}", f"own_{node}_{edge}"]
        for label, at in (("start", rising), ("middle", falling), ("end", end)):
            lines.append(f"meas tran v_{node}_{label} find v(xdut.{node}) at={_number(at)}")
            names.append(f"v_{node}_{label}")
    lines += [f'echo "value 0 {name} $&{name}"' for name in names]
    lines += [".endc", ".end", ""]
    return Job(f"bench_{corner.name}", corner, None, "\n".join(lines), [(0, name) for name in names], "bench")


def capacitances(values, vdd, where):
    """c2 and c3 in F, with their parts, from the charge that the node's drivers deliver over each edge of the
    output; ngspice counts a source's current into its positive node."""
    found = {}
    for net in DRIVERS:
        node = net.lower()
        levels = [values[(0, f"v_{node}_{label}")] for label in ("start", "middle", "end")]
        edges = {}
        # both nodes fall while the output rises, as the ramps of the ghosts do
        for edge, (before, after), sign in (("rise", levels[:2], -1), ("fall", levels[1:], 1)):
            swing = after - before
            if swing * sign < SWING * vdd:
                raise DualPathError(f"{where}: {net} swings {swing:+.3g} V over the output's {edge}; it must "
                                    f"{'fall' if sign < 0 else 'rise'} by at least {SWING:.0%} of VDD")
            rest = -values[(0, f"q_{node}_{edge}")] / swing
            own = -values[(0, f"own_{node}_{edge}")] / (sign * vdd)
            edges[edge] = {"rest": rest, "own": own, "total": rest + own}
        rise, fall = edges["rise"]["total"], edges["fall"]["total"]
        if min(rise, fall) <= 0 or abs(rise - fall) > AGREE * max(rise, fall):
            raise DualPathError(f"{where}: {net} takes {rise * 1e15:.4g} fF over the output's rise but "
                                f"{fall * 1e15:.4g} fF over its fall; they must agree within {AGREE:.0%}")
        found[net] = {part: (edges["rise"][part] + edges["fall"][part]) / 2 for part in ("rest", "own", "total")}
    return found


# the kit's skewed sections at the fast and the slow conditions

SKEWED = ("sf", "fs")


def skewed_corners(corners):
    """A corner for each skewed section at the supply and temperature of the ff and of the ss corner, named
    after that corner with the section in place of its first word."""
    found = []
    for process in ("ff", "ss"):
        matches = [corner for corner in corners if corner.process == process]
        if len(matches) != 1:
            raise DualPathError(f"{len(matches)} corners have process {process}; the skewed sections take the "
                                f"supply and temperature of exactly one")
        corner = matches[0]
        rest = corner.name.split("_", 1)[1] if "_" in corner.name else corner.name
        found += [corner_table.Corner(f"{section}_{rest}", section, corner.vdd, corner.temperature)
                  for section in SKEWED]
    return found


# runs

def run_jobs(jobs, work, workers):
    """Every job in its own folder, which keeps the bench's tables for the dead-time measurement."""
    folders = [Path(work) / job.name for job in jobs]
    try:
        return characterise.run_jobs(jobs, workers, work, folders), folders
    except CharacteriseError as error:
        raise DualPathError(str(error)) from None


def study(netlist_path, corners, work, workers, tolerance=TOLERANCE):
    netlist = read(netlist_path)
    wire = wires(netlist)
    jobs = [fit_job(corner) for corner in corners] + [bench_job(netlist, corner) for corner in corners]
    results, folders = run_jobs(jobs, work, workers)
    outcome = {job.name: (job, values, cpu, folder) for job, (values, cpu), folder in zip(jobs, results, folders)}

    drawn = {role: netlist.fingers[role] for role in ROLES}
    report = {"netlist": str(netlist_path), "fingers": drawn, "wire_ohm": wire,
              "wiring_ff": {net: netlist.wiring(net) * 1e15 for net in DRIVERS}, "corners": {}}
    for corner in corners:
        fit_run, fit_values, fit_cpu, _ = outcome[f"fit_{corner.name}"]
        _, bench_values, bench_cpu, folder = outcome[f"bench_{corner.name}"]
        units = fits(fit_run, fit_values, tolerance)
        where = f"{netlist_path} at {corner.name}"
        nodes = capacitances(bench_values, corner.vdd, where)
        c2, c3 = nodes["N2"]["total"], nodes["N3"]["total"]
        r = resistances(units, drawn, corner.vdd, wire)
        predicted = gaps(r, c2, c3)
        try:
            simulated = dead_time.measure(folder, corner.vdd)
        except dead_time.MeasurementError as error:
            raise DualPathError(f"{where}: {error}") from None
        windows = {role: window(units, drawn, corner.vdd, c2, c3, role, drawn[role], wire) for role in ("m6", "m3")}
        try:
            aimed = size(units, drawn, corner.vdd, c2, c3, AIM, wire)
        except DualPathError:
            aimed = None
        report["corners"][corner.name] = {
            "vdd": corner.vdd,
            "fits": {kind: {"beta_ua_per_v2": unit.beta * 1e6, "vt_v": unit.vt,
                            "worst_miss": unit.worst[1], "worst_miss_at_v": unit.worst[0]}
                     for kind, unit in units.items()},
            "r_ohm": r,
            "c_ff": {net: {part: value * 1e15 for part, value in parts.items()} for net, parts in nodes.items()},
            "predicted_ps": {"rise": predicted[0] * 1e12, "fall": predicted[1] * 1e12},
            "simulated": simulated,
            "windows_ps": {role: [low * 1e12, high * 1e12] for role, (low, high) in windows.items()},
            "aim": aimed,
            "cpu_s": fit_cpu + bench_cpu,
        }
    return report


def table(report):
    lines = [f"dual-path buffer sizing on {report['netlist']}", ""]
    drawn = report["fingers"]
    lines.append("drawn fingers: " + ", ".join(f"{NAMES[role]} {drawn[role]}" for role in ROLES))
    wire = report["wire_ohm"]
    lines.append("wire on each path (ohm): " + ", ".join(f"{SYMBOLS[role]} {wire[role]:.3g}" for role in SYMBOLS))
    lines.append("wiring capacitors on N2 and N3 (fF): "
                 + ", ".join(f"{net} {value:.4g}" for net, value in report["wiring_ff"].items()))
    lines += ["", f"unit-finger fits, Id/Vds at {DRAIN * 1e3:g} mV, gate {GATE_FROM * 100:g} to 100 % of VDD, "
                  f"held-out points within {TOLERANCE * 100:g} %",
              f"{'corner':<18}{'kind':<6}{'beta (uA/V2)':>14}{'Vt (V)':>9}{'worst miss':>12}{'at (V)':>9}"]
    for name, corner in report["corners"].items():
        for kind, entry in corner["fits"].items():
            lines.append(f"{name:<18}{kind:<6}{entry['beta_ua_per_v2']:>14.1f}{entry['vt_v']:>9.3f}"
                         f"{entry['worst_miss']:>+11.2%}{entry['worst_miss_at_v']:>10.3f}")
    lines += ["", "on-resistance (ohm) and capacitance (fF; own is the drivers' part)",
              f"{'corner':<18}" + "".join(f"{symbol:>7}" for symbol in SYMBOLS.values())
              + f"{'c2':>8}{'own':>7}{'c3':>8}{'own':>7}"]
    for name, corner in report["corners"].items():
        c = corner["c_ff"]
        lines.append(f"{name:<18}" + "".join(f"{corner['r_ohm'][symbol]:>7.0f}" for symbol in SYMBOLS.values())
                     + f"{c['N2']['total']:>8.1f}{c['N2']['own']:>7.1f}{c['N3']['total']:>8.1f}{c['N3']['own']:>7.1f}")
    lines += ["", "predicted gaps beside the simulated dead times and 50 % delays (ps)",
              f"{'corner':<18}{'dt_LH (3)':>10}{'dead rise':>11}{'dt_HL (4)':>10}{'dead fall':>11}"
              f"{'delay rise':>12}{'delay fall':>12}"]
    for name, corner in report["corners"].items():
        predicted, simulated = corner["predicted_ps"], corner["simulated"]
        lines.append(f"{name:<18}{predicted['rise']:>10.1f}{simulated['rise_ns'] * 1e3:>11.1f}"
                     f"{predicted['fall']:>10.1f}{simulated['fall_ns'] * 1e3:>11.1f}"
                     f"{simulated['delay_rise_ns'] * 1e3:>12.1f}{simulated['delay_fall_ns'] * 1e3:>12.1f}")
    lines += ["", f"targets (ps) for which the least fingers are the drawn M6 {drawn['m6']} and M3 {drawn['m3']}, "
                  f"and the least fingers for {AIM * 1e12:g} ps",
              f"{'corner':<18}{'M6 by (3)':>20}{'M3 by (4)':>20}{'M6':>10}{'M3':>10}"]
    for name, corner in report["corners"].items():
        spans = ["{:.1f} to {:.1f}".format(*corner["windows_ps"][role]) for role in ("m6", "m3")]
        aimed = corner["aim"] or {}
        counts = [str(aimed.get(role, f"over {FINGER_LIMIT}")) for role in ("m6", "m3")]
        lines.append(f"{name:<18}{spans[0]:>20}{spans[1]:>20}{counts[0]:>10}{counts[1]:>10}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.studies.dual_path",
                                     description="the dual-path buffer's sizing by the paper's inequalities")
    parser.add_argument("--netlist", default=str(NETLIST), help="the cell's extracted (or schematic) netlist")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the CPUs this process may use)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    for name in ("report.txt", "report.json"):
        (out / name).unlink(missing_ok=True)
    try:
        workers = args.workers or workers_default()
        if workers < 1:
            raise DualPathError("--workers must be at least 1")
        corners = corner_table.load(args.config)
        corners += skewed_corners(corners)
        report = study(args.netlist, corners, out / "work", workers)
    except (DualPathError, CharacteriseError, corner_table.CornerError, cell_sources.CellError,
            spice.SpiceError) as error:
        print(f"dual path: {error}", file=sys.stderr)
        return 1
    text = table(report)
    (out / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    (out / "report.txt").write_text(text)
    print(text, end="")
    stage.part("ngspice", sum(corner["cpu_s"] for corner in report["corners"].values()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
