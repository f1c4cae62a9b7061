import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tehvrow import dead_time, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "dead_time"
LIMITS = ROOT / "signoff" / "tehvrow.limits.toml"

VDD = 3.3
VTN = 0.5
VTP = 0.8
CYCLE = (0.0, 10e-9)

# what signoff reads as a figure in the post's output
FIGURE = re.compile(r"(?m)^\s*\w+\s*=\s*\S")


@pytest.fixture(scope="module")
def environment():
    try:
        return spice.environment()
    except spice.SpiceError as error:
        pytest.fail(str(error))


def synthetic_wave(name, folder, environment):
    shutil.copy(CASES / name, folder / name)
    try:
        spice.run(folder / name, folder, environment)
    except spice.SpiceError as error:
        pytest.fail(str(error))
    return dead_time.read_table(folder / "wave.txt")


# dead times of synthetic PWL gate waveforms

def test_gap_in_both_directions(tmp_path, environment):
    wave = synthetic_wave("gap.sp", tmp_path, environment)
    rise, fall = dead_time.dead_times(wave, VDD, VTN, VTP, *CYCLE)

    # N3 through 0.5 V at 2.78 ns, N2 through 2.5 V at 3.08 ns
    assert rise == pytest.approx(0.30e-9, abs=1e-13)

    # N2 through 2.5 V at 7.75 ns, N3 through 0.5 V at 7.95 ns
    assert fall == pytest.approx(0.20e-9, abs=1e-13)


def test_overlap_reads_negative(tmp_path, environment):
    wave = synthetic_wave("overlap.sp", tmp_path, environment)
    rise, fall = dead_time.dead_times(wave, VDD, VTN, VTP, *CYCLE)

    # N2 through 2.5 V at 2.58 ns, N3 through 0.5 V at 2.88 ns
    assert rise == pytest.approx(-0.30e-9, abs=1e-13)

    # N3 through 0.5 V at 7.55 ns, N2 through 2.5 V at 7.95 ns
    assert fall == pytest.approx(-0.40e-9, abs=1e-13)


@pytest.mark.parametrize(
    "deck, message",
    [
        ("n3_stuck.sp", "N3 never falls through 0.5 V between 2.25 ns and 7.25 ns"),
        ("n2_stuck.sp", "N2 never rises through 2.5 V between 7.25 ns and 10 ns"),
    ],
)
def test_missing_crossing_fails(tmp_path, environment, deck, message):
    wave = synthetic_wave(deck, tmp_path, environment)
    with pytest.raises(dead_time.MeasurementError, match=message):
        dead_time.dead_times(wave, VDD, VTN, VTP, *CYCLE)


# dead times against the locked limits

def locked_rows():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["dead_time_rise"], rows["dead_time_fall"]


def interpolate(points, time):
    for (time_0, value_0), (time_1, value_1) in zip(points, points[1:]):
        if time_0 <= time <= time_1:
            return value_0 + (value_1 - value_0) * (time - time_0) / (time_1 - time_0)
    raise ValueError(f"{time} is outside the breakpoints")


def gate_ramps(rise_gap, fall_gap):
    """The bench's third cycle, with ramps of 10 V/ns on N2 and N3 and 5 V/ns on Y.

    M2 turns off at 23.275 ns and M1 at 28.268 ns (VTN 0.55 V, VTP 0.62 V), and the gaps place the turn-ons.
    """
    ns = 1e-9
    m1_on = 23.275 * ns + rise_gap
    m2_on = 28.268 * ns + fall_gap
    signals = {
        "v(a)": [(0, 0), (22 * ns, 0), (22.5 * ns, VDD), (27 * ns, VDD), (27.5 * ns, 0), (32 * ns, 0)],
        "v(y)": [(0, 0), (23.14 * ns, 0), (23.8 * ns, VDD), (28.03 * ns, VDD), (28.69 * ns, 0), (32 * ns, 0)],
        "v(xdut.n2)": [(0, VDD), (m1_on - 0.062 * ns, VDD), (m1_on + 0.268 * ns, 0),
                       (28 * ns, 0), (28.33 * ns, VDD), (32 * ns, VDD)],
        "v(xdut.n3)": [(0, VDD), (23 * ns, VDD), (23.33 * ns, 0),
                       (m2_on - 0.055 * ns, 0), (m2_on + 0.275 * ns, VDD), (32 * ns, VDD)],
    }
    times = sorted({time for points in signals.values() for time, _ in points})
    table = {"time": times}
    for name, points in signals.items():
        table[name] = [interpolate(points, time) for time in times]
    return table


