import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build") / "stages.tsv"
# a stage's command finds its stage and log here, to record the CPU time of its parts
STAGE_VARIABLE = "TEHVROW_STAGE"
LOG_VARIABLE = "TEHVROW_STAGES"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def outer_stage(log, environment=None):
    """The stage of the same table that this run sits inside, or None."""
    environment = os.environ if environment is None else environment
    stage, outer = environment.get(STAGE_VARIABLE), environment.get(LOG_VARIABLE)
    if stage and outer and Path(outer).resolve() == Path(log).resolve():
        return stage
    return None


def run(name, command, log=LOG):
    """Run one stage, record its wall and CPU seconds, and pass its exit status on.

    A stage run inside another stage of the same table records no row, because its seconds are
    already the outer stage's. A run inside a stage of another table, such as a build in signoff's
    copy of the project, records its row in its own table.
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    outer = outer_stage(log)
    start_wall, start_cpu = time.monotonic(), children_cpu()
    environment = dict(os.environ)
    if outer is None:
        environment.update({STAGE_VARIABLE: name, LOG_VARIABLE: str(log.resolve())})
    try:
        status = subprocess.call(command, env=environment)
    except OSError as error:
        print(f"stage {name}: cannot start {command[0]}: {error.strerror}", file=sys.stderr)
        status = 127
    wall, cpu = time.monotonic() - start_wall, children_cpu() - start_cpu
    if outer is not None:
        print(f"stage {name}: {wall:.1f} s wall, {cpu:.1f} s CPU, exit {status}, counted in stage {outer}")
        return status
    with log.open("a") as handle:
        handle.write(f"{name}\t{wall:.1f}\t{cpu:.1f}\t{status}\n")
    print(f"stage {name}: {wall:.1f} s wall, {cpu:.1f} s CPU, exit {status}")
    return status


def part(name, cpu, environment=None):
    """Record the CPU seconds of one part of the running stage; False outside a stage."""
    environment = os.environ if environment is None else environment
    stage, log = environment.get(STAGE_VARIABLE), environment.get(LOG_VARIABLE)
    if not stage or not log:
        return False
    if any(mark in name for mark in "\t\n/") or "/" in stage:
        raise ValueError(f"stage part {name!r} of {stage!r} can't be logged")
    with open(log, "a") as handle:
        handle.write(f"{stage}/{name}\t-\t{cpu:.1f}\t-\n")
    return True


def read(log=LOG):
    """Stage rows (name, wall, CPU, status); a part's row has no wall time or status."""
    rows = []
    if not log.is_file():
        raise SystemExit(f"stage: no stage log {log}")
    for number, line in enumerate(log.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise SystemExit(f"stage: {log}:{number}: unreadable line {line!r}")
        name, wall, cpu, status = fields
        is_part = name.count("/") == 1 and all(name.split("/")) and wall == status == "-"
        try:
            if is_part:
                rows.append((name, None, float(cpu), None))
            else:
                rows.append((name, float(wall), float(cpu), int(status)))
        except ValueError:
            raise SystemExit(f"stage: {log}:{number}: unreadable line {line!r}") from None
    return rows


def table(rows):
    """The stages in order, each followed by its parts, which the totals leave out."""
    lines = [f"{'stage':<16}{'wall s':>9}{'CPU s':>9}{'core-min':>10}  exit"]
    waiting = {}
    for name, wall, cpu, status in rows:
        if wall is None:
            stage, label = name.split("/")
            waiting.setdefault(stage, []).append(f"  {label:<23}{cpu:>9.1f}{cpu / 60:>10.2f}")
            continue
        lines.append(f"{name:<16}{wall:>9.1f}{cpu:>9.1f}{cpu / 60:>10.2f}  {status}")
        lines += waiting.pop(name, [])
    for stage, parts in waiting.items():
        lines.append(f"{stage} (no stage row)")
        lines += parts
    stages = [row for row in rows if row[1] is not None]
    wall = sum(row[1] for row in stages)
    cpu = sum(row[2] for row in stages)
    lines.append(f"{'total':<16}{wall:>9.1f}{cpu:>9.1f}{cpu / 60:>10.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.stage", description="time a build stage")
    parser.add_argument("--table", action="store_true", help="print the stages run so far")
    parser.add_argument("--reset", action="store_true", help="start a new stage log")
    parser.add_argument("--log", type=Path, default=LOG, help=f"stage log, {LOG} of the current folder by default")
    parser.add_argument("name", nargs="?")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    log = args.log
    if args.reset:
        log.unlink(missing_ok=True)
        return 0
    if args.table:
        print(table(read(log)))
        return 0
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not args.name or not command:
        parser.error("give a stage name and a command")
    return run(args.name, command, log)


if __name__ == "__main__":
    raise SystemExit(main())
