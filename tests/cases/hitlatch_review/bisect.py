#!/usr/bin/env python3
# ============================================================================
# bisect.py : SHUT edge bisected onto the latch's balance point
# ============================================================================

import argparse
import json
import pathlib

import bench


def pulse(result):
    """Full swing at the row end, judged at 50 %."""
    return any(sense > 0 for _, sense in result["ckf_x"])


def main():
    parser = argparse.ArgumentParser(description="bisect a SHUT edge against HIT rising")
    parser.add_argument("template", help="JSON case with the SHUT edge time to be replaced")
    parser.add_argument("low", type=float, help="edge offset in ps on one side")
    parser.add_argument("high", type=float, help="edge offset in ps on the other side")
    parser.add_argument("--steps", type=int, default=36)
    parser.add_argument("--runs", default="runs")
    args = parser.parse_args()
    template = json.loads(pathlib.Path(args.template).read_text())
    root = pathlib.Path(args.runs).resolve()
    low, high = args.low, args.high
    results = []
    state = {}
    for side in (low, high):
        case = dict(template, name=f"{template['name']}_{side:+.6f}")
        case["shut"] = [[template["shut"][0][0] + side * 1e-12, template["shut"][0][1]]]
        state[side] = bench.run(case, root)
    if pulse(state[low]) == pulse(state[high]):
        raise SystemExit("both ends give the same result")
    for step in range(args.steps):
        middle = (low + high) / 2
        case = dict(template, name=f"{template['name']}_{step:02d}")
        case["shut"] = [[template["shut"][0][0] + middle * 1e-12, template["shut"][0][1]]]
        result = bench.run(case, root)
        result["offset_ps"] = middle
        results.append(result)
        if pulse(result) == pulse(state[low]):
            low = middle
        else:
            high = middle
    out = root / (template["name"] + ".bisect.json")
    out.write_text(json.dumps(results, indent=1))
    print(out)


if __name__ == "__main__":
    main()
