#!/usr/bin/env python3
# ============================================================================
# bench3.py : shutter, delay, gap and row runs of the hit latch
# ============================================================================

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garc.char import CharError, spice  # noqa: E402

KIT      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROW      = ROOT / "build" / "extracted" / "garc_cnt16_csel.spice"
LIBERTY  = ROOT / "lib" / "garc_ss_1p08V_125C.lib"
PROPOSAL = HERE / "proposal3.spice"

CORNERS = {
    "tt": spice.Corner("tt", "tt", 1.20, 25),
    "ss": spice.Corner("ss", "ss", 1.08, 125),
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Every input edge is a straight ramp with the kit grid's sharpest slew. Runs
# start from an operating point with HIT low, which the open latch makes
# definite. The row runs hold the first hit back by 4 ns, as the counter bench
# does, and the power-up run starts from 0 V with uic.

SLEW     = 0.0186e-9            # 20 % to 80 % of every input edge
RAMP     = SLEW / 0.6
LOAD     = 128.6e-15            # lumped CK load (bench3.py load, ss)
FIRST    = 1.0e-9               # first HIT rise on the lumped load
SETTLE   = 4.0e-9               # first HIT rise on the full row
WIDTH    = 2.0e-9               # hit width of the shutter bisections
TAIL     = 0.3e-9
BITS     = 16
STEP     = 1e-12

# Points of a fit must lie in the regenerative range: at least LATE_LOW late
# and settled before HIT falls.
LATE_LOW = 80e-12
FIT_LEAST = 3


class BenchError(Exception):
    pass


GATES = {
    "proposal": {
        "instances": ["xh hit shut ck vdd 0 garc_hitlatch_1"],
        "probes":    ["xh.lb", "xh.l", "xh.g", "xh.n"],
    },
    "reference": {
        "instances": ["xl gclk hit shut vdd 0 sg13g2_lgcp_1", "xb ck gclk vdd 0 sg13g2_buf_4"],
        "probes":    ["xl.net1", "xl.int_gate", "gclk"],
    },
}


def include(gate):
    if gate == "proposal":
        return PROPOSAL
    return spice.pdk_root() / KIT


def pwl(start, edges, vdd):
    """Straight-ramp source from a start level and (time of 50 %, level) edges."""
    points, level = [(0.0, start * vdd)], start
    for time, new in sorted(edges):
        if time - RAMP / 2 <= points[-1][0]:
            raise BenchError(f"edge at {time * 1e9:.4f} ns comes before the previous one ends")
        points += [(time - RAMP / 2, level * vdd), (time + RAMP / 2, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{t:.15e} {v:.4f}" for t, v in points) + ")"


class Case:
    """One transient: the gate, its corner and load, and the HIT and SHUT edges."""

    def __init__(self, name, gate, corner, hit, shut0, shut, end,
                 row=False, supply=None, release=None, hit_source=None):
        if gate not in GATES:
            raise BenchError(f"gate {gate!r}: choose from {', '.join(GATES)}")
        if corner not in CORNERS:
            raise BenchError(f"corner {corner!r}: choose from {', '.join(CORNERS)}")
        self.name, self.gate, self.corner = name, gate, corner
        self.hit, self.shut0, self.shut, self.end = hit, shut0, shut, end
        self.row, self.supply, self.release, self.hit_source = row, supply, release, hit_source

    @property
    def vdd(self):
        return CORNERS[self.corner].vdd

    @property
    def probes(self):
        outputs = [f"q{bit}" for bit in range(BITS)] if self.row else []
        return ["hit", "shut", "ck", *GATES[self.gate]["probes"], *outputs]


def deck(case):
    corner, vdd = CORNERS[case.corner], case.vdd
    supply = f"pwl(0 0 {case.supply:.4e} {vdd})" if case.supply else f"{vdd}"
    lines = [spice.header(corner, f"hit latch bench {case.name}").rstrip(),
             f'.include "{include(case.gate)}"',
             f"vvdd vdd 0 {supply}",
             f"vhit hit 0 {case.hit_source or pwl(0, case.hit, vdd)}",
             f"vshut shut 0 {pwl(case.shut0, case.shut, vdd)}",
             *GATES[case.gate]["instances"]]
    if case.row:
        outputs = " ".join(f"q{bit}" for bit in range(BITS))
        clear = f"{vdd}"
        if case.release:
            clear = f"pwl(0 0 {case.release - RAMP / 2:.4e} 0 {case.release + RAMP / 2:.4e} {vdd})"
        lines += [f'.include "{ROW}"', f"vrst rst 0 {clear}", f"xrow ck rst {outputs} vdd 0 garc_cnt16_csel"]

        # Preset all ones, so that one count toggles every bit. The preset is a
        # nodeset for the operating point rather than .ic with uic, because uic
        # leaves the latch's stack nodes at 0 V and moves its balance point by
        # several picoseconds against the lumped runs.
        if case.release:
            uic = " uic"
        else:
            lines += [f".nodeset v(xrow.xbit{bit}_s)=0 v(xrow.xbit{bit}_x)={vdd}" for bit in range(BITS)]
            uic = ""
    else:
        lines.append(f"cload ck 0 {LOAD:.4e}")
        uic = ""
    lines += [".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
              ".control",
              f"tran {STEP:.1e} {case.end:.4e} 0 10p{uic}",
              "set wr_vecnames",
              "set wr_singlescale",
              "wrdata out.txt " + " ".join(f"v({probe})" for probe in case.probes),
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def read_wave(path, probes):
    """Columns of a wrdata file as {probe: array}, with 'time'; any gap or garble raises BenchError."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not lines or not lines[0].split():
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["time"] + [f"v({probe})" for probe in probes]
    if [name.lower() for name in names] != [name.lower() for name in wanted]:
        raise BenchError(f"{path} holds columns {' '.join(names)}, the bench wrote {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise BenchError(f"{path} line {number} is not numeric") from error
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path} line {number} holds {len(values)} values, not {len(names)} numbers")
        rows.append(values)
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} time points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return {"time": table[:, 0], **{probe: table[:, i + 1] for i, probe in enumerate(probes)}}


def simulate(case, root):
    """One ngspice process with one thread in the case's own folder. Returns the waves and the CPU seconds."""
    folder = pathlib.Path(root) / case.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        (folder / ".spiceinit").write_text(spice.spiceinit())
        (folder / "deck.sp").write_text(deck(case))
    except CharError as error:
        raise BenchError(str(error)) from error
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from error
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"ngspice exited with code {code}; see {log}")
    try:
        spice.check(log.read_text(errors="replace"), log)
    except CharError as error:
        raise BenchError(str(error)) from error
    return read_wave(folder / "out.txt", case.probes), usage.ru_utime + usage.ru_stime

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times at which wave crosses level, each with its sense (+1 rising)."""
    above = wave > level
    found = []
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        at = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append((float(at), 1 if above[i + 1] else -1))
    return found


def edge_time(time, wave, level, sense, after=-math.inf):
    """First crossing of level in the given sense after a time; BenchError when there is none."""
    for at, found in crossings(time, wave, level):
        if found == sense and at > after:
            return at
    raise BenchError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level:.3f} V after {after * 1e9:.3f} ns")


def hit_edges(waves, vdd):
    edges = crossings(waves["time"], waves["hit"], vdd / 2)
    return [at for at, sense in edges if sense > 0], [at for at, sense in edges if sense < 0]


def delays(waves, vdd):
    """HIT to CK rise and fall delays at 50 % and the CK slews from 20 % to 80 % of the first hit."""
    time, ck = waves["time"], waves["ck"]
    rises, falls = hit_edges(waves, vdd)
    if not rises or not falls:
        raise BenchError("HIT does not rise and fall")
    up = edge_time(time, ck, vdd / 2, 1, rises[0])
    down = edge_time(time, ck, vdd / 2, -1, falls[0])
    rise_slew = edge_time(time, ck, 0.8 * vdd, 1, rises[0]) - edge_time(time, ck, 0.2 * vdd, 1, rises[0])
    fall_slew = edge_time(time, ck, 0.2 * vdd, -1, falls[0]) - edge_time(time, ck, 0.8 * vdd, -1, falls[0])
    return {"rise": up - rises[0], "fall": down - falls[0], "rise_slew": rise_slew, "fall_slew": fall_slew}


def outcome(waves, vdd, hit=0):
    """One hit as judged at CK: counted, its last 50 % crossing inside the hit, and the CK extremes."""
    time, ck = waves["time"], waves["ck"]
    rises, falls = hit_edges(waves, vdd)
    if len(rises) <= hit or len(falls) <= hit or falls[hit] < rises[hit]:
        raise BenchError(f"the case has no hit {hit + 1}")
    start, end = rises[hit], falls[hit]
    inside = (time > start) & (time < end)
    if not inside.any():
        raise BenchError("no time point inside the hit")
    near_end = time <= end - 10e-12
    counted = bool(ck[near_end][-1] > vdd / 2)
    middle = [(at, sense) for at, sense in crossings(time, ck, vdd / 2) if start < at < end]
    return {"counted": counted,
            "settle": middle[-1][0] - start if middle else None,
            "crossings": len(middle),
            "high": float(ck[inside].max()) / vdd,
            "full": any(start < at < end for at, sense in crossings(time, ck, 0.9 * vdd) if sense > 0),
            "touched": any(start < at < end for at, sense in crossings(time, ck, 0.1 * vdd) if sense > 0)}


def clean(point):
    """A point whose CK either stays under 10 % or rises once, to full swing, and stays."""
    if point["counted"]:
        return point["crossings"] == 1 and point["full"]
    return not point["touched"]

# ----------------------------------------------------------------------------
# Fit and window
# ----------------------------------------------------------------------------

def fit(points, balance, nominal, width, counted=True):
    """tau and T0 of lateness = tau ln(T0 / distance), from the points that resolve before HIT falls.

    points: dicts with 'offset' (s) and the outcome. Lateness is the last CK crossing in the hit less the
    nominal delay. A point enters when it lies on the chosen side, is at least LATE_LOW late and settles
    before the hit ends."""
    chosen = []
    for point in points:
        distance = abs(point["offset"] - balance)
        if point["counted"] != counted or point["settle"] is None or distance <= 0:
            continue
        late = point["settle"] - nominal
        if late < LATE_LOW or point["settle"] >= width:
            continue
        chosen.append((math.log(distance), late))
    if len(chosen) < FIT_LEAST:
        raise BenchError(f"{len(chosen)} points in the regenerative range, the fit needs {FIT_LEAST}")
    slope, intercept = numpy.polyfit([x for x, _ in chosen], [y for _, y in chosen], 1)
    tau = -slope
    if not tau > 0:
        raise BenchError(f"lateness does not grow towards the balance point (slope {slope * 1e12:.2f} ps)")
    return {"tau": float(tau), "T0": float(math.exp(intercept / tau)), "points": len(chosen),
            "spread": float(max(y for _, y in chosen) - min(y for _, y in chosen))}


def resolving_time(width, rise, fall, pulse):
    return width - (rise - fall) - pulse


def minimum_width(tau, rise, fall, pulse, multiple=10):
    return multiple * tau + (rise - fall) + pulse


def window(T0, tau, resolving):
    return T0 * math.exp(-resolving / tau)


def worst(windows):
    """The greater window and its edge, from {edge: window}."""
    if not windows:
        raise BenchError("no window to compare")
    edge = max(windows, key=lambda key: windows[key])
    return edge, windows[edge]


def matrix_mtbf(window_s, pixels=256 * 256, hit_rate=1e6, shutter_rate=1e3):
    """Mean time between partial counts of a pixel matrix, each shutter edge meeting the hit rate at random."""
    rate = pixels * hit_rate * shutter_rate * window_s
    return math.inf if rate == 0 else 1 / rate

# ----------------------------------------------------------------------------
# Bit slice pulse width
# ----------------------------------------------------------------------------

def minimum_pulse(liberty, slew, cell="garc_cntbit_1", pin="CK"):
    """High pulse width of CK at a CK slew, interpolated in the Liberty min_pulse_width rise table."""
    try:
        text = pathlib.Path(liberty).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {liberty}: {error}") from error
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise BenchError(f"{liberty} has no cell {cell}")
    body = text[start:]
    following = body.find("\n  cell (", 1)
    body = body if following < 0 else body[:following]
    pin_at = body.find(f"pin ({pin})")
    if pin_at < 0:
        raise BenchError(f"{liberty}: {cell} has no pin {pin}")
    table = re.search(r"timing_type\s*:\s*min_pulse_width;.*?rise_constraint\s*\([^)]*\)\s*\{\s*"
                      r"index_1\s*\(\s*\"([^\"]*)\"\s*\);\s*values\s*\(\s*\\?\s*\"([^\"]*)\"", body[pin_at:], re.S)
    if not table:
        raise BenchError(f"{liberty}: {cell} pin {pin} has no min_pulse_width rise table")
    try:
        index = [float(word) * 1e-9 for word in table.group(1).split(",")]
        values = [float(word) * 1e-9 for word in table.group(2).split(",")]
    except ValueError as error:
        raise BenchError(f"{liberty}: the min_pulse_width table of {cell} is not numeric") from error
    if len(index) != len(values) or len(index) < 2:
        raise BenchError(f"{liberty}: the min_pulse_width table of {cell} has {len(index)} slews "
                         f"and {len(values)} values")
    if not index[0] <= slew <= index[-1]:
        raise BenchError(f"CK slew {slew * 1e9:.4f} ns lies outside the table "
                         f"({index[0] * 1e9:g} to {index[-1] * 1e9:g} ns)")
    return float(numpy.interp(slew, index, values))

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def delay_case(gate, corner, row=False):
    first = SETTLE if row else FIRST
    return Case(f"delay_{gate}_{corner}{'_row' if row else ''}", gate, corner,
                [(first, 1), (first + WIDTH, 0)], 1, [], first + WIDTH + TAIL + 0.2e-9, row=row)


def shutter_case(gate, corner, edge, offset, width=WIDTH, row=False, after=TAIL):
    """One SHUT edge at offset (s) from the HIT rise; edge names the SHUT edge."""
    first = SETTLE if row else FIRST
    before = 0 if edge == "rise" else 1
    return Case(f"shutter_{gate}_{corner}_{edge}_{offset * 1e12:+.9f}{'_row' if row else ''}", gate, corner,
                [(first, 1), (first + width, 0)], before, [(first + offset, 1 - before)],
                first + width + after, row=row)


def gap_case(gate, corner, change, low, width=1.0e-9, row=False):
    """Two hits low (s) apart; SHUT falls or rises in the middle of the first, or stays high (held)."""
    first = SETTLE if row else FIRST
    second = first + width + low
    shut = [(first + width / 2, 0)] if change == "fall" else [(first + width / 2, 1)] if change == "rise" else []
    start = 0 if change == "rise" else 1
    return Case(f"gap_{gate}_{corner}_{change}_{low * 1e12:.6f}{'_row' if row else ''}", gate, corner,
                [(first, 1), (first + width, 0), (second, 1), (second + width, 0)], start, shut,
                second + width + TAIL + (0.7e-9 if row else 0), row=row)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_delay(args):
    result = {}
    for gate in args.gates:
        waves, cpu = simulate(delay_case(gate, args.corner, args.row), args.runs)
        found = delays(waves, CORNERS[args.corner].vdd)
        found["pulse"] = minimum_pulse(LIBERTY, found["rise_slew"])
        found["cpu"] = cpu
        result[gate] = found
        print(f"delay {gate} {args.corner}: rise {found['rise'] * 1e12:.1f} ps, fall {found['fall'] * 1e12:.1f} ps, "
              f"CK slews {found['rise_slew'] * 1e12:.1f} / {found['fall_slew'] * 1e12:.1f} ps, "
              f"bit pulse {found['pulse'] * 1e12:.1f} ps, {cpu:.1f} s")
    return result


def probe(gate, corner, edge, offset, root):
    waves, cpu = simulate(shutter_case(gate, corner, edge, offset), root)
    point = outcome(waves, CORNERS[corner].vdd)
    point.update(offset=offset, cpu=cpu)
    return point


def bisect(gate, corner, edge, early, late, steps, root):
    """SHUT edge bisected between two offsets with different outcomes, for a fixed number of steps."""
    if steps < 1:
        raise BenchError(f"a bisection needs at least one step, not {steps}")
    points = [probe(gate, corner, edge, early, root), probe(gate, corner, edge, late, root)]
    side = points[0]["counted"]
    if side == points[1]["counted"]:
        raise BenchError(f"{gate} {corner} SHUT {edge}: both ends {'count' if side else 'miss'}")
    low, high = early, late
    for _ in range(steps):
        middle = (low + high) / 2
        point = probe(gate, corner, edge, middle, root)
        points.append(point)
        if point["counted"] == side:
            low = middle
        else:
            high = middle
    return {"gate": gate, "corner": corner, "edge": edge, "balance": (low + high) / 2, "bracket": high - low,
            "points": points}


def run_bisect(args):
    jobs = [(gate, edge) for gate in args.gates for edge in args.edges]
    with concurrent.futures.ThreadPoolExecutor(min(args.jobs, len(jobs))) as pool:
        found = list(pool.map(lambda job: bisect(job[0], args.corner, job[1], args.early * 1e-12, args.late * 1e-12,
                                                  args.steps, args.runs), jobs))
    for chain in found:
        print(f"bisect {chain['gate']} {chain['corner']} SHUT {chain['edge']}: "
              f"balance {chain['balance'] * 1e12:+.6f} ps "
              f"to {chain['bracket'] * 1e12:.1e} ps, {len(chain['points'])} runs, "
              f"{sum(point['cpu'] for point in chain['points']):.1f} s, "
              f"{sum(not clean(point) for point in chain['points'])} unclean")
    return found


def judge(delay, chains, width=None):
    """tau, T0, minimum hit width and windows of one gate from its delay and its two bisections."""
    edges = {}
    for chain in chains:
        edges[chain["edge"]] = fit(chain["points"], chain["balance"], delay["rise"], WIDTH)
    tau = max(found["tau"] for found in edges.values())
    least = minimum_width(tau, delay["rise"], delay["fall"], delay["pulse"])
    chosen = least if width is None else width
    resolving = resolving_time(chosen, delay["rise"], delay["fall"], delay["pulse"])
    windows = {edge: window(found["T0"], found["tau"], resolving) for edge, found in edges.items()}
    return {"edges": edges, "tau": tau, "least": least, "width": chosen, "resolving": resolving, "windows": windows,
            "worst": worst(windows)}


def run_compare(args):
    delay = json.loads(pathlib.Path(args.delay).read_text())
    chains = json.loads(pathlib.Path(args.chains).read_text())
    result = {}
    for gate in ("proposal", "reference"):
        if gate not in delay:
            raise BenchError(f"{args.delay} has no delay of the {gate}")
        mine = [chain for chain in chains if chain["gate"] == gate]
        if sorted(chain["edge"] for chain in mine) != ["fall", "rise"]:
            raise BenchError(f"{args.chains} needs one SHUT rise and one SHUT fall chain of the {gate}")
        result[gate] = mine
    own = judge(delay["proposal"], result["proposal"], args.at * 1e-9 if args.at else None)
    other = judge(delay["reference"], result["reference"], own["width"])
    for gate, found in (("proposal", own), ("reference", other)):
        for edge, edge_fit in sorted(found["edges"].items()):
            print(f"{gate} SHUT {edge}: tau {edge_fit['tau'] * 1e12:.1f} ps, T0 {edge_fit['T0'] * 1e12:.2f} ps "
                  f"from {edge_fit['points']} points, window {found['windows'][edge] * 1e12:.3e} ps")
        print(f"{gate}: least width {found['least'] * 1e9:.4f} ns; at {found['width'] * 1e9:.4f} ns "
              f"t_r {found['resolving'] * 1e12:.1f} ps, worst window {found['worst'][1] * 1e12:.3e} ps "
              f"(SHUT {found['worst'][0]}), matrix MTBF {matrix_mtbf(found['worst'][1]):.3g} s")
    rows = {"window": own["worst"][1] <= other["worst"][1],
            "rise_delay": delay["proposal"]["rise"] <= delay["reference"]["rise"],
            "fall_delay": delay["proposal"]["fall"] <= delay["reference"]["fall"]}
    for row, passed in rows.items():
        print(f"spec {row}: {'met' if passed else 'NOT MET'}")
    return {"proposal": own, "reference": other, "rows": rows}


def run_load(args):
    """CK capacitance of the full row as charge over swing of an ideal ramp, both edges."""
    corner = CORNERS[args.corner]
    vdd = corner.vdd
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [spice.header(corner, "CK load of the 16-bit row").rstrip(),
             f'.include "{ROW}"',
             f"vvdd vdd 0 {vdd}",
             f"vrst rst 0 {vdd}",
             f"vck ck 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)",
             f"xrow ck rst {outputs} vdd 0 garc_cnt16_csel",
             *[f".ic v(xrow.xbit{bit}_s)={vdd} v(xrow.xbit{bit}_x)=0" for bit in range(BITS)],
             ".control",
             "tran 1p 7n 0 10p uic",
             "let charge = integ(-i(vck))",
             "meas tran before find charge at=0.95n",
             "meas tran high find charge at=3.9n",
             "meas tran after find charge at=6.9n",
             f'echo "{spice.MARK} LOAD before=$&before high=$&high after=$&after"',
             "quit", ".endc", ".end", ""]
    folder = pathlib.Path(args.runs) / f"load_{args.corner}"
    try:
        text = spice.run(folder, "\n".join(lines))
        values = spice.blocks(text, ["before", "high", "after"], folder / "ngspice.log")["LOAD"]
    except (CharError, KeyError) as error:
        raise BenchError(f"CK load run: {error}") from error
    rise = (values["high"] - values["before"]) / vdd
    fall = (values["high"] - values["after"]) / vdd
    print(f"CK load at {args.corner}: {rise * 1e15:.2f} fF rising, {fall * 1e15:.2f} fF falling")
    return {"rise": rise, "fall": fall}


def run_point(args):
    """One SHUT offset on the lumped load: the CK pulse, to set beside the bit slice's minimum width."""
    case = shutter_case(args.gates[0], args.corner, args.edges[0], args.offset * 1e-12, args.width * 1e-9, after=1e-9)
    waves, cpu = simulate(case, args.runs)
    vdd = CORNERS[args.corner].vdd
    rises, _ = hit_edges(waves, vdd)
    ck = [(at - rises[0], sense) for at, sense in crossings(waves["time"], waves["ck"], vdd / 2)]
    ups = [at for at, sense in ck if sense > 0]
    downs = [at for at, sense in ck if sense < 0 and ups and at > ups[0]]
    pulse = downs[0] - ups[0] if ups and downs else None
    summary = {"offset": args.offset * 1e-12, "width": args.width * 1e-9, "ck": ck, "pulse": pulse, "cpu": cpu,
               **outcome(waves, vdd)}
    print(f"point {case.name}: CK crossings {[(round(at * 1e12, 1), sense) for at, sense in ck]} ps, CK pulse "
          f"{'none' if pulse is None else f'{pulse * 1e12:.1f} ps'}, {cpu:.1f} s")
    return summary


def run_row(args):
    """The full row at one SHUT offset: CK and every Q."""
    case = shutter_case(args.gates[0], args.corner, args.edges[0], args.offset * 1e-12, args.width * 1e-9, row=True,
                        after=1e-9)
    waves, cpu = simulate(case, args.runs)
    vdd = CORNERS[args.corner].vdd
    point = outcome(waves, vdd)
    time = waves["time"]
    rises, falls = hit_edges(waves, vdd)
    pulses = crossings(time, waves["ck"], vdd / 2)
    toggles = [len(crossings(time, waves[f"q{bit}"], vdd / 2)) for bit in range(BITS)]
    final = [float(waves[f"q{bit}"][-1]) / vdd for bit in range(BITS)]
    start = [float(waves[f"q{bit}"][0]) / vdd for bit in range(BITS)]
    if min(start) < 0.9:
        raise BenchError(f"the preset did not hold: Q starts at {[round(value, 3) for value in start]} of VDD")
    summary = {"offset": args.offset * 1e-12, "width": args.width * 1e-9, "cpu": cpu, **point,
               "ck": [(at - rises[0], sense) for at, sense in pulses], "toggles": toggles, "q_end": final}
    print(f"row {case.name}: CK crossings {[(round(at * 1e12, 1), sense) for at, sense in summary['ck']]} ps, "
          f"CK peak {point['high']:.3f} VDD, toggles {toggles}, Q {[round(value, 3) for value in final]}, {cpu:.1f} s")
    return summary


def gap_right(gate, corner, change, low, root, log=None):
    """Whether the second hit of a gap case turns out as SHUT then asks, and the CPU seconds."""
    expected = {"fall": False, "rise": True, "held": True}[change]
    waves, cpu = simulate(gap_case(gate, corner, change, low), root)
    point = outcome(waves, CORNERS[corner].vdd, hit=1)
    if log is not None:
        log.append({"low": low, **point})
    return point["counted"] == expected, cpu


def least_gap(right, short, long_, steps):
    """Gap bisected between a wrong short end and a right long end, for a fixed number of steps."""
    if steps < 1:
        raise BenchError(f"a bisection needs at least one step, not {steps}")
    first, cpu = right(short)
    last, spent = right(long_)
    cpu += spent
    if first or not last:
        raise BenchError(f"the shortest gap must come out wrong and the longest right, not "
                         f"{'right' if first else 'wrong'} and {'right' if last else 'wrong'}")
    for _ in range(steps):
        middle = (short + long_) / 2
        found, spent = right(middle)
        cpu += spent
        if found:
            long_ = middle
        else:
            short = middle
    return {"least": long_, "bracket": long_ - short, "runs": steps + 2, "cpu": cpu}


def run_gap(args):
    """HIT low time between two hits bisected to the point where the second hit turns out right."""
    gate, corner = args.gates[0], args.corner
    points = []
    found = least_gap(lambda low: gap_right(gate, corner, args.change, low, args.runs, points),
                      args.early * 1e-12, args.late * 1e-12, args.steps)
    found["points"] = points
    found["unclean"] = sum(not clean(point) for point in points)
    print(f"gap {gate} {corner} SHUT {args.change}: least low time {found['least'] * 1e12:.6f} ps "
          f"(bracket {found['bracket'] * 1e12:.1e} ps), {found['runs']} runs, {found['cpu']:.1f} s, "
          f"{found['unclean']} unclean")
    return found


def run_pair(args):
    """Two hits on the full row at one gap: CK and the count, which must rise by the hits that SHUT lets through."""
    gate, corner = args.gates[0], args.corner
    vdd = CORNERS[corner].vdd
    low = args.offset * 1e-12
    waves, cpu = simulate(gap_case(gate, corner, args.change, low, args.width * 1e-9, row=True), args.runs)
    start = [float(waves[f"q{bit}"][0]) / vdd for bit in range(BITS)]
    if min(start) < 0.9:
        raise BenchError(f"the preset did not hold: Q starts at {[round(value, 3) for value in start]} of VDD")
    final = [float(waves[f"q{bit}"][-1]) / vdd for bit in range(BITS)]
    if any(0.1 < value < 0.9 for value in final):
        raise BenchError(f"a Q ends between the rails: {[round(value, 3) for value in final]}")
    count = sum(1 << bit for bit, value in enumerate(final) if value > 0.5)
    expected = {"fall": 1, "rise": 1, "held": 2}[args.change]
    rises, _ = hit_edges(waves, vdd)
    ck = [(at - rises[0], sense) for at, sense in crossings(waves["time"], waves["ck"], vdd / 2)]
    summary = {"low": low, "count": count, "hits": (count + 1) % (1 << BITS), "expected": expected, "ck": ck,
               "toggles": [len(crossings(waves["time"], waves[f"q{bit}"], vdd / 2)) for bit in range(BITS)], "cpu": cpu}
    print(f"pair {gate} {corner} SHUT {args.change}, low {low * 1e12:.1f} ps: CK crossings "
          f"{[(round(at * 1e12, 1), sense) for at, sense in ck]} ps, count 0x{count:04X} from 0xFFFF, "
          f"{summary['hits']} hits counted of {expected}, toggles {summary['toggles']}, {cpu:.1f} s")
    return summary


def run_powerup(args):
    """Supply ramp with HIT high and SHUT low; RST_N released after HIT falls; every Q must end at 0."""
    gate, corner = args.gates[0], args.corner
    vdd = CORNERS[corner].vdd
    ramp, fall, release = 1.0e-9, 3.0e-9, 4.0e-9

    # HIT follows the supply ramp, so it is high from the start
    hit = f"pwl(0 0 {ramp:.4e} {vdd} {fall - RAMP / 2:.4e} {vdd} {fall + RAMP / 2:.4e} 0)"
    case = Case(f"powerup_{gate}_{corner}", gate, corner, [(fall, 0)], 0, [], release + 2e-9,
                row=True, supply=ramp, release=release, hit_source=hit)
    waves, cpu = simulate(case, args.runs)
    time, ck = waves["time"], waves["ck"]
    final = [float(waves[f"q{bit}"][-1]) / vdd for bit in range(BITS)]
    summary = {"ck_peak": float(ck[time < fall].max()) / vdd, "q_end": final,
               "all_zero": all(value < 0.1 for value in final), "cpu": cpu}
    print(f"power-up {gate} {corner}: CK peak {summary['ck_peak']:.3f} VDD while HIT is high, Q after release "
          f"{[round(value, 3) for value in final]}, every Q at 0: {summary['all_zero']}, {cpu:.1f} s")
    return summary


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(description="Benches of the third hit-latch proposal and the kit reference.")
    result.add_argument("kind", choices=["load", "delay", "bisect", "compare", "point", "row", "gap", "pair",
                                                   "powerup"])
    result.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    result.add_argument("--gates", default="proposal", help="proposal, reference or both, comma separated")
    result.add_argument("--edges", default="rise,fall", help="SHUT edges: rise, fall or both")
    result.add_argument("--early", type=float, default=-500.0, help="first end of a bisection (ps)")
    result.add_argument("--late", type=float, default=250.0, help="other end of a bisection (ps)")
    result.add_argument("--steps", type=int, default=30, help="bisection steps")
    result.add_argument("--offset", type=float,
                        help="SHUT offset from the HIT rise of a point or row run, or the gap of a pair (ps)")
    result.add_argument("--width", type=float, default=2.0, help="hit width of a row run (ns)")
    result.add_argument("--change", default="fall", choices=["fall", "rise", "held"],
                        help="SHUT in the first hit of a gap or pair run")
    result.add_argument("--row", action="store_true", help="delay on the full row instead of the lumped load")
    result.add_argument("--at", type=float, help="hit width of a comparison (ns; default the proposal's minimum)")
    result.add_argument("--delay", help="delay results (compare)")
    result.add_argument("--chains", help="bisection results (compare)")
    result.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (at most 4)")
    result.add_argument("--runs", default="runs", help="run folder")
    result.add_argument("--out", help="JSON file for the results")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    args.gates = [word.strip() for word in args.gates.split(",") if word.strip()]
    args.edges = [word.strip() for word in args.edges.split(",") if word.strip()]
    try:
        if not 1 <= args.jobs <= 4:
            raise BenchError(f"--jobs {args.jobs}: 1 to 4 ngspice processes")
        unknown = [gate for gate in args.gates if gate not in GATES]
        unknown += [edge for edge in args.edges if edge not in ("rise", "fall")]
        if unknown or not args.gates or not args.edges:
            raise BenchError(f"unknown gate or edge {unknown[0] if unknown else '(none given)'}")
        if args.kind in ("point", "row", "pair") and args.offset is None:
            raise BenchError(f"a {args.kind} run needs --offset")
        if args.kind == "compare" and not (args.delay and args.chains):
            raise BenchError("compare needs --delay and --chains")
        pathlib.Path(args.runs).mkdir(parents=True, exist_ok=True)
        kinds = {"load": run_load, "delay": run_delay, "bisect": run_bisect, "compare": run_compare, "point": run_point,
                 "row": run_row, "gap": run_gap, "pair": run_pair, "powerup": run_powerup}
        result = kinds[args.kind](args)
    except (BenchError, CharError) as error:
        print(f"bench3: {error}", file=sys.stderr)
        return 1
    if args.out:
        pathlib.Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    if args.kind == "compare" and not all(result["rows"].values()):
        print("bench3: a spec row is not met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
