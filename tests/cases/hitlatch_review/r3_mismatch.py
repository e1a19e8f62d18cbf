#!/usr/bin/env python3
# ============================================================================
# r3_mismatch.py : hanging-latch margin under local mismatch
# ============================================================================

import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

import numpy

import bench3
import r3_hang
from garc.char import spice


def sample(corner, seed, root):
    """One mismatch draw: the balance of lb, the switching point of g and CK at the balance."""
    folder = pathlib.Path(root) / f"mc_{corner.name}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    # The seed goes into the deck, because set rndseed in .spiceinit leaves the draws random.
    (folder / ".spiceinit").write_text(spice.spiceinit())
    text = r3_hang.deck(corner, 0).replace(f"mos_{corner.process}\n", f"mos_{corner.process}_mismatch\n", 1)
    text = text.replace("\nvvdd ", f"\n.option seed={seed}\nvvdd ", 1)
    if f"mos_{corner.process}_mismatch" not in text or f".option seed={seed}" not in text:
        raise SystemExit("the mismatch library did not go into the deck")
    (folder / "deck.sp").write_text(text)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with (folder / "ngspice.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    table = numpy.loadtxt(folder / "out.txt", skiprows=1)
    lb, current, _, g, _, ck = table.T
    balances = [x for x in r3_hang.crossing(lb, current) if 0.05 * corner.vdd < x < 0.95 * corner.vdd]
    thresholds = r3_hang.crossing(lb, g - lb)
    if len(balances) != 1 or len(thresholds) != 1:
        raise SystemExit(f"{folder}: {len(balances)} balances and {len(thresholds)} switching points")
    return {"seed": seed, "balance": balances[0], "threshold": thresholds[0], "margin": balances[0] - thresholds[0],
            "ck_at_balance": float(numpy.interp(balances[0], lb, ck)) / corner.vdd}


def main():
    parser = argparse.ArgumentParser(description="Monte Carlo of the hanging-latch margin")
    parser.add_argument("--corner", default="ss", choices=sorted(bench3.CORNERS))
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    corner = bench3.CORNERS[args.corner]
    seeds = range(args.first_seed, args.first_seed + args.count)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        found = list(pool.map(lambda seed: sample(corner, seed, args.runs), seeds))
    margins = numpy.array([row["margin"] for row in found])
    if numpy.std(margins) == 0:
        raise SystemExit("every draw gives the same margin: the mismatch did not apply")
    failing = [row for row in found if row["ck_at_balance"] > 0.1]
    summary = {"corner": args.corner, "count": len(found), "mean": float(margins.mean()),
               "sigma": float(margins.std(ddof=1)), "least": float(margins.min()),
               "ck_touched": len(failing), "samples": found}
    print(f"mismatch {args.corner}, {len(found)} draws: margin mean {summary['mean'] * 1e3:.1f} mV, sigma "
          f"{summary['sigma'] * 1e3:.1f} mV, least {summary['least'] * 1e3:.1f} mV, "
          f"mean over sigma {summary['mean'] / summary['sigma']:.2f}, CK above VDD/10 at the balance in "
          f"{len(failing)} draws")
    pathlib.Path(args.out).write_text(json.dumps(summary, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
