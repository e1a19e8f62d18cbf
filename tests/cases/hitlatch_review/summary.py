#!/usr/bin/env python3
# ============================================================================
# summary.py : one line per review case from a results file
# ============================================================================

import json
import sys


def pulses(crossings):
    """Widths in ps of the high pulses in a list of 50 % crossings."""
    widths, start = [], None
    for time, sense in crossings:
        if sense > 0:
            start = time
        elif start is not None:
            widths.append(round((time - start) * 1e12))
            start = None
    if start is not None:
        widths.append("open")
    return widths


for result in json.load(open(sys.argv[1])):
    if "error" in result:
        print(result["name"], "error", result["error"])
        continue
    hit = result["hit_x"][0][0]
    ck = result["ckf_x"]
    first = round((ck[0][0] - hit) * 1e12) if ck else "-"
    resolve = [round((t - hit) * 1e12) for t, s in result["resolve_x"] if s > 0 and t > hit - 0.3e-9]
    line = (f"{result['name']:<32} pulses {str(pulses(ck)):<18} start {first!s:>5} ps  "
            f"max {result['ckf_max']:.3f} V  f {len(result['xh.f_x'])}x  resolve {resolve[:2]}")
    if "toggled" in result:
        line += f"  toggled {result['toggled']} mid {result['q_mid']}"
    print(line)
