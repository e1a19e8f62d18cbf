#!/usr/bin/env python3
# ============================================================================
# shutter.py : shutter and hit benches of a hit gate
# ============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# signoff starts the bench as a script from the project root, so the project
# package goes on the path here.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garc.char import CharError, liberty, spice  # noqa: E402
from benches.counter import BenchError, logical_lines, number, preset_nets  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus, fit and matrix
# ----------------------------------------------------------------------------

RAMP      = 0.1e-9      # s, full swing of every HIT, SHUT, RST_N and CK edge
HIT_AT    = 0.7e-9      # s, 50 % point of the first HIT rise
HELD      = 2.0e-9      # s, HIT width of the bisections
TAIL      = 0.8e-9      # s, run on after the last HIT fall
REACH     = 0.5e-9      # s, SHUT lead over HIT at the ends of the bracket
STEPS     = 28          # halvings of the balance bracket
COARSE    = 11          # halvings before the sweep
GRID      = 1e-12       # s, sweep step
SPREAD    = 20          # sweep points on each side of the balance
FIT_FROM  = 1e-12       # s, greatest distance from the balance in the fit
GUARD     = 16          # least distance from the balance, in final bracket widths
FIT_LEAST = 3           # points
RESOLVE   = 10          # resolving allowance of the minimum hit width, in tau
TAU_LEAST = 1e-12       # s, least tau of a late CK rise
RUNT      = 8           # halvings of each end of a runt span
LOW_SPAN  = (0.1e-9, 1.1e-9)
LOW_STEPS = 10
WIDTHS    = "0.5,1,1.5"
PIXELS    = 256 * 256
HIT_RATE  = 1e6         # Hz, hits of one pixel
EDGE_RATE = 1e3         # Hz, shutter edges
SETTLE    = 0.6e-9      # s, power-up: ramp of VDD and time to each next event

LOW, MID, HIGH = 0.1, 0.5, 0.9          # shares of VDD
EDGES  = ("rise", "fall")
CASES  = ("held", "rise", "fall")
KINDS  = ("balance", "sweep", "width", "lowtime", "powerup")
TABLE  = "shutter.csv"
BIT    = "garc_cntbit_1"
SLICE  = "CK"
SUPPLY = ("VDD", "VSS")


class Tran:
    """Step limits of one kind of run."""

    def __init__(self, max_step, reltol):
        self.max_step, self.reltol = max_step, reltol


# The balance runs hold the latch's decision to about 1e-18 s of SHUT time:
# with a relative tolerance of 1e-6 and steps of 5 ps the extra delay of the
# reference grows by tau ln 2 with every halving down to 4e-18 s, and the full
# row keeps the lumped load's balance. Other tolerances moved the balance by
# up to 6e-13 s, and steps of 10 ps left fitted points 91 ps off the fit. The
# other runs decide nothing that fine.
ACCURATE = Tran(5e-12, 1e-6)
PLAIN    = Tran(10e-12, 1e-4)
ROW      = Tran(50e-12, 1e-3)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

class Wave:
    def __init__(self, time, columns):
        self.time, self.columns = time, columns

    def __getitem__(self, name):
        return self.columns[name]


