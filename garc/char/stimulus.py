# ============================================================================
# stimulus.py : input waveforms and stored states of flip-flop runs
# ============================================================================

import pathlib
import re

from garc.char import CharError, spice
from garc.char.arcs import LOADS, SLEWS, ramp

LOAD        = LOADS[0]  # pF on an output that no table indexes
PATH_STEP   = 1.0       # ns from one move of a path to the next
PATH_SETTLE = 2.0       # ns from the last move to the stored state
LEAD        = 0.1       # ns from the start of a run to its first edge
TIME_STEP   = 0.5       # ns, largest time step of a flip-flop run
SEARCH_STEP = 0.1       # ns, largest time step of a constraint search

# Runs whose delays and slews are written, and the constraint searches, take
# the tighter tolerance, since 1e-3 alone leaves the sharpest output slews 8 %
# long and moves a constraint with the largest time step.
OPTIONS  = ".option method=gear reltol=1e-3 chgtol=1e-16"
ACCURATE = ".option method=gear reltol=1e-4 chgtol=1e-16"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def seconds(ns):
    return f"{ns * 1e-9:.9e}"


def edge(time, slew, start, end):
    """PWL points of a straight ramp whose middle lies at time, in ns and V."""
    width = ramp(slew)
    return [(time - width / 2, start), (time + width / 2, end)]


def pwl(points):
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise CharError(f"PWL times {first:.6g} and {second:.6g} ns do not rise")
    return " ".join(f"{seconds(time)} {volts:.6g}" for time, volts in points)


def path_points(model, path, pin, vdd):
    """PWL points of one input along a path of vectors, one move every PATH_STEP."""
    at = model.inputs.index(pin)
    points = [(0.0, path[0][at] * vdd)]
    for k in range(1, len(path)):
        if path[k][at] != path[k - 1][at]:
            points += edge(k * PATH_STEP, SLEWS[0], path[k - 1][at] * vdd, path[k][at] * vdd)
    return points


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------
# Each run walks the path to every start state it needs once, in the first
# circuit, and writes the node voltages there. Every point of the run then
# starts from a circuit of its own state, whose .ic lines hold those voltages,
# so that no point simulates the path again.

def netlist(cell, folder):
    """A copy of the cell's netlist in the run folder, with every # of a node name spelt _h.

    ngspice leaves nodes whose names hold a # out of the voltages that it writes, so a state could not be
    stored in them."""
    try:
        text = pathlib.Path(cell.netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read netlist {cell.netlist}: {error}") from error
    names = set(re.findall(r"[^\s=()]+", text))
    spelt = {name.replace("#", "_h") for name in names if "#" in name}
    clash = sorted(spelt & names)
    if clash:
        raise CharError(f"{cell.netlist}: node {clash[0]} exists already, so # cannot be spelt _h")
    path = pathlib.Path(folder) / "cell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("#", "_h"))
    return path


def circuit(cell, corner, title, vector, extra=(), options=OPTIONS):
    """Netlist lines of the cell with constant inputs at vector and the least load on every output."""
    lines = [spice.header(corner, title), '.include "cell.spice"', *extra,
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level * corner.vdd:g} 1 {level * corner.vdd:g})"
              for pin, level in zip(cell.inputs, vector)]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD}p" for pin in cell.outputs]
    return lines + [options]


def store(model, state, name, vdd, path=None, step=TIME_STEP):
    """Control lines that walk a path to a state, by default the shortest, in the first circuit and write its
    node voltages."""
    path = path or model.path(state)
    if model.follow(path)[0] != state:
        raise CharError(f"the path does not lead to state {model.name(state)}")
    end = (len(path) - 1) * PATH_STEP + PATH_SETTLE
    lines = [f"* path to {model.name(state)}"]
    lines += [f"alter @v{pin.lower()}[pwl] = [ {pwl(path_points(model, path, pin, vdd) + [(end + 1, path[-1][at] * vdd)])} ]"
              for at, pin in enumerate(model.inputs)]
    return lines + [f"tran {step:g}n {end:g}n 0 {step:g}n", f"wrnodev {name}.ic", "destroy all"]


def state_file(cell, corner, model, state, name, options=OPTIONS, include=None):
    """Text of the circuit that starts from a stored state (name.ic, or the file given as include)."""
    lines = circuit(cell, corner, f"{cell.name} from {model.name(state)} at {corner.name}", state[0],
                    [f'.include "{include or name + ".ic"}"'], options)
    return "\n".join(lines + [".end", ""])
