import argparse
import math
import os
import sys
from pathlib import Path

THRESHOLD_CURRENT = 100e-9

# tables that benches/dead_time.sp writes into its run folder
THRESHOLD_TABLE = "thresholds.txt"
WAVE_TABLE = "wave.txt"

# nets as probed at the top level of the review deck, and inside Xdut in the signoff deck
TOP_NETS = {"a": "v(a)", "y": "v(y)", "n2": "v(n2)", "n3": "v(n3)"}
DUT_NETS = {"a": "v(a)", "y": "v(y)", "n2": "v(xdut.n2)", "n3": "v(xdut.n3)"}

# third input cycle, after the start-up edge has settled
CYCLE_START = 20e-9
CYCLE_STOP = 30e-9


class MeasurementError(RuntimeError):
    pass


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written, so the ngspice run did not finish")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = [name.lower() for name in lines[0][1]]
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path} starts with numbers, not with the vector names that wr_vecnames writes")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} names a column twice: {' '.join(names)}")
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two points")

    columns = {name: [] for name in names}
    for number, row in lines[1:]:
        if len(row) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(row)} values under {len(names)} names")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise MeasurementError(f"{path} line {number}: {word!r} under {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name} among {', '.join(table)}") from None


def crossing(time, values, level, direction, start, stop, label):
    """First time in [start, stop] at which values pass level in the given direction, interpolated."""
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasurementError(
                f"the scale runs backwards at point {index}, from {time[index - 1]:.6g} to {time[index]:.6g}"
            )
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


def covers(time, start, stop):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(
            f"the run spans {time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns, "
            f"short of the cycle from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns"
        )


def threshold(gate, current, label):
    if current[0] >= THRESHOLD_CURRENT:
        raise MeasurementError(f"{label} already conducts 100 nA per square at the start of the sweep")
    return crossing(gate, current, THRESHOLD_CURRENT, "rise", gate[0], gate[-1], f"{label} current per square")


def thresholds(table, vdd):
    """VTN of M2 and VTP of M1 (a magnitude) from the gate sweep of their copies."""
    gate = column(table, "v-sweep")
    if abs(gate[0]) > 1e-6:
        raise MeasurementError(f"the gate sweep starts at {gate[0]:.4g} V, not at 0 V")
    if abs(gate[-1] - vdd) > 1e-6:
        raise MeasurementError(f"the gate sweep ends at {gate[-1]:.4g} V, not at VDD {vdd:.4g} V")
    vtn = threshold(gate, column(table, "per_square_n"), "M2")
    vtp = threshold(gate, column(table, "per_square_p"), "M1")
    return vtn, vtp


def check_logic(table, vdd, nets=TOP_NETS):
    a = column(table, nets["a"])
    y = column(table, nets["y"])
    for level_a, level_y in zip(a, y):
        expected = vdd if level_a > vdd / 2 else 0.0
        if abs(level_y - expected) > 0.1 * vdd:
            raise MeasurementError(f"Y is {level_y:.3g} V with A at {level_a:.3g} V, so Y = A does not hold")


def input_edges(time, a, vdd, start, stop):
    rising = crossing(time, a, vdd / 2, "rise", start, stop, "A")
    falling = crossing(time, a, vdd / 2, "fall", rising, stop, "A")
    return rising, falling


def dead_times(table, vdd, vtn, vtp, start, stop, nets=TOP_NETS):
    """Dead time of the output rising and of the output falling, in s; negative where M1 and M2 overlap."""
    time = column(table, "time")
    covers(time, start, stop)
    n2 = column(table, nets["n2"])
    n3 = column(table, nets["n3"])
    rising, falling = input_edges(time, column(table, nets["a"]), vdd, start, stop)

    # output rising: M2 off, then M1 on
    m2_off = crossing(time, n3, vtn, "fall", rising, falling, "N3")
    m1_on = crossing(time, n2, vdd - vtp, "fall", rising, falling, "N2")

    # output falling: M1 off, then M2 on
    m1_off = crossing(time, n2, vdd - vtp, "rise", falling, stop, "N2")
    m2_on = crossing(time, n3, vtn, "rise", falling, stop, "N3")

    return m1_on - m2_off, m2_on - m1_off


def delays(table, vdd, start, stop, nets=TOP_NETS):
    """50 % delay from A to Y, rising and falling, in s."""
    time = column(table, "time")
    covers(time, start, stop)
    y = column(table, nets["y"])
    rising, falling = input_edges(time, column(table, nets["a"]), vdd, start, stop)
    y_rising = crossing(time, y, vdd / 2, "rise", rising, falling, "Y")
    y_falling = crossing(time, y, vdd / 2, "fall", falling, stop, "Y")
    return y_rising - rising, y_falling - falling


def measure(folder, vdd):
    """Every figure of one run of benches/dead_time.sp, in the units of its name."""
    folder = Path(folder)
    vtn, vtp = thresholds(read_table(folder / THRESHOLD_TABLE), vdd)
    wave = read_table(folder / WAVE_TABLE)
    rise, fall = dead_times(wave, vdd, vtn, vtp, CYCLE_START, CYCLE_STOP, DUT_NETS)
    delay_rise, delay_fall = delays(wave, vdd, CYCLE_START, CYCLE_STOP, DUT_NETS)
    return {
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "vtn_v": vtn,
        "vtp_v": vtp,
        "delay_rise_ns": delay_rise * 1e9,
        "delay_fall_ns": delay_fall * 1e9,
    }


def _setting(environment, name):
    value = environment.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def run_folder(environment):
    folder = Path(_setting(environment, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    return folder


def supply(environment):
    text = _setting(environment, "SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD holds {text!r}, not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"SIGNOFF_VDD holds {text!r}, not a positive voltage")
    return vdd


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        description="dead times, thresholds and delays of one run of benches/dead_time.sp, "
                    "read from $SIGNOFF_DIR at $SIGNOFF_VDD"
    )
    parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    # every figure is found before any is printed, so a failed run prints none
    try:
        figures = measure(run_folder(environment), supply(environment))
    except MeasurementError as error:
        corner = environment.get("SIGNOFF_CORNER", "").strip()
        print(f"dead time{' at ' + corner if corner else ''}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
