import argparse
import sys
from pathlib import Path

from tehvrow import corners as corner_table
from tehvrow import function, liberty


class VerilogError(ValueError):
    pass


def middle(group):
    """The table's value at the middle index of both axes."""
    first, second, rows = liberty.table(group)
    return rows[len(first) // 2][len(second) // 2]


def module(cell):
    pins = cell.find("pin")
    lines = ["`celldefine", f"module {cell.name} ({', '.join(pin.name for pin in pins)});"]
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise VerilogError(f"{cell.name}: pin {pin.name} has direction {direction!r}")
        lines.append(f"  {direction} {pin.name};")

    delays = []
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        text = pin.attributes.get("function")
        if not text:
            raise VerilogError(f"{cell.name}: output {pin.name} has no function")
        try:
            lines += ["", f"  assign {pin.name} = {function.verilog(function.parse(text))};"]
        except function.FunctionError as error:
            raise VerilogError(f"{cell.name}: {pin.name}: {error}") from None
        inputs = [other.name for other in pins if other.attributes.get("direction") == "input"]
        for timing in pin.find("timing"):
            source = timing.attributes.get("related_pin")
            if source not in inputs:
                raise VerilogError(f"{cell.name}: an arc of {pin.name} comes from {source!r}, "
                                   f"which is not an input of the cell")
            try:
                rise, fall = middle(timing.one("cell_rise")), middle(timing.one("cell_fall"))
            except liberty.LibertyError as error:
                raise VerilogError(f"{cell.name}: {source} to {pin.name}: {error}") from None
            delays.append(f"    ({source} => {pin.name}) = ({rise:.3f}, {fall:.3f});")
    if delays:
        lines += ["", "  specify", *delays, "  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def models(library_path):
    top = liberty.read(library_path)
    lines = [
        f"// tehvrow cell models, written by tehvrow.verilog from {Path(library_path).name}; each delay is the",
        "// Liberty table's value at the middle input slew and the middle load of the cell's grid",
        "`timescale 1ns/1ps",
        "",
    ]
    cells = top.find("cell")
    if not cells:
        raise VerilogError(f"{library_path} holds no cell")
    for cell in cells:
        lines += module(cell)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.verilog", description="Verilog models from the typical Liberty")
    parser.add_argument("--lib", default="build/views/lib", help="folder of tehvrow_CORNER.lib")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--out", default="build/views/verilog/tehvrow.v")
    args = parser.parse_args(argv)
    try:
        corner = corner_table.typical(corner_table.load(args.config))
        text = models(Path(args.lib) / f"tehvrow_{corner.name}.lib")
    except (VerilogError, liberty.LibertyError, corner_table.CornerError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"verilog: {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
