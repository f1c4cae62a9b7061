"""Current in the rails of a cell, fed by the row's straps.

Each rail is a uniform Metal1 resistor chain held at equal potential under every strap of its net.
A column between two straps then takes its current from the two in inverse proportion to its
distance from each, and a strap shields the rail beyond it, so each span between two straps is
solved alone. The supply current is drawn in equal parts at the source columns that stand beside a
drain column of the output.

A cell that fills the gap between two tap columns has one place in the column pitch. A cell wider than
the gap carries its own ties and can stand at any site, so it is placed at every site of one column
pitch and each case gives the worst of these offsets.
"""
import bisect
import math
from dataclasses import asdict, dataclass
from itertools import product
from pathlib import Path

from tehvrow import platform
from tehvrow import layout as layout_file
from tehvrow.layout import LAYERS

SUPPLIES = ("VSS", "VDD")
ORIENTATIONS = ("N", "FN")
EPS = 1e-9


class RailError(ValueError):
    pass


@dataclass(frozen=True)
class Columns:
    cell: str
    width: float
    output: str
    sources: dict
    drawing: dict


@dataclass(frozen=True)
class Case:
    """The worst piece of one rail. offset is the cell's left edge from a tap column's left edge; left,
    right and the net's straps over the cell, as (left, right), count from the cell's left edge."""
    placement: str
    orientation: str
    neighbours: tuple
    net: str
    left: float
    right: float
    share: float
    offset: float
    straps: tuple


def segments(feeds, columns):
    """The rail's pieces between feeds (left, right) and columns (x, current), as (left, right, current);
    a positive current flows towards greater x."""
    if not feeds:
        raise RailError("the rail has no strap to feed it")
    if not columns:
        raise RailError("no column draws current from the rail")
    feeds = sorted(feeds)
    for left, right in feeds:
        if right < left:
            raise RailError(f"a strap runs from {left:g} um back to {right:g} um")
    for (_, first), (second, _) in zip(feeds, feeds[1:]):
        if second <= first:
            raise RailError(f"two straps overlap at {second:g} um")

    # columns under a strap draw straight from it
    spans = {}
    rights = [right for _, right in feeds]
    for x, current in columns:
        if not isinstance(current, (int, float)) or isinstance(current, bool) or current <= 0:
            raise RailError(f"the column at {x:g} um must draw a positive current, not {current!r}")
        if any(left - EPS <= x <= right + EPS for left, right in feeds):
            continue
        index = bisect.bisect_left(rights, x)
        if index == 0 or index == len(feeds):
            side = "left" if index == 0 else "right"
            raise RailError(f"the column at {x:g} um has no strap on its {side}")
        drawn = spans.setdefault(index - 1, {})
        drawn[x] = drawn.get(x, 0.0) + current

    pieces = []
    for index in range(len(feeds) - 1):
        start, end = feeds[index][1], feeds[index + 1][0]
        drawn = sorted(spans.get(index, {}).items())
        flow = sum(current * (end - x) / (end - start) for x, current in drawn)
        points = [start] + [x for x, _ in drawn] + [end]
        for step in range(len(points) - 1):
            if step:
                flow -= drawn[step - 1][1]
            pieces.append((points[step], points[step + 1], flow))
    return pieces


def worst(pieces):
    """The piece that carries the greatest current either way."""
    if not pieces:
        raise RailError("the rail has no piece between two straps")
    return max(pieces, key=lambda piece: abs(piece[2]))


def feeds(net, straps, pitch, reach=1):
    """The straps of one net from reach pitches left to reach pitches right of one column pitch's."""
    own = [(left, right) for name, left, right in straps if name == net]
    if not own:
        raise RailError(f"the row's grid has no strap of {net}")
    return sorted((left + k * pitch, right + k * pitch) for left, right in own for k in range(-reach, reach + 1))


def placed(xs, width, orientation, origin):
    """Column positions in the row for a cell whose left edge stands at origin."""
    for x in xs:
        if not -EPS <= x <= width + EPS:
            raise RailError(f"a column at {x:g} um lies outside the cell, which runs from 0 to {width:g} um")
    if orientation == "N":
        return [origin + x for x in xs]
    if orientation == "FN":
        return [origin + width - x for x in xs]
    raise RailError(f"orientation must be one of {', '.join(ORIENTATIONS)}, not {orientation!r}")


