#!/usr/bin/env python3
# ============================================================================
# r2_bisect.py : bisect a SHUT edge or a HIT gap to a balance
# ============================================================================

import argparse
import json
import pathlib

import bench

T_HIT   = 1.0e-9
WIDTH   = 1.5e-9
END     = 3.0e-9
PROBES  = ["xh.hdb", "xh.ceb", "xh.fb", "xh.vs", "xh.vp", "xh.fm"]


def edge_case(corner, edge, offset):
    """One SHUT edge at offset (s) from HIT rising."""
    before = 1 if edge == "fall" else 0
    return {"name": f"r2_bisect_{corner}_{edge}_{offset * 1e12:+.9f}", "corner": corner,
            "cell": "proposal2.spice", "probes": PROBES,
            "hit0": 0, "hit": [[T_HIT, 1], [T_HIT + WIDTH, 0]],
            "shut0": before, "shut": [[T_HIT + offset, 1 - before]],
            "end": END, "start": 0.5e-9}


def gap_case(corner, edge, low):
    """Two hits of 1 ns, low (s) apart, with SHUT changing halfway through the first."""
    before = 1 if edge == "gapfall" else 0
    second = T_HIT + 1e-9 + low
    return {"name": f"r2_bisect_{corner}_{edge}_{low * 1e12:.9f}", "corner": corner,
            "cell": "proposal2.spice", "probes": PROBES,
            "hit0": 0, "hit": [[T_HIT, 1], [T_HIT + 1e-9, 0], [second, 1], [second + WIDTH, 0]],
            "shut0": before, "shut": [[T_HIT + 0.5e-9, 1 - before]],
            "end": second + WIDTH + 0.5e-9, "start": 0.5e-9}


def counted(result):
    """CK rises at the row end after the last HIT rising edge."""
    last = max(time for time, sense in result["hit_x"] if sense > 0)
    return any(sense > 0 and time > last for time, sense in result.get("ckf_x", []))


def main():
    parser = argparse.ArgumentParser(description="bisect SHUT or the HIT gap to the latch's balance")
    parser.add_argument("corner", choices=sorted(bench.CORNERS))
    parser.add_argument("edge", choices=["rise", "fall", "gaprise", "gapfall"])
    parser.add_argument("early", type=float, help="SHUT offset from HIT rising, or HIT low time (ps)")
    parser.add_argument("late", type=float, help="other end of the interval (ps)")
    parser.add_argument("--steps", type=int, default=30)
    parser.add_argument("--runs", default="runs")
    args = parser.parse_args()
    root = pathlib.Path(args.runs).resolve()
    case = gap_case if args.edge.startswith("gap") else edge_case
    low, high = args.early * 1e-12, args.late * 1e-12
    results = [bench.run(case(args.corner, args.edge, low), root),
               bench.run(case(args.corner, args.edge, high), root)]
    side = counted(results[0])
    if side == counted(results[1]):
        raise SystemExit("both ends give the same outcome")

    # step count fixed, so the last interval is (late - early) / 2**steps
    for _ in range(args.steps):
        middle = (low + high) / 2
        result = bench.run(case(args.corner, args.edge, middle), root)
        results.append(result)
        if counted(result) == side:
            low = middle
        else:
            high = middle

    out = root / f"r2_bisect_{args.corner}_{args.edge}.results.json"
    out.write_text(json.dumps(results, indent=1))
    print(out)


if __name__ == "__main__":
    main()
