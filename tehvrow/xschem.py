import re
from pathlib import Path

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
DEVICE = re.compile(r"^C \{(?:[^}]*/)?(sg13_(?:hv|lv)_[np]mos)\.sym\}[^{]*\{(.*?)\}", re.M | re.S)
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
LABEL = re.compile(r"^C \{(?:[^}]*/)?(?:lab_pin|lab_wire|ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=([^\s}]+)", re.M)


class XschemError(ValueError):
    pass


def _text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise XschemError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise XschemError(f"{path} is not a text file") from None


def symbol_pins(path):
    """Pins of a symbol in file order, as (name, LEF direction)."""
    pins = []
    for line in _text(path, "symbol").splitlines():
        if not line.startswith("B 5 "):
            continue
        name = re.search(r"\bname=(\S+?)[\s}]", line)
        direction = re.search(r"\bdir=(\w+)", line)
        if not name or not direction or direction.group(1) not in DIRECTIONS:
            raise XschemError(f"{path}: unreadable pin line: {line.strip()}")
        pins.append((name.group(1), DIRECTIONS[direction.group(1)]))
    if not pins:
        raise XschemError(f"{path}: the symbol has no pins")
    return pins


def nets(path):
    """Net names that the labels of a schematic give."""
    return set(LABEL.findall(_text(path, "schematic")))


def devices(path):
    """Transistors of a schematic as dicts of name, model, w, l, ng and m."""
    found = []
    for match in DEVICE.finditer(_text(path, "schematic")):
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match.group(2))}
        missing = [key for key in ("name", "w", "l") if key not in attributes]
        if missing:
            raise XschemError(f"{path}: a {match.group(1)} has no {missing[0]}")
        found.append({
            "name": attributes["name"],
            "model": match.group(1),
            "w": attributes["w"],
            "l": attributes["l"],
            "ng": attributes.get("ng", "1"),
            "m": attributes.get("m", "1"),
        })
    return found