def read_wave(path, names):
    """Columns of a wrdata file with one time scale; anything missing, unparsed or out of order raises BenchError."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the waveform {path}: {error}") from error
    wanted = ["time", *names]
    if not lines or lines[0].split() != wanted:
        found = lines[0].split() if lines else []
        raise BenchError(f"{path}: columns {' '.join(found) or 'none'}, the bench needs {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} is not {len(wanted)} numbers: {line.strip()[:80]!r}")
        if rows and values[0] < rows[-1][0]:
            raise BenchError(f"{path}: time runs back at line {number}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} time points")
    columns = list(zip(*rows))
    return Wave(list(columns[0]), {name: list(column) for name, column in zip(names, columns[1:])})


def crossing(times, values, level, rising, start=-math.inf, end=math.inf):
    """First time in [start, end] at which the values pass level in the given sense, by linear interpolation."""
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            at = times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
            if at < start:
                continue
            return at if at <= end else None
    return None


def peak(times, values, start, end):
    inside = [value for at, value in zip(times, values) if start <= at <= end]
    return max(inside) if inside else -math.inf


def value_at(times, values, at):
    """The value at a time, by linear interpolation, held at the ends."""
    if at <= times[0]:
        return values[0]
    for i in range(1, len(times)):
        if at <= times[i]:
            span = times[i] - times[i - 1]
            share = (at - times[i - 1]) / span if span > 0 else 1
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def swings(values, vdd):
    """Full swings between the low and the high band, and the band of the last value (None between bands)."""
    state, count = None, 0
    for value in values:
        band = 0 if value <= LOW * vdd else 1 if value >= HIGH * vdd else None
        if band is None:
            continue
        if state is not None and band != state:
            count += 1
        state = band
    last = values[-1]
    return count, 0 if last <= LOW * vdd else 1 if last >= HIGH * vdd else None


class Pulse:
    """CK over one hit: count, miss or partial, with its 50 % times and rising slew."""

    def __init__(self, outcome, hit_rise, hit_fall, rise=None, fall=None, top=None, high=None, slew=None):
        self.outcome, self.hit_rise, self.hit_fall = outcome, hit_rise, hit_fall
        self.rise, self.fall, self.top, self.high, self.slew = rise, fall, top, high, slew

    @property
    def delay(self):
        return self.rise - self.hit_rise

    @property
    def release(self):
        return self.fall - self.hit_fall

    @property
    def width(self):
        return self.fall - self.rise

    @property
    def resolved(self):
        """CK passed 90 % before HIT fell through 50 %."""
        return self.high is not None and self.high < self.hit_fall


def pulse(wave, vdd, start, end, hit="v(hit)", out="v(ck)", settled=True):
    """The CK pulse of the hit that rises after start, judged up to end.

    A count reaches 90 % and falls through 50 % after HIT does, a miss stays under 10 %, and anything else is
    partial, CK over 10 % at the start included unless it need not have settled."""
    times, ck, pin = wave.time, wave[out], wave[hit]
    hit_rise = crossing(times, pin, MID * vdd, True, start, end)
    if hit_rise is None:
        raise BenchError(f"HIT does not rise between {start * 1e9:.4g} ns and {end * 1e9:.4g} ns")
    hit_fall = crossing(times, pin, MID * vdd, False, hit_rise, end)
    if hit_fall is None:
        raise BenchError(f"HIT does not fall between {hit_rise * 1e9:.4g} ns and {end * 1e9:.4g} ns")
    top = peak(times, ck, start, end)
    begin = value_at(times, ck, start)
    if settled and begin > LOW * vdd:
        return Pulse("partial", hit_rise, hit_fall, top=top)
    if top < LOW * vdd:
        return Pulse("miss", hit_rise, hit_fall, top=top)
    rise = crossing(times, ck, MID * vdd, True, start, end)
    high = crossing(times, ck, HIGH * vdd, True, start, end)
    fall = crossing(times, ck, MID * vdd, False, rise, end) if rise is not None else None
    slew = None
    if high is not None:
        low_edge = crossing(times, ck, 0.2 * vdd, True, start, end)
        high_edge = crossing(times, ck, 0.8 * vdd, True, start, end)
        slew = high_edge - low_edge
    counted = high is not None and fall is not None and fall >= hit_fall
    return Pulse("count" if counted else "partial", hit_rise, hit_fall, rise, fall, top, high, slew)


# ----------------------------------------------------------------------------
# Fit, window and matrix
# ----------------------------------------------------------------------------

class Fit:
    def __init__(self, tau, t0, spread, points):
        self.tau, self.t0, self.spread, self.points = tau, t0, spread, points


def fit_points(trials, balance, width, nominal):
    """(distance from the balance, extra delay) of each count that resolved before HIT fell, within the limits."""
    points = []
    for lead, found in trials:
        if found.outcome != "count" or not found.resolved:
            continue
        distance = abs(lead - balance)
        if distance > FIT_FROM or distance < GUARD * width:
            continue
        points.append((distance, found.delay - nominal))
    return points


def fit(points):
    """tau and T0 of extra delay = tau ln(T0 / distance), by least squares in ln(distance)."""
    if len(points) < FIT_LEAST:
        raise BenchError(f"{len(points)} points enter the fit, it needs {FIT_LEAST}")
    xs = [math.log(distance) for distance, _ in points]
    ys = [extra for _, extra in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread_x = sum((x - mean_x) ** 2 for x in xs)
    if spread_x <= 0:
        raise BenchError("the points of the fit share one distance")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread_x
    tau = -slope
    if tau <= 0:
        raise BenchError(f"the extra delay does not grow towards the balance (tau {tau * 1e12:.4g} ps)")
    t0 = math.exp(mean_y / tau + mean_x)
    residual = max(abs(y - tau * (math.log(t0) - x)) for x, y in zip(xs, ys))
    return Fit(tau, t0, residual, len(points))


def resolving(width, rise, fall, least_pulse):
    """t_r of a hit of the given width."""
    return width - (rise - fall) - least_pulse


def least_width(tau, rise, fall, least_pulse):
    """The hit width whose t_r is RESOLVE tau."""
    return RESOLVE * tau + rise - fall + least_pulse


def window(t0, tau, resolve):
    return t0 * math.exp(-resolve / tau)


def between(width_of_window):
    """Mean time between partial counts of the matrix for a window in s."""
    return 1 / (PIXELS * HIT_RATE * EDGE_RATE * width_of_window)


def greatest(items, key):
    """The item with the greatest key; the first of equals."""
    if not items:
        raise BenchError("nothing to take the greatest of")
    found = items[0]
    for item in items[1:]:
        if key(item) > key(found):
            found = item
    return found


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(low, high, steps, trial, passes_high):
    """Bracket of the crossing after a fixed number of halvings, and every trial as (value, result).

    trial(value) gives (passes, result). passes_high says which end must pass; both ends are tried first,
    and the run stops when they do not differ."""
    if steps < 1 or not low < high:
        raise BenchError(f"a bisection needs low < high and one step or more, not {low:g}, {high:g}, {steps}")
    trials = []
    for value, wanted in ((high, passes_high), (low, not passes_high)):
        passed, result = trial(value)
        trials.append((value, result))
        if passed != wanted:
            raise BenchError(f"the {'high' if value == high else 'low'} end {value:.6g} of the bracket "
                             f"{'fails' if wanted else 'passes'}, so the bracket holds no crossing")
    for _ in range(steps):
        middle = (low + high) / 2
        passed, result = trial(middle)
        trials.append((middle, result))
        if passed == passes_high:
            high = middle
        else:
            low = middle
    return low, high, trials


# ----------------------------------------------------------------------------
# Liberty of the bit slice
# ----------------------------------------------------------------------------

def interpolate(index, values, at):
    if not index[0] <= at <= index[-1]:
        raise BenchError(f"slew {at:g} ns lies outside the table {index[0]:g} to {index[-1]:g} ns")
    for i in range(1, len(index)):
        if at <= index[i]:
            share = (at - index[i - 1]) / (index[i] - index[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def least_pulses(path, slew):
    """The bit slice's least high and low CK pulse in s at a CK slew in s, from its min_pulse_width group."""
    try:
        library = liberty.read(path)
        cells = liberty.children(library, "cell", BIT)
        if len(cells) != 1:
            raise BenchError(f"{path}: {len(cells) or 'no'} cell {BIT}")
        pins = liberty.children(cells[0], "pin", SLICE)
        if len(pins) != 1:
            raise BenchError(f"{path}: {BIT} has {len(pins) or 'no'} pin {SLICE}")
        groups = [group for group in liberty.children(pins[0], "timing")
                  if group["attributes"].get("timing_type") == "min_pulse_width"]
        if len(groups) != 1:
            raise BenchError(f"{path}: pin {SLICE} of {BIT} has {len(groups) or 'no'} min_pulse_width group")
        found = []
        for kind in ("rise_constraint", "fall_constraint"):
            tables = liberty.children(groups[0], kind)
            if len(tables) != 1:
                raise BenchError(f"{path}: the min_pulse_width of {BIT} has {len(tables) or 'no'} {kind}")
            table = liberty.table(tables[0])
            found.append(interpolate(table["index_1"], table["values"][0], slew * 1e9) * 1e-9)
    except CharError as error:
        raise BenchError(str(error)) from error
    return tuple(found)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subcircuits(paths):
    """{name in lower case: (path, ports, nets)} of every complete .subckt in the files."""
    found = {}
    for path in paths:
        try:
            text = pathlib.Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"cannot read the netlist {path}: {error}") from error
        name = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                name, ports, nets = words[1].lower(), words[2:], set()
            elif keyword == ".ends" and name is not None:
                found.setdefault(name, (pathlib.Path(path), ports, nets))
                name = None
            elif name is not None:
                nets.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def row_ports(bits):
    return ["CK", "RST_N", *(f"Q[{bit}]" for bit in range(bits)), "VDD", "VSS"]


