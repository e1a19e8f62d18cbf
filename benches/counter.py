#!/usr/bin/env python3
# ============================================================================
# counter.py : carry and reset runs of a tiled counter
# ============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# signoff starts the bench as a script from the project root, so the project
# package goes on the path here.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garc.char import CharError, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and judgement
# ----------------------------------------------------------------------------
# The preset settles for 4 ns against the 1.8 ns that the carry path from CK
# to the last T of the 16-bit row takes at ss, and Q, which follows CK within
# 0.5 ns, is read 2 ns after the pulse. The transient starts from the preset
# with no operating point (uic): the gmin stepping that ngspice needs to find
# one took about 30 % of a run and gave the same levels. The step is held to
# 0.1 ns at most, since steps of 10 ps gave the same levels at four times the
# CPU time.

SETTLE  = 4e-9
RAMP    = 0.1e-9
WIDTH   = 3e-9
AFTER   = 2e-9
STEP    = 0.1e-9
MARGIN  = 0.1e-9
SHARE   = 0.1
TABLE   = "counter.csv"
KINDS   = ("carry", "reset")

HIT     = SETTLE
RELEASE = HIT + RAMP + WIDTH
READ    = RELEASE + RAMP + AFTER
END     = READ + MARGIN


class BenchError(Exception):
    pass


def level(volts, vdd):
    """Logic level of a node voltage: within SHARE of vdd of a rail, else None."""
    if not math.isfinite(volts):
        return None
    if abs(volts) <= SHARE * vdd:
        return 0
    if abs(volts - vdd) <= SHARE * vdd:
        return 1
    return None


def count(voltages, vdd):
    """The count that Q[0] upwards gives, or None when a level lies between the rails."""
    value = 0
    for bit, volts in enumerate(voltages):
        found = level(volts, vdd)
        if found is None:
            return None
        value |= found << bit
    return value


def carry_counts(k, bits):
    """Preset and expected count of the carry run of length k (k = bits is the wrap)."""
    if not 0 <= k <= bits:
        raise BenchError(f"carry length {k} lies outside 0 to {bits}")
    return (1 << k) - 1, (1 << k) % (1 << bits)


def reset_counts(bits):
    return (1 << bits) - 1, 0


def shown(value, voltages, vdd, bits):
    """A count in hex, or its bits from Q[n-1] down with X where a level lies between."""
    if value is not None:
        return f"0x{value:0{(bits + 3) // 4}X}"
    if not voltages:
        return "-"
    marks = ["X" if level(volts, vdd) is None else str(level(volts, vdd)) for volts in voltages]
    return "b" + "".join(reversed(marks))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(bits):
    return ["CK", "RST_N", *(f"Q[{bit}]" for bit in range(bits)), "VDD", "VSS"]


def preset_nets(bits):
    return [f"xbit{bit}_{net}" for bit in range(bits) for net in ("s", "x")]


