# ============================================================================
# crosscheck.py : second simulation of figures that sign-off skips
# ============================================================================

import argparse
import collections
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import sys

import garc.library
from garc import tech
from garc.char import CharError, cell, liberty, spice
from garc.char.arcs import ramp

CELL    = "garc_csprop_1"
RELATED = "SI"
OUTPUT  = "SO"
TIE     = "garc_endtap_1"
BIT     = "garc_cntbit_1"
ARC     = f"{CELL} {RELATED}=>{OUTPUT}"

# Port order of the bench instances
PORTS = {
    CELL: ("SI", "Q", "C", "SO", "T", "VDD", "VSS"),
    TIE:  ("H", "L", "VDD", "VSS"),
    BIT:  ("CK", "T", "RST_N", "Q", "VDD", "VSS"),
}

EDGES      = "csprop_edges.sp"
LEAKAGE    = "endtap_leakage.sp"
CONSTRAINT = "cntbit_constraint.sp"

EDGE_FIGURES    = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "level_rise", "level_fall")
LEAKAGE_FIGURES = ("leak_current", "level_h", "level_l")

DELAY_TOLERANCE   = 0.05
SLEW_TOLERANCE    = 0.05
LEAKAGE_TOLERANCE = 0.10
SPECIFY_ROUNDING  = 0.0005      # ns, specify delays carry three decimals
SETTLED           = 0.02        # share of VDD from a rail

# Constraint of the bit slice, (timing_type, table) of each T edge that
# switches Q, judged by copies of the cell either side of the written value
RACES      = {"setup": ("setup_rising", "rise_constraint"), "hold": ("hold_rising", "fall_constraint")}
BIT_LOAD   = 1e-15     # F on each Q, the least load of the tables
LATE       = 1.1       # share of the far delay after which Q must have switched
STORE_SLEW = 0.0186    # ns, edges that store Q before the race
LAST       = 0.01      # ns before the end, where the end level is read

# A judged point: slew of both race edges (ns), distances of the copies past
# and short of the written value (ns), gap of the far copies (ns), lead of
# the T rise ahead of a hold race (ns), race clock, end of the transient and
# largest time step (s)
Point = collections.namedtuple("Point", "name slew past short far lead t_ck t_end step")

# The written value may lie one bisection resolution past the crossing (8.3 ps
# at the least slews, 73 ps at the slowest), so the short copies sit further
# off than that, and the slowest point takes the least point's 12 ps beyond it.
LEAST   = Point("least",   0.0186, 0.012, 0.012, 1.0, 0.8, 2.5e-9,  3.5e-9, 1e-12)
SLOWEST = Point("slowest", 2.5074, 0.012, 0.085, 5.2, 4.0, 6.0e-9, 11.2e-9, 5e-12)

PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
FIGURE      = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

Row = collections.namedtuple("Row", "figure written check passed note")


