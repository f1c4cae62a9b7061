import argparse
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from tehvrow import corners as corner_table  # noqa: E402
from tehvrow import spice  # noqa: E402
from tehvrow.dead_time import (  # noqa: E402
    CYCLE_START, CYCLE_STOP, MeasurementError, check_logic, dead_times, delays, read_table, thresholds,
)
from dead_time import print_table  # noqa: E402

DECK = HERE / "dead_time_corners.sp"


def signoff_corners():
    """The corners of signoff/tehvrow.toml, by name."""
    try:
        return {corner.name: corner for corner in corner_table.load()}
    except corner_table.CornerError as error:
        raise MeasurementError(str(error)) from None


def kit_environment():
    try:
        return spice.environment()
    except spice.SpiceError as error:
        raise MeasurementError(str(error)) from None


def run_ngspice(deck, folder, environment):
    try:
        spice.prepare(folder)
        log, _ = spice.run(deck, folder, environment)
    except spice.SpiceError as error:
        raise MeasurementError(str(error)) from None
    (folder / "ngspice.log").write_text(log)
    return log


def run_corner(corner, folder):
    vdd = corner.vdd
    environment = kit_environment()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    try:
        (folder / "corner.inc").write_text(spice.header(corner.process, vdd, corner.temperature))
    except spice.SpiceError as error:
        raise MeasurementError(str(error)) from None
    run_ngspice(folder / DECK.name, folder, environment)

    check_logic(read_table(folder / "logic.txt"), vdd)
    vtn, vtp = thresholds(read_table(folder / "thresholds.txt"), vdd)
    wave = read_table(folder / "wave.txt")
    dead_rise, dead_fall = dead_times(wave, vdd, vtn, vtp, CYCLE_START, CYCLE_STOP)
    delay_rise, delay_fall = delays(wave, vdd, CYCLE_START, CYCLE_STOP)
    return {
        "corner": corner.name,
        "vtn": vtn,
        "vtp": vtp,
        "dead_rise": dead_rise,
        "dead_fall": dead_fall,
        "delay_rise": delay_rise,
        "delay_fall": delay_fall,
    }


def figure(value):
    return f"{float(f'{value:.3g}'):g}"


def main(argv=None):
    try:
        corners = signoff_corners()
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(description="dual-path buffer dead time at every corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "review" / "dead_time")
    parser.add_argument("corners", nargs="*", help=", ".join(corners))
    args = parser.parse_args(argv)
    unknown = [name for name in args.corners if name not in corners]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}, choose from {', '.join(corners)}")

    rows = []
    for name in args.corners or corners:
        try:
            rows.append(run_corner(corners[name], args.out / name))
        except MeasurementError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1

    header = ["corner", "VTN V", "VTP V", "dead rise ps", "dead fall ps", "delay rise ps", "delay fall ps"]
    table = [header]
    for row in rows:
        table.append([
            row["corner"],
            figure(row["vtn"]),
            figure(row["vtp"]),
            figure(row["dead_rise"] * 1e12),
            figure(row["dead_fall"] * 1e12),
            figure(row["delay_rise"] * 1e12),
            figure(row["delay_fall"] * 1e12),
        ])
    print_table(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
