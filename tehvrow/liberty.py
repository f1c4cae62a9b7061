import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import function

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


# writing

def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def quoted(text):
    return f'"{text}"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def attribute(self, name, value):
        self.lines.append(f"{'  ' * self.depth}{name} : {value};")

    def complex(self, name, *values):
        self.lines.append(f"{'  ' * self.depth}{name} ({', '.join(values)});")

    def open(self, kind, name=""):
        self.lines.append(f"{'  ' * self.depth}{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append(f"{'  ' * self.depth}}}")

    def table(self, kind, template, slews, loads, values):
        self.open(kind, template)
        self.complex("index_1", quoted(row(slews)))
        self.complex("index_2", quoted(row(loads)))
        indent = "  " * (self.depth + 1)
        body = [f'{indent}"{row(line)}"' for line in values]
        self.lines.append(f"{'  ' * self.depth}values ( \\")
        self.lines.append(", \\\n".join(body) + " \\")
        self.lines.append(f"{'  ' * self.depth});")
        self.close()


def _supplies(out):
    out.open("pg_pin", "VDD")
    out.attribute("pg_type", "primary_power")
    out.attribute("voltage_name", "VDD")
    out.close()
    out.open("pg_pin", "VSS")
    out.attribute("pg_type", "primary_ground")
    out.attribute("voltage_name", "VSS")
    out.close()


def _physical(out, cell, area):
    out.open("cell", cell.name)
    out.attribute("area", number(area))
    out.attribute("cell_footprint", quoted(cell.footprint))
    out.attribute("cell_leakage_power", "0")
    out.attribute("dont_touch", "true")
    out.attribute("dont_use", "true")
    if cell.kind == "fill":
        out.attribute("is_filler_cell", "true")
    _supplies(out)
    out.close()


def _checked(cell, data):
    """The characterisation of a cell, refused unless it holds every part the writer needs."""
    where = f"the characterisation of {cell.name}"
    missing = [key for key in ("slews", "loads", "leakage", "pins", "arcs") if key not in data]
    if missing:
        raise LibertyError(f"{where} has no {missing[0]}")
    if data["slews"] != cell.slews or data["loads"] != cell.loads:
        raise LibertyError(f"{cell.name}: the characterisation's grid differs from the cell's; characterise again")
    if not data["leakage"]:
        raise LibertyError(f"{where} has no leakage state")
    states = sorted(function.when(levels) for levels in function.states(cell.inputs))
    given = sorted((entry.get("when") for entry in data["leakage"]), key=str)
    if given != states:
        raise LibertyError(f"{where} holds the leakage states {given}, but the inputs give {states}")
    for pin in cell.inputs:
        if pin not in data["pins"]:
            raise LibertyError(f"{where} has no capacitance of input {pin}")
    stray = sorted(set(data["pins"]) - set(cell.inputs))
    if stray:
        raise LibertyError(f"{where} has a capacitance of {stray[0]}, which is no input")
    wanted = sorted((output, arc.input, arc.sense) for output in cell.outputs
                    for arc in function.arcs(function.parse(cell.functions[output]), cell.inputs))
    found = sorted((arc.get("output"), arc.get("input"), arc.get("sense")) for arc in data["arcs"])
    if found != wanted:
        raise LibertyError(f"{where} holds the arcs {found}, but the functions give {wanted}")
    for arc in data["arcs"]:
        for kind in TABLES + ENERGIES:
            values = arc.get(kind)
            if (not isinstance(values, list) or len(values) != len(cell.slews)
                    or any(len(line) != len(cell.loads) for line in values)):
                raise LibertyError(f"{where}: {arc['input']} to {arc['output']} has no {kind} table "
                                   f"of {len(cell.slews)} by {len(cell.loads)}")
    return data


