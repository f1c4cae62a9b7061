import argparse
import sys

from tehvrow import cells as cell_sources
from tehvrow import corners as corner_table
from tehvrow import spice, stage
from tehvrow.characterise import CharacteriseError, characterise, workers_default, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tehvrow.characterise",
                                     description="characterise logic cells on their extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default=str(corner_table.CONFIGURATION),
                        help="signoff configuration naming the corners")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", default="build/characterise/work", help="folder of the workers' folders")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the CPUs this process may use)")
    args = parser.parse_args(argv)
    try:
        workers = args.workers or workers_default()
        if workers < 1:
            raise CharacteriseError("--workers must be at least 1")
        corners = corner_table.load(args.config)
        cells = [cell_sources.load(name) for name in args.cells]
        data, cpu = characterise(cells, corners, args.netlists, args.work, workers)
        write(data, corners, args.out)
    except (CharacteriseError, corner_table.CornerError, cell_sources.CellError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        total = sum(cpu[corner.name].values())
        print(f"characterise: {corner.name}: {len(cells)} cells, {total / 60:.2f} core-minutes "
              f"of ngspice on {workers} workers")
        stage.part(f"ngspice {corner.name}", total)
        for name, seconds in cpu[corner.name].items():
            print(f"characterise: {corner.name}: {name}, {seconds / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
