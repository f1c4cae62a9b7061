"""The row block's structural netlist, flow/row_block/row_block.v.

Its showcase puts every ordered pair of the narrow cells side by side, in a row of each orientation.
The pairs are packed into segments that each fill one gap between tap columns exactly, so that a
segment's first and last cells stand against the taps. The packing is a seeded random search.
"""
import argparse
import random
import sys
from pathlib import Path

from tehvrow import block
from tehvrow import cells as library
from tehvrow import template as template_table

ROOT = template_table.ROOT
OUT = ROOT / "flow" / "row_block" / "row_block.v"
LEF = ROOT / "views" / "lef"

SEED = 1
TRIALS = 2000

# gaps between tap columns that the showcase of one orientation may take: four in each of its two
# rows, less the one that the tapered buffer takes in the lower row
SLOTS = 7

TAPERED = "tehvrow_buf_tp"
INVERTER = "tehvrow_inv_x1"


class ShowcaseError(ValueError):
    pass


def narrow_cells(lef=LEF, gap_sites=None):
    """Row cells whose width leaves room for any other beside them in one gap, with their widths in
    sites."""
    t = template_table.load()
    gap = gap_sites if gap_sites is not None else t.sites(t.tap_gap)
    found = {}
    for path in sorted(Path(lef).glob("*.lef")):
        if path.stem == t.site:
            continue
        try:
            width, _ = library.lef_size(path)
        except library.CellError as error:
            raise ShowcaseError(str(error)) from None
        found[path.stem] = t.sites(width)
    if t.tap_cell not in found:
        raise ShowcaseError(f"no LEF of the tap cell {t.tap_cell} under {lef}")
    if 2 * found[t.tap_cell] > gap:
        raise ShowcaseError(f"the tap cell {t.tap_cell} is wider than half of a gap of {gap} sites")
    return {name: sites for name, sites in found.items() if 2 * sites <= gap}


def wanted_pairs(widths, tap, gap):
    return {(left, right) for left in widths for right in widths
            if block.possible(left, right, widths, tap, gap)}


def _segment(rng, widths, tap, gap, uncovered):
    """One gap's cells, chosen greedily: a pair not yet shown first, then the cell with the most
    pairs left to show, with a random share to break ties."""
    kinds = sorted(widths)
    current, room, cells = tap, gap, []
    while room > 0:
        best, best_score = None, None
        for kind in kinds:
            if widths[kind] > room:
                continue
            score = 10.0 * ((current, kind) in uncovered)
            if room == widths[kind]:
                score += 10.0 * ((kind, tap) in uncovered)
            score += 0.5 * sum((kind, other) in uncovered for other in kinds)
            score += 3.0 * rng.random()
            if best_score is None or score > best_score:
                best, best_score = kind, score
        if best is None:
            raise ShowcaseError(f"no cell fits in the last {room} sites of a gap")
        uncovered.discard((current, best))
        cells.append(best)
        room -= widths[best]
        current = best
    uncovered.discard((current, tap))
    return cells


def pack(widths, tap, gap, slots=SLOTS, seed=SEED, trials=TRIALS):
    """Segments of exactly gap sites that together show every wanted pair, the fewest found in a
    fixed number of seeded trials."""
    if tap not in widths:
        raise ShowcaseError(f"the tap cell {tap} is not among the cells")
    rng = random.Random(seed)
    best = None
    for _ in range(trials):
        uncovered = wanted_pairs(widths, tap, gap)
        segments = []
        while uncovered and len(segments) < slots:
            segments.append(_segment(rng, widths, tap, gap, uncovered))
        if uncovered:
            continue
        key = (len(segments), sum(len(segment) for segment in segments))
        if best is None or key < best[0]:
            best = (key, segments)
    if best is None:
        raise ShowcaseError(f"no packing of every pair into {slots} gaps of {gap} sites was found in "
                            f"{trials} trials")
    return best[1]


def shown_pairs(segments, tap):
    pairs = set()
    for cells in segments:
        sequence = [tap, *cells, tap]
        pairs |= set(zip(sequence, sequence[1:]))
    return pairs


def showcase_lines(prefix, segments, kinds, source, sink):
    """Instances of one orientation's showcase. Inverters form a chain from source to sink; a tie cell
    starts a new piece of the chain, whose first inverter it drives, and the inverter before it is
    left without a load."""
    cells = [cell for segment in segments for cell in segment]
    width = len(str(len(cells) - 1))
    lines, wires = [], []
    current = source
    last_driver = None
    logic = [index for index, cell in enumerate(cells) if kinds[cell] == "inverter" or kinds[cell] == "tie"]
    if not logic or kinds[cells[logic[0]]] != "inverter":
        raise ShowcaseError(f"the showcase {prefix} must begin its logic with an inverter, which takes the "
                            f"input {source}")
    for index, cell in enumerate(cells):
        name = f"{prefix}_{index:0{width}d}"
        kind = kinds[cell]
        if kind == "inverter":
            output = sink if index == logic[-1] else f"{name}_y"
            lines.append(f"  {cell} {name} (.A({current}), .Y({output}));")
            current = last_driver = output
        elif kind == "tie":
            output = sink if index == logic[-1] else f"{name}_y"
            lines.append(f"  {cell} {name} (.Y({output}));")
            current = last_driver = output
        else:
            lines.append(f"  {cell} {name} ();")
            continue
        if output != sink:
            wires.append(output)
    if last_driver != sink:
        raise ShowcaseError(f"the showcase {prefix} does not end on its output {sink}")
    declared = []
    for start in range(0, len(wires), 8):
        declared.append("  wire " + ", ".join(wires[start:start + 8]) + ";")
    return declared + lines


