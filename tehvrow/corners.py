import tomllib
from dataclasses import dataclass
from pathlib import Path

from tehvrow.template import ROOT

CONFIGURATION = ROOT / "signoff" / "tehvrow.toml"
PROCESSES = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from None


def _number(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise CornerError(f"{where} has no number {key}")
    return float(value)


def load(path=CONFIGURATION, root=ROOT):
    """The corners of a signoff configuration and the files it includes.

    They come in the order in which a name first appears, the given file ahead of its includes,
    so a lib-only entry sets its corner's place. Includes are relative to the project's root, as
    signoff reads them.
    """
    path = Path(path)
    root = Path(root)
    entries, seen, queue = [], set(), [path]
    while queue:
        current = queue.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        data = _read(current)
        found = data.get("corner", [])
        if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
            raise CornerError(f"{current}: corner must be an array of tables, [[corner]]")
        entries += [(current, entry) for entry in found]
        include = data.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise CornerError(f"{current}: include must be a path or a list of paths")
        queue += [root / name for name in include]

    # an entry may only add a lib to a corner that another file defines
    corners = {}
    for source, entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{source}: a [[corner]] has no name")
        if set(entry) <= {"name", "lib"}:
            continue
        where = f"{source}: corner {name}"
        if name in corners:
            raise CornerError(f"{where} is defined twice")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{where} has process {process!r}, not one of {', '.join(PROCESSES)}")
        vdd = _number(entry, "vdd", where)
        if vdd <= 0:
            raise CornerError(f"{where} has a supply of {vdd:g} V; it must be positive")
        corners[name] = Corner(name, process, vdd, _number(entry, "temp", where))
    for source, entry in entries:
        if entry["name"] not in corners:
            raise CornerError(f"{source}: corner {entry['name']} names no corner defined elsewhere")
    if not corners:
        raise CornerError(f"{path} and its includes define no [[corner]]")
    order = list(dict.fromkeys(entry["name"] for _, entry in entries))
    return [corners[name] for name in order]


def library_cells(path=CONFIGURATION):
    """The cells that a signoff configuration's [library] names, in its order."""
    data = _read(path)
    library = data.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) and name for name in cells):
        raise CornerError(f"{path}: [library] cells must be a list of cell names")
    if len(set(cells)) != len(cells):
        raise CornerError(f"{path}: [library] cells names a cell twice")
    return cells


def typical(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise CornerError(f"{len(found)} corners have process tt; exactly one is the typical corner")
    return found[0]