class Part:
    """A cell of the bench with its pins by role."""

    def __init__(self, cell, pins, found):
        key = cell.lower()
        if key not in found:
            raise BenchError(f"no netlist given holds .subckt {cell}")
        self.cell, (self.path, self.ports, nets) = cell, found[key]
        upper = [port.upper() for port in self.ports]
        for role, pin in pins.items():
            if upper.count(pin.upper()) != 1:
                raise BenchError(f"{self.path}: {cell} has ports {' '.join(self.ports)}, without {pin} for {role}")
        named = {pin.upper() for pin in pins.values()} | set(SUPPLY)
        extra = [port for port in self.ports if port.upper() not in named]
        if extra:
            raise BenchError(f"{self.path}: {cell} has port {extra[0]}, which the bench does not drive")
        self.pins, self.nets = pins, nets

    def instance(self, name, nodes):
        by_pin = {pin.upper(): nodes[role] for role, pin in self.pins.items()}
        by_pin.update({supply: supply.lower() for supply in SUPPLY})
        return f"{name} {' '.join(by_pin[port.upper()] for port in self.ports)} {self.cell}"


class Row:
    def __init__(self, cell, bits, found):
        key = cell.lower()
        if key not in found:
            raise BenchError(f"no netlist given holds .subckt {cell}")
        self.cell, self.bits, (self.path, ports, nets) = cell, bits, found[key]
        if [port.upper() for port in ports] != [port.upper() for port in row_ports(bits)]:
            raise BenchError(f"{self.path}: {cell} has ports {' '.join(ports)}, the bench needs "
                             f"{' '.join(row_ports(bits))}")
        missing = [net for net in preset_nets(bits) if net not in nets]
        if missing:
            raise BenchError(f"{self.path}: {cell} has no net {', '.join(missing[:4])}" + (" ..." if len(missing) > 4
                                                                                          else ""))

    def instance(self):
        outputs = " ".join(f"q{bit}" for bit in range(self.bits))
        return f"xrow ck rst_n {outputs} vdd vss {self.cell}"

    def preset(self, value):
        """Initial conditions of the slave latches for a count, Q being the inverse of s."""
        lines = []
        for bit in range(self.bits):
            one = value >> bit & 1
            lines.append(f".ic v(xrow.xbit{bit}_s)={0 if one else '{vdd}'} v(xrow.xbit{bit}_x)={'{vdd}' if one else 0}")
        return lines


def header_vdd(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the header {path}: {error}") from error
    values = [line.split("=", 1)[1].split()[0] for line in text.splitlines()
              if line.strip().lower().startswith(".param") and line.split("=", 1)[0].split()[-1].lower() == "vdd"]
    if len(values) != 1:
        raise BenchError(f"{path} sets vdd {len(values)} times, the bench needs it once")
    try:
        return float(values[0])
    except ValueError as error:
        raise BenchError(f"{path} sets vdd to {values[0]!r}, not a number") from error


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def listed(text, allowed, what):
    found = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in found if word not in allowed]
    if unknown or not found:
        raise BenchError(f"{what} {text!r}: choose from {', '.join(allowed)}")
    return [word for word in allowed if word in found]


def pin_roles(text, roles, what):
    pins = [pin.strip() for pin in text.split(",")]
    if len(pins) != len(roles) or not all(pins):
        raise BenchError(f"{what} {text!r}: give {len(roles)} pins, {', '.join(roles)}")
    return dict(zip(roles, pins))


class Setting:
    """Checked arguments: parts, corner, files, kinds and workers."""

    def __init__(self, args):
        self.corner = args.corner
        self.kinds = listed(args.kinds, KINDS, "kinds")
        self.edges = listed(args.edges, EDGES, "edges")
        for what in ("out", "corner", "vdd"):
            if not getattr(args, what):
                raise BenchError(f"no {what}: give --{what} or run under signoff")
        if not args.netlist:
            raise BenchError("no netlist: give --netlist or run under signoff")
        self.vdd = number(args.vdd, "vdd")
        if self.vdd <= 0:
            raise BenchError(f"vdd {self.vdd:g} must be positive")
        cores = len(os.sched_getaffinity(0))
        self.jobs = min(4, cores) if args.jobs is None else args.jobs
        if not 1 <= self.jobs <= min(4, cores):
            raise BenchError(f"--jobs {self.jobs}: the bench runs 1 to {min(4, cores)} ngspice processes at once")
        self.steps = args.steps
        if self.steps < 1:
            raise BenchError(f"--steps {self.steps}: at least one halving")
        self.width = None if args.width is None else number(args.width, "width") * 1e-9
        self.stated = None if args.least_width is None else number(args.least_width, "least width") * 1e-9
        self.load = None if args.load is None else number(args.load, "load") * 1e-15
        for what, value in (("width", self.width), ("least width", self.stated), ("load", self.load)):
            if value is not None and value <= 0:
                raise BenchError(f"{what} must be positive")
        self.factors = [number(word, "width factor") for word in args.widths.split(",") if word.strip()]
        if not self.factors or any(factor <= 0 for factor in self.factors):
            raise BenchError(f"width factors {args.widths!r} must be positive numbers")
        if {"width", "lowtime", "powerup"} & set(self.kinds) and "balance" not in self.kinds and self.stated is None:
            raise BenchError("the width, lowtime and powerup runs need the minimum hit width: "
                             "run balance too or give --least-width")
        self.preset = 0 if args.preset is None else args.preset

        # parts
        paths = [pathlib.Path(path).resolve() for path in args.netlist]
        found = subcircuits(paths)
        self.gate = Part(args.gate, pin_roles(args.pins, ("clock", "enable", "out"), "pins"), found)
        self.buffer = Part(args.buffer, pin_roles(args.buffer_pins, ("in", "out"), "buffer pins"), found) \
            if args.buffer else None
        self.row = Row(args.row, args.bits, found)
        if not 0 <= self.preset < 1 << args.bits:
            raise BenchError(f"preset {self.preset} does not fit {args.bits} bits")
        parts = [self.gate, self.buffer, self.row]
        self.netlists = list(dict.fromkeys(part.path for part in parts if part is not None))

        self.out = pathlib.Path(args.out).resolve()
        self.out.mkdir(parents=True, exist_ok=True)
        try:
            self.init = spice.spiceinit()
            if args.header:
                self.header = pathlib.Path(args.header).resolve()
            else:
                for what in ("process", "temp"):
                    if not getattr(args, what):
                        raise BenchError(f"no {what}: give --{what} or --header")
                corner = spice.Corner(self.corner, args.process, self.vdd, number(args.temp, "temp"))
                self.header = self.out / "header.spice"
                self.header.write_text(spice.header(corner, f"{args.gate} at {self.corner}"))
        except CharError as error:
            raise BenchError(str(error)) from error
        written = header_vdd(self.header)
        if abs(written - self.vdd) > 1e-9:
            raise BenchError(f"{self.header} sets vdd = {written:g} V, the corner has {self.vdd:g} V")
        if args.lib:
            self.lib = pathlib.Path(args.lib)
        elif args.temp:
            corner = spice.Corner(self.corner, "", self.vdd, number(args.temp, "temp"))
            self.lib = ROOT / "lib" / f"{corner.library}.lib"
        else:
            raise BenchError("no Liberty of the bit slice: give --lib or --temp")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