def _logic(out, cell, area, data):
    data = _checked(cell, data)
    slews, loads = data["slews"], data["loads"]
    delay, energy = f"{cell.name}_delay", f"{cell.name}_energy"
    leakage = data["leakage"]
    out.open("cell", cell.name)
    out.attribute("area", number(area))
    out.attribute("cell_footprint", quoted(cell.footprint))
    out.attribute("cell_leakage_power", number(sum(entry["power"] for entry in leakage) / len(leakage)))
    for entry in leakage:
        out.open("leakage_power")
        if entry["when"]:
            out.attribute("when", quoted(entry["when"]))
        out.attribute("value", number(entry["power"]))
        out.attribute("related_pg_pin", "VDD")
        out.close()
    _supplies(out)

    for name, direction in cell.pins:
        if name in cell_sources.POWER:
            continue
        out.open("pin", name)
        out.attribute("direction", direction.lower())
        out.attribute("related_power_pin", "VDD")
        out.attribute("related_ground_pin", "VSS")
        if direction == "INPUT":
            pin = data["pins"][name]
            rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
            out.attribute("capacitance", number((rise + fall) / 2))
            out.attribute("rise_capacitance", number(rise))
            out.complex("rise_capacitance_range", *map(number, pin["rise_capacitance_range"]))
            out.attribute("fall_capacitance", number(fall))
            out.complex("fall_capacitance_range", *map(number, pin["fall_capacitance_range"]))
            out.attribute("max_transition", number(slews[-1]))
        else:
            out.attribute("function", quoted(cell.functions[name]))
            out.attribute("max_capacitance", number(loads[-1]))
            out.attribute("min_capacitance", number(loads[0]))
            arcs = [arc for arc in data["arcs"] if arc["output"] == name]
            for arc in arcs:
                out.open("timing")
                out.attribute("related_pin", quoted(arc["input"]))
                out.attribute("timing_sense", arc["sense"])
                out.attribute("timing_type", "combinational")
                for kind in TABLES:
                    out.table(kind, delay, slews, loads, arc[kind])
                out.close()
            for arc in arcs:
                out.open("internal_power")
                out.attribute("related_pin", quoted(arc["input"]))
                out.attribute("related_pg_pin", "VDD")
                for kind in ENERGIES:
                    out.table(kind, energy, slews, loads, arc[kind])
                out.close()
        out.close()
    out.close()


