import argparse
import bisect
import json
import sys
from pathlib import Path

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import liberty
from tehvrow import template as template_table
from tehvrow.studies import drive
from tehvrow.template import ROOT

COMMAND = "make views"
DRIVE = ROOT / "build" / "studies" / "drive"
FANOUT = 4
ITERATIONS = 100


class DatasheetError(ValueError):
    pass


def sig(value, digits=3):
    """A figure rounded to three significant digits, without an exponent."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    text = f"{rounded:.{max(digits - 1 - _exponent(rounded), 0)}f}"
    return text


def _exponent(value):
    return int(f"{abs(value):e}".split("e")[1])


def _bracket(axis, value, name):
    if len(axis) < 2:
        raise DatasheetError(f"the {name} axis has {len(axis)} point, too few to interpolate")
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise DatasheetError(f"{name} {value:.4g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def interpolate(table, slew, load):
    """Bilinear interpolation inside a Liberty table; a point outside it is refused."""
    slews, loads, rows = table
    i, i2, u = _bracket(slews, slew, "input slew")
    j, j2, v = _bracket(loads, load, "load")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i2][j]
            + (1 - u) * v * rows[i][j2] + u * v * rows[i2][j2])


def fanout_delay(timing, load):
    """Rise and fall delay of a stage in a chain of equal stages, each driving load.

    The input slew of each edge is the previous stage's output slew of the edge that causes it,
    found by iterating to a fixed point from the middle of the slew axis. rise_slew and fall_slew
    are the output slews of a stage.
    """
    tables = {kind: liberty.table(timing.one(kind)) for kind in liberty.TABLES}
    sense = timing.attributes.get("timing_sense")
    if sense not in ("negative_unate", "positive_unate"):
        raise DatasheetError(f"a chain of equal stages needs a unate arc, not {sense}")
    inverting = sense == "negative_unate"
    slews = tables["cell_rise"][0]
    rise_slew = fall_slew = slews[len(slews) // 2]
    for _ in range(ITERATIONS):

        # an inverting stage rises on a falling input
        before_rise, before_fall = (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)
        next_rise = interpolate(tables["rise_transition"], before_rise, load)
        next_fall = interpolate(tables["fall_transition"], before_fall, load)
        if abs(next_fall - fall_slew) < 1e-7 and abs(next_rise - rise_slew) < 1e-7:
            break
        rise_slew, fall_slew = next_rise, next_fall
    else:
        raise DatasheetError(f"the stage slews did not settle in {ITERATIONS} steps")

    before_rise, before_fall = (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)
    return interpolate(tables["cell_rise"], before_rise, load), interpolate(tables["cell_fall"], before_fall, load)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for line in [header] + rows:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {value}" for value in line[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def _cell_group(top, name, corner):
    try:
        return top.one("cell", name)
    except liberty.LibertyError:
        raise DatasheetError(f"the Liberty file of {corner} has no cell {name}") from None


def page(cell, libraries, drive_folder=None):
    """The reStructuredText page of one cell; libraries maps each corner to its parsed Liberty file."""
    groups = {corner: _cell_group(top, cell.name, corner) for corner, top in libraries.items()}
    first = next(iter(groups.values()))
    lines = heading(cell.name, "=")
    driven = (ROOT / "cells" / cell.name / "straps.toml").is_file()
    sources = (f"the Liberty files, cells/{cell.name} and the drive bench's results" if driven
               else f"the Liberty files and cells/{cell.name}")
    lines += [f".. written by tehvrow.datasheet from {sources}; the figures come from `{COMMAND}`", ""]
    lines += [cell.description + ".", ""] if cell.description else []
    area = first.number("area")

    if cell.kind != "logic":
        use = {"tap": "It ties the substrate to VSS and the NWell to VDD for the tapless cells of its rows.",
               "fill": "It continues the rails, wells and implants across a gap in a row."}[cell.kind]
        lines += [f"The cell has no logic and no signal pin. {use} Its area is {sig(area)} um2.", ""]
        lines += heading("Pins", "-")
        lines += list_table(["pin", "direction", "use"], [["VDD", "inout", "supply"], ["VSS", "inout", "ground"]])
        return "\n".join(lines)

    functions = ", ".join(f"{output} = {text}" for output, text in cell.functions.items())
    computes = f"computes {functions}" if cell.inputs else f"has no input and ties {functions}"
    lines += [f"The cell {computes}. Its area is {sig(area)} um2. The figures below were "
              f"simulated on the netlist extracted from the layout, with ngspice and the kit's models.", ""]

    lines += heading("Pins", "-")
    # a capacitance column only where there is an input
    corner_names = list(groups) if cell.inputs else []
    rows = []
    for name, direction in cell.pins:
        if name in cell_sources.POWER:
            rows.append([name, "inout", "supply" if name == "VDD" else "ground"] + ["" for _ in corner_names])
            continue
        pin = first.one("pin", name)
        if direction == "INPUT":
            capacitances = [sig(groups[corner].one("pin", name).number("capacitance") * 1000)
                            for corner in corner_names]
            rows.append([name, "input", "signal"] + capacitances)
        else:
            rows.append([name, "output", f"signal, {name} = {pin.attributes.get('function')}"]
                        + ["" for _ in corner_names])
    lines += list_table(["pin", "direction", "use"] + [f"capacitance at {corner} (fF)" for corner in corner_names],
                        rows)

    lines += heading("Devices", "-")
    device_rows = [[device["name"], device["model"], device["w"], device["l"], device["ng"], device["m"]]
                   for device in cell_sources.devices(cell.name)]
    lines += list_table(["device", "model", "W", "L", "fingers", "m"], device_rows)

    if cell.inputs:
        lines += heading("Timing", "-")
    elif any(group.one("pin", output).find("timing") for group in groups.values() for output in cell.outputs):
        raise DatasheetError(f"{cell.name} has no input, but its Liberty gives it an arc")
    for corner, group in groups.items():
        for output in cell.outputs:
            for timing in group.one("pin", output).find("timing"):
                tables = {kind: liberty.table(timing.one(kind)) for kind in liberty.TABLES}
                slews, loads, _ = tables["cell_rise"]
                middle = len(slews) // 2
                picks = [0, len(loads) // 2, len(loads) - 1]
                source = timing.attributes.get("related_pin")
                lines += [f"{source} to {output} at {corner}, with an input slew of {sig(slews[middle] * 1000)} ps "
                          f"(20 % to 80 %). Delays are taken at 50 % of VDD.", ""]
                rows = []
                for column in picks:
                    rows.append([sig(loads[column] * 1000)]
                                + [sig(tables[kind][2][middle][column] * 1000) for kind in liberty.TABLES])
                lines += list_table(["load (fF)", "rise delay (ps)", "rise slew (ps)", "fall delay (ps)",
                                     "fall slew (ps)"], rows)

    lines += heading("Power", "-")
    rows = []
    for corner, group in groups.items():
        states = group.find("leakage_power")
        for state in states:
            rows.append([corner, state.attributes.get("when", "no input"), sig(state.number("value") * 1000)])
        if not cell.inputs:
            continue
        worst = worst_leakage([(state.attributes.get("when"), state.number("value")) for state in states])
        rows.append([corner, f"worst ({worst[0]})", sig(worst[1] * 1000)])
    lines += [f"Leakage from VDD in {'each input state' if cell.inputs else 'its one state'}:", ""]
    lines += list_table(["corner", "state", "leakage (pW)"], rows)
    if any(row[2] == "0" for row in rows):
        lines += ["A leakage of 0 is a supply current below the floor of the characterisation, where ngspice "
                  "resolves only round-off.", ""]
    if not cell.inputs:
        return "\n".join(lines)

    rows = []
    for corner, group in groups.items():
        for output in cell.outputs:
            for energy in group.one("pin", output).find("internal_power"):
                rise, fall = liberty.table(energy.one("rise_power")), liberty.table(energy.one("fall_power"))
                slews, loads, _ = rise
                middle, column = len(slews) // 2, len(loads) // 2
                rows.append([corner, f"{energy.attributes.get('related_pin')} to {output}",
                             sig(loads[column] * 1000), sig(rise[2][middle][column] * 1000),
                             sig(fall[2][middle][column] * 1000)])
    lines += ["Internal energy of each output edge at the middle of the grid, beyond leakage and the "
              "energy that charges the load. A negative figure means that the input edge pushed more charge "
              "into VDD through the gate capacitance than the cell drew from it.", ""]
    lines += list_table(["corner", "arc", "load (fF)", "rise (fJ)", "fall (fJ)"], rows)

    if cell.footprint == "inv":
        lines += fanout_section(cell, groups)
    if driven:
        lines += drive_section(cell, list(groups), drive_folder)
    return "\n".join(lines)


def drive_section(cell, corner_names, folder):
    path = Path(folder or DRIVE) / f"{cell.name}.json"
    try:
        result = json.loads(path.read_text())
        figures = {corner: result["corners"][corner] for corner in corner_names}
        conditions = [result[key] for key in ("frequency_mhz", "edge_ns", "load_pf")]
    except OSError as error:
        raise DatasheetError(f"cannot read the drive bench {path}: {error.strerror}; "
                             f"run tehvrow.studies.drive") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a drive bench result: {error!r}") from None
    frequency, edge, load = conditions
    lines = heading("Drive", "-")
    lines += [f"The cell drives {sig(load)} pF at {sig(frequency)} MHz from an input whose edges take "
              f"{sig(edge)} ns from rail to rail, on the extracted netlist. The supply current is the average "
              f"from VDD over one period, the output current the average magnitude of the load's current.", ""]
    rows = [[corner, sig(figures[corner]["supply_ma"]), sig(figures[corner]["power_mw"]),
             sig(figures[corner]["rise_ns"] * 1000), sig(figures[corner]["fall_ns"] * 1000),
             sig(figures[corner]["output_ma"])] for corner in corner_names]
    lines += list_table(["corner", "supply current (mA)", "power (mW)", "rise delay (ps)", "fall delay (ps)",
                         "output current (mA)"], rows)

    limits = drive.densities()
    conductors = drive.straps(ROOT / "cells" / cell.name / "straps.toml", limits)
    rail = conductor = None
    if any(isinstance(strap, drive.Rail) for strap in conductors):
        rail = _rail_result(result, path)
    rows = []
    for strap in conductors:
        if isinstance(strap, drive.Rail):
            strap = conductor = drive.Rail(strap.name, strap.layer, strap.carries, strap.width, rail["share"])
        carried, limit, _ = drive.loading(strap, limits, figures)
        size = f"{sig(strap.width)} um" if strap.width else "one cut"
        paths = "worst segment" if isinstance(strap, drive.Rail) else str(strap.paths)
        rows.append([strap.name, strap.layer, size, paths, sig(limit)]
                    + [sig(carried[corner]) for corner in corner_names])
    units = {"per_um": "mA/um", "each": "mA a cut"}
    density = ", ".join(f"{layer} {sig(value)} {units[kind]}" for layer, (kind, value) in limits.items())
    split = "Each conductor but the rails" if rail else "Each conductor that carries these currents"
    text = (f"{split} is split into equal paths, and each path is taken "
            "to carry an equal share. The allowed average currents are those of the kit's document "
            f"\"SG13G2 Process Specification\" ({density}).")
    if any(strap.layer in limits and limits[strap.layer][0] == "each" and strap.carries == "output"
           for strap in conductors):
        text += (" A contact on the output is charged with the whole output current, though it carries only "
                 "the edges of its own device.")
    lines += [text, ""]
    lines += list_table(["conductor", "layer", "width", "paths", "allowed a path (mA)"]
                        + [f"at {corner} (mA)" for corner in corner_names], rows)
    if rail:
        lines += rail_paragraph(conductor, rail, figures, corner_names, limits)
    return lines


def _rail_result(result, path):
    try:
        rail = result["rail"]
        checked = {"share": float(rail["share"]), "output": str(rail["output"]), "fit": str(rail["fit"]),
                   "offsets": int(rail["offsets"]),
                   "columns": {net: int(count) for net, count in rail["columns"].items()},
                   "straps": [(str(strap["net"]), float(strap["left"]), float(strap["right"]))
                              for strap in rail["straps"]],
                   "cases": [{"placement": str(case["placement"]), "orientation": str(case["orientation"]),
                              "neighbours": [str(item) for item in case["neighbours"]], "net": str(case["net"]),
                              "left": float(case["left"]), "right": float(case["right"]),
                              "share": float(case["share"]), "offset": float(case["offset"]),
                              "straps": [(float(strap["left"]), float(strap["right"])) for strap in case["straps"]]}
                             for case in rail["cases"]]}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: {error!r}") from None
    if not checked["cases"] or not checked["straps"] or not checked["columns"]:
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: no case, strap or column")
    if any(len(case["neighbours"]) not in (0, 2) for case in checked["cases"]):
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: a case needs no "
                             f"neighbour or one on each side")
    if checked["fit"] not in ("gap", "wide"):
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: the cell must fill "
                             f"the gap or be wider, not {checked['fit']!r}")
    if checked["offsets"] < 1:
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: "
                             f"{checked['offsets']} offsets")
    if checked["fit"] == "wide" and any(not case["straps"] for case in checked["cases"]):
        raise DatasheetError(f"{path} is not a drive bench result with the rail's figures: a case of a wide "
                             f"cell has no strap over the cell")
    return checked


def rail_paragraph(conductor, rail, figures, corner_names, limits):
    pitch = template_table.load().column_pitch
    allowed = drive.allowed(conductor, limits)
    wide = rail["fit"] == "wide"
    count = " or ".join(str(number) for number in sorted(set(rail["columns"].values())))
    chain = (f"Each rail is taken as a uniform {conductor.layer} resistor chain held at the straps of its "
             f"net, and the whole supply current is drawn from it in equal parts at the {count} source columns "
             f"beside the drain columns of {rail['output']}.")
    if wide:
        text = (f"The rails are the row's, {sig(conductor.width)} um wide, and the row's grid feeds them only "
                f"through its Metal4 straps, one VSS and one VDD strap every {pitch:g} um. The cell carries its "
                f"own ties, so it stands in for the tap columns it covers and can be placed at any site of the "
                f"row. {chain} The cell is placed at each of the {rail['offsets']} sites of one column pitch, "
                f"which puts the strap grid under it at every offset it can take. The table gives the segment "
                f"that carries the most over these offsets, for a lone cell and for a row of these cells abutting "
                f"on both sides with the neighbours' orientations that load it most, and where the straps of that "
                f"rail stand over the cell in that worst case. Positions count from the cell's left edge, and a "
                f"position below 0 or beyond the cell's width lies under a neighbour.")
    else:
        straps = " and ".join(f"the {net} strap stands over {left:g} to {right:g} um"
                              for net, left, right in rail["straps"])
        text = (f"The rails are the row's, {sig(conductor.width)} um wide, and the row's grid feeds them only "
                f"through its Metal4 straps, one VSS and one VDD strap in each gap between tap columns, every "
                f"{pitch:g} um. In the gap that the cell fills, {straps} from the cell's left edge, in either "
                f"orientation. {chain} The table gives the segment that carries the most, for a lone cell and for "
                f"a row of these cells with the neighbours' orientations that load it most. A negative position "
                f"lies under the neighbour to the left.")
    lines = [text, ""]

    rows = []
    for placement in ("lone", "row"):
        for orientation in ("N", "FN"):
            found = [case for case in rail["cases"]
                     if case["placement"] == placement and case["orientation"] == orientation]
            if not found:
                raise DatasheetError(f"the drive bench gives no rail case for a {placement} cell in {orientation}")
            case = max(found, key=lambda item: item["share"])
            beside = ", left {}, right {}".format(*case["neighbours"]) if case["neighbours"] else ""
            over = [", ".join(f"{left:g} to {right:g}" for left, right in case["straps"])] if wide else []
            rows.append([f"{placement}{beside}", orientation, case["net"], f"{case['left']:g} to {case['right']:g}"]
                        + over + [f"{sig(case['share'] * 100)} %"]
                        + [sig(case["share"] * figures[corner]["supply_ma"]) for corner in corner_names])
    header = ["placement", "orientation", "rail", "segment (um)"] + (["straps of the rail (um)"] if wide else [])
    lines += list_table(header + ["share of the supply current"]
                        + [f"at {corner} (mA)" for corner in corner_names], rows)

    carried = {corner: rail["share"] * figures[corner]["supply_ma"] for corner in corner_names}
    worst = max(carried, key=lambda corner: carried[corner])
    verdict = "over" if carried[worst] > allowed else "within"
    lines += [f"The worst segment carries {sig(carried[worst])} mA at {worst}, {verdict} the {sig(allowed)} mA "
              f"that the rail may carry.", ""]
    return lines


def fanout_section(cell, groups):
    """The fanout-of-four delay of an inverter at every corner, and the quoted figures of its anchor
    where it has one."""
    anchor = cell.anchor
    lines = heading("Fanout of four", "-")
    output, source = cell.outputs[0], cell.inputs[0]
    rows = []
    for corner, group in groups.items():
        capacitance = group.one("pin", source).number("capacitance")
        timing = [t for t in group.one("pin", output).find("timing") if t.attributes.get("related_pin") == source]
        if len(timing) != 1:
            raise DatasheetError(f"{cell.name} at {corner}: no single arc from {source} to {output}")
        rise, fall = fanout_delay(timing[0], FANOUT * capacitance)
        rows.append([f"{cell.name}, {corner}", sig((rise + fall) / 2 * 1000), sig(rise * 1000), sig(fall * 1000),
                     sig(capacitance * 1000)])
    text = ("A stage drives four copies of its own input capacitance, and its input slew is the output "
            "slew of an equal stage. The delay is the mean of the rise and fall delays, interpolated in "
            "the Liberty tables.")
    if anchor:
        rows.append([f"{anchor['cell']}, {anchor['corner']}", sig(anchor["fo4_delay_ps"]), "", "",
                     sig(anchor["input_capacitance_ff"])])
        text += f" {anchor['note']}"
    lines += [text, ""]
    lines += list_table(["cell", "delay (ps)", "rise (ps)", "fall (ps)", "input capacitance (fF)"], rows)
    return lines


def worst_leakage(states):
    """The state with the greatest leakage, as (when, value)."""
    if not states:
        raise DatasheetError("the cell has no leakage state")
    return max(states, key=lambda state: state[1])


def write(names, lib, out, config=corner_table.CONFIGURATION, drive_folder=None):
    corners = corner_table.load(config)
    libraries = {corner.name: liberty.read(Path(lib) / f"tehvrow_{corner.name}.lib") for corner in corners}
    pages = {name: page(cell_sources.load(name), libraries, drive_folder) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in pages.items():
        (out / f"{name}.rst").write_text(text)
    return [out / f"{name}.rst" for name in pages]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.datasheet", description="one datasheet page a cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="build/views/lib", help="folder of tehvrow_CORNER.lib")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION))
    parser.add_argument("--out", default="build/views/datasheets")
    parser.add_argument("--drive", default=str(DRIVE), help="folder of the drive bench's CELL.json")
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells, args.lib, args.out, args.config, args.drive):
            print(f"datasheet: {path}")
    except (DatasheetError, liberty.LibertyError, cell_sources.CellError, corner_table.CornerError,
            drive.DriveError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
