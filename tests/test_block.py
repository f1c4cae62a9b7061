import re
import tomllib
from collections import Counter

import pytest

from tehvrow import block, layout, lef_reader
from tehvrow import cells as library
from tehvrow.block import (BlockError, absent, by_row, check, compare, flips, neighbours, possible, read_def,
                           read_netlist, widths)

TAP = "tehvrow_tap"
INV = "tehvrow_inv_x1"
BUF = "tehvrow_buf_tp"
DUAL = "tehvrow_buf_dp"
FEEDBACK = "tehvrow_buf_fb"
FILL1, FILL2, FILL4 = "tehvrow_fill_x1", "tehvrow_fill_x2", "tehvrow_fill_x4"
FILLS = {FILL1, FILL2, FILL4}
NEW = ["tehvrow_inv_x2", "tehvrow_inv_x4", "tehvrow_inv_x8", "tehvrow_tiehi", "tehvrow_tielo", "tehvrow_buf_fb"]
FILLER_0_6 = "    - FILLER_0_6 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 5280 5040 ) N ;\n"


def lef_width(root, master, dbu):
    width, _ = lef_reader.size(root / "views" / "lef" / f"{master}.lef")
    return round(width * dbu)


# the routed blocks: the row block holds every drawn cell, the first release's block its own cells
@pytest.fixture(scope="module", params=["row_block", "first_block"])
def real(root, request):
    netlist = root / "flow" / request.param / f"{request.param}.v"
    def_file = root / "build" / request.param / "6_final.def"
    if not def_file.is_file():
        pytest.fail(f"{def_file.relative_to(root)} is missing; run `make check` first")
    return netlist, def_file


def drawn(root, block_name):
    if block_name == "row_block":
        return sorted(path.parent.name for path in (root / "cells").glob("*/layout.py"))
    config = tomllib.loads((root / "signoff" / "tehvrow_first.toml").read_text())
    return sorted(config["library"]["cells"])


@pytest.fixture(scope="module")
def expected(root, real):
    return drawn(root, real[0].stem)


@pytest.fixture(scope="module")
def real_block(real):
    _, module_netlist = read_netlist(real[0])
    return module_netlist, read_def(real[1])


def test_real_check(real):
    design, netlist, _, problems = check(*real)
    assert problems == []
    assert design.name == real[0].stem
    assert len(netlist) > 0


def test_real_netlist_in_block(real_block):
    netlist, design = real_block
    placed = {c.name: c for c in design.components}
    assert len(placed) == len(design.components), "a component name appears twice in the DEF"
    for name, master in netlist.items():
        assert name in placed, f"{name} of the netlist is not in the block"
        assert placed[name].master == master, f"{name} is {placed[name].master}, not {master}"
        assert placed[name].status in ("PLACED", "FIRM", "FIXED")


def test_real_every_cell(root, expected, real_block):
    _, design = real_block
    assert absent(design, expected) == []


def test_row_block_takes_the_new_cells(root):
    assert set(NEW) <= set(drawn(root, "row_block"))


@pytest.mark.parametrize("missing", NEW)
def test_every_cell_missing(root, tmp_path, missing):
    text = (root / "build" / "row_block" / "6_final.def").read_text()
    if not text:
        pytest.fail("build/row_block/6_final.def is empty; run `make check` first")
    lines = [line for line in text.splitlines(keepends=True) if f" {missing} " not in line or
             not line.startswith("    - ")]
    assert len(lines) < len(text.splitlines(keepends=True))
    path = tmp_path / "missing.def"
    path.write_text(recount("".join(lines)))
    assert absent(read_def(path), drawn(root, "row_block")) == [missing]


def test_absent_names_each_missing_master():
    design = block.Design("tiny", 1000, [], [block.Component("u0", INV, "PLACED", 0, 0, "N")])
    assert absent(design, [TAP, INV, BUF]) == sorted([TAP, BUF])
    assert absent(design, [BUF, TAP]) == sorted([BUF, TAP])
    assert absent(design, [INV]) == []


