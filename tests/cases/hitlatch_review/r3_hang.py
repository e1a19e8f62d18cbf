#!/usr/bin/env python3
# ============================================================================
# r3_hang.py : hanging-latch level against the gate threshold
# ============================================================================

import argparse
import json
import os
import pathlib
import subprocess
import sys

import numpy

import bench3
from garc.char import spice

VDD_STEP = 0.0005


def deck(corner, shut):
    """lb forced and swept with HIT high; the loop current through vforce is zero at the balance."""
    vdd = corner.vdd
    return "\n".join([
        spice.header(corner, f"hanging latch {corner.name} shut {shut}").rstrip(),
        f'.include "{bench3.PROPOSAL}"',
        f"vvdd vdd 0 {vdd}",
        f"vhit hit 0 {vdd}",
        f"vshut shut 0 {shut * vdd}",
        "xh hit shut ck vdd 0 garc_hitlatch_1",
        f"cload ck 0 {bench3.LOAD:.4e}",
        "vforce xh.lb 0 0",
        ".control",
        f"dc vforce 0 {vdd} {VDD_STEP}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata out.txt i(vforce) v(xh.l) v(xh.g) v(xh.n) v(ck)",
        "quit", ".endc", ".end", ""])


def crossing(x, y, level=0.0):
    """x of every crossing of y through level."""
    found = []
    for i in numpy.nonzero(numpy.diff(numpy.sign(y - level)) != 0)[0]:
        found.append(float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])))
    return found


def measure(corner, shut, root):
    folder = pathlib.Path(root) / f"hang_{corner.name}_{shut}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "deck.sp").write_text(deck(corner, shut))
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with (folder / "ngspice.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    table = numpy.loadtxt(folder / "out.txt", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 6 or len(table) < 100:
        raise SystemExit(f"{folder}/out.txt is garbled")
    lb, current, l, g, n, ck = table.T
    balances = [x for x in crossing(lb, current) if 0.05 * corner.vdd < x < 0.95 * corner.vdd]
    if len(balances) != 1:
        raise SystemExit(f"{corner.name}: {len(balances)} inner balance points, not one")
    balance = balances[0]
    threshold = crossing(lb, g - lb)
    if len(threshold) != 1:
        raise SystemExit(f"{corner.name}: g has {len(threshold)} switching points")
    at = lambda wave: float(numpy.interp(balance, lb, wave))
    ck_half = crossing(lb, ck, corner.vdd / 2)
    ck_tenth = crossing(lb, ck, corner.vdd / 10)
    return {"corner": corner.name, "shut": shut, "vdd": corner.vdd, "balance": balance,
            "g_threshold": threshold[0], "margin": balance - threshold[0],
            "g_at_balance": at(g), "n_at_balance": at(n), "ck_at_balance": at(ck),
            "lb_ck_half": ck_half, "lb_ck_tenth": ck_tenth}


def main():
    parser = argparse.ArgumentParser(description="DC balance of the closed latch against the switching point of g")
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    found = [measure(bench3.CORNERS[name], shut, args.runs) for name in ("ss", "tt") for shut in (0, 1)]
    for row in found:
        print(f"{row['corner']} SHUT {row['shut']}: balance of lb {row['balance']:.4f} V, g switches at "
              f"{row['g_threshold']:.4f} V, margin {row['margin'] * 1e3:+.1f} mV, at the balance g "
              f"{row['g_at_balance']:.4f} V, n {row['n_at_balance']:.4f} V, CK {row['ck_at_balance']:.4f} V; "
              f"CK at VDD/10 for lb {['%.4f' % x for x in row['lb_ck_tenth']]} V")
    pathlib.Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
