import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tehvrow import xschem
from tehvrow.template import ROOT


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Element:
    """One line of a flat .subckt: a device (M or X), a resistor (R) or a capacitor (C)."""
    name: str
    nodes: tuple
    model: str = ""
    value: float = 0.0
    parameters: tuple = ()
    line: int = 0

    @property
    def kind(self):
        return {"M": "device", "X": "device", "R": "resistor", "C": "capacitor"}[self.name[0].upper()]

    def parameter(self, key):
        for name, text in self.parameters:
            if name.lower() == key.lower():
                return text
        return None


def xschemrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; xschem needs $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc")
    rc = Path(root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"no xschemrc of ihp-sg13g2 at {rc}")
    return rc


def subckt_ports(text, cell):
    """Ports of the .subckt of cell in an LVS netlist, or an error."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if not found:
        raise NetlistError(f"the netlist has no .subckt {cell} (was lvs_netlist set?)")
    if not re.search(r"^\.ends\b", text[found.end():], re.M | re.I):
        raise NetlistError(f"the .subckt {cell} has no .ends")
    return found.group(1).split()


def number(text):
    """A SPICE number with its scale suffix, such as 2.19u, 1.5e-16 or 3meg."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def _lines(text):
    """Logical lines with their first line number, continuation lines joined."""
    joined = []
    for count, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not joined:
                raise NetlistError(f"line {count} continues no line")
            joined[-1][1] += " " + raw[1:]
        else:
            joined.append([count, raw])
    return [(count, line.strip()) for count, line in joined]


def _element(count, line):
    words = line.split()
    name, letter = words[0], words[0][0].upper()
    if letter not in "MXRC" or len(name) < 2:
        raise NetlistError(f"line {count}: {name} is no device, resistor or capacitor: {line!r}")
    positional = []
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            break
        positional.append(word)
    else:
        index = len(words)
    parameters = []
    for word in words[index:]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"line {count}: {word!r} is not a key=value pair: {line!r}")
        parameters.append((key, text))

    if letter in "MX":
        if len(positional) != 5:
            raise NetlistError(f"line {count}: a device needs four nodes and a model: {line!r}")
        return Element(name, tuple(positional[:4]), model=positional[4], parameters=tuple(parameters), line=count)
    if len(positional) != 3:
        raise NetlistError(f"line {count}: {name} needs two nodes and a value: {line!r}")
    try:
        value = number(positional[2])
    except NetlistError as error:
        raise NetlistError(f"line {count}: {error}") from None
    return Element(name, tuple(positional[:2]), value=value, parameters=tuple(parameters), line=count)


def read_subckt(text, cell):
    """Ports and elements of the flat .subckt of cell; any other line inside it is an error."""
    ports = subckt_ports(text, cell)
    lines = _lines(text)
    start = next(index for index, (_, line) in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I))
    elements = []
    for count, line in lines[start + 1:]:
        if not line or line.startswith("*"):
            continue
        if re.match(r"\.ends\b", line, re.I):
            break
        if line.startswith("."):
            raise NetlistError(f"line {count}: {line.split()[0]} inside .subckt {cell} is not read here")
        elements.append(_element(count, line))
    names = [element.name.lower() for element in elements]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f".subckt {cell} names {twice[0]} twice")
    return ports, elements


def check(path, cell, symbol_pins):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"xschem wrote no netlist {path}")
    ports = subckt_ports(path.read_text(), cell)
    if ports != symbol_pins:
        raise NetlistError(f"{path}: ports {' '.join(ports)} differ from the symbol's {' '.join(symbol_pins)}")
    return ports


def netlist(cell, out, cells_dir=None):
    """Netlist cells/CELL/CELL.sch with xschem in batch mode, for LVS."""
    cells_dir = Path(cells_dir or ROOT / "cells")
    schematic = cells_dir / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # xschem exits 1 without a netlist when HOME has no .xschem
    home = Path(os.environ.get("HOME") or "/")
    try:
        (home / ".xschem").mkdir(exist_ok=True)
    except OSError as error:
        raise NetlistError(f"cannot make {home / '.xschem'}: {error.strerror}") from None

    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
               "--tcl", "set lvs_netlist 1; set undo_type memory", "-o", str(out.resolve()), str(schematic.resolve())]
    run = subprocess.run(command, capture_output=True, text=True, cwd=out)
    if run.returncode != 0:
        tail = (run.stderr or run.stdout).strip().splitlines()[-3:]
        raise NetlistError(f"xschem failed on {cell} (exit {run.returncode}): {' / '.join(tail)}")
    pins = [name for name, _ in xschem.symbol_pins(cells_dir / cell / f"{cell}.sym")]
    check(target, cell, pins)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.netlist", description="LVS netlists of the cells' schematics")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            path = netlist(cell, args.out)
            print(f"netlist: {cell} -> {path}")
    except (NetlistError, xschem.XschemError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