def test_real_master_counts(real_block):
    netlist, design = real_block
    in_block = Counter(c.master for c in design.components)
    in_netlist = Counter(netlist.values())
    added = Counter()
    for component in design.components:
        if component.name in netlist:
            continue
        if component.name.startswith("TAP_"):
            assert component.master == TAP, f"{component.name} is {component.master}"
        elif component.name.startswith("FILLER_"):
            assert library.load(component.master).kind == "fill", f"{component.name} is {component.master}"
        else:
            pytest.fail(f"{component.name} ({component.master}) is neither in the netlist, nor TAP_, nor FILLER_")
        added[component.master] += 1
    for master in set(in_block) | set(in_netlist):
        assert in_block[master] == in_netlist[master] + added[master], master
    assert in_block[INV] == in_netlist[INV]
    assert added[TAP] > 0 and sum(added[fill] for fill in FILLS) > 0


def test_real_rows_covered(root, real_block):
    _, design = real_block
    assert len(design.rows) >= 2
    width_of = {master: lef_width(root, master, design.dbu) for master in {c.master for c in design.components}}
    for row in design.rows:
        members = sorted((c for c in design.components if c.y == row.y), key=lambda c: c.x)
        assert members, f"row {row.name} is empty"
        cursor = row.x
        for component in members:
            assert component.x == cursor, f"{component.name} at {component.x} in row {row.name}, not at {cursor}"
            cursor += width_of[component.master]
        assert cursor == row.x + row.sites * row.step, f"row {row.name} ends at {cursor}"
    assert {c.y for c in design.components} == {row.y for row in design.rows}


def test_real_flips(expected, real_block):
    netlist, design = real_block
    assert {row.orient for row in design.rows} == {"N", "FS"}
    seen = flips(design)
    assert sorted(set(netlist.values())) == expected
    for master in expected:
        assert seen[master] == {"N", "FS"}, master
    rows = {row.y: row.orient for row in design.rows}
    for component in design.components:
        assert component.orient == rows[component.y], component.name


def test_real_neighbours(expected, real_block):
    _, design = real_block
    width_of = widths([c.master for c in design.components], dbu=design.dbu)
    rows, problems = by_row(design, width_of)
    assert problems == []
    pairs = neighbours(rows, width_of)
    narrow = [master for master in expected if master not in (BUF, DUAL, FEEDBACK)]
    for orient in ("N", "FS"):
        for left in narrow:
            for right in narrow:
                assert (left, right, orient) in pairs, f"{left} never left of {right} in {orient}"

        # the buffer fills a whole gap between tap columns, so its only neighbours are taps
        assert (TAP, BUF, orient) in pairs and (BUF, TAP, orient) in pairs
        assert not [pair for pair in pairs if BUF in pair[:2] and TAP not in pair[:2]]

        # the buffers with ties of their own are wider than a gap: each stands beside a tap column on
        # either side
        for wide in {DUAL, FEEDBACK} & set(expected):
            assert (TAP, wide, orient) in pairs and (wide, TAP, orient) in pairs, wide


def own_ties(root, master, template):
    """Tie centres of a row cell that carries its own, in um from its left edge, by kind."""
    spans = layout.ties(root / "build" / "gds" / f"{master}.gds", master, template)
    return {kind: [(left + right) / 2 for left, right in found] for kind, found in spans.items()}


