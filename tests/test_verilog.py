import shutil
import subprocess

import pytest

from tehvrow import liberty, verilog
from tehvrow.liberty import Group
from tehvrow.verilog import VerilogError, middle, models

TYPICAL = "tehvrow_typ_3p30V_25C.lib"

LIBRARY = """library (case) {
  cell (case_x1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (grid) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
}
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def delays(lib, cell="tehvrow_inv_x1"):
    """cell_rise and cell_fall of A to Y at the middle of both axes."""
    timing = liberty.read(lib).one("cell", cell).one("pin", "Y").one("timing")
    found = []
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = liberty.table(timing.one(kind))
        found.append(rows[len(slews) // 2][len(loads) // 2])
    return found


def simulate(model, bench, tmp_path, rise, fall, options=("-gspecify",)):
    program = tmp_path / "inverter_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", *options, "-o", str(program), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(program), f"+rise={rise}", f"+fall={fall}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def case(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


@pytest.fixture
def bench(cases):
    return cases / "verilog" / "inverter_tb.v"


# models of the committed library
def test_committed_models(root, tmp_path, bench):
    lib = root / "views" / "lib" / TYPICAL
    model = tmp_path / "tehvrow.v"
    model.write_text(models(lib))
    rise, fall = delays(lib)
    status, output = simulate(model, bench, tmp_path, rise, fall)
    assert status == 0, output
    assert "FAIL" not in output and "PASS" in output, output


def test_all_cells_compile(root, tmp_path):
    model = tmp_path / "tehvrow.v"
    model.write_text(models(root / "views" / "lib" / TYPICAL))
    result = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(tmp_path / "all.vvp"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == ""
    text = model.read_text()
    for name in ("tehvrow_inv_x1", "tehvrow_tiehi", "tehvrow_tielo", "tehvrow_tap", "tehvrow_fill_x1",
                 "tehvrow_fill_x2", "tehvrow_fill_x4"):
        assert f"module {name} (" in text


# delays that differ, so a swap of rise and fall or of the axes shows
def test_skewed_delays(cases, tmp_path, bench):
    lib = cases / "verilog" / "skewed.lib"
    model = tmp_path / "skewed.v"
    model.write_text(models(lib))
    assert delays(lib) == [0.35, 0.85]
    assert "    (A => Y) = (0.350, 0.850);" in model.read_text().splitlines()
    status, output = simulate(model, bench, tmp_path, 0.35, 0.85)
    assert status == 0, output
    assert "FAIL" not in output and "PASS" in output, output


def test_bench_catches_swapped_delays(cases, tmp_path, bench):
    model = tmp_path / "skewed.v"
    model.write_text(models(cases / "verilog" / "skewed.lib"))
    status, output = simulate(model, bench, tmp_path, 0.85, 0.35)
    assert "FAIL: Y is" in output and "PASS" not in output, output


def test_bench_needs_specify(cases, tmp_path, bench):
    model = tmp_path / "skewed.v"
    model.write_text(models(cases / "verilog" / "skewed.lib"))
    status, output = simulate(model, bench, tmp_path, 0.35, 0.85, options=())
    assert "FAIL: Y is" in output and "PASS" not in output, output


# middle of a table
def grid(slews, loads):
    rows = [", ".join(str(10 * i + j) for j in range(loads)) for i in range(slews)]
    return Group("cell_rise", "grid", complex={
        "index_1": [[", ".join(str(0.1 * (i + 1)) for i in range(slews))]],
        "index_2": [[", ".join(str(0.01 * (j + 1)) for j in range(loads))]],
        "values": [rows],
    })


@pytest.mark.parametrize("slews, loads, value", [
    (3, 4, 12),
    (4, 3, 21),
    (2, 2, 11),
    (7, 7, 33),
    (1, 5, 2),
    (5, 1, 20),
], ids=["3 by 4", "4 by 3", "2 by 2", "7 by 7", "1 by 5", "5 by 1"])
def test_middle(slews, loads, value):
    assert middle(grid(slews, loads)) == value


def test_middle_of_bad_table():
    group = grid(3, 4)
    group.complex["values"] = [["0, 1, 2, 3", "10, 11, 12"]]
    with pytest.raises(liberty.LibertyError, match="values are not 3 by 4"):
        middle(group)


# modules
def test_module_text(tmp_path):
    text = models(case(tmp_path, LIBRARY))
    assert text.startswith("// tehvrow cell models, written by tehvrow.verilog from case.lib")
    assert "`timescale 1ns/1ps\n" in text
    assert ("`celldefine\nmodule case_x1 (A, Y);\n  input A;\n  output Y;\n\n  assign Y = ~A;\n\n"
            "  specify\n    (A => Y) = (0.400, 0.800);\n  endspecify\nendmodule\n`endcelldefine\n") in text


def test_function_translated(tmp_path):
    text = LIBRARY.replace("pin (Y)", "pin (B) {\n      direction : input;\n    }\n    pin (Y)")
    text = text.replace('function : "!A"', 'function : "!(A & B) | A ^ 1"')
    assert "  assign Y = (~(A & B) | (A ^ 1'b1));" in models(case(tmp_path, text))


def test_module_without_timing(tmp_path):
    text = LIBRARY.split("      timing ()")[0] + "    }\n  }\n}\n"
    result = models(case(tmp_path, text))
    assert "  assign Y = ~A;\n" in result
    assert "specify" not in result


# tie cells: a constant and no specify block
def run_ties(model, bench, tmp_path):
    program = tmp_path / "tie_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(program), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    return result.stdout + result.stderr


def test_tie_modules(cases, tmp_path):
    text = models(cases / "liberty" / "tie.lib")
    for name, level in (("tehvrow_tiehi", 1), ("tehvrow_tielo", 0)):
        assert (f"`celldefine\nmodule {name} (Y);\n  output Y;\n\n  assign Y = 1'b{level};\n"
                f"endmodule\n`endcelldefine\n") in text
    model = tmp_path / "ties.v"
    model.write_text(text)
    output = run_ties(model, cases / "verilog" / "tie_tb.v", tmp_path)
    assert "PASS" in output and "FAIL" not in output, output


def test_tie_bench_catches_swapped_levels(cases, tmp_path):
    model = tmp_path / "ties.v"
    model.write_text(models(cases / "liberty" / "tie.lib").replace("1'b1", "1'b0", 1))
    output = run_ties(model, cases / "verilog" / "tie_tb.v", tmp_path)
    assert "FAIL: tehvrow_tiehi gives 0" in output and "PASS" not in output, output


def test_committed_ties(root, cases, tmp_path):
    model = tmp_path / "tehvrow.v"
    model.write_text(models(root / "views" / "lib" / TYPICAL))
    output = run_ties(model, cases / "verilog" / "tie_tb.v", tmp_path)
    assert "PASS" in output and "FAIL" not in output, output


@pytest.mark.parametrize("old, new, message", [
    ('function : "1"', 'function : "2"', r"tehvrow_tiehi: Y: unexpected '2'"),
    ('function : "1"', 'function : "1 0"', "tehvrow_tiehi: Y: function '1 0' has something left over"),
    ('      function : "1";\n', "", "tehvrow_tiehi: output Y has no function"),
], ids=["constant two", "two constants", "no function"])
def test_garbled_tie(cases, tmp_path, old, new, message):
    text = (cases / "liberty" / "tie.lib").read_text()
    assert text.count(old) == 1
    with pytest.raises(VerilogError, match=message):
        models(case(tmp_path, text.replace(old, new)))


def test_tie_with_arc(cases):
    with pytest.raises(VerilogError, match="tehvrow_tiehi: an arc of Y comes from 'A', which is not an input"):
        models(cases / "liberty" / "tie_arc.lib")


# failures
@pytest.mark.parametrize("old, new, message", [
    ('      function : "!A";\n', "", "case_x1: output Y has no function"),
    ('function : "!A"', 'function : ""', "case_x1: output Y has no function"),
    ("direction : input", "direction : inout", "case_x1: pin A has direction 'inout'"),
    ("direction : output", "direction : internal", "case_x1: pin Y has direction 'internal'"),
    ("      direction : input;\n", "", "case_x1: pin A has direction None"),
    ('function : "!A"', 'function : "!A &"', "case_x1: Y: function '!A &'"),
    ('function : "!A"', 'function : "A + B"', r"case_x1: Y: unexpected '\+'"),
    ('values ("0.5, 0.6", "0.7, 0.8")', 'values ("0.5, 0.6", "0.7")', "case_x1: A to Y: .*values are not 2 by 2"),
    ("        cell_fall (grid)", "        fall_transition (grid)", "case_x1: A to Y: .* 0 groups cell_fall"),
], ids=["no function", "empty function", "inout pin", "internal pin", "no direction", "function ends early",
        "odd operator", "short table", "no cell_fall"])
def test_bad_cell(tmp_path, old, new, message):
    assert old in LIBRARY
    with pytest.raises(VerilogError, match=message):
        models(case(tmp_path, LIBRARY.replace(old, new, 1)))


def test_no_cell(tmp_path):
    with pytest.raises(VerilogError, match="case.lib holds no cell"):
        models(case(tmp_path, "library (case) {\n  time_unit : \"1ns\";\n}\n"))


def test_garbled_library(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"case.lib: line 3: '\}' where ';' is expected"):
        models(case(tmp_path, "library (case) {\n  time_unit : \"1ns\"\n}\n"))


# command line
def test_command_line(root, tmp_path, capsys):
    out = tmp_path / "verilog" / "tehvrow.v"
    assert verilog.main(["--lib", str(root / "views" / "lib"), "--out", str(out)]) == 0
    assert out.read_text() == models(root / "views" / "lib" / TYPICAL)
    assert f"verilog: {out}" in capsys.readouterr().out


def test_command_line_missing_lib(tmp_path, capsys):
    out = tmp_path / "tehvrow.v"
    assert verilog.main(["--lib", str(tmp_path), "--out", str(out)]) == 1
    assert f"verilog: cannot read {tmp_path / TYPICAL}" in capsys.readouterr().err
    assert not out.exists()
