import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from tehvrow import template as template_table

ROOT = template_table.ROOT
TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
OUT = ROOT / "build" / "pin_access" / "pin_access.tsv"

CUT = "Via1"
METAL = "Metal1"
SIGNAL = {"SIGNAL", "CLOCK", "ANALOG"}
SUPPLY = {"POWER", "GROUND"}
UNITS = 1000

TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|"')


class PinAccessError(ValueError):
    pass


@dataclass(frozen=True)
class Tech:
    units: int
    grid: int
    vias: dict


@dataclass
class Pin:
    name: str
    use: str
    rects: list = field(default_factory=list)

    @property
    def signal(self):
        return self.use not in SUPPLY


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: list
    where: str


# tokens
class Tokens:
    def __init__(self, path, text, units):
        self.path = path
        self.units = units
        self.items = []
        self.lines = 0
        for number, line in enumerate(text.splitlines(), 1):
            self.lines = number
            for match in TOKEN.finditer(line):
                word = match.group()
                if word.startswith("#"):
                    break
                if word == '"':
                    raise self.error(number, "unterminated string")
                self.items.append((word, number))
        self.position = 0

    def error(self, line, message):
        return PinAccessError(f"{self.path}:{line}: {message}")

    def done(self):
        return self.position >= len(self.items)

    def peek(self):
        return self.items[self.position] if not self.done() else (None, self.lines)

    def next(self, inside):
        if self.done():
            raise self.error(self.lines, f"unexpected end of file inside {inside}")
        item = self.items[self.position]
        self.position += 1
        return item

    def statement(self, inside):
        """Words up to the closing semicolon."""
        words = []
        while True:
            word, _ = self.next(inside)
            if word == ";":
                return words
            words.append(word)

    def skip_block(self, keyword, name, line):
        """Everything up to END NAME, for blocks this reader has no use for."""
        inside = f"{keyword} {name} of line {line}"
        while True:
            word, _ = self.next(inside)
            if word.upper() == "END" and not self.done() and self.peek()[0].upper() == name.upper():
                self.position += 1
                return

    def close(self, name, inside, line):
        word, at = self.next(inside)
        if word != name:
            raise self.error(at, f"found END {word}, but {inside} needs END {name}")

    def number(self, word, line):
        try:
            value = Decimal(word)
        except InvalidOperation:
            raise self.error(line, f"{word!r} is not a number") from None
        if not value.is_finite():
            raise self.error(line, f"{word!r} is not a number")
        scaled = value * self.units
        if scaled != scaled.to_integral_value():
            raise self.error(line, f"{word} is off the database grid of 1/{self.units} um")
        return int(scaled)

    def rect(self, words, line):
        if len(words) >= 2 and words[0].upper() == "MASK":
            words = words[2:]
        if len(words) != 4:
            raise self.error(line, f"RECT needs four numbers, not {' '.join(words) or 'none'}")
        x1, y1, x2, y2 = (self.number(word, line) for word in words)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise PinAccessError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PinAccessError(f"the {what} {path} is not a text file") from None


def _shapes(tokens, inside, keep=None, name=None):
    """Layers named and RECTs on layer KEEP of a PORT, OBS or VIA, up to its END (END NAME for a VIA)."""
    layers = set()
    rects = []
    layer = None
    while True:
        word, line = tokens.next(inside)
        key = word.upper()
        if key == "END":
            if name is not None:
                tokens.close(name, inside, line)
            return layers, rects
        if key in ("PIN", "MACRO", "PORT", "OBS"):
            raise tokens.error(line, f"{key} inside {inside}, which has no END")
        words = tokens.statement(inside)
        if key == "LAYER":
            if not words:
                raise tokens.error(line, "LAYER without a name")
            layer = words[0]
            layers.add(layer)
        elif key == "RECT":
            if layer is None:
                raise tokens.error(line, f"RECT before any LAYER in {inside}")
            rect = tokens.rect(words, line)
            if layer == keep:
                rects.append(rect)
        elif key in ("POLYGON", "PATH") and layer == keep and keep is not None:
            raise tokens.error(line, f"{key} on {keep} in {inside}; only RECTs are read")


# tech LEF
def _via(tokens, name, line):
    layers, metal = _shapes(tokens, f"VIA {name} of line {line}", METAL, name)
    return CUT in layers, metal


