#!/usr/bin/env python3
# ============================================================================
# r3_mcshutter.py : SHUT bisection on one mismatch draw
# ============================================================================

import argparse
import json
import os
import pathlib
import subprocess
import sys

import bench3
import r3_hang
from garc.char import spice


def deck(corner, seed_edge, offset, width):
    """The DC deck of r3_hang.py with HIT and SHUT driven, so that the draws follow the same order."""
    vdd = corner.vdd
    edge = seed_edge
    before = 0 if edge == "rise" else 1
    hit = bench3.pwl(0, [(bench3.FIRST, 1), (bench3.FIRST + width, 0)], vdd)
    shut = bench3.pwl(before, [(bench3.FIRST + offset, 1 - before)], vdd)
    lines = []
    for line in r3_hang.deck(corner, 0).splitlines():
        if line.startswith("vforce") or line.startswith("dc ") or line.startswith("wrdata"):
            continue
        if line.startswith("vhit "):
            line = f"vhit hit 0 {hit}"
        if line.startswith("vshut "):
            line = f"vshut shut 0 {shut}"
        if line == ".control":
            lines += [".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17", line,
                      f"tran {bench3.STEP:.1e} {bench3.FIRST + width + bench3.TAIL:.4e} 0 10p",
                      "set wr_vecnames", "set wr_singlescale",
                      "wrdata out.txt v(hit) v(shut) v(ck) v(xh.lb) v(xh.l) v(xh.g) v(xh.n)"]
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(f"mos_{corner.process}\n", f"mos_{corner.process}_mismatch\n", 1)


def probe(corner, seed, edge, offset, width, root):
    folder = pathlib.Path(root) / f"mcs_{corner.name}_{seed}_{edge}_{offset * 1e12:+.9f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    text = deck(corner, edge, offset, width).replace("\nvvdd ", f"\n.option seed={seed}\nvvdd ", 1)
    if f".option seed={seed}" not in text:
        raise SystemExit("the seed did not go into the deck")
    (folder / "deck.sp").write_text(text)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with (folder / "ngspice.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    waves = bench3.read_wave(folder / "out.txt", ["hit", "shut", "ck", "xh.lb", "xh.l", "xh.g", "xh.n"])
    point = bench3.outcome(waves, corner.vdd)
    point["offset"] = offset
    return point


def main():
    parser = argparse.ArgumentParser(description="SHUT bisection of the proposal on one mismatch draw")
    parser.add_argument("--corner", default="ss", choices=sorted(bench3.CORNERS))
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--edge", default="rise", choices=["rise", "fall"])
    parser.add_argument("--early", type=float, default=-500.0)
    parser.add_argument("--late", type=float, default=250.0)
    parser.add_argument("--steps", type=int, default=30)
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    corner = bench3.CORNERS[args.corner]
    width = bench3.WIDTH
    low, high = args.early * 1e-12, args.late * 1e-12
    points = [probe(corner, args.seed, args.edge, low, width, args.runs),
              probe(corner, args.seed, args.edge, high, width, args.runs)]
    side = points[0]["counted"]
    if side == points[1]["counted"]:
        raise SystemExit("both ends give the same outcome")
    for _ in range(args.steps):
        middle = (low + high) / 2
        point = probe(corner, args.seed, args.edge, middle, width, args.runs)
        points.append(point)
        if point["counted"] == side:
            low = middle
        else:
            high = middle
    misses = [point for point in points if not point["counted"]]
    runts = [point for point in misses if point["touched"]]
    peak = max(point["high"] for point in misses)
    print(f"seed {args.seed} {args.corner} SHUT {args.edge}: balance {(low + high) / 2 * 1e12:+.6f} ps, "
          f"{len(points)} runs, {len(runts)} misses with CK above VDD/10, highest CK on a miss {peak:.3f} VDD, "
          f"{sum(not bench3.clean(point) for point in points)} unclean")
    pathlib.Path(args.out).write_text(json.dumps({"seed": args.seed, "balance": (low + high) / 2,
                                                  "points": points}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