class Runs:
    """ngspice processes, one thread each in its own folder, counted with their CPU time by kind."""

    def __init__(self, setting):
        self.setting, self.lock = setting, threading.Lock()
        self.count, self.cpu, self.rows = {}, {}, []

    def simulate(self, folder, text, kind):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.setting.init)
        (folder / "deck.sp").write_text(text)
        log = folder / "ngspice.log"
        env = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
        try:
            with log.open("w") as stream:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                           stdout=stream, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}") from error
        with self.lock:
            self.count[kind] = self.count.get(kind, 0) + 1
            self.cpu[kind] = self.cpu.get(kind, 0.0) + usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        output = log.read_text(errors="replace")
        try:
            spice.check(output, log)
        except CharError as error:
            raise BenchError(str(error)) from error
        if code != 0:
            raise BenchError(f"ngspice exited with code {code}; see {log}")
        return output

    def note(self, kind, name, value, found, extra=""):
        with self.lock:
            self.rows.append((kind, name, value, found, extra))


def seconds(value):
    return repr(float(value))


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(at)} {volts}" for at, volts in points) + ")"


def edge(at, start, end):
    """Two points of a ramp whose 50 % point lies at the given time."""
    return [(at - RAMP / 2, start), (at + RAMP / 2, end)]


def hits(vdd, widths, lows):
    """HIT points of a train of hits from HIT_AT, widths and low times at 50 %.

    A low time shorter than the ramp is cut to the dip that the two ramps add up to."""
    points, at = [(0, 0), *edge(HIT_AT, 0, vdd)], HIT_AT
    for index, width in enumerate(widths):
        fall = at + width
        low = lows[index] if index < len(lows) else None
        if low is None:
            points += edge(fall, vdd, 0)
        elif low > RAMP:
            points += edge(fall, vdd, 0) + edge(fall + low, 0, vdd)
        else:
            points += [(fall - RAMP / 2, vdd), (fall + low / 2, vdd * (1 - low / RAMP)), (fall + low + RAMP / 2, vdd)]
        at = fall + (low or 0)
    return points


