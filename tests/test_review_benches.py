import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tehvrow import dead_time

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "review"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import run_dead_time_corners as corners  # noqa: E402

VDD = 3.3
VTN = 0.5
VTP = 0.8
CYCLE = (0.0, 10e-9)


@pytest.fixture(scope="module")
def environment():
    try:
        return corners.kit_environment()
    except dead_time.MeasurementError as error:
        pytest.fail(str(error))


def synthetic_wave(name, folder, environment):
    shutil.copy(CASES / "dead_time" / name, folder / name)
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wave.txt"


# command line of the review measurement, on synthetic waveforms

@pytest.mark.parametrize(
    "deck, message",
    [
        ("n3_stuck.sp", "N3 never falls through 0.5 V between 2.25 ns and 7.25 ns"),
        ("n2_stuck.sp", "N2 never rises through 2.5 V between 7.25 ns and 10 ns"),
    ],
)
def test_missing_crossing_fails(tmp_path, environment, deck, message):
    wave_path = synthetic_wave(deck, tmp_path, environment)
    command = [
        sys.executable, str(BENCHES / "dead_time.py"), str(wave_path),
        "--vdd", str(VDD), "--vtn", str(VTN), "--vtp", str(VTP),
        "--start", str(CYCLE[0]), "--stop", str(CYCLE[1]),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_gap_on_the_command_line(tmp_path, environment):
    wave_path = synthetic_wave("gap.sp", tmp_path, environment)
    command = [
        sys.executable, str(BENCHES / "dead_time.py"), str(wave_path),
        "--vdd", str(VDD), "--vtn", str(VTN), "--vtp", str(VTP),
        "--start", str(CYCLE[0]), "--stop", str(CYCLE[1]),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["dead_time_rise_ns", "0.3", "dead_time_fall_ns", "0.2"]


# runner

def test_failed_analysis_stops_the_run(tmp_path, environment):
    shutil.copy(CASES / "review" / "failed_analysis.sp", tmp_path)
    with pytest.raises(dead_time.MeasurementError, match="ngspice failed"):
        corners.run_ngspice(tmp_path / "failed_analysis.sp", tmp_path, environment)


# bench at the typical corner

def test_typical_corner(tmp_path, environment):
    row = corners.run_corner(corners.signoff_corners()["typ_3p30V_25C"], tmp_path / "typ")
    # the typical row of the design review's table, which gives three figures
    assert row["vtn"] == pytest.approx(0.548, abs=0.0005)
    assert row["vtp"] == pytest.approx(0.627, abs=0.0005)
    assert row["dead_rise"] == pytest.approx(181e-12, abs=0.5e-12)
    assert row["dead_fall"] == pytest.approx(100e-12, abs=0.5e-12)
    assert row["delay_rise"] == pytest.approx(1220e-12, abs=5e-12)
    assert row["delay_fall"] == pytest.approx(1110e-12, abs=5e-12)


def test_unknown_corner_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        corners.main(["--out", str(tmp_path), "nokit_3p30V_25C"])
    assert stop.value.code == 2
    assert ("unknown corner nokit_3p30V_25C, choose from typ_3p30V_25C, slow_3p00V_125C, fast_3p60V_m40C"
            in capsys.readouterr().err)
    assert not any(tmp_path.iterdir())


# bank ground figures on a synthetic table
def bank_table(ground, pad):
    time = [index * 1e-9 for index in range(len(ground))]
    output = [3.3, 3.3, 0.0, 0.0, 0.0][: len(ground)]
    return {"time": time, "v(out1)": output, "v(gbank)": ground, "i(lpad)": pad}


@pytest.mark.parametrize("ground", [[0.0, 0.2, -0.1, 0.05, 0.0], [0.0, 0.05, -0.1, 0.2, 0.0]],
                         ids=["peak first", "peak last"])
def test_bank_bounce_peaks(ground):
    import run_bank_ground_return as bank
    figures = bank.bounce(bank_table(ground, [0.0, 2e-3, 4e-3, 2e-3, 0.0]), 4)
    assert figures["peak"] == pytest.approx(0.2)
    assert figures["trough"] == pytest.approx(-0.1)
    assert figures["pad_current"] == pytest.approx(4e-3)


def test_bank_charge_of_a_triangle():
    import run_bank_ground_return as bank
    figures = bank.bounce(bank_table([0.0] * 5, [0.0, 2e-3, 4e-3, 2e-3, 0.0]), 8)
    assert figures["pad_charge"] == pytest.approx(8e-12)
    assert figures["load_charge"] == pytest.approx(8 * 1e-12 * 3.3)


def test_bank_output_that_never_falls():
    import run_bank_ground_return as bank
    wave = bank_table([0.0] * 5, [0.0] * 5)
    wave["v(out1)"] = [3.3] * 5
    with pytest.raises(dead_time.MeasurementError, match="driver 1 output never falls"):
        bank.bounce(wave, 1)
