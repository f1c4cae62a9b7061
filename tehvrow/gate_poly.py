"""Dead times and delays of a cell with its gate poly as drawn, beside the same figures of its netlist as extracted.

The kit's Magic extraction gives GatPoly no resistance, so every poly gate net of the extracted netlist is one
node. This bench puts each drawn gate bar back in as a ladder of poly resistors. A poly net is a merged GatPoly
polygon that carries fingers, and a feed is a column of contacts on it away from Activ. The ladder has a node at
the x-centre of each finger and at each feed, and between two neighbouring nodes it has the sheet resistance times
the integral of dx / h(x), where h(x) is the height of the poly net inside the gap between the NMOS and PMOS bands.
Each feed joins the extracted gate node to its ladder node through the contact resistance divided by the contacts
of the feed. Both values come from the kit's typical interconnect technology file.

A finger's own poly from the bar to its channel, about one square with one finger's gate on it, is left out.
The poly over the channel is left out as well; the kit's PSP models have a gate resistance parameter (rshg)
of their own, whose effect was not checked here.

The fingers of a poly net are grouped by type and by the pair of diffusion nets beside them, which are traced
through Cont, Metal1, Via1 and Metal2 because an Activ region can hold two devices that share a column. The
devices on one extracted gate node are grouped by model and by the pair of nets of their drain and source, and
the two sets of groups must match one to one. Within a group the devices are identical fingers in parallel and
the netlist carries no position, so they are assigned to the fingers in netlist order by finger x.

The stimulus is that of benches/dead_time.sp. The dead time of each output edge is taken between the output
fingers that switch closest together, so it is the worst over every pair of a PMOS and an NMOS finger.
"""
import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tehvrow import command_bench, dead_time, spice
from tehvrow import template as template_table
from tehvrow.command_bench import PORT_NODES, BenchError, average_power, base, fresh_names
from tehvrow.dead_time import MeasurementError, column, covers, crossing
from tehvrow.layout import LAYERS, LayoutError, read
from tehvrow.netlist import read_subckt
from tehvrow.template import ROOT

# the kit's typical interconnect technology file, below the kit's root
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"

KINDS = command_bench.THICK_OXIDE
OUTPUT = "Y"

# contacts, fingers and feeds this close in x stand at one x
SAME_X = 0.001

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1")
ROUTED = ("Via1", "Metal2")

VARIANTS = ("poly", "extracted")
REPORT = "gate_poly.txt"


class GatePolyError(BenchError):
    pass


# interconnect values

def _block(text, kind, name):
    found = re.search(rf"(?im)^\s*{kind}\s+{re.escape(name)}\s*\{{([^}}]*)\}}", text)
    if found is None:
        return None
    return {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found.group(1))}