def library(corner, cells, areas, characterised, thresholds, name="tehvrow"):
    """The Liberty text of one corner."""
    out = Writer()
    out.open("library", f"{name}_{corner.name}")
    out.attribute("comment", quoted("tehvrow 3.3 V cells on sg13_hv_nmos and sg13_hv_pmos, written by "
                                    "tehvrow.liberty from the characterisation of their extracted netlists"))
    out.attribute("delay_model", "table_lookup")
    out.complex("capacitive_load_unit", "1", "pf")
    out.attribute("current_unit", quoted("1uA"))
    out.attribute("leakage_power_unit", quoted("1nW"))
    out.attribute("pulling_resistance_unit", quoted("1kohm"))
    out.attribute("time_unit", quoted("1ns"))
    out.attribute("voltage_unit", quoted("1V"))
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("in_place_swap_mode", "match_footprint")
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", number(thresholds["delay"] * 100))
        out.attribute(f"output_threshold_pct_{edge}", number(thresholds["delay"] * 100))
        out.attribute(f"slew_lower_threshold_pct_{edge}", number(thresholds["slew_low"] * 100))
        out.attribute(f"slew_upper_threshold_pct_{edge}", number(thresholds["slew_high"] * 100))
    out.attribute("slew_derate_from_library", "1")
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", number(corner.temperature))
    out.attribute("nom_voltage", number(corner.vdd))
    out.complex("voltage_map", "VDD", number(corner.vdd))
    out.complex("voltage_map", "VSS", "0")
    out.open("operating_conditions", corner.name)
    out.attribute("process", "1")
    out.attribute("temperature", number(corner.temperature))
    out.attribute("voltage", number(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", corner.name)

    # a cell with no input, such as a tie cell, has no table
    for cell in cells:
        if cell.kind != "logic" or not cell.inputs:
            continue
        for kind, variable in (("lu_table_template", "input_net_transition"),
                               ("power_lut_template", "input_transition_time")):
            out.open(kind, f"{cell.name}_{'delay' if kind == 'lu_table_template' else 'energy'}")
            out.attribute("variable_1", variable)
            out.attribute("variable_2", "total_output_net_capacitance")
            out.complex("index_1", quoted(row(cell.slews)))
            out.complex("index_2", quoted(row(cell.loads)))
            out.close()

    for cell in cells:
        if cell.kind == "logic":
            if cell.name not in characterised:
                raise LibertyError(f"{cell.name} has no characterisation at {corner.name}")
            _logic(out, cell, areas[cell.name], characterised[cell.name])
        else:
            _physical(out, cell, areas[cell.name])
    out.close()
    return "\n".join(out.lines) + "\n"


def read_characterisation(path, corner):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"cannot read the characterisation {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("cells"), dict):
        raise LibertyError(f"{path} is not a characterisation: it needs a corner and a table of cells")
    recorded = document.get("corner", {})
    expected = {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                "temperature": corner.temperature}
    if recorded != expected:
        raise LibertyError(f"{path} was made for corner {recorded}, not {expected}")
    return document["cells"]


def write(names, characterised, lef, out, config=corner_table.CONFIGURATION, name="tehvrow"):
    corners = corner_table.load(config)
    cells = [cell_sources.load(name) for name in names]
    areas = {}
    for cell in cells:
        width, height = cell_sources.lef_size(Path(lef) / f"{cell.name}.lef")
        areas[cell.name] = round(width * height, 6)
    thresholds = cell_sources.settings()["thresholds"]
    texts = {}
    for corner in corners:
        data = read_characterisation(Path(characterised) / f"tehvrow_{corner.name}.json", corner)
        texts[corner.name] = library(corner, cells, areas, data, thresholds, name)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner_name, text in texts.items():
        (out / f"{name}_{corner_name}.lib").write_text(text)
    return [out / f"{name}_{corner_name}.lib" for corner_name in texts]


# reading

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {label}, not one")
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {name}")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.kind} ({self.name}): {name} is {self.attributes[name]!r}, "
                               f"not a number") from None


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = found.group(0)
        position = found.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append((token, text.count("\n", 0, found.start()) + 1))
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty file."""
    tokens = _tokens(text)
    at = 0

    def expect(symbol):
        nonlocal at
        if at >= len(tokens):
            raise LibertyError(f"the file ends where {symbol!r} is expected")
        if tokens[at][0] != symbol:
            raise LibertyError(f"line {tokens[at][1]}: {tokens[at][0]!r} where {symbol!r} is expected")
        at += 1

    def arguments():
        nonlocal at
        expect("(")
        values = []
        while at < len(tokens) and tokens[at][0] != ")":
            if tokens[at][0] != ",":
                values.append(_unquote(tokens[at][0]))
            at += 1
        expect(")")
        return values

    def group(kind, args):
        nonlocal at
        node = Group(kind, ", ".join(args))
        opened = tokens[at][1] if at < len(tokens) else tokens[-1][1]
        expect("{")
        while True:
            if at >= len(tokens):
                raise LibertyError(f"line {opened}: group {kind} ({node.name}) is not closed")
            token, line = tokens[at]
            if token == "}":
                at += 1
                return node
            if token in "(){}:;,":
                raise LibertyError(f"line {line}: {token!r} where an attribute or group name is expected")
            at += 1
            if at < len(tokens) and tokens[at][0] == ":":
                at += 1
                if at >= len(tokens):
                    raise LibertyError(f"line {line}: attribute {token} has no value")
                value = _unquote(tokens[at][0])
                at += 1
                expect(";")
                node.attributes[token] = value
            elif at < len(tokens) and tokens[at][0] == "(":
                args = arguments()
                if at < len(tokens) and tokens[at][0] == "{":
                    node.groups.append(group(token, args))
                else:
                    expect(";")
                    node.complex.setdefault(token, []).append(args)
            else:
                raise LibertyError(f"line {line}: {token} is neither an attribute nor a group")

    if len(tokens) < 2:
        raise LibertyError("the file holds no library group")
    kind, line = tokens[0]
    if kind != "library":
        raise LibertyError(f"line {line}: the top group is {kind}, not library")
    at = 1
    top = group(kind, arguments())
    if at != len(tokens):
        raise LibertyError(f"line {tokens[at][1]}: text after the library group")
    return top


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def floats(text, where):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def table(group):
    """(index_1, index_2, rows) of a table group."""
    where = f"{group.kind} ({group.name})"
    try:
        first = floats(group.complex["index_1"][0][0], where)
        second = floats(group.complex["index_2"][0][0], where)
        rows = [floats(line, where) for line in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{where} lacks index_1, index_2 or values") from None
    if len(rows) != len(first) or any(len(line) != len(second) for line in rows):
        raise LibertyError(f"{where}: values are not {len(first)} by {len(second)}")
    return first, second, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.liberty", description="Liberty files from the characterisation")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--characterised", default="build/characterise")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--release", metavar="CONFIG",
                        help="a release's signoff configuration, whose [library] cells are written instead")
    parser.add_argument("--name", default="tehvrow", help="the library's name, ahead of each corner's")
    parser.add_argument("--out", default="build/views/lib")
    args = parser.parse_args(argv)
    try:
        cells = corner_table.library_cells(args.release) if args.release else args.cells
        if not cells or (args.release and args.cells):
            raise LibertyError("name the cells, or a release's configuration with --release, not both")
        for path in write(cells, args.characterised, args.lef, args.out, args.config, args.name):
            print(f"liberty: {path}")
    except (LibertyError, cell_sources.CellError, corner_table.CornerError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