def write_table(path, table):
    """A table in the layout that wrdata writes with wr_singlescale and wr_vecnames."""
    names = list(table)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*table.values()):
        lines.append("".join(f" {value:<15.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("short", ["rise", "fall"])
def test_dead_time_just_past_the_limit(tmp_path, short):
    rise_row, fall_row = locked_rows()
    assert rise_row["unit"] == fall_row["unit"] == "ns"
    step = 0.1e-3
    rise = rise_row["min"] - step if short == "rise" else rise_row["min"] + step
    fall = fall_row["min"] + step if short == "rise" else fall_row["min"] - step

    table = gate_ramps(rise * 1e-9, fall * 1e-9)
    measured = dead_time.dead_times(table, VDD, 0.55, 0.62, dead_time.CYCLE_START, dead_time.CYCLE_STOP,
                                    dead_time.DUT_NETS)
    assert [value * 1e9 for value in measured] == pytest.approx([rise, fall], abs=1e-9)

    # the printed figures, as signoff judges them
    write_table(tmp_path / dead_time.WAVE_TABLE, table)
    shutil.copy(CASES / "thresholds.txt", tmp_path / dead_time.THRESHOLD_TABLE)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    values = {}
    for row in (rise_row, fall_row):
        bench, name = row["figure"].split(".")
        assert bench == "dead_time"
        values[row["name"]] = figures[name]
    if short == "rise":
        assert values["dead_time_rise"] < rise_row["min"] < values["dead_time_fall"]
    else:
        assert values["dead_time_fall"] < fall_row["min"] < values["dead_time_rise"]


# thresholds

def sweep(slope_n, slope_p, start=0.0, stop=VDD):
    gate = [start + step * 0.01 for step in range(round((stop - start) / 0.01) + 1)]
    return {
        "v-sweep": gate,
        "per_square_n": [slope_n * level for level in gate],
        "per_square_p": [slope_p * level for level in gate],
    }


def test_thresholds_from_sweep():
    vtn, vtp = dead_time.thresholds(sweep(100e-9 / 0.55, 100e-9 / 0.62), VDD)
    assert vtn == pytest.approx(0.55, abs=1e-9)
    assert vtp == pytest.approx(0.62, abs=1e-9)


def test_thresholds_from_written_sweep():
    # 50 nA at 0.5 V and 150 nA at 0.6 V for M2, 80 nA at 0.6 V and 180 nA at 0.7 V for M1
    vtn, vtp = dead_time.thresholds(dead_time.read_table(CASES / "thresholds.txt"), VDD)
    assert vtn == pytest.approx(0.55, abs=1e-9)
    assert vtp == pytest.approx(0.62, abs=1e-9)


def test_threshold_never_reached():
    with pytest.raises(dead_time.MeasurementError, match="M1 current per square never rises"):
        dead_time.thresholds(sweep(1e-6, 1e-9), VDD)


def test_threshold_already_passed():
    table = sweep(1e-6, 1e-6)
    table["per_square_n"][0] = 200e-9
    with pytest.raises(dead_time.MeasurementError, match="M2 already conducts"):
        dead_time.thresholds(table, VDD)


@pytest.mark.parametrize(
    "start, stop, message",
    [(0.0, 3.0, "ends at 3 V, not at VDD 3.3 V"), (0.2, VDD, "starts at 0.2 V, not at 0 V")],
    ids=["short of VDD", "late start"],
)
def test_partial_sweep_fails(start, stop, message):
    with pytest.raises(dead_time.MeasurementError, match=message):
        dead_time.thresholds(sweep(1e-6, 1e-6, start, stop), VDD)


# logic

def test_logic_holds():
    dead_time.check_logic({"v(a)": [0.0, VDD], "v(y)": [0.01, VDD - 0.01]}, VDD)


def test_inverted_logic_fails():
    table = {"v(a)": [0.0, VDD], "v(y)": [VDD, 0.0]}
    with pytest.raises(dead_time.MeasurementError, match="Y = A does not hold"):
        dead_time.check_logic(table, VDD)


# reader

def test_reads_wrdata_columns():
    table = dead_time.read_table(CASES / "wave.txt")
    assert list(table) == ["time", "v(a)", "v(y)", "v(xdut.n2)", "v(xdut.n3)"]
    assert len(table["time"]) == 18
    assert table["time"][-1] == pytest.approx(32e-9)
    assert dead_time.column(table, "V(XDUT.N3)")[4] == pytest.approx(1.9)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wave_cut_row.txt", "line 9 has 4 values under 5 names"),
        ("wave_bad_number.txt", "line 9: '2.915OOOOOe\\+00' under v\\(y\\) is not a number"),
        ("wave_no_names.txt", "starts with numbers"),
        ("wave_one_point.txt", "fewer than two points"),
        ("absent.txt", "absent.txt was not written"),
    ],
)
def test_garbled_table_fails(case, message):
    with pytest.raises(dead_time.MeasurementError, match=message):
        dead_time.read_table(CASES / case)


