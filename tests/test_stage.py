import os
import subprocess
import sys

import pytest

from tehvrow import stage

BUSY = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end:\n    pass\n"


def logged(log):
    return [line.split("\t") for line in log.read_text().splitlines()]


def test_wall_and_cpu(tmp_path):
    log = tmp_path / "build" / "stages.tsv"
    assert stage.run("busy", [sys.executable, "-c", BUSY], log) == 0
    [(name, wall, cpu, status)] = logged(log)
    assert (name, status) == ("busy", "0")
    assert float(wall) >= 0.3
    assert float(cpu) >= 0.2


def test_failing_command(tmp_path):
    log = tmp_path / "stages.tsv"
    assert stage.run("layouts", ["false"], log) == 1
    assert stage.run("lef", [sys.executable, "-c", "raise SystemExit(5)"], log) == 5
    assert [row[0::3] for row in logged(log)] == [["layouts", "1"], ["lef", "5"]]


def test_missing_command(tmp_path, capsys):
    log = tmp_path / "stages.tsv"
    assert stage.run("netlists", [str(tmp_path / "absent")], log) == 127
    assert logged(log)[0][3] == "127"
    assert "stage netlists: cannot start" in capsys.readouterr().err


def test_read(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("layouts\t1.7\t1.6\t0\nlef\t0.4\t0.3\t2\n")
    assert stage.read(log) == [("layouts", 1.7, 1.6, 0), ("lef", 0.4, 0.3, 2)]


def test_read_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="stage: no stage log"):
        stage.read(tmp_path / "stages.tsv")


@pytest.mark.parametrize("line", ["lef\t1.4\t1.4", "lef\t1.4\t1.4\t0\t0", "lef\tfast\t1.4\t0", "lef\t1.4\t1.4\tok", ""],
                         ids=["three fields", "five fields", "word for seconds", "word for status", "blank"])
def test_read_garbled_line(tmp_path, line):
    log = tmp_path / "stages.tsv"
    log.write_text(f"layouts\t1.7\t1.6\t0\n{line}\n")
    with pytest.raises(SystemExit, match=r"stages.tsv:2: unreadable line"):
        stage.read(log)


SHORT = ("lef", 0.4, 0.6, 0)
LONG = ("netlists", 75.0, 150.0, 2)
TOTAL = "total" + " " * 16 + "75.4    150.6      2.51"


def test_table_short_first():
    assert stage.table([SHORT, LONG]).splitlines() == [
        "stage" + " " * 14 + "wall s    CPU s  core-min  exit",
        "lef" + " " * 19 + "0.4      0.6      0.01  0",
        "netlists" + " " * 13 + "75.0    150.0      2.50  2",
        TOTAL,
    ]


def test_table_long_first():
    lines = stage.table([LONG, SHORT]).splitlines()
    assert lines[1].startswith("netlists") and lines[2].startswith("lef")
    assert lines[3] == TOTAL


def test_table_empty():
    assert stage.table([]).splitlines()[-1] == "total" + " " * 17 + "0.0      0.0      0.00"