def _units(tokens, line):
    inside = f"UNITS of line {line}"
    while True:
        word, at = tokens.next(inside)
        if word.upper() == "END":
            end, at = tokens.next(inside)
            if end.upper() != "UNITS":
                raise tokens.error(at, f"found END {end}, but {inside} needs END UNITS")
            return
        words = tokens.statement(inside)
        if word.upper() == "DATABASE" and words and words[0].upper() == "MICRONS":
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) <= 0:
                raise tokens.error(at, f"DATABASE MICRONS needs a whole number, not {' '.join(words[1:])}")
            tokens.units = int(words[1])


BLOCKS = {"LAYER", "VIARULE", "SITE", "NONDEFAULTRULE"}
SECTIONS = {"PROPERTYDEFINITIONS", "SPACING"}


def _read(path, what, units=UNITS):
    """Vias, manufacturing grid and macros of one LEF file."""
    tokens = Tokens(path, _read_text(path, what), units)
    found = {"grid": None, "vias": {}, "macros": []}
    while not tokens.done():
        word, line = tokens.next("the library")
        key = word.upper()
        if key == "END":
            end, at = tokens.next("END LIBRARY")
            if end.upper() != "LIBRARY":
                raise tokens.error(at, f"END {end} with no open block")
            break
        if key == "MACRO":
            name, _ = tokens.next(f"MACRO of line {line}")
            found["macros"].append(_macro(tokens, name, line))
        elif key == "VIA":
            name, _ = tokens.next(f"VIA of line {line}")
            while tokens.peek()[0] is not None and tokens.peek()[0].upper() in ("DEFAULT", "GENERATED"):
                tokens.next(f"VIA {name}")
            cut, metal = _via(tokens, name, line)
            if cut:
                if not metal:
                    raise tokens.error(line, f"VIA {name} has a {CUT} cut but no {METAL} RECT")
                found["vias"][name] = metal
        elif key in BLOCKS:
            name, _ = tokens.next(f"{key} of line {line}")
            tokens.skip_block(key, name, line)
        elif key in SECTIONS:
            tokens.skip_block(key, key, line)
        elif key == "UNITS":
            _units(tokens, line)
        elif key == "BEGINEXT":
            while tokens.next(f"BEGINEXT of line {line}")[0].upper() != "ENDEXT":
                pass
        else:
            words = tokens.statement(f"{word} of line {line}")
            if key == "MANUFACTURINGGRID":
                if len(words) != 1:
                    raise tokens.error(line, "MANUFACTURINGGRID needs one number")
                grid = tokens.number(words[0], line)
                if grid <= 0:
                    raise tokens.error(line, f"MANUFACTURINGGRID {words[0]} is not positive")
                found["grid"] = grid
    found["units"] = tokens.units
    return found


def read_tech(path):
    """The Via1 VIAs (name to Metal1 RECTs), the grid and the units of a technology LEF."""
    found = _read(path, "technology LEF")
    if not found["vias"]:
        raise PinAccessError(f"{path}: no VIA with a cut on {CUT}")
    if found["grid"] is None:
        raise PinAccessError(f"{path}: no MANUFACTURINGGRID")
    return Tech(units=found["units"], grid=found["grid"], vias=found["vias"])


# cell LEF
def _pin(tokens, name, line):
    inside = f"PIN {name} of line {line}"
    pin = Pin(name=name, use="SIGNAL")
    while True:
        word, at = tokens.next(inside)
        key = word.upper()
        if key == "END":
            tokens.close(name, inside, at)
            return pin
        if key in ("PIN", "MACRO", "OBS"):
            raise tokens.error(at, f"{key} inside {inside}, which has no END {name}")
        if key == "PORT":
            pin.rects += _shapes(tokens, f"PORT of line {at}", METAL)[1]
            continue
        words = tokens.statement(inside)
        if key == "USE":
            if len(words) != 1 or words[0].upper() not in SIGNAL | SUPPLY:
                raise tokens.error(at, f"USE {' '.join(words)} of PIN {name} is not a LEF pin use")
            pin.use = words[0].upper()