def cell_kind(name):
    cell = library.load(name)
    if cell.kind != "logic":
        return cell.kind
    if not cell.inputs:
        return "tie"
    if cell.inputs == ["A"] and cell.outputs == ["Y"] and cell.functions["Y"].replace(" ", "") == "!A":
        return "inverter"
    raise ShowcaseError(f"{name} is neither an inverter, a tie cell, a tap nor fill, and the showcase has "
                        f"no place for it")


FIXED = """
  // the dual-path buffers, two in each of the two upper rows, each driving the next
  wire bd_n_mid, bd_s_mid;
  tehvrow_buf_dp bd_n0 (.A(in4), .Y(bd_n_mid));
  tehvrow_buf_dp bd_n1 (.A(bd_n_mid), .Y(out6));
  tehvrow_buf_dp bd_s0 (.A(in5), .Y(bd_s_mid));
  tehvrow_buf_dp bd_s1 (.A(bd_s_mid), .Y(out7));

  // the feedback buffers, two in each of the two rows below, each driving the next
  wire bf_n_mid, bf_s_mid;
  tehvrow_buf_fb bf_n0 (.A(in6), .Y(bf_n_mid));
  tehvrow_buf_fb bf_n1 (.A(bf_n_mid), .Y(out8));
  tehvrow_buf_fb bf_s0 (.A(in7), .Y(bf_s_mid));
  tehvrow_buf_fb bf_s1 (.A(bf_s_mid), .Y(out9));

  // inverter chain
{chain}

  // fanout of three
  wire tr_root, tr_n0, tr_n1, tr_n2;
  tehvrow_inv_x1 tr_0 (.A(in3), .Y(tr_root));
  tehvrow_inv_x1 tr_1_0 (.A(tr_root), .Y(tr_n0));
  tehvrow_inv_x1 tr_1_1 (.A(tr_root), .Y(tr_n1));
  tehvrow_inv_x1 tr_1_2 (.A(tr_root), .Y(tr_n2));
  tehvrow_inv_x1 tr_2_0 (.A(tr_n0), .Y(out3));
  tehvrow_inv_x1 tr_2_1 (.A(tr_n1), .Y(out4));
  tehvrow_inv_x1 tr_2_2 (.A(tr_n2), .Y(out5));
endmodule
"""


def chain_lines(length=40):
    nets = [f"ch_n{index:02d}" for index in range(length - 1)]
    lines = []
    for start in range(0, len(nets), 10):
        lines.append(("  wire " if start == 0 else "       ") + ", ".join(nets[start:start + 10])
                     + (";" if start + 10 >= len(nets) else ","))
    for index in range(length):
        source = "in2" if index == 0 else nets[index - 1]
        sink = "out2" if index == length - 1 else nets[index]
        lines.append(f"  {INVERTER} ch_{index:02d} (.A({source}), .Y({sink}));")
    return lines


def inverter_first(segments, kinds):
    """The segments in their order, but with the first whose logic begins with an inverter moved to
    the front, so that the input reaches an inverter."""
    for index, segment in enumerate(segments):
        logic = [cell for cell in segment if kinds[cell] in ("inverter", "tie")]
        if logic and kinds[logic[0]] == "inverter":
            return [segment] + segments[:index] + segments[index + 1:]
    raise ShowcaseError("no gap of the showcase begins its logic with an inverter")


def netlist(module="row_block", lef=LEF, seed=SEED, trials=TRIALS):
    t = template_table.load()
    gap = t.sites(t.tap_gap)
    widths = narrow_cells(lef, gap)
    kinds = {name: cell_kind(name) for name in widths}
    segments = inverter_first(pack(widths, t.tap_cell, gap, SLOTS, seed, trials), kinds)
    lines = [
        f"// written by python -m tehvrow.showcase (seed {seed}, {trials} trials) from the LEF of views/lef;",
        "// change the generator, not this file",
        f"module {module} (in0, in1, in2, in3, in4, in5, in6, in7, out0, out1, out2, out3, out4, out5, out6, out7,",
        "    out8, out9);",
        "  input in0, in1, in2, in3, in4, in5, in6, in7;",
        "  output out0, out1, out2, out3, out4, out5, out6, out7, out8, out9;",
    ]
    for prefix, source, sink, buffer, output in (("sc_n", "in0", "sc_n_end", "bt_n", "out0"),
                                                 ("sc_s", "in1", "sc_s_end", "bt_s", "out1")):
        lines += ["", f"  // every pair of neighbours, {len(segments)} gaps between tap columns filled exactly, "
                      f"placed in the rows of one orientation by the script",
                  f"  wire {sink};"]
        lines += showcase_lines(prefix, segments, kinds, source, sink)
        lines += ["", "  // the tapered buffer fills the second gap of the lowest row of the orientation",
                  f"  {TAPERED} {buffer} (.A({sink}), .Y({output}));"]
    lines.append(FIXED.rstrip("\n").format(chain="\n".join(chain_lines())))
    return "\n".join(lines) + "\n", segments


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tehvrow.showcase")
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        text, segments = netlist(lef=args.lef)
    except (ShowcaseError, library.CellError, template_table.TemplateError) as error:
        print(f"showcase: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    for index, cells in enumerate(segments):
        print(f"gap {index}: {' '.join(cells)}")
    print(f"{args.out}: {sum(len(cells) for cells in segments)} cells in {len(segments)} gaps of each orientation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