def largest(cases):
    if not cases:
        raise RailError("no rail case to judge")
    return max(cases, key=lambda case: case.share)


def fills(width, template):
    """Whether a cell of this width fills the gap between two tap columns."""
    return abs(width - template.tap_gap) <= 1e-6


def _case(placement, orientation, neighbours, net, rail, drawn, origin, width, under=False):
    end = origin + width
    pieces = segments(rail, drawn)
    if under:
        pieces = [piece for piece in pieces if piece[0] < end - EPS and piece[1] > origin + EPS]
    left, right, current = worst(pieces)
    over = tuple((round(start - origin, 6), round(stop - origin, 6)) for start, stop in rail
                 if start < end - EPS and stop > origin + EPS)
    return Case(placement, orientation, neighbours, net, round(left - origin, 6), round(right - origin, 6),
                abs(current), round(origin, 6), over)


def _drawing(columns, net):
    xs = columns.drawing.get(net)
    if not xs:
        raise RailError(f"{columns.cell} draws no current from its {net} rail")
    return xs


def cases(columns, template, straps=None):
    """The worst rail piece of each net and orientation, for the cell alone and among neighbours of its own
    kind. A cell wider than the gap between tap columns gives the worst over every site of one column pitch."""
    straps = platform.straps(template) if straps is None else straps
    pitch = template.column_pitch
    width = columns.width
    if fills(width, template):
        # one place, with the same cell in the gaps either side
        return _cases(columns, straps, pitch, [template.tap_width], pitch, 1, False)
    if width > template.tap_gap:
        # straps far enough out that the cell and both neighbours stand between two of each net at every
        # offset. Only the pieces under the cell are judged, because the neighbours' own neighbours are not
        # drawn.
        return _cases(columns, straps, pitch, offsets(template), width, math.ceil(2 * width / pitch) + 1, True)
    raise RailError(f"{columns.cell} is {width:g} um wide; the rail model takes a cell that fills the "
                    f"{template.tap_gap:g} um gap between tap columns or one wider than it")


def offsets(template):
    """The sites of one column pitch, as the cell's left edge from a tap column's left edge."""
    count = round(template.column_pitch / template.site_width)
    if count < 1 or abs(count * template.site_width - template.column_pitch) > 1e-6:
        raise RailError(f"the column pitch of {template.column_pitch:g} um is not a whole number of "
                        f"{template.site_width:g} um sites")
    return [round(step * template.site_width, 6) for step in range(count)]


def _cases(columns, straps, pitch, origins, spacing, reach, under):
    width = columns.width
    found = []
    for net in SUPPLIES:
        xs = _drawing(columns, net)
        each = 1 / len(xs)
        rail = feeds(net, straps, pitch, reach)
        inner = (rail[0][1], rail[-1][0])
        for orientation in ORIENTATIONS:
            lone, row = [], []
            for origin in origins:
                try:
                    own = [(x, each) for x in placed(xs, width, orientation, origin)]
                    lone.append(_case("lone", orientation, (), net, rail, own, origin, width, under))

                    # a neighbour's columns past the outer straps feed spans that this cell never reaches
                    for left, right in product(ORIENTATIONS, repeat=2):
                        others = placed(xs, width, left, origin - spacing) + placed(xs, width, right, origin + spacing)
                        drawn = own + [(x, each) for x in others if inner[0] < x < inner[1]]
                        row.append(_case("row", orientation, (left, right), net, rail, drawn, origin, width, under))
                except RailError as error:
                    raise RailError(f"{columns.cell} at {origin:g} um from a tap column, {orientation}, {net} "
                                    f"rail: {error}") from None
            found += [largest(lone), largest(row)]
    return found


