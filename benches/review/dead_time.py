import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tehvrow.dead_time import MeasurementError, dead_times, read_table  # noqa: E402


def print_table(table):
    widths = [max(len(line[index]) for line in table) for index in range(len(table[0]))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="dead time of N2 and N3 in one input cycle")
    parser.add_argument("wave", help="wrdata table with time, v(a), v(n2) and v(n3)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vtn", type=float, required=True)
    parser.add_argument("--vtp", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="cycle start in s")
    parser.add_argument("--stop", type=float, required=True, help="cycle end in s")
    args = parser.parse_args(argv)

    try:
        rise, fall = dead_times(read_table(args.wave), args.vdd, args.vtn, args.vtp, args.start, args.stop)
    except MeasurementError as error:
        print(f"dead time: {error}", file=sys.stderr)
        return 1
    print(f"dead_time_rise_ns {rise * 1e9:.4g}")
    print(f"dead_time_fall_ns {fall * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
