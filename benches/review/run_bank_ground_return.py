import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from tehvrow.dead_time import MeasurementError, column, crossing, read_table  # noqa: E402
from dead_time import print_table  # noqa: E402
from run_dead_time_corners import figure, kit_environment, run_ngspice  # noqa: E402

DECK = HERE / "bank_ground_return.sp"
VDD = 3.3
LOAD = 1e-12
RAMP_START = 1e-9

PLATES = {
    0: "A, bank ground",
    1: "B, ideal core ground",
    2: "B, core ground pad",
}
HELD = {1: "input high", 0: "input low"}


def run_case(plate, switching, held, folder, environment):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    (folder / "bank_case.inc").write_text(f".param switching={switching} held={held} plate={plate}\n")
    run_ngspice(folder / DECK.name, folder, environment)

    return dict(bounce(read_table(folder / "wave.txt"), switching), plate=plate, held=held)


def bounce(wave, switching):
    """Peak and lowest bank ground, peak pad current and net charge through the pad."""
    time = column(wave, "time")
    crossing(time, column(wave, "v(out1)"), VDD / 2, "fall", RAMP_START, time[-1], "driver 1 output")
    ground = column(wave, "v(gbank)")
    pad = column(wave, "i(lpad)")
    charge = sum(
        (time[index] - time[index - 1]) * (pad[index] + pad[index - 1]) / 2 for index in range(1, len(time))
    )
    return {
        "switching": switching,
        "peak": max(ground),
        "trough": min(ground),
        "pad_current": max(pad),
        "pad_charge": charge,
        "load_charge": switching * LOAD * VDD,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ground bounce of the switching bank for both load returns")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "review" / "bank_ground")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        environment = kit_environment()
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1

    cases = [
        (plate, switching, held)
        for held in HELD
        for plate in PLATES
        for switching in (1, 4, 8)
        if not (held == 0 and switching == 8)
    ]
    folders = [args.out / f"plate{plate}_p{switching}_held{held}" for plate, switching, held in cases]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [
            pool.submit(run_case, *case, folder, environment) for case, folder in zip(cases, folders)
        ]
        rows = []
        for case, future in zip(cases, futures):
            try:
                rows.append(future.result())
            except MeasurementError as error:
                print(f"plate {case[0]}, p = {case[1]}, held {case[2]}: {error}", file=sys.stderr)
                return 1

    header = [
        "load return", "p", "quiet drivers", "peak bounce mV", "lowest mV",
        "peak pad current mA", "pad charge pC", "load charge pC",
    ]
    table = [header]
    for row in rows:
        table.append([
            PLATES[row["plate"]],
            str(row["switching"]),
            HELD[row["held"]] if row["switching"] < 8 else "none",
            figure(row["peak"] * 1e3),
            figure(row["trough"] * 1e3),
            figure(row["pad_current"] * 1e3),
            figure(row["pad_charge"] * 1e12),
            figure(row["load_charge"] * 1e12),
        ])
    print_table(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
