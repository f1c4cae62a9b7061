"""The routed block's DEF and structural netlist.

Components and rows are read line by line here, because klayout.db's DEF reader gives neither the
ROW statements nor a component's placement status. The power grid's straps and vias, which it
does give with their nets, are read through it.
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tehvrow import cells as library
from tehvrow import template as template_table

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "views" / "lef"

# prefixes of the instances that the flow adds: tap columns and gap fill
TAP_PREFIX = "TAP_"
FILL_PREFIX = "FILLER_"
PLACED = ("PLACED", "FIRM", "FIXED")


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass
class Design:
    name: str
    dbu: int
    rows: list = field(default_factory=list)
    components: list = field(default_factory=list)


COMPONENT = re.compile(
    r"^-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\w+)?\s+\+\s+(PLACED|FIRM|FIXED|UNPLACED|COVER)"
    r"(?:\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+))?\s*;$")
ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\w+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;$")


def _text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise BlockError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BlockError(f"the {what} {path} is not a text file") from None


def read_def(path):
    text = _text(path, "DEF")
    design = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not design or not units:
        raise BlockError(f"{path} has no DESIGN or no UNITS line")
    result = Design(design.group(1), int(units.group(1)))

    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("ROW "):
            found = ROW.match(line.strip())
            if not found:
                raise BlockError(f"{path}:{number}: unreadable ROW: {line.strip()}")
            name, site, x, y, orient, sites, step = found.groups()
            result.rows.append(Row(name, site, int(x), int(y), orient, int(sites), int(step)))

    section = re.search(r"^COMPONENTS\s+(\d+)\s*;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError(f"{path} has no COMPONENTS section")
    statements = " ".join(section.group(2).split()).split(";")
    for statement in statements:
        statement = statement.strip()
        if not statement:
            continue
        found = COMPONENT.match(statement + " ;")
        if not found:
            raise BlockError(f"{path}: unreadable component: {statement[:80]}")
        name, master, status, x, y, orient = found.groups()
        if status in PLACED and x is None:
            raise BlockError(f"{path}: component {name} is {status} without a location")
        if any(c.name == name for c in result.components):
            raise BlockError(f"{path}: component {name} appears twice")
        result.components.append(Component(name, master, status, int(x or 0), int(y or 0), orient or ""))
    if len(result.components) != int(section.group(1)):
        raise BlockError(f"{path} declares {section.group(1)} components and lists {len(result.components)}")
    if not result.rows:
        raise BlockError(f"{path} has no ROW")
    return result


@dataclass
class PowerGrid:
    dbu: int
    straps: dict        # net: [(left, right)] of its vertical straps on STRAP_LAYER
    vias: list          # (net, x, y) of each Via1 stack under a strap


STRAP_LAYER = "Metal4"
CUT = "Via1"


def power_grid(path):
    """The straps of each special net and the Via1 stacks under them, in units of 1/dbu um."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no DEF {path}")
    config = db.LEFDEFReaderConfiguration()
    config.net_property_name = "net"
    config.produce_special_routing = True
    config.produce_via_geometry = True
    for kind in ("routing", "cell_outlines", "placement_blockages", "regions", "pins", "obstructions",
                 "blockages", "labels"):
        setattr(config, f"produce_{kind}", False)
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise BlockError(f"cannot read the DEF {path}: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise BlockError(f"{path} holds no design")
    scale = round(1 / layout.dbu)

    straps = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).name != STRAP_LAYER:
            continue
        for shape in top.shapes(index).each():
            net = shape.property("net")
            box = shape.bbox()
            if net is None or box.height() <= box.width():
                continue
            straps.setdefault(net, []).append((box.left, box.right))
    if not straps:
        raise BlockError(f"{path} has no special net with a strap on {STRAP_LAYER}")

    vias = []
    for instance in top.each_inst():
        cell = instance.cell
        if not any(layout.get_info(index).name == CUT and not cell.shapes(index).is_empty()
                   for index in layout.layer_indexes()):
            continue
        x, y = instance.trans.disp.x, instance.trans.disp.y
        nets = [net for net, spans in straps.items() if any(left <= x <= right for left, right in spans)]
        if len(nets) != 1:
            raise BlockError(f"{path}: the {CUT} stack at ({x} {y}) stands under {len(nets)} straps")
        vias.append((nets[0], x, y))
    return PowerGrid(scale, {net: sorted(spans) for net, spans in sorted(straps.items())}, sorted(vias))


INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(")


def read_netlist(path):
    text = _text(path, "netlist")
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1 or not re.search(r"^\s*endmodule\b", text, re.M):
        raise BlockError(f"{path} must hold exactly one module")
    instances = {}
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("module", "input", "output", "inout", "wire",
                                                     "endmodule"):
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise BlockError(f"{path}: unreadable statement: {statement[:80]}")
        master, name = found.groups()
        if name in instances:
            raise BlockError(f"{path}: instance {name} appears twice")
        instances[name] = master
    if not instances:
        raise BlockError(f"{path} instantiates nothing")
    return modules[0], instances


def widths(masters, lef=LEF, dbu=1000):
    found = {}
    for master in sorted(set(masters)):
        try:
            width, _ = library.lef_size(Path(lef) / f"{master}.lef")
        except library.CellError as error:
            raise BlockError(str(error)) from None
        found[master] = round(width * dbu)
    return found


def compare(netlist, design, tap, fills):
    """What differs between the netlist and the block, as sentences; empty when they agree."""
    problems = []
    placed = {c.name: c for c in design.components}
    for name, master in sorted(netlist.items()):
        component = placed.get(name)
        if component is None:
            problems.append(f"{name} ({master}) of the netlist is not in the block")
        elif component.master != master:
            problems.append(f"{name} is {component.master} in the block and {master} in the netlist")
    for name, component in sorted(placed.items()):
        if component.status not in PLACED:
            problems.append(f"{name} is not placed")
        if name in netlist:
            continue
        if name.startswith(TAP_PREFIX) and component.master == tap:
            continue
        if name.startswith(FILL_PREFIX) and component.master in fills:
            continue
        problems.append(f"{name} ({component.master}) is in the block but neither in the netlist, "
                        "nor a tap column, nor fill")
    return problems


# orientations that a row takes: its own, and the same mirrored left to right
ROW_ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S"), "S": ("S", "FS"), "FN": ("FN", "N")}


def by_row(design, width_of):
    rows = {row.y: (row, []) for row in design.rows}
    problems = []
    for component in design.components:
        if component.y not in rows:
            problems.append(f"{component.name} at y {component.y} lies on no row")
            continue
        rows[component.y][1].append(component)
    for row, members in rows.values():
        members.sort(key=lambda c: c.x)
        cursor = row.x
        for component in members:
            if component.orient not in ROW_ORIENTS.get(row.orient, (row.orient,)):
                problems.append(f"{component.name} is {component.orient} in row {row.name} of {row.orient}")
            if component.x > cursor:
                problems.append(f"gap of {component.x - cursor} in row {row.name} before {component.name}")
            elif component.x < row.x:
                problems.append(f"{component.name} starts before row {row.name}")
            elif component.x < cursor:
                problems.append(f"{component.name} overlaps its left neighbour in row {row.name}")
            cursor = max(cursor, component.x + width_of[component.master])
        end = row.x + row.sites * row.step
        if cursor != end:
            problems.append(f"row {row.name} is covered to {cursor}, not to its end at {end}")
    return [(row, members) for row, members in rows.values()], problems


def flips(design):
    seen = {}
    for component in design.components:
        seen.setdefault(component.master, set()).add(component.orient)
    return seen


def neighbours(rows, width_of):
    pairs = set()
    for row, members in rows:
        for left, right in zip(members, members[1:]):
            if left.x + width_of[left.master] == right.x:
                pairs.add((left.master, right.master, row.orient))
    return pairs


def absent(design, masters):
    """The masters of which the block holds no instance."""
    return sorted(set(masters) - {component.master for component in design.components})


def possible(left, right, width_of, tap, gap):
    """Whether two masters can stand side by side in a row with tap columns: a tap on either side,
    or both together no wider than the gap between two columns (widths and gap in DEF units)."""
    return tap in (left, right) or width_of[left] + width_of[right] <= gap


def kind(master):
    try:
        return library.load(master).kind
    except library.CellError as error:
        raise BlockError(f"{master} is not a cell of the library: {error}") from None


def check(netlist_path, def_path, lef=LEF):
    t = template_table.load()
    module, netlist = read_netlist(netlist_path)
    design = read_def(def_path)
    if design.name != module:
        raise BlockError(f"the block is {design.name} and the netlist's module is {module}")
    masters = sorted({c.master for c in design.components} | set(netlist.values()))
    fills = {m for m in masters if kind(m) == "fill"}
    width_of = widths(masters, lef, design.dbu)
    problems = compare(netlist, design, t.tap_cell, fills)
    rows, row_problems = by_row(design, width_of)
    problems += row_problems

    orients = sorted({row.orient for row in design.rows})
    masters = sorted(set(netlist.values()))
    for master, seen in sorted(flips(design).items()):
        if master in masters and set(orients) - seen:
            problems.append(f"{master} is never placed {', '.join(sorted(set(orients) - seen))}")
    # a pair wider than the gap between tap columns can't stand side by side; signoff's abutment
    # check still judges it, in every flip, outside the block
    gap = round(t.tap_gap * design.dbu)
    pairs = neighbours(rows, width_of)
    for orient in orients:
        for left in masters:
            for right in masters:
                if not possible(left, right, width_of, t.tap_cell, gap):
                    continue
                if (left, right, orient) not in pairs:
                    problems.append(f"{left} never stands left of {right} in a row of {orient}")
    return design, netlist, width_of, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tehvrow.block")
    parser.add_argument("netlist")
    parser.add_argument("def_file")
    parser.add_argument("--lef", default=str(LEF))
    args = parser.parse_args(argv)
    try:
        design, netlist, width_of, problems = check(args.netlist, args.def_file, args.lef)
    except (BlockError, template_table.TemplateError, library.CellError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 2

    counts = {}
    for component in design.components:
        counts[component.master] = counts.get(component.master, 0) + 1
    for master in sorted(counts):
        in_netlist = sum(1 for m in netlist.values() if m == master)
        print(f"{master}: {counts[master]} in the block, {in_netlist} of them from the netlist")
    print(f"{design.name}: {len(design.components)} instances, {len(netlist)} in the netlist")

    # utilisation as signoff counts it: cells and taps over the core, fill left out
    fills = {m for m in counts if kind(m) == "fill"}
    height = round(template_table.load().height * design.dbu)
    core = sum(row.sites * row.step * height for row in design.rows)
    used = sum(width_of[c.master] * height for c in design.components if c.master not in fills)
    print(f"core {core / design.dbu ** 2:.2f} um2, cells and taps {used / design.dbu ** 2:.2f} um2, "
          f"utilisation {100 * used / core:.1f} %")
    for problem in problems:
        print(f"block: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