def _text(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def line(row):
    verdict = "pass" if row.passed else "fail"
    return f"  {row.figure:<72} {_text(row.written):>14} {_text(row.check):>14}  {verdict}  {row.note}".rstrip()


def within(figure, written, measured, tolerance):
    """Written value within a share of a measured one."""
    if not measured > 0:
        return Row(figure, written, measured, False, "measured value is not positive")
    deviation = (written - measured) / measured
    passed = abs(deviation) <= tolerance
    percent = round(100 * deviation, 2) + 0.0
    return Row(figure, written, measured, passed, f"{percent:+.2f} % (limit {100 * tolerance:g} %)")


def rounded(figure, written, reference, step=SPECIFY_ROUNDING):
    """Written value equal to a reference to the written precision."""
    difference = written - reference
    passed = abs(difference) <= step * (1 + 1e-6)
    return Row(figure, written, reference, passed, f"{1000 * difference:+.2f} ps (limit {1000 * step:g} ps)")


def at_most(figure, limit, measured):
    passed = measured <= limit
    return Row(figure, limit, measured, passed, f"{100 * measured / limit:.1f} % of the limit")


def same(figure, written, found):
    return Row(figure, written, found, written == found, "")


def specify_rows(corner, verilog, table, measured, sense, simulated_sense):
    """Rows of the specify delays against ngspice and the Liberty cell_rise and cell_fall."""
    rise, fall = verilog
    cell_rise, cell_fall = table
    delay_rise, delay_fall = measured
    return [
        within(f"{ARC} rise delay, {corner}, Verilog vs ngspice (ns)", rise, delay_rise, DELAY_TOLERANCE),
        within(f"{ARC} fall delay, {corner}, Verilog vs ngspice (ns)", fall, delay_fall, DELAY_TOLERANCE),
        rounded(f"{ARC} rise delay, {corner}, Verilog vs Liberty cell_rise (ns)", rise, cell_rise),
        rounded(f"{ARC} fall delay, {corner}, Verilog vs Liberty cell_fall (ns)", fall, cell_fall),
        same(f"{ARC} timing_sense, {corner}, Liberty vs ngspice", sense, simulated_sense),
    ]


def limit_rows(corner, max_transition, max_capacitance, table, measured):
    """Rows of the output slews at the written max_capacitance and default_max_transition.

    A table entry may be a CharError that tells why the Liberty has no value there."""
    point = f", max_capacitance {max_capacitance:g} pF"
    rows = []
    for edge, slew in zip(("rise", "fall"), measured):
        rows.append(at_most(f"{ARC} {edge} slew, {corner}, default_max_transition vs ngspice (ns)",
                            max_transition, slew))
    for edge, written, slew in zip(("rise", "fall"), table, measured):
        figure = f"{ARC} {edge}_transition, {corner}, Liberty vs ngspice (ns)"
        if isinstance(written, CharError):
            rows.append(Row(figure, "-", slew, False, f"no Liberty value: {written}"))
        else:
            rows.append(within(figure, written, slew, SLEW_TOLERANCE))
    return [row._replace(note=row.note + point) for row in rows]


def leakage_rows(corner, written, measured):
    return [within(f"{TIE} cell_leakage_power, {corner}, Liberty vs ngspice (pW)", written, measured,
                   LEAKAGE_TOLERANCE)]


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def figures(text, names, log):
    """Values of the lines 'name = value' of the given names, each printed once."""
    found = {}
    for text_line in text.splitlines():
        match = FIGURE.match(text_line)
        if not match or match.group(1).lower() not in names:
            continue
        name, raw = match.group(1).lower(), match.group(2)
        if name in found:
            raise CharError(f"{log}: {name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise CharError(f"{log}: {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise CharError(f"{log}: {name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"{log}: {', '.join(missing)} not printed")
    return found


def settled_sense(after_rise, after_fall, vdd):
    """Timing sense from the output levels after the input rise and after its fall."""
    def near(value, rail):
        return abs(value - rail) <= SETTLED * vdd

    if near(after_rise, vdd) and near(after_fall, 0):
        return "positive_unate"
    if near(after_rise, 0) and near(after_fall, vdd):
        return "negative_unate"
    raise CharError(f"output not settled at a rail: {after_rise:.4g} V after the input rise, "
                    f"{after_fall:.4g} V after its fall")


# ----------------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------------

def read_text(path, kind):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read {kind} {path}: {error}") from None


def number(text, what, positive=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CharError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CharError(f"{what} is not finite: {text!r}")
    if positive and value <= 0:
        raise CharError(f"{what} is not positive: {text!r}")
    return value


def specify(path, related, output):
    """Grid point of the header and the (rise, fall) specify delays of one arc, in ns and pF."""
    text = read_text(path, "Verilog")
    points = re.findall(r"^//\s*Delays at input slew (\S+) ns and load (\S+) pF\.\s*$", text, re.M)
    if len(points) != 1:
        raise CharError(f"{path}: {len(points)} header lines name a grid point, not one")
    pattern = rf"^\s*\(\s*{related}\s*=>\s*{output}\s*\)\s*=\s*\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)\s*;"
    delays = re.findall(pattern, text, re.M)
    if len(delays) != 1:
        raise CharError(f"{path}: {len(delays)} specify lines of ({related} => {output}), not one")
    slew, load = (number(value, f"{path}: grid point", positive=True) for value in points[0])
    rise, fall = (number(value, f"{path}: specify delay") for value in delays[0])
    return slew, load, rise, fall


def library(folder, corner):
    """Top group of a corner's Liberty, its voltage and temperature checked."""
    path = pathlib.Path(folder) / f"{corner.library}.lib"
    group = liberty.read(path)
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = number(group["attributes"].get(name), f"{path}: {name}")
        if abs(found - wanted) > 1e-9:
            raise CharError(f"{path}: {name} is {found:g}, not {wanted:g} of corner {corner.name}")
    return group


def only(groups, what):
    if len(groups) != 1:
        raise CharError(f"Liberty has {len(groups)} {what}, not one")
    return groups[0]


def timing(group, cell, output, related):
    """The timing group of an arc without a when condition."""
    pin = only(liberty.children(only(liberty.children(group, "cell", cell), f"cell {cell}"), "pin", output),
               f"pin {output} of {cell}")
    arcs = [candidate for candidate in liberty.children(pin, "timing")
            if candidate["attributes"].get("related_pin") == related and "when" not in candidate["attributes"]]
    return pin, only(arcs, f"timing groups of {cell} {related} to {output}")


def _bracket(index, value, what):
    """Interval k of index that holds value, and the share of value along it."""
    if len(index) < 2:
        raise CharError(f"{what} index has {len(index)} entries")
    margin = 1e-9 * max(abs(point) for point in index)
    if not index[0] - margin <= value <= index[-1] + margin:
        raise CharError(f"{value:g} lies outside the {what} index {index[0]:g} to {index[-1]:g}")
    for k in range(len(index) - 1):
        if value <= index[k + 1] + margin:
            share = (value - index[k]) / (index[k + 1] - index[k])
            return k, min(1.0, max(0.0, share))
    raise CharError(f"{what} index is not increasing")


def entry(group, name, slew, load):
    """Value of a table at an input slew and load, linear between grid points."""
    table = liberty.table(only(liberty.children(group, name), f"{name} tables"))
    values = table["values"]
    i, a = _bracket(table["index_1"], slew, f"{name} slew")
    j, b = _bracket(table["index_2"], load, f"{name} load")
    low  = values[i][j] + b * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + b * (values[i + 1][j + 1] - values[i + 1][j])
    return low + a * (high - low)


def pulse_entry(group, name, slew):
    """Value of a table over the slew alone, linear between grid points."""
    table = liberty.table(only(liberty.children(group, name), f"{name} tables"))
    if table["index_2"] is not None:
        raise CharError(f"{name} has an index_2, where a pulse table has the slew alone")
    row = table["values"][0]
    i, a = _bracket(table["index_1"], slew, f"{name} slew")
    return row[i] + a * (row[i + 1] - row[i])


def lookup(group, name, slew, load):
    """Value of a table, or the CharError that tells why it has none."""
    try:
        return entry(group, name, slew, load)
    except CharError as error:
        return error


def netlist(folder, name):
    """Path of an extracted netlist whose port order matches the benches."""
    path = pathlib.Path(folder) / f"{name}.spice"
    ports = tuple(port.upper() for port in cell.subckt_ports(path, name))
    if ports != PORTS[name]:
        raise CharError(f"{path}: ports {' '.join(ports)}, the benches expect {' '.join(PORTS[name])}")
    return path.resolve()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fill(template, values, bench):
    """Bench text with every @NAME@ replaced; a name without a value or a value without a use raises."""
    used = set(PLACEHOLDER.findall(template))
    missing, unused = used - set(values), set(values) - used
    if missing:
        raise CharError(f"{bench}: no value for {', '.join(sorted(missing))}")
    if unused:
        raise CharError(f"{bench} has no placeholder for {', '.join(sorted(unused))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def simulate(name, bench, values, runs):
    """Run a filled bench once in its own folder and return the ngspice log."""
    deck = fill(read_text(bench, "bench"), {"MODELS": spice.pdk_root() / spice.MODELS, **values}, bench)
    folder = pathlib.Path(runs) / name
    shutil.rmtree(folder, ignore_errors=True)
    return spice.run(folder, deck), folder / "ngspice.log"


def corner_values(corner, path):
    return {"PROCESS": corner.process, "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "NETLIST": path}


# ----------------------------------------------------------------------------
# T constraints of the bit slice
# ----------------------------------------------------------------------------

def t_source(name, kind, gap, qstart, point=LEAST):
    """PWL of one copy's T: the store pulse around t_pre, then the race edge at gap (ns) from t_ck.

    The store pulse rises 0.6 ns ahead of the store clock, beyond the 0.39 ns setup of T at ss."""
    store, ramp, level = "store / 2", "ramp / 2", "{vdd}" if qstart else "0"
    points = ["0 0", f"{{t_pre - 0.6e-9 - {store}}} 0", f"{{t_pre - 0.6e-9 + {store}}} {level}",
              f"{{t_pre + 0.3e-9 - {store}}} {level}", f"{{t_pre + 0.3e-9 + {store}}} 0"]
    if kind == "setup":
        points += [f"{{t_ck - {gap:.4f}e-9 - {ramp}}} 0", f"{{t_ck - {gap:.4f}e-9 + {ramp}}} {{vdd}}"]
    else:
        points += [f"{{t_ck - {point.lead:g}e-9 - {store}}} 0", f"{{t_ck - {point.lead:g}e-9 + {store}}} {{vdd}}",
                   f"{{t_ck + {gap:.4f}e-9 - {ramp}}} {{vdd}}", f"{{t_ck + {gap:.4f}e-9 + {ramp}}} 0"]
    return f"v{name} t{name} 0 pwl({' '.join(points)})"


def race_gaps(written, point=LEAST):
    """Gap of each copy by name: a far copy, one short of the written value and one past it."""
    return {"far": point.far, "short": written - point.short, "long": written + point.past}


def copies(kind, gaps, point=LEAST):
    lines = []
    for qstart in (0, 1):
        for role, gap in gaps.items():
            name = f"{role}{qstart}"
            lines += [t_source(name, kind, gap, qstart, point),
                      f"x{name} ck t{name} rst q{name} vdd vss {BIT}",
                      f"c{name} q{name} 0 {BIT_LOAD:g}"]
    return "\n".join(lines)


def measures(vdd, roles=("short", "long"), point=LEAST):
    """Control lines: per start state the far delay, then each copy's worst level after it and its end level."""
    lines = []
    for qstart, edge, worst in ((0, "rise", "min"), (1, "fall", "max")):
        lines += [f"meas tran far{qstart} trig v(ck) val={vdd / 2:g} rise=2 targ v(qfar{qstart}) val={vdd / 2:g} "
                  f"{edge}=1",
                  f"let from{qstart} = {point.t_ck:g} + {LATE} * far{qstart}",
                  f"echo @@ FAR{qstart} delay=$&far{qstart}"]
        for role in roles:
            name = f"{role}{qstart}"
            lines += [f"meas tran worst_{name} {worst} v(q{name}) from=$&from{qstart} to={point.t_end:g}",
                      f"meas tran end_{name} find v(q{name}) at={point.t_end - LAST * 1e-9:g}",
                      f"echo @@ {name.upper()} worst=$&worst_{name} end=$&end_{name}"]
    return "\n".join(lines)


def switched(qstart, worst, end, vdd):
    """Q left its start level in time and for good."""
    if qstart:
        return worst < 0.5 * vdd and end < 0.1 * vdd
    return worst > 0.5 * vdd and end > 0.9 * vdd


def race_rows(corner, kind, written, marks, vdd, point=LEAST):
    """Rows of a written constraint: every state passes past it, and some state fails short of it."""
    verdicts = {(role, qstart): switched(qstart, marks[f"{role.upper()}{qstart}"]["worst"],
                                         marks[f"{role.upper()}{qstart}"]["end"], vdd)
                for role in ("short", "long") for qstart in (0, 1)}
    figure = f"{BIT} T {kind} {RACES[kind][1]}, {corner}, slews {point.slew:g} ns"
    long_failed = [str(qstart) for qstart in (0, 1) if not verdicts[("long", qstart)]]
    short_passed = all(verdicts[("short", qstart)] for qstart in (0, 1))
    past, short = f"{1000 * point.past:g} ps", f"{1000 * point.short:g} ps"
    return [
        Row(f"{figure}, works {past} past the Liberty value (ns)", written, written + point.past,
            not long_failed, f"fails with Q = {', '.join(long_failed)}" if long_failed else "both states switch"),
        Row(f"{figure}, fails {short} short of the Liberty value (ns)", written, written - point.short,
            not short_passed, "both states still switch" if short_passed else "a state misses the edge"),
    ]


# ----------------------------------------------------------------------------
# Clock low width and recovery of the bit slice
# ----------------------------------------------------------------------------
# Every copy of the cell has its own CK, T and RST_N and walks from power-up
# to its start state, so that one transient holds starts with different
# histories. A state that the characteriser takes straight from power-up and
# one that a counting bit reaches can hold the same logic levels and still
# race differently.

# A start: levels of (CK, T, RST_N) at power-up, where RST_N holds the clear,
# and the pins that turn over on the walk, in order
Start = collections.namedtuple("Start", "name label power moves")

# A race judged from walked starts: kind, constrained pin, Liberty group and
# table of the written value, slew of both race edges (ns), starts, time of
# the last move and 50 % time of the race's reference edge (ns), gap of the
# far copies and distance of the short copies from the written value (ns),
# and largest time step (s)
Walked = collections.namedtuple("Walked", "name kind pin timing_type table slew starts t_walk t_race far short step")

WALKS      = "cntbit_walks.sp"
WALK_PINS  = ("CK", "T", "RST_N")
WALK_STEP  = 1.0        # ns between moves
ALLOWANCE  = 0.05       # share of the written value by which the long copy lies past it
LEAST_PAST = 0.002      # ns, the least such distance
IN_STATE   = 0.1        # share of VDD within which Q stands at its start level
SETTLE     = 1.5        # ns from the last race edge to the end
WATCH      = 0.2        # ns from the latest deadline to the end, at least

COUNT0  = Start("count0",  "Q low by counting",        (0, 1, 0), ("RST_N", "CK", "CK", "CK"))
CLEAR0  = Start("clear0",  "Q low from the clear",     (1, 1, 0), ("RST_N",))
COUNT1  = Start("count1",  "Q high by counting",       (0, 1, 0), ("RST_N", "CK"))
HELD    = Start("held",    "RST_N held from power-up", (0, 1, 0), ())
CLEARED = Start("cleared", "cleared after counting",   (0, 1, 0), ("RST_N", "CK", "CK", "RST_N"))

# The short copies sit one bisection resolution and 12 ps short of the
# written value: 4.1 ps for a pulse at 0.0186 ns, whose bracket runs from
# 0.001 ns to the ramp and 0.5 ns, and 16.4 ps for a recovery at 0.3294 ns on
# both pins. The far gaps are the characteriser's, 0.5 ns past the bracket.
# CK falls 1 ns after the last move. The low width that a count needs grows
# as that high time shrinks, which a min_pulse_width table cannot state. The
# far recovery copies release RST_N 1.45 ns after the last move.
LOW_WIDTH = Walked("low_width", "pulse", "CK", "min_pulse_width", "fall_constraint", 0.0186,
                   (COUNT0, CLEAR0, COUNT1), 4.0, 5.0, 1.031, 0.01614, 5e-12)
RECOVERY  = Walked("recovery", "recovery", "RST_N", "recovery_rising", "rise_constraint", 0.3294,
                   (HELD, CLEARED), 4.0, 7.0, 1.549, 0.02839, 5e-12)


def walk_state(start):
    """Levels of (CK, T, RST_N) and Q at the end of a start's walk, by the cell's function."""
    levels, q = dict(zip(WALK_PINS, start.power)), 0
    if levels["RST_N"]:
        raise CharError(f"start {start.name} powers up with RST_N high, where Q is not known")
    for pin in start.moves:
        levels[pin] = 1 - levels[pin]
        if not levels["RST_N"]:
            q = 0
        elif pin == "CK" and levels["CK"]:
            q ^= levels["T"]
    return tuple(levels[pin] for pin in WALK_PINS), q


def allowance(written):
    return max(ALLOWANCE * abs(written), LEAST_PAST)


def walk_gaps(written, walked):
    """Gap of each copy by name: a far copy, one short of the written value and one past it."""
    return {"far": walked.far, "short": written - walked.short, "long": written + allowance(written)}


def race_edges(walked, gap):
    """(pin, 50 % time, level after) of the two race edges at a gap, and the time of the CK rise, in ns."""
    if walked.kind == "pulse":
        rise = walked.t_race + gap
        return [("CK", walked.t_race, 0), ("CK", rise, 1)], rise
    return [("RST_N", walked.t_race - gap, 1), ("CK", walked.t_race, 1)], walked.t_race


def edges(walked, start, gap):
    """(pin, 50 % time, level after, ramp) of every edge of one copy: the walk, then the race."""
    found = [(pin, walked.t_walk - WALK_STEP * (len(start.moves) - 1 - k), None, ramp(STORE_SLEW))
             for k, pin in enumerate(start.moves)]
    return found + [(pin, time, level, ramp(walked.slew)) for pin, time, level in race_edges(walked, gap)[0]]


def walk_source(name, pin, walked, start, gap):
    """PWL of one pin of one copy; each edge must turn the pin over and start after the one before."""
    level = start.power[WALK_PINS.index(pin)]
    points, last = [(0.0, level)], 0.0
    for moved, time, after, width in edges(walked, start, gap):
        if moved != pin:
            continue
        after = 1 - level if after is None else after
        if after == level:
            raise CharError(f"copy {name}: {pin} is at {level} already at {time:.4f} ns")
        if not time - width / 2 > last:
            raise CharError(f"copy {name}: the {pin} edge at {time:.4f} ns starts before the one ahead of it ends")
        points += [(time - width / 2, level), (time + width / 2, after)]
        level, last = after, time + width / 2
    text = " ".join(f"{time:.6f}e-9 {'{vdd}' if level else 0}" for time, level in points)
    return f"v{pin.lower()}_{name} {pin.lower()}_{name} 0 pwl({text})"


def walk_copies(walked, gaps):
    lines = []
    for start in walked.starts:
        for role, gap in gaps.items():
            name = f"{start.name}_{role}"
            lines += [walk_source(name, pin, walked, start, gap) for pin in WALK_PINS]
            lines += [f"x{name} ck_{name} t_{name} rst_n_{name} q_{name} vdd vss {BIT}",
                      f"c{name} q_{name} 0 {BIT_LOAD:g}"]
    return "\n".join(lines)


def walk_end(walked, gaps):
    """End of the transient in ns: SETTLE after the last edge of any copy, on a 0.1 ns grid."""
    last = max(time + width / 2 for start in walked.starts for gap in gaps.values()
               for _, time, _, width in edges(walked, start, gap))
    return math.ceil(10 * (last + SETTLE) - 1e-6) / 10


def walk_measures(walked, gaps, vdd, t_end):
    """Control lines: per start the far delay from the CK rise, then for each copy its level ahead of the
    race, its level at its deadline, its worst level after that and its end level.

    ngspice takes the least or greatest over the time points after from= alone, up to a step past the
    deadline, so the level at the deadline is read apart."""
    lines = []
    for start in walked.starts:
        q = walk_state(start)[1]
        edge, worst = ("fall", "max") if q else ("rise", "min")
        far = race_edges(walked, gaps["far"])[1]
        lines.append(f"meas tran far_{start.name} trig at={far:.6f}e-9 targ v(q_{start.name}_far) val={vdd / 2:g} "
                     f"td={far:.6f}e-9 {edge}=1")
        for role, gap in gaps.items():
            name = f"{start.name}_{role}"
            race, rise = race_edges(walked, gap)
            ahead = min(time - ramp(walked.slew) / 2 for _, time, _ in race)
            delay = f"delay=$&far_{start.name} " if role == "far" else ""
            lines += [f"let from_{name} = {rise:.6f}e-9 + {LATE} * far_{start.name}",
                      f"meas tran start_{name} find v(q_{name}) at={ahead:.6f}e-9",
                      f"meas tran due_{name} find v(q_{name}) at=$&from_{name}",
                      f"meas tran worst_{name} {worst} v(q_{name}) from=$&from_{name} to={t_end:g}e-9",
                      f"meas tran end_{name} find v(q_{name}) at={t_end - LAST:g}e-9",
                      f"echo @@ {name.upper()} {delay}start=$&start_{name} due=$&due_{name} worst=$&worst_{name} "
                      f"end=$&end_{name}"]
    return "\n".join(lines)


def walk_marks(marks, walked, gaps, t_end, vdd, log):
    """Verdict of every judged copy by (role, start name), once every copy started in its state and every
    far copy switched in the window."""
    keys = {f"{start.name}_{role}".upper(): {"start", "due", "worst", "end"} | ({"delay"} if role == "far" else set())
            for start in walked.starts for role in gaps}
    if {key: set(found) for key, found in marks.items()} != keys:
        raise CharError(f"{log}: the marker lines are not one line per copy with its far delay")
    verdicts = {}
    for start in walked.starts:
        q = walk_state(start)[1]
        delay = marks[f"{start.name}_far".upper()]["delay"] * 1e9
        if not delay > 0:
            raise CharError(f"{log}: the far delay from {start.label} is {delay:.6g} ns")
        for role, gap in gaps.items():
            found = marks[f"{start.name}_{role}".upper()]
            if abs(found["start"] - q * vdd) > IN_STATE * vdd:
                raise CharError(f"{log}: copy {start.name}_{role} has Q at {found['start']:.4g} V ahead of the "
                                f"race, not in state {start.label}")
            if race_edges(walked, gap)[1] + LATE * delay > t_end - WATCH:
                raise CharError(f"{log}: copy {start.name}_{role} answers too late for the window")
            worst = max(found["worst"], found["due"]) if q else min(found["worst"], found["due"])
            verdicts[(role, start.name)] = switched(q, worst, found["end"], vdd)
        if not verdicts[("far", start.name)]:
            raise CharError(f"{log}: the far copy from {start.label} does not switch Q")
    return verdicts


def walk_rows(corner, walked, written, verdicts):
    """Rows of a written constraint: every start passes past it, and some start fails short of it."""
    slews = f"slew {walked.slew:g} ns" if walked.kind == "pulse" else f"slews {walked.slew:g} ns"
    phase = "low" if walked.table == "fall_constraint" else "high"
    title = f"{walked.pin} {phase} width" if walked.kind == "pulse" else f"{walked.pin} {walked.kind}"
    figure = f"{BIT} {title} {walked.table}, {corner}, {slews}"
    long_failed = [start.label for start in walked.starts if not verdicts[("long", start.name)]]
    short_failed = [start.label for start in walked.starts if not verdicts[("short", start.name)]]
    return [
        Row(f"{figure}, works at the Liberty value plus 5 % or 2 ps (ns)", written, written + allowance(written),
            not long_failed, f"fails from {', '.join(long_failed)}" if long_failed else "every start switches"),
        Row(f"{figure}, fails {1000 * walked.short:g} ps short of the Liberty value (ns)", written,
            written - walked.short, bool(short_failed),
            f"fails from {', '.join(short_failed)}" if short_failed else "every start still switches"),
    ]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_specify(args, corners):
    corner = corners["tt"]
    slew, load, rise, fall = specify(pathlib.Path(args.verilog) / f"{CELL}.v", RELATED, OUTPUT)
    _, arc = timing(library(args.lib, corner), CELL, OUTPUT, RELATED)
    table = (entry(arc, "cell_rise", slew, load), entry(arc, "cell_fall", slew, load))
    sense = arc["attributes"].get("timing_sense")
    path = netlist(args.netlists, CELL)

    values = {**corner_values(corner, path), "SLEW": f"{slew:g}", "LOAD": f"{load:g}"}
    text, log = simulate(f"csprop_delay_{corner.name}", pathlib.Path(args.benches) / EDGES, values, args.runs)
    found = figures(text, EDGE_FIGURES, log)
    measured = (found["delay_rise"] * 1e9, found["delay_fall"] * 1e9)
    simulated = settled_sense(found["level_rise"], found["level_fall"], corner.vdd)
    return specify_rows(corner.name, (rise, fall), table, measured, sense, simulated)


def check_limits(args, corners):
    corner = corners["ss"]
    group = library(args.lib, corner)
    max_transition = number(group["attributes"].get("default_max_transition"), "default_max_transition",
                            positive=True)
    pin, arc = timing(group, CELL, OUTPUT, RELATED)
    max_capacitance = number(pin["attributes"].get("max_capacitance"), f"max_capacitance of {CELL} {OUTPUT}",
                             positive=True)
    table = [lookup(arc, name, max_transition, max_capacitance) for name in ("rise_transition", "fall_transition")]
    path = netlist(args.netlists, CELL)

    values = {**corner_values(corner, path), "SLEW": f"{max_transition:g}", "LOAD": f"{max_capacitance:g}"}
    text, log = simulate(f"csprop_limits_{corner.name}", pathlib.Path(args.benches) / EDGES, values, args.runs)
    found = figures(text, EDGE_FIGURES, log)
    if settled_sense(found["level_rise"], found["level_fall"], corner.vdd) != "positive_unate":
        raise CharError(f"{log}: {OUTPUT} does not follow {RELATED}")
    measured = (found["slew_rise"] * 1e9, found["slew_fall"] * 1e9)
    return limit_rows(corner.name, max_transition, max_capacitance, table, measured)


def check_leakage(args, corner):
    group = library(args.lib, corner)
    cell = only(liberty.children(group, "cell", TIE), f"cell {TIE}")
    written = number(cell["attributes"].get("cell_leakage_power"), f"cell_leakage_power of {TIE}")
    path = netlist(args.netlists, TIE)

    text, log = simulate(f"endtap_leakage_{corner.name}", pathlib.Path(args.benches) / LEAKAGE,
                         corner_values(corner, path), args.runs)
    found = figures(text, LEAKAGE_FIGURES, log)
    if abs(found["level_h"] - corner.vdd) > SETTLED * corner.vdd or abs(found["level_l"]) > SETTLED * corner.vdd:
        raise CharError(f"{log}: H at {found['level_h']:.4g} V and L at {found['level_l']:.4g} V are not tied")
    measured = -corner.vdd * found["leak_current"] * 1e12
    return leakage_rows(corner.name, written, measured)


def bit_arc(group, name, timing_type):
    """The timing group of one pin of the bit slice against CK."""
    pin = only(liberty.children(only(liberty.children(group, "cell", BIT), f"cell {BIT}"), "pin", name),
               f"pin {name} of {BIT}")
    return only([candidate for candidate in liberty.children(pin, "timing")
                 if candidate["attributes"].get("timing_type") == timing_type
                 and candidate["attributes"].get("related_pin") == "CK"], f"{timing_type} groups of {BIT} {name}")


def check_constraint(args, corner, kind, point=LEAST):
    timing_type, table_name = RACES[kind]
    arc = bit_arc(library(args.lib, corner), "T", timing_type)
    written = entry(arc, table_name, point.slew, point.slew)
    path = netlist(args.netlists, BIT)

    values = {**corner_values(corner, path), "SLEW": f"{point.slew:g}", "STORE_SLEW": f"{STORE_SLEW:g}",
              "T_CK": f"{point.t_ck:g}", "T_END": f"{point.t_end:g}", "T_STEP": f"{point.step:g}",
              "COPIES": copies(kind, race_gaps(written, point), point), "MEASURES": measures(corner.vdd, point=point)}
    text, log = simulate(f"cntbit_{kind}_{point.name}_{corner.name}", pathlib.Path(args.benches) / CONSTRAINT,
                         values, args.runs)
    marks = spice.blocks(text, [], log)
    keys = {"FAR0": {"delay"}, "FAR1": {"delay"}, **{f"{role}{q}": {"worst", "end"}
                                                     for role in ("SHORT", "LONG") for q in (0, 1)}}
    if {key: set(found) for key, found in marks.items()} != keys:
        raise CharError(f"{log}: the marker lines are not the far delays and one line per copy")
    return race_rows(corner.name, kind, written, marks, corner.vdd, point)


def check_walked(args, corner, walked):
    arc = bit_arc(library(args.lib, corner), walked.pin, walked.timing_type)
    if walked.kind == "pulse":
        written = number(pulse_entry(arc, walked.table, walked.slew), f"{walked.table} of {BIT} {walked.pin}",
                         positive=True)
    else:
        written = number(entry(arc, walked.table, walked.slew, walked.slew), f"{walked.table} of {BIT} {walked.pin}")
    path = netlist(args.netlists, BIT)

    gaps = walk_gaps(written, walked)
    t_end = walk_end(walked, gaps)
    values = {**corner_values(corner, path), "T_END": f"{t_end:g}e-9", "T_STEP": f"{walked.step:g}",
              "COPIES": walk_copies(walked, gaps), "MEASURES": walk_measures(walked, gaps, corner.vdd, t_end)}
    text, log = simulate(f"cntbit_{walked.name}_{corner.name}", pathlib.Path(args.benches) / WALKS, values, args.runs)
    verdicts = walk_marks(spice.blocks(text, [], log), walked, gaps, t_end, corner.vdd, log)
    return walk_rows(corner.name, walked, written, verdicts)


def listed(config):
    try:
        return garc.library.cells(config)
    except garc.library.ListError as error:
        raise CharError(str(error)) from None


def checks(args):
    corners = spice.corners(args.limits)
    missing = [name for name in ("tt", "ss") if name not in corners]
    if missing:
        raise CharError(f"{args.limits} has no corner {missing[0]}")
    cells = listed(args.config)
    absent = [name for name in (CELL, TIE) if name not in cells]
    if absent:
        raise CharError(f"{args.config} does not list {', '.join(absent)}")
    bit = [] if BIT not in cells else [
        (f"{BIT} T setup, tt",            lambda: check_constraint(args, corners["tt"], "setup")),
        (f"{BIT} T hold, tt",             lambda: check_constraint(args, corners["tt"], "hold")),
        (f"{BIT} T hold, ss, slowest",    lambda: check_constraint(args, corners["ss"], "hold", SLOWEST)),
        (f"{BIT} T hold, tt, slowest",    lambda: check_constraint(args, corners["tt"], "hold", SLOWEST)),
        (f"{BIT} CK low width, ss",       lambda: check_walked(args, corners["ss"], LOW_WIDTH)),
        (f"{BIT} CK low width, tt",       lambda: check_walked(args, corners["tt"], LOW_WIDTH)),
        (f"{BIT} RST_N recovery, ss",     lambda: check_walked(args, corners["ss"], RECOVERY)),
    ]
    return bit + [
        (f"{ARC} specify delays, tt",     lambda: check_specify(args, corners)),
        (f"{ARC} output slew limits, ss", lambda: check_limits(args, corners)),
        (f"{TIE} cell_leakage_power, tt", lambda: check_leakage(args, corners["tt"])),
        (f"{TIE} cell_leakage_power, ss", lambda: check_leakage(args, corners["ss"])),
    ]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.char.crosscheck",
                                     description="Check figures that sign-off does not simulate against ngspice.")
    parser.add_argument("--lib", default="lib", help="folder of the committed Liberty files")
    parser.add_argument("--verilog", default="verilog", help="folder of the committed Verilog models")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--benches", default="benches/crosscheck")
    parser.add_argument("--runs", default="build/crosscheck")
    parser.add_argument("--limits", default=str(tech.ROOT / "signoff" / "slices.limits.toml"))
    parser.add_argument("--config", default=str(tech.ROOT / "signoff" / "slices.toml"),
                        help="sign-off configuration whose cell list says which cells are built")
    args = parser.parse_args(argv)
    try:
        planned = checks(args)
    except CharError as error:
        print(f"crosscheck: error: {error}", file=sys.stderr)
        return 1

    def attempt(check):
        try:
            rows = check()
            return rows if rows else CharError("no comparison made")
        except CharError as error:
            return error

    # Each check runs one ngspice process at a time, so they share the cores.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        outcomes = list(pool.map(attempt, [check for _, check in planned]))

    print(f"  {'figure':<72} {'written':>14} {'check':>14}  result")
    compared, failed = 0, 0
    for (title, _), rows in zip(planned, outcomes):
        if isinstance(rows, CharError):
            error = rows
            print(f"  {title:<72} {'-':>14} {'-':>14}  fail  cannot run: {error}")
            compared, failed = compared + 1, failed + 1
            continue
        for row in rows:
            print(line(row))
            compared, failed = compared + 1, failed + (not row.passed)
    print(f"crosscheck: {compared} comparisons, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