def test_missing_column_fails():
    with pytest.raises(dead_time.MeasurementError, match=r"no column v\(xdut.n3\)"):
        dead_time.column(dead_time.read_table(CASES / "wave_no_n3.txt"), "v(xdut.n3)")


# post script, as signoff starts it

def post(folder, vdd="3.3"):
    environment = {
        "PATH": os.environ.get("PATH", ""),
        "SIGNOFF_CORNER": "typ_3p30V_25C",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_SEED": "",
    }
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd

    # -S keeps site-packages out, so only the standard library can be imported
    return subprocess.run([sys.executable, "-S", "-m", "tehvrow.dead_time"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return figures


def run_folder(tmp_path, wave="wave.txt", thresholds="thresholds.txt"):
    for case, name in ((wave, dead_time.WAVE_TABLE), (thresholds, dead_time.THRESHOLD_TABLE)):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_post_prints_every_figure(tmp_path):
    result = post(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == pytest.approx({
        "rise_ns": 0.18,
        "fall_ns": 0.10,
        "vtn_v": 0.55,
        "vtp_v": 0.62,
        "delay_rise_ns": 1.22,
        "delay_fall_ns": 1.11,
    }, abs=1e-6)


@pytest.mark.parametrize(
    "wave, thresholds, folder, vdd, message",
    [
        ("wave_no_n3.txt", "thresholds.txt", "run", "3.3", r"no column v(xdut.n3)"),
        (None, "thresholds.txt", "run", "3.3", "wave.txt was not written"),
        ("wave.txt", None, "run", "3.3", "thresholds.txt was not written"),
        ("wave_cut_row.txt", "thresholds.txt", "run", "3.3", "line 9 has 4 values under 5 names"),
        ("wave_bad_number.txt", "thresholds.txt", "run", "3.3", "is not a number"),
        ("wave_n2_stuck.txt", "thresholds.txt", "run", "3.3",
         "N2 never rises through 2.68 V between 27.25 ns and 30 ns"),
        ("wave_short.txt", "thresholds.txt", "run", "3.3", "short of the cycle from 20 ns to 30 ns"),
        ("wave.txt", "thresholds.txt", "run", "3.6", "ends at 3.3 V, not at VDD 3.6 V"),
        ("wave.txt", "thresholds.txt", "run", None, "SIGNOFF_VDD is not set"),
        ("wave.txt", "thresholds.txt", "run", "3.3V", "SIGNOFF_VDD holds '3.3V', not a voltage"),
        ("wave.txt", "thresholds.txt", "run", "0", "SIGNOFF_VDD holds '0', not a positive voltage"),
        ("wave.txt", "thresholds.txt", "run", "-3.3", "SIGNOFF_VDD holds '-3.3', not a positive voltage"),
        ("wave.txt", "thresholds.txt", "run", "nan", "SIGNOFF_VDD holds 'nan', not a positive voltage"),
        ("wave.txt", "thresholds.txt", None, "3.3", "SIGNOFF_DIR is not set"),
        ("wave.txt", "thresholds.txt", "absent", "3.3", "which is not a folder"),
    ],
    ids=["missing net", "missing wave", "missing sweep", "cut row", "bad number", "no crossing",
         "short run", "sweep short of VDD", "no VDD", "unparsed VDD", "zero VDD", "negative VDD", "VDD not a number",
         "no folder", "absent folder"],
)
def test_post_fails_without_a_figure(tmp_path, wave, thresholds, folder, vdd, message):
    run_folder(tmp_path, wave, thresholds)
    place = {"run": tmp_path, "absent": tmp_path / "absent", None: None}[folder]
    result = post(place, vdd)
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE.search(result.stdout + result.stderr)


# the feedback buffer's bench, which writes its feedback nets as well

def feedback_rows():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "tehvrow.toml").read_text())["spec"]}
    return rows["dead_time_rise_fb"], rows["dead_time_fall_fb"]


