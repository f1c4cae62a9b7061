import argparse
import sys
from pathlib import Path

from tehvrow import layout as layout_file
from tehvrow import template as template_table
from tehvrow import xschem

ROOT = template_table.ROOT

# GDS layer of each LEF routing layer, and the text layer of its labels
METALS = [("Metal1", (8, 0), (8, 25)), ("Metal2", (10, 0), (10, 25))]
BOUNDARY = (189, 4)
POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(RuntimeError):
    pass


def _read(path, cell):
    try:
        return layout_file.read(path, cell)
    except layout_file.LayoutError as error:
        raise LefError(str(error)) from None


def _rects(region, dbu):
    import klayout.db as db
    rects = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise LefError("a shape is not Manhattan; the LEF writer takes rectangles only")
            rects.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(rects)


def abstract(gds, symbol, cell, template):
    """The LEF text of one cell."""
    import klayout.db as db
    layout, top = _read(gds, cell)
    dbu = layout.dbu
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if boundary.is_empty():
        raise LefError(f"{gds}: {cell} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{gds}: {cell}'s prBoundary must start at the origin, not {frame}")
    width, height = frame.width() * dbu, frame.height() * dbu
    if abs(height - template.height) > 1e-6:
        raise LefError(f"{cell} is {height:.3f} um high, not one row of {template.height} um")
    sites = width / template.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise LefError(f"{cell} is {width:.3f} um wide, not a whole number of {template.site_width} um sites")

    try:
        pins = xschem.symbol_pins(symbol)
    except xschem.XschemError as error:
        raise LefError(str(error)) from None
    shapes = {name: [] for name, _ in pins}
    # a label that names an inner net of the schematic, for probes, is no pin
    schematic = Path(symbol).with_suffix(".sch")
    try:
        inner = xschem.nets(schematic) - set(shapes) if schematic.is_file() else set()
    except xschem.XschemError as error:
        raise LefError(str(error)) from None
    obstructions = []
    for layer, drawing, text in METALS:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing)))
        metal.merge()
        labels = {}
        for shape in top.each_shape(layout.layer(*text)):
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

        taken = db.Region()
        pieces = []
        for name in sorted(set(labels) - inner):
            if name not in shapes:
                raise LefError(f"{gds}: label {name} on {layer} is not a pin of {symbol}")
            pin = db.Region()
            for point in labels[name]:
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                hit = metal.interacting(probe)
                if hit.is_empty():
                    raise LefError(f"{gds}: label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                                   f"lies on no {layer}")
                pin += hit
            for other, region in pieces:
                if not pin.interacting(region).is_empty():
                    raise LefError(f"{gds}: pins {other} and {name} share one piece of {layer}")
            pieces.append((name, pin))
            taken += pin
            shapes[name].append((layer, _rects(pin, dbu)))
        rest = metal - taken
        if not rest.is_empty():
            obstructions.append((layer, _rects(rest, dbu)))

    missing = [name for name, found in shapes.items() if not found]
    if missing:
        raise LefError(f"{gds}: no label for pin{'s' if len(missing) > 1 else ''} {' '.join(missing)} of {cell}")

    if cell == template.tap_cell:
        kind = "CORE WELLTAP"
    elif not any(name not in POWER for name, _ in pins):
        kind = "CORE SPACER"
    else:
        kind = "CORE"

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {kind} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site} ;",
    ]
    for name, direction in pins:
        lines.append(f"  PIN {name}")
        if name in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for layer, rects in shapes[name]:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;" for r in rects]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, rects in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;" for r in rects]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site(template):
    return "\n".join([
        "VERSION 5.8 ;",
        "",
        f"SITE {template.site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
        f"END {template.site}",
        "",
        "END LIBRARY",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.lef", description="LEF abstracts from the cells' GDS")
    parser.add_argument("cells", nargs="*", help="cells to abstract; the SITE is always written")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/views/lef")
    args = parser.parse_args(argv)
    try:
        template = template_table.load()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{template.site}.lef").write_text(site(template))
        for cell in args.cells:
            text = abstract(Path(args.gds) / f"{cell}.gds", ROOT / "cells" / cell / f"{cell}.sym", cell, template)
            (out / f"{cell}.lef").write_text(text)
            print(f"lef: {cell}")
    except (LefError, template_table.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
