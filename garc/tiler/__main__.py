# ============================================================================
# __main__.py : describe and build the tiled counters
# ============================================================================

import argparse
import pathlib
import sys

from garc import tech
from garc.tiler import describe, row, views
from garc.tiler.views import TilerError


def _slices(latch):
    cells = [describe.TAP, describe.BIT, describe.PROP, describe.MUX] + [describe.LATCH] * latch
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.tiler", description="Describe and build the tiled counters.")
    parser.add_argument("action", choices=["describe", "build"])
    parser.add_argument("counters", nargs="+")
    parser.add_argument("--table", default=str(describe.TRACK_FILE))
    parser.add_argument("--config", default="signoff/slices.toml", help="its cell list says whether the hit latch is built")
    parser.add_argument("--gds", default="build/gds", help="folder of the slice layouts")
    parser.add_argument("--descriptions", default="counters")
    parser.add_argument("--out", default="build/counters")
    args = parser.parse_args(argv)

    try:
        table = describe.read_table(args.table)
        latch = row.hitlatch_listed(args.config)
        library = views.library(_slices(latch), args.gds)
        for name in args.counters:
            path = pathlib.Path(args.descriptions) / f"{name}.toml"
            if args.action == "describe":
                command = f"python3 -m garc.tiler describe {name}"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(describe.text(describe.describe(name, table, library, latch), command))
                print(f"tiler: {name}: {path}")
                continue
            command = f"python3 -m garc.tiler build {name}"
            length = row.build(row.load(path), library, table, args.gds, args.out, command)
            print(f"tiler: {name}: {length['sites']} sites, {length['length_um']:.2f} um "
                  f"({length['bounding_um']:.2f} um bounding box), {length['endtaps']} garc_endtap_1; "
                  f"with the hit latch ceiling {length['reserved_sites']} sites, {length['reserved_um']:.2f} um "
                  f"({length['reserved_bounding_um']:.2f} um bounding box): {args.out}/{name}.gds")
    except TilerError as error:
        print(f"tiler: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