def _macro(tokens, name, line):
    inside = f"MACRO {name} of line {line}"
    size = None
    origin = (0, 0)
    pins = []
    while True:
        word, at = tokens.next(inside)
        key = word.upper()
        if key == "END":
            tokens.close(name, inside, at)
            break
        if key == "MACRO":
            raise tokens.error(at, f"MACRO inside {inside}, which has no END {name}")
        if key == "PIN":
            pin, _ = tokens.next(f"PIN of line {at}")
            if any(other.name == pin for other in pins):
                raise tokens.error(at, f"PIN {pin} appears twice in MACRO {name}")
            pins.append(_pin(tokens, pin, at))
            continue
        if key == "OBS":
            _shapes(tokens, f"OBS of line {at}")
            continue
        if key == "DENSITY":
            while tokens.next(f"DENSITY of line {at}")[0].upper() != "END":
                tokens.statement(f"DENSITY of line {at}")
            continue
        words = tokens.statement(inside)
        if key == "SIZE":
            if len(words) != 3 or words[1].upper() != "BY":
                raise tokens.error(at, f"SIZE must read SIZE width BY height, not SIZE {' '.join(words)}")
            size = (tokens.number(words[0], at), tokens.number(words[2], at))
        elif key == "ORIGIN":
            if len(words) != 2:
                raise tokens.error(at, f"ORIGIN needs two numbers, not {' '.join(words) or 'none'}")
            origin = (tokens.number(words[0], at), tokens.number(words[1], at))
    if size is None:
        raise tokens.error(line, f"MACRO {name} has no SIZE")

    # LEF shapes sit ORIGIN away from the placement corner the tracks count from
    dx, dy = origin
    for pin in pins:
        pin.rects = [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in pin.rects]
    return Macro(name=name, width=size[0], height=size[1], pins=pins, where=f"{tokens.path}:{line}")


def read_macros(paths, units=UNITS):
    """Every MACRO of the LEF files, sorted by name."""
    macros = {}
    for path in paths:
        for macro in _read(path, "LEF", units)["macros"]:
            if macro.name in macros:
                raise PinAccessError(f"{macro.where}: MACRO {macro.name} is also defined at "
                                     f"{macros[macro.name].where}")
            macros[macro.name] = macro
    if not macros:
        raise PinAccessError(f"no MACRO in {', '.join(str(path) for path in paths) or 'an empty list of LEF files'}")
    return [macros[name] for name in sorted(macros)]


# geometry in database units
def _covered(rect, rects):
    """True when RECT lies in the union of RECTS, edges included."""
    x1, y1, x2, y2 = rect
    if any(a <= x1 and b <= y1 and x2 <= c and y2 <= d for a, b, c, d in rects):
        return True
    xs = sorted({x1, x2} | {x for r in rects for x in (r[0], r[2]) if x1 < x < x2})
    ys = sorted({y1, y2} | {y for r in rects for y in (r[1], r[3]) if y1 < y < y2})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            cx, cy = left + right, bottom + top
            if not any(2 * a < cx < 2 * c and 2 * b < cy < 2 * d for a, b, c, d in rects):
                return False
    return True


