#!/usr/bin/env python3
# ============================================================================
# r3_powerup.py : power-up with HIT high, SHUT at either level
# ============================================================================

import argparse
import json
import pathlib
import sys

import bench3


def powerup(corner, shut, root):
    """Supply ramp with HIT following it; RST_N released 1 ns after HIT falls; every Q must end at 0."""
    vdd = bench3.CORNERS[corner].vdd
    ramp, fall, release = 1.0e-9, 3.0e-9, 4.0e-9
    hit = (f"pwl(0 0 {ramp:.4e} {vdd} {fall - bench3.RAMP / 2:.4e} {vdd} "
           f"{fall + bench3.RAMP / 2:.4e} 0)")

    case = bench3.Case(f"r3_powerup_{corner}_shut{shut}", "proposal", corner, [(fall, 0)], 0, [],
                       release + 2e-9, row=True, supply=ramp, release=release, hit_source=hit)

    # SHUT high follows the supply ramp, as HIT does
    original = bench3.deck

    def deck(run):
        lines = original(run).splitlines()
        level = f"pwl(0 0 {ramp:.4e} {vdd})" if shut else "0"
        return "\n".join(f"vshut shut 0 {level}" if line.startswith("vshut ") else line for line in lines) + "\n"

    bench3.deck = deck
    try:
        waves, cpu = bench3.simulate(case, root)
    finally:
        bench3.deck = original
    time, ck = waves["time"], waves["ck"]
    high = time < fall
    final = [float(waves[f"q{bit}"][-1]) / vdd for bit in range(bench3.BITS)]
    after = time > fall + 0.1e-9
    rises_after = [at for at, sense in bench3.crossings(time, ck, vdd / 2) if sense > 0 and at > fall]
    return {"corner": corner, "shut": shut, "ck_peak_hit_high": float(ck[high].max()) / vdd,
            "ck_end_hit_high": float(ck[high][-1]) / vdd,
            "lb_end_hit_high": float(waves["xh.lb"][high][-1]) / vdd,
            "ck_peak_after": float(ck[after].max()) / vdd, "ck_rises_after_fall": rises_after,
            "shut_end": float(waves["shut"][-1]) / vdd,
            "q_end": final, "all_zero": all(value < 0.1 for value in final), "cpu": cpu}


def main():
    parser = argparse.ArgumentParser(description="power-up of the proposal on the full row")
    parser.add_argument("--corner", default="ss", choices=sorted(bench3.CORNERS))
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    found = []
    for shut in (0, 1):
        row = powerup(args.corner, shut, args.runs)
        found.append(row)
        print(f"power-up {args.corner} SHUT {shut} (SHUT ends at {row['shut_end']:.2f} VDD): CK peak "
              f"{row['ck_peak_hit_high']:.3f} VDD while HIT is high, ends at {row['ck_end_hit_high']:.3f}, "
              f"lb {row['lb_end_hit_high']:.3f} VDD; CK after HIT falls peaks {row['ck_peak_after']:.3f}; "
              f"Q {[round(value, 2) for value in row['q_end']]}, every Q at 0: {row['all_zero']}, {row['cpu']:.1f} s")
    pathlib.Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
    return 0 if all(row["all_zero"] for row in found) else 1


if __name__ == "__main__":
    sys.exit(main())
