#!/usr/bin/env python3
# ============================================================================
# r3_runt.py : SHUT span that cuts CK into a runt
# ============================================================================

import argparse
import concurrent.futures
import json
import pathlib
import sys

import bench3

TESTS = {
    "touched": lambda point: point["touched"],
    "full":    lambda point: point["full"],
}


def boundary(gate, corner, edge, test, early, late, steps, root):
    """Offset where a test of the CK pulse changes, bisected between two offsets for a fixed step count."""
    check = TESTS[test]
    ends = [bench3.probe(gate, corner, edge, early, root), bench3.probe(gate, corner, edge, late, root)]
    side = check(ends[0])
    if side == check(ends[1]):
        raise SystemExit(f"{gate} {corner} {edge} {test}: both ends give {side}")
    low, high, points = early, late, ends
    for _ in range(steps):
        middle = (low + high) / 2
        point = bench3.probe(gate, corner, edge, middle, root)
        points.append(point)
        if check(point) == side:
            low = middle
        else:
            high = middle
    return {"gate": gate, "corner": corner, "edge": edge, "test": test, "at": (low + high) / 2,
            "bracket": high - low, "points": points}


def main():
    parser = argparse.ArgumentParser(description="CK runt span on the SHUT axis")
    parser.add_argument("--gate", default="reference", choices=sorted(bench3.GATES))
    parser.add_argument("--corner", default="ss", choices=sorted(bench3.CORNERS))
    parser.add_argument("--edge", default="fall", choices=["rise", "fall"])
    parser.add_argument("--early", type=float, required=True, help="offset with no CK touch (ps)")
    parser.add_argument("--late", type=float, required=True, help="offset with a full CK pulse (ps)")
    parser.add_argument("--steps", type=int, default=14)
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda test: boundary(args.gate, args.corner, args.edge, test, args.early * 1e-12,
                                                      args.late * 1e-12, args.steps,
                                                      pathlib.Path(args.runs) / test), TESTS))
    span = abs(found[1]["at"] - found[0]["at"])
    print(f"runt {args.gate} {args.corner} SHUT {args.edge}: CK touches VDD/10 from {found[0]['at'] * 1e12:+.5f} ps, "
          f"reaches 0.9 VDD from {found[1]['at'] * 1e12:+.5f} ps, span {span * 1e12:.4f} ps, "
          f"{sum(len(chain['points']) for chain in found)} runs")
    pathlib.Path(args.out).write_text(json.dumps({"span": span, "boundaries": found}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