def deck(setting, title, sources, loads, tran, vectors, extra=(), uic=False):
    gate, buffer = setting.gate, setting.buffer
    lines = [f"* {title}", f'.include "{setting.header}"', *(f'.include "{path}"' for path in setting.netlists), "",
             "vvdd vdd 0 {vdd}" if "vdd" not in sources else f"vvdd vdd 0 {sources['vdd']}", "vvss vss 0 0"]
    lines += [f"v{name} {name} 0 {text}" for name, text in sources.items() if name != "vdd"]
    if "ck" not in sources:
        out = "gclk" if buffer else "ck"
        lines.append(gate.instance("xgate", {"clock": "hit", "enable": "shut", "out": out}))
        if buffer:
            lines.append(buffer.instance("xbuf", {"in": "gclk", "out": "ck"}))
    lines += [*loads, *extra, "", f".options reltol={tran.reltol:g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12",
              f"tran 0.1p {seconds(tran.end)} 0 {seconds(tran.max_step)}" + (" uic" if uic else ""),
              f"wrdata wave.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


class Span(Tran):
    def __init__(self, kind, end):
        super().__init__(kind.max_step, kind.reltol)
        self.end = end


# ----------------------------------------------------------------------------
# Runs on the lumped load and on the row
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, setting):
        self.setting, self.runs = setting, Runs(setting)
        self.vdd = setting.vdd
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=setting.jobs)

    def run(self, kind, name, text, vectors):
        folder = self.setting.out / kind / name
        self.runs.simulate(folder, text, kind)
        return read_wave(folder / "wave.txt", vectors)

    def shut(self, rising, lead, hit_at=HIT_AT):
        """SHUT whose edge leads the first HIT rise by lead at 50 %."""
        start, end = (0, self.vdd) if rising else (self.vdd, 0)
        return pwl([(0, start), *edge(hit_at - lead, start, end)])

    # CK load of the row
    def load(self):
        setting, vdd, row = self.setting, self.vdd, self.setting.row
        rise, fall = HIT_AT, HIT_AT + HELD
        sources = {"ck": pwl([(0, 0), *edge(rise, 0, vdd), *edge(fall, vdd, 0)]), "rst_n": "{vdd}"}
        text = deck(setting, f"CK load of {row.cell}", sources, [row.instance(), *row.preset((1 << row.bits) - 1)],
                    Span(ROW, fall + TAIL), ["v(ck)", "i(vck)"])
        wave = self.run("load", "ramp", text, ["v(ck)", "i(vck)"])
        charges = [charge(wave, at - RAMP / 2, at + RAMP / 2 + RAMP) for at in (rise, fall)]
        found = max(abs(value) for value in charges) / vdd
        self.runs.note("load", "ramp", "", f"{found * 1e15:.3f} fF",
                       f"rise {abs(charges[0]) / vdd * 1e15:.3f} fF fall {abs(charges[1]) / vdd * 1e15:.3f} fF")
        return found

    def lumped(self, capacitance):
        return [f"cload ck 0 {capacitance!r}"]

    # one hit on the lumped load
    def single(self, kind, name, sources, loads, width, tran):
        text = deck(self.setting, f"{self.setting.gate.cell} {kind} {name}", sources, loads,
                    Span(tran, HIT_AT + width + TAIL), ["v(hit)", "v(ck)"])
        wave = self.run(kind, name, text, ["v(hit)", "v(ck)"])
        return pulse(wave, self.vdd, 0, wave.time[-1])

    def nominal(self, loads):
        sources = {"hit": pwl(hits(self.vdd, [HELD], [])), "shut": "{vdd}"}
        found = self.single("balance", "nominal", sources, loads, HELD, ACCURATE)
        if found.outcome != "count":
            raise BenchError(f"CK gives a {found.outcome} with SHUT held high")
        self.runs.note("balance", "nominal", "", found.outcome, describe(found))
        return found

    # balance of one SHUT edge
    def chain(self, rising, loads, steps, tran, kind, hit_width):
        name = "rise" if rising else "fall"

        def trial(lead):
            index = len(done)
            sources = {"hit": pwl(hits(self.vdd, [hit_width], [])), "shut": self.shut(rising, lead)}
            found = self.single(kind, f"{name}{index:02d}", sources, loads, hit_width, tran)
            done.append(found)
            self.runs.note(kind, f"{name}{index:02d}", f"{lead * 1e12:.9f} ps", found.outcome, describe(found))
            return found.outcome == "count", found

        done = []
        return bisect(-REACH, REACH, steps, trial, rising)

    # one hit on the row
    def full(self, kind, name, sources, width, tran, preset, lows=()):
        row = self.setting.row
        vectors = ["v(hit)", "v(ck)", *(f"v(q{bit})" for bit in range(row.bits))]
        end = HIT_AT + width * (len(lows) + 1) + sum(lows) + TAIL
        text = deck(self.setting, f"{self.setting.gate.cell} {kind} {name} on {row.cell}",
                    {**sources, "rst_n": "{vdd}"}, [row.instance(), *row.preset(preset)], Span(tran, end), vectors)
        return self.run(kind, name, text, vectors)


def charge(wave, start, end):
    """Charge that the CK source delivers between two times, by the trapezoid rule."""
    times, current, total = wave.time, wave["i(vck)"], 0.0
    for i in range(1, len(times)):
        a, b = max(times[i - 1], start), min(times[i], end)
        if b <= a:
            continue
        span = times[i] - times[i - 1]
        at_a = current[i - 1] + (current[i] - current[i - 1]) * (a - times[i - 1]) / span
        at_b = current[i - 1] + (current[i] - current[i - 1]) * (b - times[i - 1]) / span
        total += (at_a + at_b) / 2 * (b - a)
    return -total


def describe(found):
    parts = [f"top {found.top:.4f} V" if found.top is not None and math.isfinite(found.top) else "top -"]
    if found.rise is not None:
        parts.append(f"delay {found.delay * 1e12:.3f} ps")
    if found.fall is not None and found.rise is not None:
        parts.append(f"width {found.width * 1e12:.3f} ps")
    return " ".join(parts)


def bit_swings(wave, bits, vdd):
    return [swings(wave[f"v(q{bit})"], vdd) for bit in range(bits)]


def expected_swings(values, bits):
    """Swings and last level of each bit along a sequence of counts."""
    found = []
    for bit in range(bits):
        levels = [value >> bit & 1 for value in values]
        found.append((sum(a != b for a, b in zip(levels, levels[1:])), levels[-1]))
    return found


# ----------------------------------------------------------------------------
# Kinds
# ----------------------------------------------------------------------------

def late_fit(trials, balance, width, nominal):
    """The fit of the late CK rises of one edge, or None with the reason when the edge shows none."""
    try:
        found = fit(fit_points(trials, balance, width, nominal))
    except BenchError as error:
        return None, str(error)
    if found.tau < TAU_LEAST:
        return None, f"tau {found.tau * 1e12:.3g} ps is under {TAU_LEAST * 1e12:g} ps, so CK rises on time"
    return found, ""


class Edge:
    def __init__(self, name, low, high, trials, nominal):
        self.name, self.low, self.high, self.trials, self.nominal = name, low, high, trials, nominal
        self.balance = (low + high) / 2
        self.fit, self.reason = late_fit(trials, self.balance, high - low, nominal.delay)
        self.span = 0.0

    @property
    def rising(self):
        return self.name == "rise"

    def least_width(self, least_pulse):
        return least_width(self.fit.tau, self.nominal.delay, self.nominal.release, least_pulse)

    def window(self, width, least_pulse):
        """The late-rise window of the fit, if any, and the runt span."""
        if self.fit is None:
            return self.span
        resolve = resolving(width, self.nominal.delay, self.nominal.release, least_pulse)
        return window(self.fit.t0, self.fit.tau, resolve) + self.span


def runt(found, vdd, least_pulse):
    """CK passed 10 % without a pulse of the least width that reached 90 %."""
    if found.outcome == "miss":
        return False
    return not (found.high is not None and found.rise is not None and found.fall is not None
                and found.width >= least_pulse)


