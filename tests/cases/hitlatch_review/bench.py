#!/usr/bin/env python3
# ============================================================================
# bench.py : ngspice cases for the hit-latch proposal review
# ============================================================================

import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess

import numpy

HERE    = pathlib.Path(__file__).resolve().parent
REPO    = HERE.parents[2]
PDK     = pathlib.Path(os.environ["PDK_ROOT"])
MODELS  = PDK / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI    = PDK / "ihp-sg13g2/libs.tech/ngspice/osdi"
NETLIST = REPO / "build/extracted/garc_cntbit_1.spice"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.20, "temp": 25},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125},
}

RAMP    = 0.0186e-9 / 0.6
T_RESET = 0.3e-9
PROBES  = ["hit", "shut", "ck", "ckf", "xh.hd", "xh.ce", "xh.l", "xh.lb", "xh.f", "xh.n"]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(start, edges, vdd):
    """Straight-ramp source from a start level and (time of 50 %, level) edges."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new in edges:
        points.append((time - RAMP / 2, level * vdd))
        points.append((time + RAMP / 2, new * vdd))
        level = new
    return "pwl(" + " ".join(f"{t:.12e} {v:.4f}" for t, v in points) + ")"


def source(name, case, vdd):
    """Input source, or a tie to the ramping supply when the case asks for one."""
    if case.get(name + "_tie") == "vdd":
        return f"v{name} vdd {name} 0"
    return f"v{name} {name} 0 {pwl(case[name + '0'], case[name], vdd)}"


def deck(case):
    corner = CORNERS[case["corner"]]
    vdd = corner["vdd"]
    sizes = " ".join(f"{key}={value}" for key, value in case.get("sizes", {}).items())
    load = case.get("load", "row")
    supply = case.get("supply")
    vsupply = f"pwl(0 0 {supply} {vdd})" if supply else f"{vdd}"
    outputs = " ".join(f"Q{i}" for i in range(16))
    if load == "row":
        row = f"XR ck vdd rst {outputs} ckf vdd 0 garc_ckrow"
    else:
        row = f"CL ck 0 {load}\nRF ck ckf 1"
    return "\n".join([
        f"hit-latch review case {case['name']}",
        f'.lib "{MODELS}" mos_{corner["process"]}',
        f'.include "{NETLIST}"',
        f'.include "{HERE / "row.spice"}"',
        f'.include "{HERE / case.get("cell", "proposal.spice")}"',
        f".temp {corner['temp']}",
        f"vvdd vdd 0 {vsupply}",
        f"vrst rst 0 {pwl(0, [(T_RESET, 1)], vdd)}",
        source("hit", case, vdd),
        source("shut", case, vdd),
        f"XH hit shut ck vdd 0 garc_hitlatch_1 {sizes}",
        row,
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        f".tran 1e-12 {case['end']:.4e} {case.get('start', 0)}",
        ".control",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata out.txt " + " ".join(f"v({p})" for p in PROBES + case.get("probes", []))
        + (" " + " ".join(f"v(q{i})" for i in range(16)) if load == "row" else ""),
        ".endc",
        ".end",
        ""])


def run(case, root):
    folder = root / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted(OSDI.glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                   *(f"osdi {m}" for m in models), ""]))
    (folder / "deck.sp").write_text(deck(case))
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0 or not (folder / "out.txt").exists():
        return {"name": case["name"], "error": done.returncode}
    return measure(case, folder)

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times where wave crosses level, with their direction (+1 rising)."""
    above = wave > level
    found = []
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append((float(t), 1 if above[i + 1] else -1))
    return found


def measure(case, folder):
    data = numpy.genfromtxt(folder / "out.txt", names=True)
    names = data.dtype.names
    time = data[names[0]]
    vdd = CORNERS[case["corner"]]["vdd"]
    probes = PROBES + case.get("probes", [])
    column = {p: data[names[i + 1]] for i, p in enumerate(probes)}
    result = {"name": case["name"], "corner": case["corner"]}
    for probe in ("ck", "ckf", "xh.f", "xh.n"):
        result[probe + "_x"] = crossings(time, column[probe], vdd / 2)
    result["ckf_max"] = float(column["ckf"][time > T_RESET + 0.2e-9].max())
    result["ckf_lo"] = crossings(time, column["ckf"], 0.2 * vdd)
    result["ckf_hi"] = crossings(time, column["ckf"], 0.8 * vdd)
    result["hit_x"] = crossings(time, column["hit"], vdd / 2)
    result["ckf_levels"] = [len(crossings(time, column["ckf"], k * vdd / 10)) for k in range(1, 10)]
    for probe in case.get("probes", []):
        result[probe + "_x"] = crossings(time, column[probe], vdd / 2)
    diff = column["xh.l"] - column["xh.lb"]
    result["resolve_x"] = crossings(time, numpy.abs(diff), vdd / 2)
    if len(names) > len(probes) + 1:
        final = [float(data[names[len(probes) + 1 + i]][-1]) for i in range(16)]
        result["q_end"] = [round(v / vdd, 3) for v in final]
        result["toggled"] = sum(v > vdd / 2 for v in final)
        result["toggles"] = [len(crossings(time, data[names[len(probes) + 1 + i]], vdd / 2)) for i in range(16)]
        result["q_mid"] = sum(0.2 * vdd < v < 0.8 * vdd for v in final)
    return result

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="run review cases from a JSON list")
    parser.add_argument("cases")
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    cases = json.loads(pathlib.Path(args.cases).read_text())
    root = pathlib.Path(args.runs).resolve()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(case, root), cases))
    out = root / (pathlib.Path(args.cases).stem + ".results.json")
    out.write_text(json.dumps(results, indent=1))
    print(out)


if __name__ == "__main__":
    main()