def test_real_tap_columns(root, real_block, template):
    _, design = real_block
    taps = [c for c in design.components if c.name.startswith("TAP_")]
    assert design.rows and taps
    assert {tap.master for tap in taps} == {template.tap_cell}
    assert {tap.status for tap in taps} <= {"PLACED", "FIRM", "FIXED"}
    pitch = round(template.column_pitch * design.dbu)
    width = round(template.tap_width * design.dbu)
    logic = {c.master for c in design.components} - {template.tap_cell} - FILLS
    ties = {master: own_ties(root, master, template) for master in logic}

    # a cell wider than the gap stands in for the columns it covers with ties of its own
    for row in design.rows:
        start, end = row.x, row.x + row.sites * row.step
        for kind in ("substrate", "well"):
            columns = [tap.x + width // 2 for tap in taps if tap.y == row.y]
            for component in design.components:
                if component.y != row.y or component.master not in logic:
                    continue
                size = lef_width(root, component.master, design.dbu)
                for centre in ties[component.master][kind]:
                    offset = round(centre * design.dbu)
                    columns.append(component.x + (size - offset if component.orient in ("FN", "S") else offset))
            columns.sort()
            assert len(columns) >= 2, f"row {row.name} has {len(columns)} {kind} tie columns"
            assert columns[0] - start <= pitch / 2, f"first {kind} tie of row {row.name} at {columns[0]}"
            assert end - columns[-1] <= pitch / 2, f"last {kind} tie of row {row.name} at {columns[-1]}"
            for left, right in zip(columns, columns[1:]):
                assert right - left <= pitch, f"{kind} ties of row {row.name} at {left} and {right}"


# hand-written cases
@pytest.fixture
def case(cases):
    return cases / "block"


@pytest.fixture
def clean(case):
    return (case / "clean.def").read_text()


@pytest.fixture
def clean_netlist(case):
    return read_netlist(case / "clean.v")[1]


def recount(text):
    """The DEF text with its COMPONENTS count set to the lines it lists."""
    def count(found):
        return f"COMPONENTS {found.group(1).count('    - ')} ;\n{found.group(1)}END COMPONENTS"
    return re.sub(r"^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS", count, text, flags=re.M | re.S)


def variant(tmp_path, text, old, new, name="variant.def", count=True):
    assert old in text, f"{old!r} is not in the case"
    text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(recount(text) if count else text)
    return path


def width_of(design):
    return widths([c.master for c in design.components], dbu=design.dbu)


def test_widths():
    assert widths([INV, TAP, FILL1, FILL2, FILL4, INV]) == {INV: 1440, TAP: 1440, FILL1: 480, FILL2: 960,
                                                            FILL4: 1920}


def test_clean_case(case, clean_netlist):
    design = read_def(case / "clean.def")
    assert (design.name, design.dbu) == ("tiny", 1000)
    assert [(r.name, r.x, r.y, r.orient, r.sites, r.step) for r in design.rows] == [
        ("ROW_0", 2400, 5040, "N", 12, 480), ("ROW_1", 2400, 10080, "FS", 12, 480)]
    assert len(design.components) == 10
    assert clean_netlist == {"u0": INV, "u1": INV, "u2": INV}
    assert compare(clean_netlist, design, TAP, FILLS) == []

    rows, problems = by_row(design, width_of(design))
    assert problems == []
    assert [[c.name for c in members] for _, members in rows] == [
        ["TAP_0_2400", "u0", "FILLER_0_6", "u1", "FILLER_0_10"],
        ["FILLER_1_0", "u2", "TAP_1_5760", "FILLER_1_10", "FILLER_1_11"]]


def test_read_netlist_module(case):
    module, _ = read_netlist(case / "clean.v")
    assert module == "tiny"


# compare
@pytest.mark.parametrize("old, new, extra, message", [
    ("", "", "  tehvrow_inv_x1 u3 (.A(y), .Y());\n", "u3 (tehvrow_inv_x1) of the netlist is not in the block"),
    ("- u0 tehvrow_inv_x1", "- u0 tehvrow_tap", "", "u0 is tehvrow_tap in the block and tehvrow_inv_x1 in the netlist"),
    ("- TAP_1_5760 tehvrow_tap", "- u_extra tehvrow_inv_x1", "",
     "u_extra (tehvrow_inv_x1) is in the block but neither in the netlist, nor a tap column, nor fill"),
    ("- TAP_0_2400 tehvrow_tap", "- FILLER_0_0 tehvrow_tap", "",
     "FILLER_0_0 (tehvrow_tap) is in the block but neither in the netlist, nor a tap column, nor fill"),
    ("- FILLER_1_0 tehvrow_fill_x4", "- TAP_1_0 tehvrow_fill_x4", "",
     "TAP_1_0 (tehvrow_fill_x4) is in the block but neither in the netlist, nor a tap column, nor fill"),
    ("+ PLACED ( 3840 5040 ) N", "+ UNPLACED", "", "u0 is not placed"),
    ("- TAP_0_2400 tehvrow_tap + FIXED", "- TAP_0_2400 tehvrow_tap + COVER", "", "TAP_0_2400 is not placed"),
], ids=["missing", "master", "extra inverter", "filler of a tap", "tap of a fill", "unplaced", "cover"])
def test_compare_problem(tmp_path, case, clean, old, new, extra, message):
    design = read_def(variant(tmp_path, clean, old, new))
    netlist_text = (case / "clean.v").read_text().replace("endmodule", extra + "endmodule")
    (tmp_path / "variant.v").write_text(netlist_text)
    _, netlist = read_netlist(tmp_path / "variant.v")
    assert compare(netlist, design, TAP, FILLS) == [message]


def test_compare_fill_set(case, clean_netlist):
    design = read_def(case / "clean.def")
    problems = compare(clean_netlist, design, TAP, {FILL1, FILL4})
    assert problems == ["FILLER_0_10 (tehvrow_fill_x2) is in the block but neither in the netlist, "
                        "nor a tap column, nor fill"]
    problems = compare(clean_netlist, design, "tehvrow_other", FILLS)
    assert [p.split()[0] for p in problems] == ["TAP_0_2400", "TAP_1_5760"]


# by_row
ROW_PROBLEMS = [
    (FILLER_0_6, "", ["gap of 480 in row ROW_0 before u1"]),
    ("    - TAP_0_2400 tehvrow_tap + FIXED ( 2400 5040 ) N ;\n", "", ["gap of 1440 in row ROW_0 before u0"]),
    ("- FILLER_0_6 tehvrow_fill_x1", "- FILLER_0_6 tehvrow_fill_x2",
     ["u1 overlaps its left neighbour in row ROW_0"]),
    ("- u1 tehvrow_inv_x1 + PLACED ( 5760 5040 )", "- u1 tehvrow_inv_x1 + PLACED ( 5759 5040 )",
     ["u1 overlaps its left neighbour in row ROW_0", "gap of 1 in row ROW_0 before FILLER_0_10"]),
    ("    - FILLER_0_10 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 7200 5040 ) N ;\n", "",
     ["row ROW_0 is covered to 7200, not to its end at 8160"]),
    ("- FILLER_1_11 tehvrow_fill_x1", "- FILLER_1_11 tehvrow_fill_x2",
     ["row ROW_1 is covered to 8640, not to its end at 8160"]),
    ("PLACED ( 4320 10080 ) FS", "PLACED ( 4320 10080 ) N", ["u2 is N in row ROW_1 of FS"]),
    ("FIXED ( 2400 5040 ) N", "FIXED ( 2400 5040 ) FS", ["TAP_0_2400 is FS in row ROW_0 of N"]),
    ("PLACED ( 4320 10080 ) FS", "PLACED ( 4320 7560 ) FS",
     ["u2 at y 7560 lies on no row", "gap of 1440 in row ROW_1 before TAP_1_5760"]),
    ("+ PLACED ( 3840 5040 ) N", "+ UNPLACED",
     ["u0 at y 0 lies on no row", "gap of 1440 in row ROW_0 before FILLER_0_6"]),
    ("BY 1 STEP 480 0 ;\nCOMPONENTS", "BY 1 STEP 480 0 ;\nROW ROW_2 tehvrow_site 2400 15120 N DO 12 BY 1 STEP 480 0 ;\n"
     "COMPONENTS", ["row ROW_2 is covered to 2400, not to its end at 8160"]),
]


@pytest.mark.parametrize("old, new, problems", ROW_PROBLEMS, ids=[
    "gap of one site", "gap at the row start", "overlap", "overlap of one unit", "short of the end",
    "past the end", "cell orientation", "tap orientation", "on no row", "unplaced", "empty row"])
def test_row_problem(tmp_path, clean, old, new, problems):
    design = read_def(variant(tmp_path, clean, old, new))
    assert by_row(design, width_of(design))[1] == problems


@pytest.mark.parametrize("old, new", [
    ("PLACED ( 4320 10080 ) FS", "PLACED ( 4320 10080 ) S"),
    ("PLACED ( 3840 5040 ) N", "PLACED ( 3840 5040 ) FN"),
], ids=["S in a row of FS", "FN in a row of N"])
def test_row_takes_mirrored_cells(tmp_path, clean, old, new):
    design = read_def(variant(tmp_path, clean, old, new))
    assert by_row(design, width_of(design))[1] == []


def test_row_start(tmp_path, clean):
    design = read_def(variant(tmp_path, clean, "FIXED ( 2400 5040 ) N", "FIXED ( 1920 5040 ) N"))
    assert by_row(design, width_of(design))[1][0] == "TAP_0_2400 starts before row ROW_0"


def test_duplicate_component(tmp_path, clean):
    path = variant(tmp_path, clean, "    - u0 tehvrow_inv_x1", "    - u1 tehvrow_inv_x1")
    with pytest.raises(BlockError, match="component u1 appears twice"):
        read_def(path)


# neighbours and flips
def test_neighbours(case):
    design = read_def(case / "clean.def")
    sizes = width_of(design)
    pairs = neighbours(by_row(design, sizes)[0], sizes)
    assert pairs == {
        (TAP, INV, "N"), (INV, FILL1, "N"), (FILL1, INV, "N"), (INV, FILL2, "N"),
        (FILL4, INV, "FS"), (INV, TAP, "FS"), (TAP, FILL1, "FS"), (FILL1, FILL1, "FS"),
    }
    # ordered pairs, each in its own flip
    assert (INV, TAP, "N") not in pairs
    assert (TAP, INV, "FS") not in pairs
    assert (FILL2, INV, "N") not in pairs
    assert (INV, FILL4, "FS") not in pairs


def test_neighbours_need_abutment(tmp_path, clean):
    design = read_def(variant(tmp_path, clean, FILLER_0_6, ""))
    sizes = width_of(design)
    pairs = neighbours(by_row(design, sizes)[0], sizes)
    assert (INV, INV, "N") not in pairs
    assert (INV, FILL1, "N") not in pairs
    assert (INV, FILL2, "N") in pairs


def test_flips(case):
    assert flips(read_def(case / "clean.def")) == {
        INV: {"N", "FS"}, TAP: {"N", "FS"}, FILL1: {"N", "FS"}, FILL2: {"N"}, FILL4: {"FS"}}


# check
def test_check_pairs_and_flips(case):
    _, _, _, problems = check(case / "clean.v", case / "clean.def")
    assert "tehvrow_inv_x1 never stands left of tehvrow_inv_x1 in a row of N" in problems
    assert "tehvrow_inv_x1 never stands left of tehvrow_inv_x1 in a row of FS" in problems


def test_check_flip_missing(tmp_path, case, clean):
    def_file = variant(tmp_path, clean, "- u2 tehvrow_inv_x1", "- u2 tehvrow_tap")
    netlist = tmp_path / "variant.v"
    netlist.write_text((case / "clean.v").read_text().replace("tehvrow_inv_x1 u2 (.A(n1), .Y(y))", "tehvrow_tap u2 ()"))
    _, _, _, problems = check(netlist, def_file)
    assert "tehvrow_inv_x1 is never placed FS" in problems
    assert not any("tehvrow_tap is never placed" in problem for problem in problems)


def test_check_fill_not_in_netlist(case):
    # the clean netlist instantiates no fill cell, as most netlists before fill do
    _, _, _, problems = check(case / "clean.v", case / "clean.def")
    assert [problem for problem in problems if problem.startswith("FILLER_")] == []


# pairs that fit between tap columns
@pytest.fixture
def gap(template):
    return round(template.tap_gap * 1000)


def test_tap_gap(gap):
    assert gap == 34560


# made-up masters whose widths with the inverter's add up to the gap and one unit past it
SIZES = {INV: 1440, "tehvrow_wide": 33120, "tehvrow_wider": 33121}


@pytest.mark.parametrize("left, right, expected", [
    (INV, "tehvrow_wide", True),
    ("tehvrow_wide", INV, True),
    (INV, "tehvrow_wider", False),
    ("tehvrow_wider", INV, False),
], ids=["at the gap", "at the gap reversed", "one past the gap", "one past the gap reversed"])
def test_possible_at_the_gap(gap, left, right, expected):
    assert possible(left, right, SIZES, TAP, gap) is expected


@pytest.mark.parametrize("left, right, expected", [
    (TAP, BUF, True),
    (BUF, TAP, True),
    (BUF, BUF, False),
    (BUF, INV, False),
    (INV, BUF, False),
    (INV, INV, True),
    (TAP, TAP, True),
], ids=["tap left", "tap right", "two buffers", "buffer left", "buffer right", "two inverters", "two taps"])
def test_possible_real_widths(gap, left, right, expected):
    sizes = widths([INV, BUF, TAP])
    assert sizes[BUF] == gap
    assert possible(left, right, sizes, TAP, gap) is expected


def test_possible_tap_named_by_caller(gap):
    # a tap of another name takes no part
    sizes = widths([INV, BUF, TAP])
    assert not possible(TAP, BUF, sizes, "tehvrow_other", gap)


# a buffer as wide as the gap, in the row of N only
@pytest.fixture
def wide(case):
    return (case / "wide.def").read_text()


def wide_both(tmp_path, case, wide):
    """The wide case with a second buffer in the first gap of the row of FS, in place of its fill."""
    def keep(found):
        return "" if int(found.group(1)) < 75 else found.group(0)
    text = re.sub(r"^    - FILLER_1_(\d+) .*\n", keep, wide, flags=re.M)
    text = text.replace("END COMPONENTS", "    - b1 tehvrow_buf_tp + PLACED ( 3840 10080 ) FS ;\nEND COMPONENTS")
    def_file = tmp_path / "wide.def"
    def_file.write_text(recount(text))
    netlist = tmp_path / "wide.v"
    netlist.write_text((case / "wide.v").read_text().replace("endmodule", "  tehvrow_buf_tp b1 (.A(a), .Y());\nendmodule"))
    return netlist, def_file


def test_wide_case(case):
    design = read_def(case / "wide.def")
    assert (design.name, design.dbu) == ("wide", 1000)
    sizes = width_of(design)
    assert sizes[BUF] == 72 * 480
    rows, problems = by_row(design, sizes)
    assert problems == []
    _, netlist = read_netlist(case / "wide.v")
    assert compare(netlist, design, TAP, FILLS) == []

    # the buffer fills the gap between the first two tap columns of the row of N
    members = [c.name for c in rows[0][1]]
    assert members[:3] == ["TAP_0_2400", "b0", "TAP_0_38400"]
    pairs = neighbours(rows, sizes)
    assert not [pair for pair in pairs if BUF in pair[:2] and TAP not in pair[:2]]


def test_check_wide(case):
    _, _, _, problems = check(case / "wide.v", case / "wide.def")
    assert problems == [
        "tehvrow_buf_tp is never placed FS",
        "tehvrow_buf_tp never stands left of tehvrow_tap in a row of FS",
        "tehvrow_tap never stands left of tehvrow_buf_tp in a row of FS",
    ]


def test_check_wide_never_asks_for_a_pair_past_the_gap(case):
    _, _, _, problems = check(case / "wide.v", case / "wide.def")
    for left, right in [(BUF, BUF), (BUF, INV), (INV, BUF)]:
        for orient in ("N", "FS"):
            assert f"{left} never stands left of {right} in a row of {orient}" not in problems
    assert not [problem for problem in problems if BUF in problem and INV in problem]


def test_check_wide_both_flips(tmp_path, case, wide):
    _, netlist, _, problems = check(*wide_both(tmp_path, case, wide))
    assert sorted(netlist.values()).count(BUF) == 2
    assert problems == []


def test_check_wide_narrow_pair_still_asked(tmp_path, case, wide):
    # t1 becomes fill, so no two taps stand side by side in the row of N
    netlist, def_file = wide_both(tmp_path, case, wide)
    text = def_file.read_text().replace("    - t1 tehvrow_tap + PLACED ( 44160 5040 ) N ;",
                                        "    - FILLER_0_87 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 44160 5040 ) N ;\n"
                                        "    - FILLER_0_89 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 45120 5040 ) N ;")
    def_file.write_text(recount(text))
    netlist.write_text(netlist.read_text().replace("  tehvrow_tap t1 ();\n", ""))
    _, _, _, problems = check(netlist, def_file)
    assert problems == ["tehvrow_tap never stands left of tehvrow_tap in a row of N"]


def test_check_names_differ(tmp_path, case):
    netlist = tmp_path / "other.v"
    netlist.write_text((case / "clean.v").read_text().replace("module tiny", "module other"))
    with pytest.raises(BlockError, match="the block is tiny and the netlist's module is other"):
        check(netlist, case / "clean.def")


def test_check_unknown_master(tmp_path, case, clean):
    def_file = variant(tmp_path, clean, "- TAP_1_5760 tehvrow_tap", "- TAP_1_5760 tehvrow_none_x1")
    with pytest.raises(BlockError, match="tehvrow_none_x1 is not a cell of the library"):
        check(case / "clean.v", def_file)


# garbled DEF
def no_components(text):
    return re.sub(r"^COMPONENTS.*?^END COMPONENTS\n", "", text, flags=re.M | re.S)


def no_rows(text):
    return re.sub(r"^ROW .*\n", "", text, flags=re.M)


@pytest.mark.parametrize("edit, message", [
    (no_components, "has no COMPONENTS section"),
    (lambda text: text.replace("PLACED ( 3840 5040 ) N", "PLACED ( 3840 ) N"),
     "unreadable component: - u0 tehvrow_inv_x1 \\+ PLACED \\( 3840 \\) N"),
    (lambda text: text.replace("    - u0 tehvrow_inv_x1 +", "    - u0 +"), "unreadable component: - u0 \\+"),
    (lambda text: text.replace("COMPONENTS 10 ;", "COMPONENTS 11 ;"), "declares 11 components and lists 10"),
    (lambda text: text.replace("COMPONENTS 10 ;", "COMPONENTS 9 ;"), "declares 9 components and lists 10"),
    (no_rows, "has no ROW"),
    (lambda text: text.replace("10080 FS DO 12 BY 1", "10080 FS DO 12 BY 2"),
     "variant.def:8: unreadable ROW: ROW ROW_1"),
    (lambda text: text.replace("+ PLACED ( 3840 5040 ) N ;", "+ PLACED ;"),
     "component u0 is PLACED without a location"),
    (lambda text: text.replace("+ FIXED ( 5760 10080 ) FS ;", "+ FIXED ;"),
     "component TAP_1_5760 is FIXED without a location"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "has no DESIGN or no UNITS line"),
], ids=["no components", "garbled location", "no master", "count above", "count below", "no row", "garbled row",
        "placed without location", "fixed without location", "no units"])
def test_garbled_def(tmp_path, clean, edit, message):
    path = tmp_path / "variant.def"
    text = edit(clean)
    assert text != clean
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        read_def(path)


def test_missing_def(tmp_path):
    with pytest.raises(BlockError, match="cannot read the DEF .*none.def"):
        read_def(tmp_path / "none.def")


# garbled netlist
@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "\nmodule other (b);\n  input b;\nendmodule\n", "must hold exactly one module"),
    (lambda text: text.replace("module tiny (a, y);\n", "").replace("endmodule\n", ""), "must hold exactly one module"),
    (lambda text: text.replace("endmodule\n", ""), "must hold exactly one module"),
    (lambda text: text.replace("endmodule", "  assign y = n1;\nendmodule"), "unreadable statement: assign y = n1"),
    (lambda text: text.replace("u1 (", "u0 ("), "instance u0 appears twice"),
    (lambda text: re.sub(r"^  tehvrow_inv_x1 .*\n", "", text, flags=re.M), "instantiates nothing"),
], ids=["two modules", "no module", "no endmodule", "assign", "duplicate instance", "no instance"])
def test_garbled_netlist(tmp_path, case, edit, message):
    clean_text = (case / "clean.v").read_text()
    text = edit(clean_text)
    assert text != clean_text
    path = tmp_path / "variant.v"
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        read_netlist(path)