def narrow(low, high, steps, above):
    """Halve (low, high) a fixed number of times, where above(value) holds at high and not at low."""
    for _ in range(steps):
        middle = (low + high) / 2
        if above(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def runt_span(bench, found, loads, least_pulse):
    """Span of SHUT leads on the miss side of the balance at which CK gives a runt, with the runs it took.

    A late decision can also cut a CK pulse that rose on time. The span runs from the nearest runt to the
    farthest, each edge found by halving between the chain's own trials."""
    vdd, sign = bench.vdd, -1 if found.rising else 1
    side = [(abs(lead - found.balance), trial) for lead, trial in found.trials
            if (lead - found.balance) * sign > 0]
    runts = [distance for distance, trial in side if runt(trial, vdd, least_pulse)]
    if not runts:
        return 0.0
    beyond = [distance for distance, trial in side if trial.outcome == "miss" and distance > max(runts)]
    if not beyond:
        raise BenchError(f"SHUT {found.name}: no clean miss beyond the runts, up to {max(runts) * 1e12:.4g} ps")
    inside = [distance for distance, trial in side if distance < min(runts) and not runt(trial, vdd, least_pulse)]
    count = [0]

    def judge(distance):
        count[0] += 1
        lead = found.balance + sign * distance
        sources = {"hit": pwl(hits(vdd, [HELD], [])), "shut": bench.shut(found.rising, lead)}
        trial = bench.single("balance", f"{found.name}_runt{count[0]:02d}", sources, loads, HELD, ACCURATE)
        bench.runs.note("balance", f"{found.name}_runt{count[0]:02d}", f"{lead * 1e12:.9f} ps", trial.outcome,
                        describe(trial))
        return trial

    outer = narrow(max(runts), min(beyond), RUNT, lambda distance: judge(distance).outcome == "miss")
    inner = narrow(max(inside, default=0.0), min(runts), RUNT,
                   lambda distance: runt(judge(distance), vdd, least_pulse))
    return outer - inner


def late_window(edges, width, least_pulse):
    """The greatest window of the late CK rises alone, without the runt spans."""
    found = greatest(edges, lambda edge: edge.window(width, least_pulse) - edge.span)
    return found.window(width, least_pulse) - found.span


def balance(bench, loads, nominal, least_pulse, figures):
    setting = bench.setting
    futures = {name: bench.pool.submit(bench.chain, name == "rise", loads, setting.steps, ACCURATE, "balance", HELD)
               for name in setting.edges}
    edges = []
    for name, future in futures.items():
        low, high, trials = future.result()
        edges.append(Edge(name, low, high, trials, nominal))
    for found, span in zip(edges, bench.pool.map(lambda item: runt_span(bench, item, loads, least_pulse), edges)):
        found.span = span
    for found in edges:
        figures += [(f"balance_{found.name}_ps", found.balance * 1e12),
                    (f"bracket_{found.name}_fs", (found.high - found.low) * 1e15),
                    (f"late_{found.name}", int(found.fit is not None)),
                    (f"runt_span_{found.name}_fs", found.span * 1e15)]
        if found.fit is None:
            print(f"shutter: SHUT {found.name}: no late CK rise to fit: {found.reason}", file=sys.stderr)
            continue
        fitted_edge = found.fit
        figures += [(f"tau_{found.name}_ps", fitted_edge.tau * 1e12), (f"t0_{found.name}_ps", fitted_edge.t0 * 1e12),
                    (f"fit_points_{found.name}", fitted_edge.points),
                    (f"fit_residual_{found.name}_tau", fitted_edge.spread / fitted_edge.tau)]
    late = [found for found in edges if found.fit is not None]
    if not late:
        raise BenchError("no SHUT edge gives a late CK rise, so no minimum hit width can be set")
    binding = greatest(late, lambda found: found.least_width(least_pulse))
    least = binding.least_width(least_pulse)
    worst = greatest(edges, lambda found: found.window(least, least_pulse))
    at_least = worst.window(least, least_pulse)
    figures += [("tau_ps", greatest(late, lambda found: found.fit.tau).fit.tau * 1e12),
                ("min_width_ns", least * 1e9), ("late_window_fs", late_window(late, least, least_pulse) * 1e15),
                ("window_fs", at_least * 1e15), ("between_ms", between(at_least) * 1e3)]
    if setting.width is not None:
        chosen = greatest(edges, lambda found: found.window(setting.width, least_pulse))
        at_width = chosen.window(setting.width, least_pulse)
        figures += [("width_ns", setting.width * 1e9),
                    ("late_window_at_width_fs", late_window(late, setting.width, least_pulse) * 1e15),
                    ("window_at_width_fs", at_width * 1e15), ("between_at_width_ms", between(at_width) * 1e3)]
    return late, least


def fitted(bench, edges, least, least_pulse, figures):
    """One row run at each fitted point, where CK should come late by the whole resolving allowance."""
    setting, vdd = bench.setting, bench.vdd

    def one(found):
        resolve = resolving(least, found.nominal.delay, found.nominal.release, least_pulse)
        distance = window(found.fit.t0, found.fit.tau, resolve)
        lead = found.balance + distance if found.rising else found.balance - distance
        sources = {"hit": pwl(hits(vdd, [least], [])), "shut": bench.shut(found.rising, lead)}
        wave = bench.full("fitted", found.name, sources, least, ACCURATE, (1 << setting.row.bits) - 1)
        ck = pulse(wave, vdd, 0, wave.time[-1])
        if ck.rise is None or ck.fall is None:
            raise BenchError(f"CK at the fitted point of SHUT {found.name} gives no pulse ({ck.outcome})")
        toggled = sum(count == 1 for count, _ in bit_swings(wave, setting.row.bits, vdd))
        error = ck.width - least_pulse
        bench.runs.note("fitted", found.name, f"{lead * 1e12:.9f} ps", ck.outcome,
                        f"{describe(ck)} error {error * 1e12:.3f} ps bits {toggled}")
        return found, ck, error, toggled

    results = list(bench.pool.map(one, edges))
    for found, ck, error, toggled in results:
        figures += [(f"fitted_{found.name}_pulse_ns", ck.width * 1e9), (f"fitted_{found.name}_bits", toggled)]
    worst = greatest(results, lambda item: abs(item[2]) / item[0].fit.tau)
    figures.append(("fitted_error_tau", abs(worst[2]) / worst[0].fit.tau))


def sweep(bench, loads, width, least_pulse, figures):
    """SHUT in steps of GRID across the balance that a coarse bisection finds, each point judged on CK."""
    setting = bench.setting

    def one(name):
        rising = name == "rise"
        low, high, _ = bench.chain(rising, loads, COARSE, PLAIN, "sweep", width)
        centre = (low + high) / 2
        leads = [centre + (k + 0.5) * GRID for k in range(-SPREAD, SPREAD)]
        partial = wrong = 0
        for index, lead in enumerate(leads):
            sources = {"hit": pwl(hits(bench.vdd, [width], [])), "shut": bench.shut(rising, lead)}
            found = bench.single("sweep", f"{name}_grid{index:02d}", sources, loads, width, PLAIN)
            counts = (lead > centre) == rising
            full = found.outcome == "count" and found.width >= least_pulse
            if found.outcome == "partial" or (found.outcome == "count" and not full):
                partial += 1
            elif (found.outcome == "count") != counts:
                wrong += 1
            bench.runs.note("sweep", f"{name}_grid{index:02d}", f"{lead * 1e12:.6f} ps", found.outcome, describe(found))
        return len(leads), partial, wrong

    results = list(bench.pool.map(one, setting.edges))
    figures += [(f"sweep_partial_{name}", item[1]) for name, item in zip(setting.edges, results)]
    figures += [("sweep_points", sum(item[0] for item in results)), ("sweep_partial", sum(item[1] for item in results)),
                ("sweep_wrong", sum(item[2] for item in results))]


def widths(bench, least, figures):
    """Hits across the minimum width with SHUT held, each judged by the swings of every Q."""
    setting, bits = bench.setting, bench.setting.row.bits
    start = (1 << bits) - 1
    wanted = expected_swings([start, (start + 1) % (1 << bits)], bits)

    def one(item):
        index, factor = item
        width = factor * least
        sources = {"hit": pwl(hits(bench.vdd, [width], [])), "shut": "{vdd}"}
        wave = bench.full("width", f"w{index}", sources, width, ROW, start)
        found = bit_swings(wave, bits, bench.vdd)
        right = found == wanted
        bench.runs.note("width", f"w{index}", f"{width * 1e9:.4f} ns", "right" if right else "wrong",
                        " ".join(f"{count}{'' if level is None else level}" for count, level in found))
        return width, right

    results = list(bench.pool.map(one, enumerate(setting.factors)))
    judged = [right for width, right in results if width >= least * (1 - 1e-12)]
    counted = [width for width, right in results if right]
    figures += [("width_runs", len(judged)), ("width_wrong", sum(not right for right in judged))]
    if counted:
        figures.append(("width_least_counted_ns", min(counted) * 1e9))


def lowtime(bench, loads, least, least_pulse, least_low, figures):
    """Least HIT low time between two hits of the minimum width, SHUT held or moving in the first hit."""
    setting, vdd = bench.setting, bench.vdd

    def stimulus(case, low):
        train = pwl(hits(vdd, [least, least], [low]))
        if case == "held":
            shut = "{vdd}"
        else:
            shut = bench.shut(case == "rise", -least / 2)
        return {"hit": train, "shut": shut}

    def judge(case, wave, low):
        middle = HIT_AT + least + low - RAMP / 2
        first = pulse(wave, vdd, 0, middle)
        second = pulse(wave, vdd, middle, wave.time[-1], settled=False)
        wanted = {"held": ("count", "count"), "rise": ("miss", "count"), "fall": ("count", "miss")}[case]
        right = (first.outcome, second.outcome) == wanted
        for found in (first, second):
            if found.outcome == "count" and found.width < least_pulse:
                right = False
        if right and case == "held" and second.rise - first.fall < least_low:
            right = False
        return right, (first, second)

    def one(case):
        def trial(low):
            index = len(done)
            text = deck(setting, f"{setting.gate.cell} lowtime {case}{index:02d}", stimulus(case, low), loads,
                        Span(PLAIN, HIT_AT + 2 * least + low + TAIL), ["v(hit)", "v(ck)"])
            wave = bench.run("lowtime", f"{case}{index:02d}", text, ["v(hit)", "v(ck)"])
            right, found = judge(case, wave, low)
            done.append(right)
            bench.runs.note("lowtime", f"{case}{index:02d}", f"{low * 1e12:.3f} ps", "right" if right else "wrong",
                            f"{found[0].outcome} {found[1].outcome}")
            return right, found

        done = []
        low, high, _ = bisect(*LOW_SPAN, LOW_STEPS, trial, True)
        return case, high

    results = list(bench.pool.map(one, CASES))
    for case, high in results:
        figures.append((f"lowtime_{case}_ns", high * 1e9))
    case, low = greatest(results, lambda item: item[1])
    figures.append(("lowtime_ns", low * 1e9))

    # the row at the least low time
    bits, start = setting.row.bits, setting.preset
    counts = {"held": (1, 2), "rise": (0, 1), "fall": (1, 1)}[case]
    wanted = expected_swings([start, *((start + count) % (1 << bits) for count in counts)], bits)
    wave = bench.full("lowtime", f"row_{case}", stimulus(case, low), least, ROW, start, lows=(low,))
    found = bit_swings(wave, bits, vdd)
    bench.runs.note("lowtime", f"row_{case}", f"{low * 1e12:.3f} ps", "right" if found == wanted else "wrong",
                    " ".join(f"{count}{'' if level is None else level}" for count, level in found))
    figures.append(("lowtime_row_wrong", sum(a != b for a, b in zip(found, wanted))))


def powerup(bench, figures):
    """VDD ramps with HIT and SHUT high, RST_N low; HIT falls, then RST_N is released: every Q must read 0."""
    setting, vdd, row = bench.setting, bench.vdd, bench.setting.row
    rail = [(0, 0), (SETTLE, vdd)]
    hit_fall = 2 * SETTLE
    release = hit_fall + SETTLE
    end = release + SETTLE
    sources = {"vdd": pwl(rail), "hit": pwl([*rail, *edge(hit_fall, vdd, 0)]), "shut": pwl(rail),
               "rst_n": pwl([(0, 0), *edge(release, 0, vdd)])}
    vectors = ["v(hit)", "v(ck)", *(f"v(q{bit})" for bit in range(row.bits))]
    text = deck(setting, f"{setting.gate.cell} power-up on {row.cell}", sources, [row.instance()],
                Span(ROW, end), vectors, uic=True)
    wave = bench.run("powerup", "ramp", text, vectors)
    levels = [wave[f"v(q{bit})"][-1] for bit in range(row.bits)]
    wrong = sum(not abs(level) <= LOW * vdd for level in levels)
    ck_end = wave["v(ck)"][-1]
    if not abs(ck_end) <= LOW * vdd:
        wrong += 1
    bench.runs.note("powerup", "ramp", "", "right" if wrong == 0 else "wrong",
                    " ".join(f"{level:.3f}" for level in levels) + f" ck {ck_end:.3f}")
    figures.append(("powerup_wrong", wrong))


# ----------------------------------------------------------------------------
# Table and command line
# ----------------------------------------------------------------------------

def table(rows):
    lines = ["kind,run,setting,outcome,detail"]
    lines += [",".join(str(item) for item in row) for row in rows]
    return "\n".join(lines) + "\n"


def shown(value):
    return str(value) if isinstance(value, int) else f"{value:.10g}"


def parser():
    env = os.environ.get
    netlist = [env("SIGNOFF_NETLIST")] if env("SIGNOFF_NETLIST") else None
    result = argparse.ArgumentParser(description="Shutter, hit-width, low-time and power-up benches of a hit gate.")
    result.add_argument("gate", help="gate under test, e.g. garc_hitlatch_1 or sg13g2_lgcp_1")
    result.add_argument("--pins", default="HIT,SHUT,CK", help="clock, enable and out pins (default HIT,SHUT,CK)")
    result.add_argument("--buffer", help="buffer between the gate and the row, e.g. sg13g2_buf_4")
    result.add_argument("--buffer-pins", default="A,X", help="in and out pins of the buffer (default A,X)")
    result.add_argument("--row", default="garc_cnt16_csel", help="counter row (default garc_cnt16_csel)")
    result.add_argument("--bits", type=int, default=16, help="bits of the row (default 16)")
    result.add_argument("--kinds", default=",".join(KINDS), help=f"any of {', '.join(KINDS)} (default all)")
    result.add_argument("--edges", default=",".join(EDGES), help="SHUT edges of balance and sweep (default both)")
    result.add_argument("--steps", type=int, default=STEPS, help=f"halvings of the balance bracket (default {STEPS})")
    result.add_argument("--width", help="hit width in ns for one more window and matrix figure")
    result.add_argument("--least-width", help="minimum hit width in ns, when balance is not run")
    result.add_argument("--widths", default=WIDTHS, help=f"hit widths of the width runs, in minimum widths "
                                                         f"(default {WIDTHS})")
    result.add_argument("--load", help="lumped CK load in fF (default: measured on the row)")
    result.add_argument("--preset", type=lambda text: int(text, 0), default=None,
                        help="count before the two hits of the lowtime row run (default 0)")
    result.add_argument("--lib", help="Liberty of the bit slice (default lib/ of the corner)")
    result.add_argument("--netlist", action="append", default=None,
                        help="netlist with the gate, buffer and row; repeat for several files")
    result.add_argument("--header", default=env("SIGNOFF_HEADER"), help="models, temperature and vdd")
    result.add_argument("--out", default=env("SIGNOFF_DIR"), help="run folder")
    result.add_argument("--corner", default=env("SIGNOFF_CORNER"), help="corner name")
    result.add_argument("--process", default=env("SIGNOFF_PROCESS"), help="model corner, e.g. ss")
    result.add_argument("--vdd", default=env("SIGNOFF_VDD"), help="supply in V")
    result.add_argument("--temp", default=env("SIGNOFF_TEMP"), help="temperature in C")
    result.add_argument("--jobs", type=int, help="ngspice processes at once, at most 4 (default 4 or the cores)")
    result.set_defaults(default_netlist=netlist)
    return result


def measure(bench):
    setting, kinds, figures = bench.setting, bench.setting.kinds, []
    loads = least_pulse = least_low = None
    if {"balance", "sweep", "lowtime"} & set(kinds):
        capacitance = setting.load if setting.load is not None else bench.load()
        loads = bench.lumped(capacitance)
        nominal = bench.nominal(loads)
        least_pulse, least_low = least_pulses(setting.lib, nominal.slew)
        figures += [("load_ff", capacitance * 1e15), ("hit_ck_rise_ns", nominal.delay * 1e9),
                    ("hit_ck_fall_ns", nominal.release * 1e9), ("ck_slew_ns", nominal.slew * 1e9),
                    ("least_pulse_ns", least_pulse * 1e9), ("least_low_ns", least_low * 1e9)]
    least = setting.stated
    if "balance" in kinds:
        edges, found = balance(bench, loads, nominal, least_pulse, figures)
        fitted(bench, edges, found, least_pulse, figures)
        least = found if least is None else least
    if "sweep" in kinds:
        sweep(bench, loads, least or setting.width or HELD, least_pulse, figures)
    if "width" in kinds:
        widths(bench, least, figures)
    if "lowtime" in kinds:
        lowtime(bench, loads, least, least_pulse, least_low, figures)
    if "powerup" in kinds:
        powerup(bench, figures)
    return figures


def main(argv=None):
    args = parser().parse_args(argv)
    if args.netlist is None:
        args.netlist = args.default_netlist
    try:
        setting = Setting(args)
    except BenchError as error:
        print(f"shutter: {error}", file=sys.stderr)
        return 1

    (setting.out / TABLE).unlink(missing_ok=True)
    bench = Bench(setting)
    begun = time.monotonic()
    try:
        figures = measure(bench)
        failure = None
    except BenchError as error:
        figures, failure = [], error
    finally:
        bench.pool.shutdown(wait=True, cancel_futures=True)
    wall = time.monotonic() - begun

    runs = bench.runs
    (setting.out / TABLE).write_text(table(runs.rows))
    for kind in ("load", "balance", "fitted", *KINDS[1:]):
        if kind in runs.count:
            print(f"shutter: {kind}: {runs.count[kind]} ngspice runs, {runs.cpu[kind]:.1f} s CPU", file=sys.stderr)
    total = sum(runs.cpu.values())
    print(f"shutter: {setting.gate.cell} at {setting.corner}: {sum(runs.count.values())} ngspice runs, {total:.1f} s "
          f"CPU, {wall:.1f} s wall on at most {setting.jobs} workers; table {setting.out / TABLE}", file=sys.stderr)
    if failure is not None:
        print(f"shutter: {failure}", file=sys.stderr)
        return 1
    figures += [("ngspice_runs", sum(runs.count.values())), ("cpu_min", total / 60)]
    print("\n".join(f"{name} = {shown(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