def check_netlist(path, cell, bits):
    """The counter subcircuit must have the row's port order and the slave latch nets of every bit."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {path}: {error}") from error
    found, words = None, set()
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if found is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                found = [token.lower() for token in tokens[2:]]
            continue
        if keyword == ".ends":
            break
        words.update(token.lower() for token in tokens[1:])
    else:
        if found is None:
            raise BenchError(f"{path} has no .subckt {cell}")
        raise BenchError(f"{path}: .subckt {cell} has no .ends")
    wanted = [port.lower() for port in ports(bits)]
    if found != wanted:
        raise BenchError(f"{path}: {cell} has ports {' '.join(found)}, the bench needs {' '.join(wanted)}")
    missing = [net for net in preset_nets(bits) if net not in words]
    if missing:
        raise BenchError(f"{path}: {cell} has no net {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))


def header_vdd(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the header {path}: {error}") from error
    values = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.I | re.M)
    if len(values) != 1:
        raise BenchError(f"{path} sets vdd {len(values)} times, the bench needs it once")
    try:
        return float(values[0])
    except ValueError as error:
        raise BenchError(f"{path} sets vdd to {values[0]!r}, not a number") from error


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def lengths(text, bits):
    """Carry lengths from a list such as '4-15' or '0,3,7'."""
    found = []
    for item in text.split(","):
        first, dash, last = item.strip().partition("-")
        try:
            low = int(first)
            high = int(last) if dash else low
        except ValueError as error:
            raise BenchError(f"carry lengths {text!r} are not numbers or ranges") from error
        if low > high or low < 0 or high > bits:
            raise BenchError(f"carry lengths {item.strip()!r} are no range within 0 to {bits}")
        found += [k for k in range(low, high + 1) if k not in found]
    return found


def kinds_of(text):
    found = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in found if word not in KINDS]
    if unknown or not found:
        raise BenchError(f"runs {text!r}: choose from {', '.join(KINDS)}")
    return [kind for kind in KINDS if kind in found]


def number(value, what):
    try:
        found = float(value)
    except (TypeError, ValueError) as error:
        raise BenchError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(found):
        raise BenchError(f"{what} {value!r} is not a number")
    return found


class Setting:
    """Checked arguments: counter, runs, files, corner and workers."""

    def __init__(self, args):
        self.cell, self.bits, self.corner = args.cell, args.bits, args.corner
        if self.bits <= 0:
            raise BenchError(f"a counter needs at least one bit, not {self.bits}")
        self.kinds = kinds_of(args.runs)
        self.lengths = lengths(args.k, self.bits) if args.k else list(range(self.bits))
        for what in ("netlist", "out", "corner", "vdd"):
            if not getattr(args, what):
                raise BenchError(f"no {what}: give --{what} or run under signoff")
        self.vdd = number(args.vdd, "vdd")
        if self.vdd <= 0:
            raise BenchError(f"vdd {self.vdd:g} must be positive")
        cores = len(os.sched_getaffinity(0))
        self.jobs = cores if args.jobs is None else args.jobs
        if not 1 <= self.jobs <= cores:
            raise BenchError(f"--jobs {self.jobs}: this process may use 1 to {cores} cores")

        self.netlist = pathlib.Path(args.netlist).resolve()
        check_netlist(self.netlist, self.cell, self.bits)
        self.out = pathlib.Path(args.out).resolve()
        self.out.mkdir(parents=True, exist_ok=True)
        try:
            self.init = spice.spiceinit()
            if args.header:
                self.header = pathlib.Path(args.header).resolve()
            else:
                self.header = self.out / "header.spice"
                self.header.write_text(spice.header(self.own_corner(args), f"{self.cell} at {self.corner}"))
        except CharError as error:
            raise BenchError(str(error)) from error
        written = header_vdd(self.header)
        if abs(written - self.vdd) > 1e-9:
            raise BenchError(f"{self.header} sets vdd = {written:g} V, the corner has {self.vdd:g} V")

    def own_corner(self, args):
        for what in ("process", "temp"):
            if not getattr(args, what):
                raise BenchError(f"no {what}: give --{what} or --header")
        return spice.Corner(self.corner, args.process, self.vdd, number(args.temp, "temp"))


# ----------------------------------------------------------------------------
# Runs and decks
# ----------------------------------------------------------------------------

class Run:
    def __init__(self, kind, k, preset, expected):
        self.kind, self.k, self.preset, self.expected = kind, k, preset, expected
        self.name = f"carry_k{k:02d}" if kind == "carry" else kind


def plan(bits, kinds, chosen):
    runs = []
    if "carry" in kinds:
        runs += [Run("carry", k, *carry_counts(k, bits)) for k in chosen]
    if "reset" in kinds:
        runs.append(Run("reset", None, *reset_counts(bits)))
    return runs


def seconds(value):
    return f"{value * 1e9:.4g}n" if value else "0"


def pulse(vdd, rising):
    """Straight-ramp pulse away from the idle rail and back, over the hit phase."""
    idle, active = (0, vdd) if rising else (vdd, 0)
    points = [(0, idle), (HIT, idle), (HIT + RAMP, active), (RELEASE, active), (RELEASE + RAMP, idle)]
    return "pwl(" + " ".join(f"{seconds(at)} {volts:g}" for at, volts in points) + ")"


def deck(run, setting):
    bits, vdd = setting.bits, setting.vdd
    outputs = " ".join(f"q{bit}" for bit in range(bits))
    clock = pulse(vdd, True) if run.kind == "carry" else "0"
    clear = pulse(vdd, False) if run.kind == "reset" else "{vdd}"
    lines = [f"* {setting.cell} {run.name} at {setting.corner}",
             f'.include "{setting.header}"',
             f'.include "{setting.netlist}"',
             "",
             "vvdd vdd   0 {vdd}",
             "vvss vss   0 0",
             f"vck  ck    0 {clock}",
             f"vrst rst_n 0 {clear}",
             f"xdut ck rst_n {outputs} vdd vss {setting.cell}",
             ""]

    # preset through the slave latch
    for bit in range(bits):
        one = run.preset >> bit & 1
        lines.append(f".ic v(xdut.xbit{bit}_s)={0 if one else '{vdd}'} v(xdut.xbit{bit}_x)={'{vdd}' if one else 0}")

    # transient and reads
    lines += ["", ".control", f"tran {seconds(STEP / 10)} {seconds(END)} 0 {seconds(STEP)} uic"]
    for phase, at in (("before", HIT), ("after", READ)):
        lines += [f"meas tran {phase}{bit} find v(q{bit}) at={seconds(at)}" for bit in range(bits)]
        printed = " ".join(f"q{bit}=$&{phase}{bit}" for bit in range(bits))
        lines.append(f'echo "{spice.MARK} {phase.upper()} {printed}"')
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def simulate(folder, text, init):
    """One ngspice process with one thread in its own folder. Returns the log text and its CPU seconds."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.log"
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        with log.open("w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}") from error
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with code {process.returncode}; see {log}")
    return log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def read(output, bits, log):
    """Q voltages before and after the edge from the marker lines; any error or gap raises BenchError."""
    names = [f"q{bit}" for bit in range(bits)]
    try:
        spice.check(output, log)
        marks = spice.blocks(output, names, log)
    except CharError as error:
        raise BenchError(str(error)) from error
    for key in ("BEFORE", "AFTER"):
        if key not in marks:
            raise BenchError(f"{log}: no {key} line")
    extra = sorted(set(marks) - {"BEFORE", "AFTER"})
    if extra:
        raise BenchError(f"{log}: unexpected marker {extra[0]}")
    for key, values in marks.items():
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise BenchError(f"{log}: {key} line holds {unknown[0]}, which is not a Q of this counter")
    return [marks["BEFORE"][name] for name in names], [marks["AFTER"][name] for name in names]