def test_netlist_comments(tmp_path, case):
    path = tmp_path / "variant.v"
    path.write_text((case / "clean.v").read_text().replace("  wire n0", "  // module spare;\n  wire n0"))
    assert read_netlist(path) == ("tiny", {"u0": INV, "u1": INV, "u2": INV})


def test_missing_netlist(tmp_path):
    with pytest.raises(BlockError, match="cannot read the netlist .*none.v"):
        read_netlist(tmp_path / "none.v")


# command line
def test_main_real(real, real_block, capsys):
    netlist, design = real_block
    assert block.main([str(path) for path in real]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"{real[0].stem}: {len(design.components)} instances, {len(netlist)} in the netlist" in lines
    assert any(line.startswith("core ") and "utilisation" in line for line in lines)
    assert [line for line in lines if line.startswith("block: ")] == []


def test_main_problem(tmp_path, case, clean, capsys):
    def_file = variant(tmp_path, clean, FILLER_0_6, "")
    assert block.main([str(case / "clean.v"), str(def_file)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "block: gap of 480 in row ROW_0 before u1" in lines
    assert "tiny: 9 instances, 3 in the netlist" in lines


@pytest.mark.parametrize("which", ["netlist", "def"])
def test_main_missing_file(tmp_path, case, capsys, which):
    netlist = tmp_path / "none.v" if which == "netlist" else case / "clean.v"
    def_file = tmp_path / "none.def" if which == "def" else case / "clean.def"
    assert block.main([str(netlist), str(def_file)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith(f"block: cannot read the {'netlist' if which == 'netlist' else 'DEF'}")
    assert captured.out == ""


# the power grid, read with klayout.db
def grid_case(cases, tmp_path, old=None, new=None):
    text = (cases / "block" / "grid.def").read_text()
    if old is None:
        return cases / "block" / "grid.def"
    assert text.count(old) == 1, f"{old!r} is not once in grid.def"
    path = tmp_path / "grid.def"
    path.write_text(text.replace(old, new))
    return path


def test_power_grid(cases):
    grid = block.power_grid(grid_case(cases, None))
    assert grid.dbu == 1000
    assert grid.straps == {"VDD": [(20000, 20800)], "VSS": [(18400, 19200)]}
    assert grid.vias == [("VDD", 20400, 5040), ("VSS", 18800, 0), ("VSS", 18800, 10080)]


@pytest.mark.parametrize("old, new, message", [
    ("( 20400 5040 ) via1", "( 30000 5040 ) via1", r"the Via1 stack at \(30000 5040\) stands under 0 straps"),
    ("      + ROUTED Metal4 800 + SHAPE STRIPE ( 20400 0 ) ( 20400 10080 )\n      NEW Metal1 440",
     "      + ROUTED Metal1 440", r"the Via1 stack at \(20400 5040\) stands under 0 straps"),
    ("DESIGN grid ;", "DESIGN grid", "cannot read the DEF"),
], ids=["via off every strap", "net without its strap", "garbled"])
def test_power_grid_refused(cases, tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.power_grid(grid_case(cases, tmp_path, old, new))


def test_power_grid_without_straps(cases, tmp_path):
    text = (cases / "block" / "grid.def").read_text()
    path = tmp_path / "grid.def"
    path.write_text(text.replace("Metal4 800", "Metal3 800"))
    with pytest.raises(BlockError, match="has no special net with a strap on Metal4"):
        block.power_grid(path)


def test_power_grid_missing(tmp_path):
    with pytest.raises(BlockError, match="no DEF"):
        block.power_grid(tmp_path / "grid.def")
