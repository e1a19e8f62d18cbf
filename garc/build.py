# ============================================================================
# build.py : build slice layouts and LEF abstracts
# ============================================================================

import argparse
import importlib.util
import sys

from garc import lef, tech

CELLS_DIR = tech.ROOT / "cells"


def generator(cell):
    path = CELLS_DIR / cell / "layout.py"
    if not path.exists():
        raise SystemExit(f"build: error: unknown cell {cell!r}: there is no {path.relative_to(tech.ROOT)}")
    return load(path, f"garc_cells_{cell}")


def load(path, name="garc_layout"):
    """A layout generator module from its file."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.build", description="Build slice GDS and LEF into build/.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    status = lef.main(["site", "--out", f"{args.out}/lef/garc_site.lef"])
    if status:
        return status
    for cell in args.cells:
        gds = f"{args.out}/gds/{cell}.gds"
        generator(cell).build(gds)
        verilog = f"cells/{cell}/{cell}.v"
        status = lef.main([cell, "--gds", gds, "--verilog", verilog, "--out", f"{args.out}/lef/{cell}.lef"])
        if status:
            return status
        print(f"build: {cell}: {gds}, {args.out}/lef/{cell}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