def _positive(block, key, path, what):
    text = (block or {}).get(key)
    if text is None:
        raise GatePolyError(f"{path} gives no {key} of {what}")
    try:
        value = float(text)
    except ValueError:
        raise GatePolyError(f"{path}: {key}={text} of {what} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise GatePolyError(f"{path}: {key}={text} of {what} is not a positive resistance")
    return value


def interconnect(path=None):
    """GatPoly sheet resistance in ohm per square and the resistance of one Cont on GatPoly in ohm, from the
    kit's typical interconnect technology file."""
    path = Path(path) if path else spice.kit_root() / ITF
    if not path.is_file():
        raise GatePolyError(f"no interconnect technology file {path}")
    text = path.read_text(errors="replace")
    sheet = _positive(_block(text, "CONDUCTOR", "GatPoly"), "RPSQ", path, "CONDUCTOR GatPoly")
    via = _block(text, "VIA", "Cont")
    if via is not None and (via.get("FROM", "").lower(), via.get("TO", "").lower()) != ("gatpoly", "metal1"):
        raise GatePolyError(f"{path}: VIA Cont runs from {via.get('FROM')} to {via.get('TO')}, "
                            f"not from GatPoly to Metal1")
    contact = _positive(via, "RPV", path, "VIA Cont")
    return sheet, contact


# drawn gate poly

@dataclass(frozen=True)
class Finger:
    kind: str
    x: float
    y: float
    channel: tuple


@dataclass(frozen=True)
class Feed:
    x: float
    contacts: int


@dataclass
class PolyNet:
    box: tuple
    fingers: list
    feeds: list
    profile: list

    @property
    def where(self):
        left, bottom, right, top = self.box
        return f"the poly net at x {left:.3f} to {right:.3f} um, y {bottom:.3f} to {top:.3f} um"


@dataclass
class Ladder:
    nodes: list
    segments: list
    feeds: dict
    fingers: dict

    def between(self, first, second):
        low, high = sorted((first, second))
        return sum(self.segments[low:high])

    @property
    def total(self):
        return sum(self.segments)

    def worst_finger(self):
        """Ohms from the finger furthest from a feed to its nearest feed, along the bar."""
        return max(min(self.between(node, feed) for feed in self.feeds) for node in self.fingers.values())


def _layers(layout, top, path, cell):
    import klayout.db as db
    regions = {}
    for name in DRAWN + ROUTED:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            if name in DRAWN:
                raise GatePolyError(f"{path} has no {name} layer ({LAYERS[name][0]}/{LAYERS[name][1]})")
            continue
        regions[name] = db.Region(top.begin_shapes_rec(index))
        if name in DRAWN and regions[name].is_empty():
            raise GatePolyError(f"{path}: {cell} has no {name} shapes")
    return regions


def _diffusion(layout, top):
    """Nets of the source and drain pieces of Activ, joined through contacts, Metal1 and any Via1 and Metal2."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1") + ROUTED:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            layers[name] = l2n.make_layer(index, name)
    pieces = layers["Activ"] - layers["GatPoly"]
    l2n.register(pieces, "diffusion")
    chain = [pieces, layers["Cont"], layers["Metal1"]]
    if "Via1" in layers and "Metal2" in layers:
        chain += [layers["Via1"], layers["Metal2"]]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, pieces


def _profile(polygon, gap):
    """Height of one poly net inside the gap, as (x from, x to, height) in dbu, left to right."""
    import klayout.db as db
    box = polygon.bbox()
    window = db.Box(box.left, gap[0], box.right, gap[1])
    inside = db.Region(polygon) & db.Region(window)
    edges = sorted({x for part in inside.each() for edge in part.each_edge() for x in (edge.p1.x, edge.p2.x)})
    profile = []
    for left, right in zip(edges, edges[1:]):
        area = (inside & db.Region(db.Box(left, gap[0], right, gap[1]))).area()
        profile.append((left, right, area / (right - left)))
    return profile


def _feeds(contacts, dbu):
    columns = []
    for contact in sorted(contacts.each(), key=lambda shape: shape.bbox().center().x):
        x = (contact.bbox().left + contact.bbox().right) / 2 * dbu
        if columns and x - columns[-1][0] <= SAME_X + 1e-9:
            columns[-1][1] += 1
        else:
            columns.append([x, 1])
    return [Feed(round(x, 6), count) for x, count in columns]


def drawn_nets(path, cell, template=None):
    """Poly nets of a drawn cell that carry fingers, left to right."""
    import klayout.db as db
    t = template or template_table.load()
    path = Path(path)
    layout, top = read(path, cell)
    dbu = layout.dbu
    regions = _layers(layout, top, path, cell)
    activ = regions["Activ"].merged()
    poly = regions["GatPoly"].merged()
    contacts = regions["Cont"].merged()
    l2n, pieces = _diffusion(layout, top)
    gap = (int(round(t.nmos_band[1] / dbu)), int(round(t.pmos_band[0] / dbu)))

    def within(low, high, band):
        return low >= band[0] - 1e-9 and high <= band[1] + 1e-9

    def side(x, y, label):
        net = l2n.probe_net(pieces, db.Point(x, y))
        if net is None:
            raise GatePolyError(f"{path}: the finger at x {label:.3f} um has no source or drain beside it")
        return net.cluster_id

    fingers = []
    for gate in (poly & activ).each():
        box = gate.bbox()
        x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        if not gate.is_box():
            raise GatePolyError(f"{path}: the gate at x {x:.3f} um, y {y:.3f} um is not a rectangle")
        low, high = box.bottom * dbu, box.top * dbu
        if within(low, high, t.nmos_band):
            kind = "nmos"
        elif within(low, high, t.pmos_band):
            kind = "pmos"
        else:
            raise GatePolyError(f"{path}: the gate at x {x:.3f} um from y {low:.3f} to {high:.3f} um lies in "
                                f"neither the NMOS band {t.nmos_band} nor the PMOS band {t.pmos_band}")
        middle = (box.bottom + box.top) // 2
        channel = tuple(sorted((side(box.left - 1, middle, x), side(box.right + 1, middle, x))))
        fingers.append((gate, Finger(kind, round(x, 6), round(y, 6), channel)))
    if not fingers:
        raise GatePolyError(f"{path}: {cell} has no gate, no GatPoly over Activ")

    nets = []
    for polygon in poly.each():
        shape = db.Region(polygon)
        own = sorted((finger for gate, finger in fingers if polygon.inside(gate.bbox().center())),
                     key=lambda finger: (finger.x, finger.y))
        if not own:
            continue
        box = polygon.bbox()
        net = PolyNet((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu), own,
                      _feeds(contacts.inside(shape).not_overlapping(activ), dbu),
                      [(left * dbu, right * dbu, height * dbu) for left, right, height in _profile(polygon, gap)])
        if not net.feeds:
            raise GatePolyError(f"{path}: {net.where} has no contact away from Activ")
        nets.append(net)
    return sorted(nets, key=lambda net: net.box[:2])


def _squares(net, start, stop):
    """Squares of the bar between two x, from its height in the gap."""
    squares, covered = 0.0, 0.0
    for left, right, height in net.profile:
        overlap = min(right, stop) - max(left, start)
        if overlap <= 0 or height <= 0:
            continue
        squares += overlap / height
        covered += overlap
    if covered < stop - start - 1e-6:
        raise GatePolyError(f"{net.where} has no poly in the gap somewhere between x {start:.3f} and {stop:.3f} um, "
                            f"so the bar between its nodes is missing")
    return squares


def ladder(net, sheet):
    """Nodes, resistances between neighbours, the contacts of each feed by node, and the node of each finger of
    one poly net."""
    nodes = []
    for x in sorted({finger.x for finger in net.fingers} | {feed.x for feed in net.feeds}):
        if not nodes or x - nodes[-1] > SAME_X + 1e-9:
            nodes.append(x)

    def node(x):
        return min(range(len(nodes)), key=lambda index: abs(nodes[index] - x))

    segments = [sheet * _squares(net, left, right) for left, right in zip(nodes, nodes[1:])]
    contacts = {}
    for feed in net.feeds:
        contacts[node(feed.x)] = contacts.get(node(feed.x), 0) + feed.contacts
    return Ladder(nodes, segments, contacts, {finger: node(finger.x) for finger in net.fingers})


# matching to the extracted netlist

def signature(groups):
    return tuple(sorted((kind, len(members)) for (kind, _), members in groups.items()))


def _describe(groups):
    return ", ".join(f"{count} {kind.upper()}" for kind, count in signature(groups))


def finger_groups(net):
    groups = {}
    for finger in net.fingers:
        groups.setdefault((finger.kind, finger.channel), []).append(finger)
    return groups


def gate_nodes(elements):
    """Devices of each gate net, grouped by type and the pair of nets of drain and source, in netlist order,
    under the gate piece that holds the most of them.

    Magic cuts a poly net that several contacts feed into pieces joined by resistors of a few milliohms, so the
    pieces of one net are taken together.
    """
    nets, pieces = {}, {}
    for element in elements:
        if element.kind != "device":
            continue
        kind = KINDS.get(element.model.lower())
        if kind is None:
            raise GatePolyError(f"line {element.line}: {element.name} is a {element.model}, "
                                f"not a thick-oxide MOS of the kit")
        drain, gate, source = element.nodes[:3]
        channel = tuple(sorted((base(drain).lower(), base(source).lower())))
        net = base(gate).lower()
        nets.setdefault(net, {}).setdefault((kind, channel), []).append(element)
        counts = pieces.setdefault(net, {})
        counts[gate] = counts.get(gate, 0) + 1
    return {max(pieces[net], key=lambda piece: (pieces[net][piece], -list(pieces[net]).index(piece))): groups
            for net, groups in nets.items()}


def match(nets, elements):
    """(poly net, gate node, {device name: finger}) for each poly net."""
    waiting = gate_nodes(elements)
    matched = []
    for net in nets:
        drawn = finger_groups(net)
        found = [node for node, groups in waiting.items() if signature(groups) == signature(drawn)]
        if not found:
            others = "; ".join(f"{node}: {_describe(groups)}" for node, groups in waiting.items()) or "none"
            raise GatePolyError(f"{net.where} holds groups of {_describe(drawn)} fingers, which match no gate node "
                                f"of the netlist (gate nodes left: {others})")
        if len(found) > 1:
            raise GatePolyError(f"{net.where} holds groups of {_describe(drawn)} fingers, which match the gate "
                                f"nodes {' and '.join(found)} alike")
        node = found[0]
        groups = waiting.pop(node)
        assigned = {}
        for kind, count in sorted(set(signature(drawn))):
            sides = [[members for (group_kind, _), members in source.items()
                      if group_kind == kind and len(members) == count] for source in (drawn, groups)]
            if len(sides[0]) > 1:
                raise GatePolyError(f"{net.where} on gate node {node} holds {len(sides[0])} groups of {count} "
                                    f"{kind.upper()} fingers, which the netlist can't tell apart")
            for device, finger in zip(sides[1][0], sides[0][0]):
                assigned[device.name] = finger
        matched.append((net, node, assigned))
    if waiting:
        node = next(iter(waiting))
        raise GatePolyError(f"the gate node {node} of the netlist ({_describe(waiting[node])}) has no poly net "
                            f"in the layout")
    return matched


# netlist with ladders

@dataclass
class Plan:
    cell: str
    ports: list
    texts: dict
    probes: dict
    copies: dict
    rows: list


def plan(text, cell, nets, sheet, contact):
    """Both netlists of the bench, the output gates to probe in each, and the report's rows."""
    ports, elements = read_subckt(text, cell)
    if sorted(ports) != sorted(PORT_NODES):
        raise GatePolyError(f".subckt {cell} has the ports {' '.join(ports)}; the bench drives "
                            f"{' '.join(PORT_NODES)}")
    matched = match(nets, elements)
    fresh = fresh_names(cell, elements, "ladders")

    gates, extra, rows = {}, ["* gate poly ladders"], []
    count = 0
    for net, node, assigned in matched:
        rungs = ladder(net, sheet)
        rows.append((net, node, rungs))
        if len(rungs.nodes) == 1:
            continue
        names = [fresh(f"{base(node)}__gp{index}", "node") for index in range(1, len(rungs.nodes) + 1)]
        for index, ohms in enumerate(rungs.segments):
            count += 1
            extra.append(f"{fresh(f'Rgp{count}', 'element')} {names[index]} {names[index + 1]} {ohms:.6g}")
        for index, contacts in sorted(rungs.feeds.items()):
            count += 1
            extra.append(f"{fresh(f'Rgp{count}', 'element')} {node} {names[index]} {contact / contacts:.6g}")
        for device, finger in assigned.items():
            gates[device] = names[rungs.fingers[finger]]

    # output stage
    probes = {variant: {"pmos": [], "nmos": []} for variant in VARIANTS}
    copies = {}
    for element in elements:
        if element.kind != "device" or OUTPUT.lower() not in {base(element.nodes[0]).lower(),
                                                              base(element.nodes[2]).lower()}:
            continue
        kind = KINDS[element.model.lower()]
        for variant, gate in (("poly", gates.get(element.name, element.nodes[1])), ("extracted", element.nodes[1])):
            if gate not in probes[variant][kind]:
                probes[variant][kind].append(gate)
        copies.setdefault(kind, command_bench.finger_copy(element))
    for kind in ("pmos", "nmos"):
        if kind not in copies:
            raise GatePolyError(f".subckt {cell} has no {kind.upper()} device on its output {OUTPUT}")

    nodes = {element.name: (element.nodes[0], gates[element.name], *element.nodes[2:])
             for element in elements if element.name in gates}
    texts = {"poly": command_bench.rewrite(text, cell, elements, nodes, extra), "extracted": text}
    return Plan(cell, ports, texts, probes, copies, rows)


# decks and measurement

def _columns(nodes):
    return [f"v(xdut.{node})" for node in nodes]


def deck(plan, variant, header, netlist):
    """The paper's bench, as benches/dead_time.sp, on one of the two netlists."""
    what = "with the gate poly ladders" if variant == "poly" else "on the netlist as extracted"
    probes = plan.probes[variant]
    # a finger column of the tapered buffer carries a PMOS and an NMOS gate on one node
    columns = ["v(a)", "v(y)", "i(vsupply)", *_columns(probes["pmos"] + probes["nmos"])]
    return command_bench.deck(f"gate-poly bench of {plan.cell} {what}, 100 MHz with 0.5 ns input edges into 1 pF",
                              header, netlist, command_bench.paper_circuit(plan.cell, plan.ports), plan.copies,
                              variant, columns)


def worst_pair(table, vdd, vtn, vtp, start, stop, pmos, nmos):
    """Dead time of the output rising and of the output falling, in s, between the PMOS and the NMOS output
    finger that come closest; negative where they overlap. pmos and nmos name the gate columns."""
    if not pmos or not nmos:
        raise MeasurementError("the output needs at least one PMOS and one NMOS gate to measure")
    time_scale = column(table, "time")
    covers(time_scale, start, stop)
    rising, falling = dead_time.input_edges(time_scale, column(table, "v(a)"), vdd, start, stop)
    gates = {name: column(table, name) for name in pmos + nmos}

    def edges(names, level, direction, begin, end):
        return [crossing(time_scale, gates[name], level, direction, begin, end, name) for name in names]

    # output rising: the last NMOS finger off, then the first PMOS finger on
    nmos_off = max(edges(nmos, vtn, "fall", rising, falling))
    pmos_on = min(edges(pmos, vdd - vtp, "fall", rising, falling))

    # output falling: the last PMOS finger off, then the first NMOS finger on
    pmos_off = max(edges(pmos, vdd - vtp, "rise", falling, stop))
    nmos_on = min(edges(nmos, vtn, "rise", falling, stop))
    return pmos_on - nmos_off, nmos_on - pmos_off


def measure(folder, variant, vdd, probes):
    folder = Path(folder)
    vtn, vtp = dead_time.thresholds(dead_time.read_table(folder / f"{variant}_thresholds.txt"), vdd)
    wave = dead_time.read_table(folder / f"{variant}_wave.txt")
    start, stop = dead_time.CYCLE_START, dead_time.CYCLE_STOP
    rise, fall = worst_pair(wave, vdd, vtn, vtp, start, stop, _columns(probes["pmos"]), _columns(probes["nmos"]))
    delay_rise, delay_fall = dead_time.delays(wave, vdd, start, stop, {"a": "v(a)", "y": "v(y)"})
    power = average_power(wave, vdd, start, stop)
    prefix = "" if variant == "poly" else "extracted_"
    return {
        f"{prefix}rise_ns": rise * 1e9,
        f"{prefix}fall_ns": fall * 1e9,
        f"{prefix}delay_rise_ns": delay_rise * 1e9,
        f"{prefix}delay_fall_ns": delay_fall * 1e9,
        f"{prefix}power_mw": power * 1e3,
        f"{prefix}pdp_pj": power * (delay_rise + delay_fall) / 2 * 1e12,
    }


def report(plan, sheet, contact):
    lines = [
        f"Gate poly of {plan.cell}",
        f"GatPoly {sheet:g} ohm per square and {contact:g} ohm per contact, from the kit's typical interconnect "
        f"technology file.",
        "",
        f"{'net':<8}{'gate node':<20}{'fingers':>8}{'bar ohm':>10}{'to feed ohm':>13}  feeds (x um: contacts)",
    ]
    for net, node, rungs in plan.rows:
        feeds = ", ".join(f"{feed.x:.3f}: {feed.contacts}" for feed in net.feeds)
        note = "  left as extracted, one node" if len(rungs.nodes) == 1 else ""
        lines.append(f"{base(node):<8}{node:<20}{len(net.fingers):>8}{rungs.total:>10.1f}"
                     f"{rungs.worst_finger():>13.1f}  {feeds}{note}")
    return "\n".join(lines) + "\n"


def run(cell, gds, netlist, header, folder, vdd, itf=None):
    """Every figure of one corner, with and without the ladders; the report and the decks go to folder."""
    sheet, contact = interconnect(itf)
    netlist, header = command_bench.inputs(netlist, header)
    bench = plan(netlist.read_text(), cell, drawn_nets(gds, cell), sheet, contact)

    folder = spice.prepare(folder)
    (folder / REPORT).write_text(report(bench, sheet, contact))
    environment = spice.environment()
    figures, seconds = {}, []
    for variant in VARIANTS:
        cells = folder / f"{variant}_cells.spice"
        cells.write_text(bench.texts[variant])
        path = folder / f"{variant}.sp"
        path.write_text(deck(bench, variant, header, cells.name))
        started = time.monotonic()
        _, cpu = spice.run(path, folder, environment)
        seconds.append(f"{variant} {cpu:.1f} CPU, {time.monotonic() - started:.1f} wall")
    for variant in VARIANTS:
        figures |= measure(folder, variant, vdd, bench.probes[variant])
    for edge in ("rise", "fall"):
        figures[f"delay_{edge}_shift_ns"] = figures[f"delay_{edge}_ns"] - figures[f"extracted_delay_{edge}_ns"]
    with open(folder / REPORT, "a") as handle:
        handle.write(f"\nngspice seconds: {'; '.join(seconds)}\n")
    return figures


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="tehvrow.gate_poly",
        description="dead times and delays of a cell with its gate poly as drawn and as extracted; a signoff "
                    "command bench, which reads SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_VDD")
    command_bench.add_options(parser)
    parser.add_argument("--gds", type=Path, help="the cell's layout, build/gds/CELL.gds by default")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    corner = args.corner or environment.get("SIGNOFF_CORNER", "").strip()
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"

    def compute():
        run_settings = command_bench.settings(args, environment)
        return run(args.cell, gds, run_settings.netlist, run_settings.header, run_settings.folder, run_settings.vdd)

    return command_bench.print_figures(f"gate poly of {args.cell}" + (f" at {corner}" if corner else ""), compute,
                                       (LayoutError,))


if __name__ == "__main__":
    sys.exit(main())