class Result:
    def __init__(self, run, before=None, after=None, vdd=None, cpu=math.nan, error=None):
        self.run, self.before, self.after, self.cpu, self.error = run, before, after, cpu, error
        self.read_before = count(before, vdd) if before else None
        self.read_after = count(after, vdd) if after else None

    @property
    def right(self):
        return self.error is None and self.read_before == self.run.preset and self.read_after == self.run.expected


def execute(run, setting):
    folder = setting.out / run.name
    try:
        output, cpu = simulate(folder, deck(run, setting), setting.init)
        before, after = read(output, setting.bits, folder / "ngspice.log")
    except (BenchError, OSError) as error:
        return Result(run, error=str(error))
    return Result(run, before, after, setting.vdd, cpu)


def run_all(runs, setting):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(setting.jobs, len(runs)))) as pool:
        return list(pool.map(lambda run: execute(run, setting), runs))


# ----------------------------------------------------------------------------
# Table and figures
# ----------------------------------------------------------------------------

def volts_text(value):
    return f"{round(value, 4) + 0.0:.4f}"


def table(results, bits, vdd):
    head = ["run", "k", "preset", "read_preset", "expected", "read", "verdict", "cpu_s"]
    head += [f"before_q{bit}" for bit in range(bits)] + [f"after_q{bit}" for bit in range(bits)]
    rows = [",".join(head)]
    for result in results:
        run = result.run
        verdict = "failed" if result.error else "right" if result.right else "wrong"
        volts = (result.before or [math.nan] * bits) + (result.after or [math.nan] * bits)
        rows.append(",".join([
            run.name, "" if run.k is None else str(run.k),
            shown(run.preset, [], vdd, bits), shown(result.read_before, result.before or [], vdd, bits),
            shown(run.expected, [], vdd, bits), shown(result.read_after, result.after or [], vdd, bits),
            verdict, f"{result.cpu:.2f}", *map(volts_text, volts)]))
    return "\n".join(rows) + "\n"


def figures(results, kinds):
    lines = []
    for kind in kinds:
        mine = [result for result in results if result.run.kind == kind]
        lines += [f"{kind}_runs = {len(mine)}", f"{kind}_wrong = {sum(not result.right for result in mine)}"]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    env = os.environ.get
    result = argparse.ArgumentParser(description="Carry runs and reset run of a tiled counter in ngspice.")
    result.add_argument("cell", help="counter subcircuit, e.g. garc_cnt8_csel")
    result.add_argument("bits", type=int, help="number of bits")
    result.add_argument("--runs", default="carry,reset", help="carry, reset or both (default both)")
    result.add_argument("--k", help="carry lengths, e.g. 4-15 or 0,3,7 (default 0 to bits - 1; bits is the wrap)")
    result.add_argument("--netlist", default=env("SIGNOFF_NETLIST"), help="netlist with the counter")
    result.add_argument("--header", default=env("SIGNOFF_HEADER"),
                        help="models, temperature and vdd (default: written from the kit for the corner)")
    result.add_argument("--out", default=env("SIGNOFF_DIR"), help="run folder")
    result.add_argument("--corner", default=env("SIGNOFF_CORNER"), help="corner name")
    result.add_argument("--process", default=env("SIGNOFF_PROCESS"), help="model corner, e.g. tt")
    result.add_argument("--vdd", default=env("SIGNOFF_VDD"), help="supply in V")
    result.add_argument("--temp", default=env("SIGNOFF_TEMP"), help="temperature in C")
    result.add_argument("--jobs", type=int, help="workers (default: the cores this process may use)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        setting = Setting(args)
        runs = plan(setting.bits, setting.kinds, setting.lengths)
        (setting.out / TABLE).unlink(missing_ok=True)
        begun = time.monotonic()
        results = run_all(runs, setting)
        wall = time.monotonic() - begun
    except BenchError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1

    (setting.out / TABLE).write_text(table(results, setting.bits, setting.vdd))
    cpu = [result.cpu for result in results if result.error is None]
    print(f"counter: {setting.cell} at {setting.corner}: {len(results)} ngspice runs on "
          f"{min(setting.jobs, len(runs))} workers, {sum(cpu):.1f} s CPU, {max(cpu, default=0):.1f} s in the "
          f"longest run, {wall:.1f} s wall; table {setting.out / TABLE}", file=sys.stderr)
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"counter: {result.run.name} failed: {result.error}", file=sys.stderr)
    if failed:
        return 1
    print("\n".join(figures(results, setting.kinds)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
