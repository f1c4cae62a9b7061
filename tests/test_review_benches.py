import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "review"
CASES = Path(__file__).resolve().parent / "cases" / "review"
sys.path.insert(0, str(BENCHES))

import dead_time  # noqa: E402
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
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "wave.txt"


# synthetic waveforms

def test_gap_in_both_directions(tmp_path, environment):
    wave = dead_time.read_table(synthetic_wave("dead_time_gap.sp", tmp_path, environment))
    rise, fall = dead_time.dead_times(wave, VDD, VTN, VTP, *CYCLE)

    # N3 through 0.5 V at 2.78 ns, N2 through 2.5 V at 3.08 ns
    assert rise == pytest.approx(0.30e-9, abs=1e-13)

    # N2 through 2.5 V at 7.75 ns, N3 through 0.5 V at 7.95 ns
    assert fall == pytest.approx(0.20e-9, abs=1e-13)


def test_overlap_reads_negative(tmp_path, environment):
    wave = dead_time.read_table(synthetic_wave("dead_time_overlap.sp", tmp_path, environment))
    rise, fall = dead_time.dead_times(wave, VDD, VTN, VTP, *CYCLE)

    # N2 through 2.5 V at 2.58 ns, N3 through 0.5 V at 2.88 ns
    assert rise == pytest.approx(-0.30e-9, abs=1e-13)

    # N3 through 0.5 V at 7.55 ns, N2 through 2.5 V at 7.95 ns
    assert fall == pytest.approx(-0.40e-9, abs=1e-13)


@pytest.mark.parametrize(
    "deck, message",
    [
        ("dead_time_n3_stuck.sp", "N3 never falls through 0.5 V between 2.25 ns and 7.25 ns"),
        ("dead_time_n2_stuck.sp", "N2 never rises through 2.5 V between 7.25 ns and 10 ns"),
    ],
)
def test_missing_crossing_fails(tmp_path, environment, deck, message):
    wave_path = synthetic_wave(deck, tmp_path, environment)
    with pytest.raises(dead_time.MeasurementError, match=message):
        dead_time.dead_times(dead_time.read_table(wave_path), VDD, VTN, VTP, *CYCLE)

    command = [
        sys.executable, str(BENCHES / "dead_time.py"), str(wave_path),
        "--vdd", str(VDD), "--vtn", str(VTN), "--vtp", str(VTP),
        "--start", str(CYCLE[0]), "--stop", str(CYCLE[1]),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# thresholds and logic

def sweep(slope_n, slope_p, stop=VDD):
    gate = [step * 0.01 for step in range(round(stop / 0.01) + 1)]
    return {
        "v-sweep": gate,
        "per_square_n": [slope_n * level for level in gate],
        "per_square_p": [slope_p * level for level in gate],
    }


def test_thresholds_from_sweep():
    vtn, vtp = dead_time.thresholds(sweep(100e-9 / 0.55, 100e-9 / 0.62), VDD)
    assert vtn == pytest.approx(0.55, abs=1e-9)
    assert vtp == pytest.approx(0.62, abs=1e-9)


def test_threshold_never_reached():
    with pytest.raises(dead_time.MeasurementError, match="M1 current per square never rises"):
        dead_time.thresholds(sweep(1e-6, 1e-9), VDD)


def test_short_sweep_fails():
    with pytest.raises(dead_time.MeasurementError, match="not at VDD"):
        dead_time.thresholds(sweep(1e-6, 1e-6, stop=3.0), VDD)


def test_inverted_logic_fails():
    table = {"v(a)": [0.0, VDD], "v(y)": [VDD, 0.0]}
    with pytest.raises(dead_time.MeasurementError, match="Y = A does not hold"):
        dead_time.check_logic(table, VDD)


def test_failed_analysis_stops_the_run(tmp_path, environment):
    shutil.copy(CASES / "failed_analysis.sp", tmp_path)
    with pytest.raises(dead_time.MeasurementError, match="ngspice failed"):
        corners.run_ngspice(tmp_path / "failed_analysis.sp", tmp_path, environment)


# bench at the typical corner

def test_typical_corner(tmp_path, environment):
    row = corners.run_corner("typ_3p30V_25C", tmp_path / "typ")
    assert 0.3 < row["vtn"] < 0.9
    assert 0.3 < row["vtp"] < 0.9
    assert 0 < row["dead_rise"] < 1e-9
    assert 0 < row["dead_fall"] < 1e-9
    assert 0.3e-9 < row["delay_rise"] < 3e-9
    assert 0.3e-9 < row["delay_fall"] < 3e-9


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
