import argparse
import sys
from pathlib import Path

THRESHOLD_CURRENT = 100e-9


class MeasurementError(RuntimeError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written, so the ngspice run did not finish")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two points")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasurementError(f"{path} has a row of {len(row)} values under {len(names)} names")
        for name, value in zip(names, row):
            columns[name].append(float(value))
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name} among {', '.join(table)}") from None


def crossing(time, values, level, direction, start, stop, label):
    for index in range(1, len(time)):
        if time[index - 1] < start:
            continue
        if time[index] > stop:
            break
        before, after = values[index - 1], values[index]
        if direction == "rise":
            crossed = before < level <= after
        else:
            crossed = before > level >= after
        if crossed:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    verb = "rises" if direction == "rise" else "falls"
    raise MeasurementError(
        f"{label} never {verb} through {level:.4g} V between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns"
    )


def threshold(gate, current, label):
    if not current or current[0] >= THRESHOLD_CURRENT:
        raise MeasurementError(f"{label} already conducts 100 nA per square at the start of the sweep")
    return crossing(gate, current, THRESHOLD_CURRENT, "rise", gate[0], gate[-1], f"{label} current per square")


def thresholds(table, vdd):
    gate = column(table, "v-sweep")
    if abs(gate[-1] - vdd) > 1e-6:
        raise MeasurementError(f"the gate sweep ends at {gate[-1]:.4g} V, not at VDD {vdd:.4g} V")
    vtn = threshold(gate, column(table, "per_square_n"), "M2")
    vtp = threshold(gate, column(table, "per_square_p"), "M1")
    return vtn, vtp


def check_logic(table, vdd):
    a = column(table, "v(a)")
    y = column(table, "v(y)")
    for level_a, level_y in zip(a, y):
        expected = vdd if level_a > vdd / 2 else 0.0
        if abs(level_y - expected) > 0.1 * vdd:
            raise MeasurementError(f"Y is {level_y:.3g} V with A at {level_a:.3g} V, so Y = A does not hold")


def input_edges(time, a, vdd, start, stop):
    rising = crossing(time, a, vdd / 2, "rise", start, stop, "A")
    falling = crossing(time, a, vdd / 2, "fall", rising, stop, "A")
    return rising, falling


def dead_times(table, vdd, vtn, vtp, start, stop):
    time = column(table, "time")
    n2 = column(table, "v(n2)")
    n3 = column(table, "v(n3)")
    rising, falling = input_edges(time, column(table, "v(a)"), vdd, start, stop)

    # output rising: M2 off, then M1 on
    m2_off = crossing(time, n3, vtn, "fall", rising, falling, "N3")
    m1_on = crossing(time, n2, vdd - vtp, "fall", rising, falling, "N2")

    # output falling: M1 off, then M2 on
    m1_off = crossing(time, n2, vdd - vtp, "rise", falling, stop, "N2")
    m2_on = crossing(time, n3, vtn, "rise", falling, stop, "N3")

    return m1_on - m2_off, m2_on - m1_off


def delays(table, vdd, start, stop):
    time = column(table, "time")
    y = column(table, "v(y)")
    rising, falling = input_edges(time, column(table, "v(a)"), vdd, start, stop)
    y_rising = crossing(time, y, vdd / 2, "rise", rising, falling, "Y")
    y_falling = crossing(time, y, vdd / 2, "fall", falling, stop, "Y")
    return y_rising - rising, y_falling - falling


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
