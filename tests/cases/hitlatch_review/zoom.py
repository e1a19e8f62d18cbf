#!/usr/bin/env python3
# ============================================================================
# zoom.py : row-end CK levels and bit toggles per review case
# ============================================================================

import json
import sys


def widths(crossings):
    found, start = [], None
    for time, sense in crossings:
        if sense > 0:
            start = time
        elif start is not None:
            found.append(round((time - start) * 1e12))
            start = None
    return found


for result in json.load(open(sys.argv[1])):
    hit = result["hit_x"][0][0]
    def after(key):
        return [round((time - hit) * 1e12) for time, _ in result[key]]
    print(f"{result['name']:<28} width50 {str(widths(result['ckf_x'])):<14} at50 {str(after('ckf_x')[:4]):<22}"
          f" max {result['ckf_max']:.3f} at20 {str(after('ckf_lo')[:2]):<14} at80 {str(after('ckf_hi')[:2]):<14}"
          f" toggled {result.get('toggled')} toggles {sorted(set(result.get('toggles', [])))} mid {result.get('q_mid')}")
