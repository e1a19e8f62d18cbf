#!/usr/bin/env python3
# ============================================================================
# r2_resolve.py : resolving time constant from a SHUT bisection
# ============================================================================

import json
import math
import sys

import numpy


def offset(result):
    """SHUT offset or HIT gap (ps), read back from the case name."""
    return float(result["name"].rsplit("_", 1)[1])


def last_rise(result):
    return max(time for time, sense in result["hit_x"] if sense > 0)


for path in sys.argv[1:]:
    results = json.load(open(path))
    results.sort(key=offset)
    counted = [bool([t for t, s in r["ckf_x"] if s > 0 and t > last_rise(r)]) for r in results]
    edges = [i for i in range(len(results) - 1) if counted[i] != counted[i + 1]]
    balance = (offset(results[edges[0]]) + offset(results[edges[0] + 1])) / 2
    print(f"{path}: balance {balance:.9f} ps, bracket {offset(results[edges[0] + 1]) - offset(results[edges[0]]):.2e} ps")
    fit_x, fit_y = [], []
    for result, count in zip(results, counted):
        hit = last_rise(result)
        distance = abs(offset(result) - balance)
        settle = [round((t - hit) * 1e12) for t, s in result["resolve_x"] if s > 0 and t > hit - 0.3e-9]
        rises = [round((t - hit) * 1e12) for t, s in result["ckf_x"] if s > 0 and t > hit]
        falls = [round((t - hit) * 1e12) for t, s in result["ckf_x"] if s < 0 and t > hit]
        width = falls[0] - rises[0] if rises and falls else None
        print(f"  {offset(result):+17.9f}  from balance {distance:9.2e} ps  settle {str(settle[:1]):>7}"
              f"  CK rise {str(rises[:1]):>7}  CK width {width!s:>5}  levels {result['ckf_levels']}"
              f"  toggles {sorted(set(result.get('toggles', [])))}")
        if settle and 1e-4 < distance < 2.0:
            fit_x.append(math.log(distance * 1e-12))
            fit_y.append(settle[0])
    if len(fit_x) > 2:
        slope, _ = numpy.polyfit(fit_x, fit_y, 1)
        print(f"  resolving time constant {-slope:.1f} ps from {len(fit_x)} points from 1e-4 ps to 2 ps off balance")