def test_command_line(tmp_path, capsys):
    log = tmp_path / "stages.tsv"
    assert stage.main(["--log", str(log), "lef", "--", "true"]) == 0
    assert stage.main(["--log", str(log), "--table"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("total")
    assert stage.main(["--log", str(log), "--reset"]) == 0
    assert not log.exists()


def test_log_not_taken_from_the_environment(tmp_path, monkeypatch):
    # a stage's children see the outer table's path, which a build of its own must not write to
    outer, copy = tmp_path / "outer.tsv", tmp_path / "copy"
    copy.mkdir()
    monkeypatch.setenv("TEHVROW_STAGES", str(outer))
    monkeypatch.chdir(copy)
    assert stage.main(["lef", "--", "true"]) == 0
    assert not outer.exists()
    assert [row[0] for row in stage.read(copy / "build" / "stages.tsv")] == ["lef"]


# a stage run inside another stage

def nested(log, name="inner", part=False):
    body = "import sys\nfrom tehvrow import stage\n"
    if part:
        body += "stage.part('ngspice', 5.0)\n"
    child = [sys.executable, "-c", body]
    return [sys.executable, "-m", "tehvrow.stage", "--log", str(log), name, "--", *child]


def test_nested_run_in_the_same_table(tmp_path, root, monkeypatch, capfd):
    monkeypatch.setenv("PYTHONPATH", str(root))
    log = tmp_path / "stages.tsv"
    assert stage.run("outer", nested(log, part=True), log) == 0
    part, outer = stage.read(log)
    assert part == ("outer/ngspice", None, 5.0, None)
    assert outer[0] == "outer"
    assert "counted in stage outer" in capfd.readouterr().out


def test_nested_run_in_its_own_table(tmp_path, root, monkeypatch):
    monkeypatch.setenv("PYTHONPATH", str(root))
    outer, inner = tmp_path / "stages.tsv", tmp_path / "copy" / "stages.tsv"
    assert stage.run("signoff", nested(inner, "lef", part=True), outer) == 0
    assert [row[0] for row in stage.read(outer)] == ["signoff"]
    assert [row[0] for row in stage.read(inner)] == ["lef/ngspice", "lef"]


def test_nested_run_failing(tmp_path, root, monkeypatch):
    monkeypatch.setenv("PYTHONPATH", str(root))
    log = tmp_path / "stages.tsv"
    command = [sys.executable, "-m", "tehvrow.stage", "--log", str(log), "inner", "--", "false"]
    assert stage.run("outer", command, log) == 1
    assert [row[0::3] for row in logged(log)] == [["outer", "1"]]


@pytest.mark.parametrize("environment, expected", [
    ({}, None),
    ({"TEHVROW_STAGE": "signoff"}, None),
    ({"TEHVROW_STAGE": "signoff", "TEHVROW_STAGES": "other.tsv"}, None),
    ({"TEHVROW_STAGE": "signoff", "TEHVROW_STAGES": "stages.tsv"}, "signoff"),
    ({"TEHVROW_STAGE": "", "TEHVROW_STAGES": "stages.tsv"}, None),
], ids=["outside", "no table", "other table", "same table", "empty stage"])
def test_outer_stage(tmp_path, monkeypatch, environment, expected):
    monkeypatch.chdir(tmp_path)
    assert stage.outer_stage(tmp_path / "stages.tsv", environment) == expected


# the stages of make check

STAGES = ["layouts", "netlists", "lef", "extract", "characterise", "drive", "liberty", "verilog", "datasheets",
          "platform", "row_block", "first_block", "pin_access", "dual_path", "signoff", "first_release", "pytest"]


def test_make_check_runs_each_stage_once(root, tmp_path):
    """A dry run of make check prints every stage command, including those of the sub-makes that the
    stage commands start, so a stage that a later target runs again shows up twice."""
    log = tmp_path / "stages.tsv"
    prefix = [sys.executable, "-m", "tehvrow.stage", "--log", str(log)]
    environment = dict(os.environ, PYTHONPATH=str(root))
    environment.pop("MAKEFLAGS", None)
    environment.pop("MAKELEVEL", None)
    result = subprocess.run(["make", "-n", "--no-print-directory", "check", f"STAGE={' '.join(prefix)}"],
                            cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    started = [line.split()[len(prefix)] for line in result.stdout.splitlines()
               if line.split()[:len(prefix)] == prefix]
    names = [name for name in started if not name.startswith("--")]
    assert sorted(names) == sorted(STAGES), names


# parts of a stage, such as the characteriser's corners
PART = "import sys\nfrom tehvrow import stage\nsys.exit(0 if stage.part('ngspice fast', 90.0) else 3)\n"


def test_part_logged_by_child(tmp_path, root, monkeypatch):
    monkeypatch.setenv("PYTHONPATH", str(root))
    log = tmp_path / "stages.tsv"
    assert stage.run("characterise", [sys.executable, "-c", PART], log) == 0
    rows = stage.read(log)
    assert rows[0] == ("characterise/ngspice fast", None, 90.0, None)
    assert rows[1][0] == "characterise"


def test_part_outside_a_stage(tmp_path):
    assert not stage.part("ngspice fast", 1.0, {})
    assert not stage.part("ngspice fast", 1.0, {"TEHVROW_STAGE": "characterise"})


@pytest.mark.parametrize("name", ["ngspice\tfast", "ngspice\nfast", "ngspice/fast"], ids=["tab", "newline", "slash"])
def test_part_name_refused(tmp_path, name):
    environment = {"TEHVROW_STAGE": "characterise", "TEHVROW_STAGES": str(tmp_path / "stages.tsv")}
    with pytest.raises(ValueError, match="can't be logged"):
        stage.part(name, 1.0, environment)
    assert not (tmp_path / "stages.tsv").exists()


TYPICAL_PART = ("characterise/ngspice typ", None, 60.0, None)
FAST_PART = ("characterise/ngspice fast", None, 30.0, None)
CHARACTERISE = ("characterise", 50.0, 120.0, 0)


def test_table_parts_after_their_stage():
    lines = stage.table([SHORT, TYPICAL_PART, FAST_PART, CHARACTERISE, LONG]).splitlines()
    assert [line.split()[0] for line in lines[1:6]] == ["lef", "characterise", "ngspice", "ngspice", "netlists"]
    assert lines[3] == "  ngspice typ" + " " * 17 + "60.0      1.00"
    assert lines[4] == "  ngspice fast" + " " * 16 + "30.0      0.50"
    assert lines[-1] == "total" + " " * 15 + "125.4    270.6      4.51"


def test_table_parts_in_log_order():
    lines = stage.table([FAST_PART, TYPICAL_PART, CHARACTERISE]).splitlines()
    assert "fast" in lines[2] and "typ" in lines[3]


def test_table_part_without_stage_row():
    lines = stage.table([SHORT, FAST_PART]).splitlines()
    assert lines[2:4] == ["characterise (no stage row)", "  ngspice fast" + " " * 16 + "30.0      0.50"]
    assert lines[-1] == "total" + " " * 17 + "0.4      0.6      0.01"


def test_read_part(tmp_path):
    log = tmp_path / "stages.tsv"
    log.write_text("characterise/ngspice typ\t-\t60.0\t-\ncharacterise\t50.0\t120.0\t0\n")
    assert stage.read(log) == [TYPICAL_PART, CHARACTERISE]


@pytest.mark.parametrize("line", [
    "characterise/ngspice typ\t-\t60.0\t0", "characterise/ngspice typ\t5.0\t60.0\t-",
    "characterise/ngspice typ\t-\tfast\t-", "/ngspice typ\t-\t60.0\t-", "characterise/\t-\t60.0\t-",
    "characterise/typ/fast\t-\t60.0\t-", "characterise\t-\t60.0\t-",
], ids=["status", "wall", "word for seconds", "no stage", "no part", "two slashes", "stage without wall"])
def test_read_garbled_part(tmp_path, line):
    log = tmp_path / "stages.tsv"
    log.write_text(f"{line}\n")
    with pytest.raises(SystemExit, match=r"stages.tsv:1: unreadable line"):
        stage.read(log)
