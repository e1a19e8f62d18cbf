# ============================================================================
# __main__.py : characterise slices into Liberty at every corner
# ============================================================================

import argparse
import collections
import concurrent.futures
import os
import pathlib
import shutil
import sys
import time

from garc import tech
from garc.char import CharError, arcs, cell, flop, gate, liberty, spice, stimulus, tables

SEARCH_STEP = stimulus.SEARCH_STEP


def workers():
    """One worker per core that this process may use."""
    return len(os.sched_getaffinity(0))


def kind(described):
    return gate if described.gate else flop if described.flop else None


def plan(described, corner):
    return (kind(described) or arcs).plan(described, corner)


def cell_data(described, results):
    return (kind(described) or tables).cell_data(described, results)


def source(path, name, suffix):
    """The file of one cell: the path itself when it is one file that holds every cell, as a kit's library
    netlist or LEF does, else NAME.suffix in the folder of that path."""
    path = pathlib.Path(path)
    return path if path.is_file() else path / f"{name}{suffix}"


def command_line(names, netlists, lefs, out, root=tech.ROOT, verilog=None, search_step=SEARCH_STEP):
    """The command that the Liberty header names, with the sources and the search step that are not the
    project's own."""
    options = f"--out {out}"
    if pathlib.Path(root).resolve() != tech.ROOT.resolve() or verilog:
        options += f" --netlists {netlists} --root {root}"
    if verilog:
        options += f" --verilog {verilog}"
    if search_step != SEARCH_STEP:
        options += f" --search-step {search_step:g}"
    return f"python3 -m garc.char {options} --lef {lefs} {' '.join(names)}"


def characterise(names, corners, netlists, lefs, out, runs_dir, jobs, root=tech.ROOT, verilog=None):
    """Run every arc of every cell at every corner and write one Liberty file per corner."""
    described = {name: cell.load(name, source(netlists, name, ".spice"), source(lefs, name, ".lef"), root, verilog)
                 for name in names}
    plans = [(corner, run) for corner in corners for name in names for run in plan(described[name], corner)]
    results, seconds = {}, {}
    start = time.monotonic()

    def execute(item):
        corner, run = item
        folder = pathlib.Path(runs_dir) / corner.name / run.cell.name / run.name
        shutil.rmtree(folder, ignore_errors=True)
        begun = time.monotonic()
        values = run.execute(folder)
        return item, values, time.monotonic() - begun

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(execute, item) for item in plans]
        try:
            for future in concurrent.futures.as_completed(pending):
                future.result()
            for future in pending:
                (corner, run), values, spent = future.result()
                results[(corner.name, run.cell.name, run)] = values
                seconds[(corner.name, run.cell.name, run)] = spent
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    wall = time.monotonic() - start

    command = command_line(names, netlists, lefs, out, root, verilog, stimulus.SEARCH_STEP)
    written = []
    for corner in corners:
        data = []
        for name in names:
            mine = {run: values for (where, owner, run), values in results.items() if where == corner.name and owner == name}
            data.append(cell_data(described[name], mine))
        path = pathlib.Path(out) / f"{corner.library}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(corner, data, command))
        written.append(path)
    return written, seconds, wall


def summary(seconds, wall, jobs):
    counts = collections.defaultdict(lambda: [0, 0.0])
    for (corner, name, _), spent in seconds.items():
        counts[(name, corner)][0] += 1
        counts[(name, corner)][1] += spent
    lines = ["characterisation: ngspice runs per cell and corner"]
    for (name, corner), (count, spent) in sorted(counts.items()):
        lines.append(f"  {name:<16} {corner:<4} {count:>3} runs  {spent / 60:6.2f} core-minutes")
    total = sum(seconds.values())
    lines.append(f"characterisation: {len(seconds)} runs, {total / 60:.2f} core-minutes, "
                 f"{wall / 60:.2f} minutes wall time on {jobs} workers")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.char", description="Characterise slices into Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--netlists", default="build/extracted",
                        help="folder of NAME.spice files, or one SPICE file that holds every cell")
    parser.add_argument("--lef", default="build/lef",
                        help="folder of the LEF files that give each area, or one LEF file that holds every cell")
    parser.add_argument("--verilog", help="one Verilog file that holds every cell, for the port directions "
                                          "(default: ROOT/cells/NAME/NAME.v)")
    parser.add_argument("--limits", default=str(tech.ROOT / "signoff" / "slices.limits.toml"))
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--root", default=str(tech.ROOT), help="folder that holds cells/NAME/char.toml")
    parser.add_argument("--search-step", type=float, default=SEARCH_STEP,
                        help="largest time step of the constraint searches in ns (default: %(default)g)")
    args = parser.parse_args(argv)
    try:
        if not args.search_step > 0:
            raise CharError(f"the search step must be positive, not {args.search_step:g} ns")
        stimulus.SEARCH_STEP = args.search_step
        known = spice.corners(args.limits)
        chosen = args.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharError(f"unknown corner {unknown[0]!r}; the limits file has {', '.join(known)}")
        jobs = workers()
        written, seconds, wall = characterise(args.cells, [known[name] for name in chosen],
                                              args.netlists, args.lef, args.out, args.runs, jobs, args.root,
                                              args.verilog)
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    print(summary(seconds, wall, jobs))
    for path in written:
        print(f"char: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