def feedback_table(rise, fall):
    """The ramps of gate_ramps with F3 and F2 flipping between the turn-off of one output device and the
    turn-on of the other, in the columns that benches/dead_time_fb.sp writes."""
    table = gate_ramps(rise, fall)
    table["v(xdut.f3)"] = [VDD - value for value in table["v(xdut.n3)"]]
    table["v(xdut.f2)"] = [VDD - value for value in table["v(xdut.n2)"]]
    deck = (ROOT / "benches" / "dead_time_fb.sp").read_text()
    written = re.search(r"^wrdata wave\.txt (.*)$", deck, re.M).group(1).split()
    assert set(written) == set(table) - {"time"}
    return {name: table[name] for name in ["time", *written]}


@pytest.mark.parametrize("short", ["rise", "fall"])
def test_feedback_buffer_nets_just_past_its_rows(tmp_path, short):
    rise_row, fall_row = feedback_rows()
    assert rise_row["unit"] == fall_row["unit"] == "ns"
    step = 0.1e-3
    rise = rise_row["min"] - step if short == "rise" else rise_row["min"] + step
    fall = fall_row["min"] + step if short == "rise" else fall_row["min"] - step

    write_table(tmp_path / dead_time.WAVE_TABLE, feedback_table(rise * 1e-9, fall * 1e-9))
    shutil.copy(CASES / "thresholds.txt", tmp_path / dead_time.THRESHOLD_TABLE)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    values = {}
    for row in (rise_row, fall_row):
        bench, name = row["figure"].split(".")
        assert bench == "dead_time_fb"
        values[row["name"]] = figures[name]
    assert [values["dead_time_rise_fb"], values["dead_time_fall_fb"]] == pytest.approx([rise, fall], abs=1e-9)
    if short == "rise":
        assert values["dead_time_rise_fb"] < rise_row["min"] < values["dead_time_fall_fb"]
    else:
        assert values["dead_time_fall_fb"] < fall_row["min"] < values["dead_time_rise_fb"]


def test_feedback_buffer_table_without_n3_fails(tmp_path):
    table = feedback_table(20e-12, 20e-12)
    del table["v(xdut.n3)"]
    write_table(tmp_path / dead_time.WAVE_TABLE, table)
    shutil.copy(CASES / "thresholds.txt", tmp_path / dead_time.THRESHOLD_TABLE)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no column v(xdut.n3)" in result.stderr
    assert not FIGURE.search(result.stdout + result.stderr)
