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


def test_command_line(tmp_path, monkeypatch, capsys):
    log = tmp_path / "stages.tsv"
    monkeypatch.setenv("TEHVROW_STAGES", str(log))
    assert stage.main(["lef", "--", "true"]) == 0
    assert stage.main(["--table"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("total")
    assert stage.main(["--reset"]) == 0
    assert not log.exists()