def read(gds, cell, output, template):
    """The source columns of each rail of a cell's layout, in um from its left edge."""
    import klayout.db as db
    path = Path(gds)
    try:
        layout, top = layout_file.read(path, cell)
        ties = layout_file.ties(path, cell, template)
    except layout_file.LayoutError as error:
        raise RailError(str(error)) from None
    dbu = layout.dbu
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise RailError(f"{path}: {cell} has no prBoundary")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise RailError(f"{path}: {cell}'s prBoundary must start at the origin, not {frame}")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    labels = {}
    for shape in top.each_shape(layout.layer(*LAYERS["Metal1.text"])):
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    def net(name, pieces=False):
        """The Metal1 under a net's label; an output cut in pieces, bridged in Metal2, has a label on each."""
        points = labels.get(name, [])
        if not points or (len(points) > 1 and not pieces):
            raise RailError(f"{path}: {cell} has {len(points)} Metal1 labels {name}; the rail model needs one")
        region = db.Region()
        for point in points:
            piece = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if piece.is_empty():
                raise RailError(f"{path}: the label {name} of {cell} stands on no Metal1")
            region += piece
        return region, points[0]

    half = round(template.rail_width / 2 / dbu)
    bands = {0: template.nmos_band, frame.top: template.pmos_band}
    extent = metal.bbox() + frame
    drain, _ = net(output, pieces=True)
    sources, drawing = {}, {}
    for supply in SUPPLIES:
        region, point = net(supply)
        if point.y not in bands:
            raise RailError(f"{path}: the label {supply} of {cell} is not on the bottom or top rail")
        rail = db.Box(0, point.y - half, frame.right, point.y + half)
        if not (db.Region(rail) - region).is_empty():
            raise RailError(f"{path}: the {supply} rail of {cell} does not run the cell's width "
                            f"{template.rail_width:g} um wide")

        # a column meets the rail along the rail's inner edge
        edge = point.y + half if point.y == 0 else point.y - half - 1
        meeting = region & db.Region(db.Box(extent.left, edge, extent.right, edge + 1))
        xs = sorted(round(polygon.bbox().center().x * dbu, 6) for polygon in meeting.each())
        if not xs:
            raise RailError(f"{path}: no column of {cell} reaches its {supply} rail")
        for x in xs:
            if not -EPS <= x <= frame.width() * dbu + EPS:
                raise RailError(f"{path}: a {supply} column of {cell} at {x:g} um lies outside the cell")

        # the output stage's sources: columns of the device band beside a drain column of the output
        low, high = (round(value / dbu) for value in bands[point.y])
        pieces = sorted((metal & db.Region(db.Box(extent.left, low, extent.right, high))).each(),
                        key=lambda polygon: polygon.bbox().center().x)

        # a tie column of a cell that carries its own ties joins the rail but is no source
        spans = ties["substrate" if point.y == 0 else "well"]
        kinds = []
        for polygon in pieces:
            probe = db.Region(polygon)
            on_supply, on_output = (not probe.interacting(other).is_empty() for other in (region, drain))
            box = polygon.bbox()
            on_tie = any(box.left * dbu < right - EPS and box.right * dbu > left + EPS for left, right in spans)
            kinds.append("" if on_tie else supply if on_supply else output if on_output else "")
        beside = []
        for index, polygon in enumerate(pieces):
            neighbours = kinds[max(index - 1, 0):index] + kinds[index + 1:index + 2]
            if kinds[index] == supply and output in neighbours:
                beside.append(polygon.bbox())
        chosen = [x for x in xs if any(box.left * dbu - EPS <= x <= box.right * dbu + EPS for box in beside)]
        if not chosen:
            raise RailError(f"{path}: no {supply} column of {cell} stands beside a drain column of {output}")
        sources[supply], drawing[supply] = xs, chosen
    return Columns(cell, round(frame.width() * dbu, 6), output, sources, drawing)


def summary(name, columns, found, template, straps=None):
    """The rail figures as the drive bench writes them: the columns, each case and one column pitch of
    straps. For a cell that fills the gap the straps count from its left edge; for a wider cell, which
    has no fixed place, they count from a tap column's left edge, as the cases' offsets do."""
    straps = platform.straps(template) if straps is None else straps
    gap = fills(columns.width, template)
    origin = template.tap_width if gap else 0.0
    return {"name": name, "output": columns.output, "fit": "gap" if gap else "wide",
            "offsets": 1 if gap else len(offsets(template)), "share": largest(found).share,
            "columns": {net: len(columns.drawing[net]) for net in SUPPLIES},
            "straps": [{"net": net, "left": round(left - origin, 6), "right": round(right - origin, 6)}
                       for net, left, right in straps],
            "cases": [dict(asdict(case), neighbours=list(case.neighbours),
                           straps=[{"left": left, "right": right} for left, right in case.straps])
                      for case in found]}