def _bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def _fits_on_line(rects, vias, y, grid):
    """Some via with origin (x, y), x on the grid, inside RECTS."""
    left, bottom, right, top = _bounds(rects)
    for shapes in vias:
        x1, y1, x2, y2 = _bounds(shapes)
        if y + y1 < bottom or y + y2 > top:
            continue
        start = -(-(left - x1) // grid) * grid
        for x in _candidates(rects, shapes[0], y, start, right - x2, grid):
            if all(_covered((a + x, b + y, c + x, d + y), rects) for a, b, c, d in shapes):
                return True
    return False


def _candidates(rects, shape, y, start, stop, grid):
    """Grid points from start to stop that put the lower left corner of SHAPE, raised by y, in some rect;
    a via whose corner misses every rect can't lie inside their union."""
    a, b = shape[0], shape[1] + y
    found = set()
    for left, bottom, right, top in rects:
        if not bottom <= b <= top:
            continue
        low = max(start, -(-(left - a - start) // grid) * grid + start)
        for x in range(low, min(stop, right - a) + 1, grid):
            found.add(x)
    return sorted(found)


def _flip(rects):
    return [(b, a, d, c) for a, b, c, d in rects]


def _tracks(offset, pitch, length, units, what):
    offset, pitch = _scaled(offset, units, what), _scaled(pitch, units, what)
    if pitch <= 0:
        raise PinAccessError(f"the {what} pitch must be positive")
    return [position for position in range(offset, length + 1, pitch) if position >= 0]


def _scaled(value, units, what):
    scaled = round(value * units)
    if abs(value * units - scaled) > 1e-6:
        raise PinAccessError(f"the {what} track value {value} is off the database grid of 1/{units} um")
    return scaled


def count(macro, tech, template):
    """Metal1 and Metal2 tracks that reach each signal pin, by pin name."""
    vias = [tech.vias[name] for name in sorted(tech.vias)]
    flipped = [_flip(shapes) for shapes in vias]
    rows = _tracks(template.m1_offset, template.m1_pitch, macro.height, tech.units, "Metal1")
    columns = _tracks(template.m2_offset, template.m2_pitch, macro.width, tech.units, "Metal2")
    counts = {}
    for pin in sorted(macro.pins, key=lambda pin: pin.name):
        if not pin.signal:
            continue
        if not pin.rects:
            counts[pin.name] = (0, 0)
            continue
        metal1 = sum(_fits_on_line(pin.rects, vias, y, tech.grid) for y in rows)
        metal2 = sum(_fits_on_line(_flip(pin.rects), flipped, x, tech.grid) for x in columns)
        counts[pin.name] = (metal1, metal2)
    return counts


def smallest(rows):
    """Least count of each layer as (count, cell, pin), the first in sorted order on a tie."""
    least = {"Metal1": None, "Metal2": None}
    for cell, pin, metal1, metal2 in sorted(rows):
        for layer, value in (("Metal1", metal1), ("Metal2", metal2)):
            if least[layer] is None or value < least[layer][0]:
                least[layer] = (value, cell, pin)
    return least


# command line
def default_tech_lef():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PinAccessError("PDK_ROOT is not set; give --tech-lef or set PDK_ROOT to the folder of ihp-sg13g2")
    return Path(pdk) / TECH_LEF


def load_template(path):
    try:
        return template_table.load(path)
    except template_table.TemplateError as error:
        message = str(error)
        if str(path) not in message:
            message = f"template table {path}: {message}"
        raise PinAccessError(message) from None


def check(lefs, tech_lef=None, template_path=template_table.TABLE):
    """Every MACRO with its signal pin counts, as (macro, {pin: (metal1, metal2)})."""
    template = load_template(template_path)
    tech = read_tech(tech_lef if tech_lef is not None else default_tech_lef())
    return [(macro, count(macro, tech, template)) for macro in read_macros(lefs, tech.units)]


def _remove(path):
    try:
        path.unlink(missing_ok=True)
    except OSError as error:
        raise PinAccessError(f"cannot remove the old table {path}: {error.strerror}") from None


def _write(path, rows):
    lines = ["cell\tpin\tmetal1\tmetal2"] + ["\t".join(map(str, row)) for row in rows]
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        if path.is_file():
            path.unlink()
        raise PinAccessError(f"cannot write the table {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.pin_access",
                                     description="Metal1 and Metal2 tracks that reach each signal pin")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--template", default=str(template_table.TABLE))
    parser.add_argument("--tech-lef", help="technology LEF; $PDK_ROOT/ihp-sg13g2/.../sg13g2_tech.lef by default")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        _remove(out)
        results = check(args.lefs, args.tech_lef, args.template)
        rows = [(macro.name, pin, *counts[pin]) for macro, counts in results for pin in sorted(counts)]
        _write(out, rows)
    except PinAccessError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 2

    for macro, counts in results:
        if counts:
            pins = ", ".join(f"{pin} metal1 {counts[pin][0]} metal2 {counts[pin][1]}" for pin in sorted(counts))
            print(f"{macro.name}: {pins}")
        else:
            print(f"{macro.name}: no signal pins")
    for layer, least in smallest(rows).items():
        if least is None:
            print(f"smallest {layer} access: none (no signal pins)")
        else:
            print(f"smallest {layer} access: {least[0]} ({least[1]}/{least[2]})")

    failed = False
    for cell, pin, metal1, metal2 in rows:
        for layer, value in (("Metal1", metal1), ("Metal2", metal2)):
            if value == 0:
                print(f"pin access: {cell}/{pin} has no {layer} access")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
