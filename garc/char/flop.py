# ============================================================================
# flop.py : edge, leakage and constraint runs of a flip-flop slice
# ============================================================================

import collections
import itertools
import pathlib

from garc.char import CharError, function, machine, search, spice, stimulus, tables
from garc.char.arcs import CAP_POINT, DELAY_AT, LOADS, SETTLE_TOLERANCE, SLEW_HIGH, SLEW_LOW, SLEWS, hold, ramp
from garc.char.stimulus import LEAD, TIME_STEP, seconds

GRID = list(itertools.product(range(len(SLEWS)), range(len(LOADS))))
FLOP_SETTLE = 0.5       # ns added to a gate's settling time after each edge
SLEW_ROW = [(i, 0) for i in range(len(SLEWS))]

TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising", "pulse": "min_pulse_width"}


# ----------------------------------------------------------------------------
# Edge runs
# ----------------------------------------------------------------------------

class EdgeRun:
    """Edges of one pin from given start states at given grid points, in one ngspice process.

    cases is a list of (start state, [(slew index, load index)]). Every point starts from its state and turns
    the pin over a number of times, each edge followed by the time that the outputs need to settle. moves, when
    given, names the pin of each edge, so that other inputs can be set between two edges of the pin. Their
    edges take windows of the same length, and no figure is taken from them."""

    kind = "edges"

    def __init__(self, cell, corner, name, pin, edges, cases, options=stimulus.OPTIONS, moves=None):
        self.cell, self.corner, self.name, self.pin, self.edges = cell, corner, name, pin, edges
        self.moves = list(moves) if moves is not None else [pin] * edges
        if len(self.moves) != edges or pin not in self.moves:
            raise CharError(f"{cell.name} {name}: moves {self.moves} are not {edges} edges that include {pin}")
        self.options = options
        self.model = machine.Machine(cell)
        self.cases = [(state, list(points)) for state, points in cases]
        self.states = {state: self.walk(state) for state, _ in self.cases}
        for state, _ in self.cases:
            for k, out, _ in self.switching(state):
                if self.moves[k] != pin:
                    raise CharError(f"{cell.name} {name}: edge {k} of {self.moves[k]} from {self.model.name(state)} "
                                    f"switches {out}, and only edges of {pin} may")

    def walk(self, state):
        """The state before each edge and after the last."""
        found = [state]
        for pin in self.moves:
            found.append(self.model.move(found[-1], pin))
        return found

    def rising(self, state, k):
        """Whether edge k from a start state rises."""
        return pin_level(self.model, self.states[state][k + 1], self.moves[k]) == 1

    def windows(self, point):
        """Start of each edge's window and the end of the last, in ns.

        A flip-flop's output follows its clock or clear through three or four stages, so its window holds
        FLOP_SETTLE more than a gate's."""
        length = ramp(SLEWS[point[0]]) + hold(LOADS[point[1]]) + FLOP_SETTLE
        return [LEAD + k * length for k in range(self.edges + 1)]

    def switching(self, state):
        """(edge index, output, its new level) of every edge that switches an output."""
        states = self.states[state]
        return [(k, out, self.model.shown(states[k + 1])[out])
                for k in range(self.edges) for out in self.cell.outputs
                if self.model.shown(states[k])[out] != self.model.shown(states[k + 1])[out]]

    def names(self, state):
        found = [f"{kind}{k}" for k in range(self.edges) for kind in ("e", "c")]
        found += [f"l{k}_{out.lower()}" for k in range(self.edges) for out in self.cell.outputs]
        return found + [f"{kind}{k}" for k, _, _ in self.switching(state) for kind in ("d", "s")]

    def key(self, at, point):
        return f"{at}:{point[0]},{point[1]}"

    def point_lines(self, key, state, point):
        """Control lines of one grid point from a state whose circuit is loaded."""
        cell, vdd, states = self.cell, self.corner.vdd, self.states[state]
        slew, load = SLEWS[point[0]], LOADS[point[1]]
        starts = self.windows(point)
        lines = []
        for pin in dict.fromkeys(self.moves):
            points = [(0.0, pin_level(self.model, state, pin) * vdd)]
            for k in [k for k, moved in enumerate(self.moves) if moved == pin]:
                before = pin_level(self.model, states[k], pin)
                points += stimulus.edge(starts[k] + ramp(slew) / 2, slew, before * vdd, (1 - before) * vdd)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {stimulus.pwl(points)} ]")
        lines += [f"alter c{out.lower()} = {load}p" for out in cell.outputs]
        lines.append(f"tran {TIME_STEP:g}n {seconds(starts[-1] + 2 * TIME_STEP)} 0 {TIME_STEP:g}n")

        half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        for k, pin in enumerate(self.moves):
            window = f"from={seconds(starts[k])} to={seconds(starts[k + 1])}"
            lines += [f"meas tran e{k} integ i(vvdd) {window}", f"meas tran c{k} integ i(v{pin.lower()}) {window}"]
            lines += [f"meas tran l{k}_{out.lower()} find v({out.lower()}) at={seconds(starts[k + 1])}"
                      for out in cell.outputs]
        for k, out, after in self.switching(state):
            pin, into = self.moves[k].lower(), "rise" if self.rising(state, k) else "fall"
            sense = "rise" if after else "fall"
            first, second = (low, high) if after else (high, low)
            since = f"td={seconds(starts[k])}"
            lines += [f"meas tran d{k} trig v({pin}) val={half:g} {since} {into}=1 "
                      f"targ v({out.lower()}) val={half:g} {since} {sense}=1",
                      f"meas tran s{k} trig v({out.lower()}) val={first:g} {since} {sense}=1 "
                      f"targ v({out.lower()}) val={second:g} {since} {sense}=1"]
        printed = " ".join(f"{name}=$&{name}" for name in self.names(state))
        return lines + [f'echo "{spice.MARK} {key} {printed}"', "destroy all"]

    def files(self):
        """Deck and the circuit of every start state, by file name."""
        cell, corner, model = self.cell, self.corner, self.model
        lines = stimulus.circuit(cell, corner, f"{cell.name} {self.name} at {corner.name}", self.cases[0][0][0])
        lines.append(".control")
        for at, (state, _) in enumerate(self.cases):
            lines += stimulus.store(model, state, f"state{at}", corner.vdd)
        for at, (state, points) in enumerate(self.cases):
            lines.append(f"source state{at}.sp")
            for point in points:
                lines += self.point_lines(self.key(at, point), state, point)
        found = {"deck.sp": "\n".join(lines + ["quit", ".endc", ".end", ""])}
        for at, (state, _) in enumerate(self.cases):
            found[f"state{at}.sp"] = stimulus.state_file(cell, corner, model, state, f"state{at}", self.options)
        return found

    def execute(self, folder):
        stimulus.netlist(self.cell, folder)
        files = self.files()
        deck = files.pop("deck.sp")
        return self.read(spice.run(folder, deck, files), folder / "ngspice.log")

    def read(self, text, log):
        """{(start state, point): values}, every point present and its outputs settled where the machine says."""
        vdd = self.corner.vdd
        printed = spice.blocks(text, (), log)
        keys = {self.key(at, point): (state, point) for at, (state, points) in enumerate(self.cases) for point in points}
        strange = sorted(set(printed) - set(keys))
        if strange:
            raise CharError(f"{log}: point {strange[0]} belongs to no case of {self.name}")
        found = {}
        for key, (state, point) in keys.items():
            if key not in printed:
                raise CharError(f"{log}: point {key} is missing")
            values = printed[key]
            missing = [name for name in self.names(state) if name not in values]
            if missing:
                raise CharError(f"{log}: point {key} lacks {', '.join(missing)}")
            for k in range(self.edges):
                for out, level in self.model.shown(self.states[state][k + 1]).items():
                    volts = values[f"l{k}_{out.lower()}"]
                    if abs(volts - level * vdd) > SETTLE_TOLERANCE * vdd:
                        raise CharError(f"{log}: point {key}: {out} at {volts:.4g} V after edge {k}, "
                                        f"not settled at {level * vdd:g} V")
            for k, _, _ in self.switching(state):
                if values[f"s{k}"] <= 0:
                    raise CharError(f"{log}: point {key}: s{k} = {values[f's{k}']:g} s is not positive")
            found[(state, point)] = values
        return found


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

class LeakRun:
    """Supply current in every state that the flip-flop reaches, at the operating point of its stored state.

    A first ngspice process walks the path to each state and writes its node voltages. ngspice's op does not
    hold a latch to .ic voltages, and may settle in the other state, so a second process finds each operating
    point from those voltages given as .nodeset, the starting guess that keeps the stored state."""

    kind = "leak"
    name = "leakage"

    def __init__(self, cell, corner):
        self.cell, self.corner = cell, corner
        self.model = machine.Machine(cell)
        self.states = sorted(self.model.reachable())

    def files(self):
        """The deck that walks to every state and stores its node voltages."""
        cell, corner, model = self.cell, self.corner, self.model
        lines = stimulus.circuit(cell, corner, f"{cell.name} leakage at {corner.name}", self.states[0][0])
        lines.append(".control")
        for at, state in enumerate(self.states):
            lines += stimulus.store(model, state, f"state{at}", corner.vdd)
        return {"deck.sp": "\n".join(lines + ["quit", ".endc", ".end", ""])}

    def op_files(self, folder):
        """The deck of operating points, and its circuits that start from the stored voltages."""
        cell, corner, model = self.cell, self.corner, self.model
        lines = [f"* {cell.name} leakage at {corner.name}", ".control"]
        printed = "".join(f" out_{out.lower()}=$&out_{out.lower()}" for out in cell.outputs)
        found = {}
        for at, state in enumerate(self.states):
            found[f"state{at}.ns"] = nodeset(pathlib.Path(folder) / f"state{at}.ic")
            found[f"op{at}.sp"] = stimulus.state_file(cell, corner, model, state, f"state{at}",
                                                      include=f"state{at}.ns")
            lines += [f"source op{at}.sp", "op", "let ivdd = i(vvdd)"]
            lines += [f"let out_{out.lower()} = v({out.lower()})" for out in cell.outputs]
            lines += [f'echo "{spice.MARK} {model.name(state)} ivdd=$&ivdd{printed}"', "destroy all"]
        found["deck.sp"] = "\n".join(lines + ["quit", ".endc", ".end", ""])
        return found

    def execute(self, folder):
        stimulus.netlist(self.cell, folder)
        spice.run(folder, self.files()["deck.sp"])
        files = self.op_files(folder)
        deck = files.pop("deck.sp")
        return self.read(spice.run(folder, deck, files), pathlib.Path(folder) / "ngspice.log")

    def read(self, text, log):
        """{state: supply current in A}, every state present with its outputs at their levels."""
        vdd = self.corner.vdd
        found = spice.blocks(text, ("ivdd",) + tuple(f"out_{out.lower()}" for out in self.cell.outputs), log)
        names = {self.model.name(state): state for state in self.states}
        strange = sorted(set(found) - set(names))
        if strange:
            raise CharError(f"{log}: state {strange[0]} is no state of {self.cell.name}")
        result = {}
        for key, state in names.items():
            if key not in found:
                raise CharError(f"{log}: leakage of state {key} is missing")
            for out, level in self.model.shown(state).items():
                volts = found[key][f"out_{out.lower()}"]
                if abs(volts - level * vdd) > SETTLE_TOLERANCE * vdd:
                    raise CharError(f"{log}: state {key}: {out} at {volts:.4g} V, where the state gives {level * vdd:g} V")
            result[state] = found[key]["ivdd"]
        return result


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell, corner):
    """Every ngspice run of a flip-flop slice at one corner."""
    model = machine.Machine(cell)
    clock, reachable = model.clock, sorted(model.reachable())
    runs = [LeakRun(cell, corner)]

    # Clock to output, both ways in one transient
    start, moves = clock_moves(model, reachable)
    runs.append(EdgeRun(cell, corner, f"{clock}-edges", clock, len(moves), [(start, GRID)], stimulus.ACCURATE, moves))

    # Clear to output, each side state
    for pin in [pin for pin in model.inputs if pin in function.names(model.clear)]:
        for state in reachable:
            after = model.move(state, pin)
            if not model.cleared(state[0]) and model.cleared(after[0]) and model.shown(after) != model.shown(state):
                runs.append(EdgeRun(cell, corner, f"{pin}-clear-{model.name(state)}", pin, 1, [(state, GRID)],
                                    stimulus.ACCURATE))

    return runs + pulses_and_constraints(cell, corner, model, reachable)


def clock_moves(model, reachable):
    """(start state, pin of each edge) of the clock run: the clock rises, falls and rises again, turning the
    stored level over and back, so that every output switches both ways.

    Between the fall and the second rise the other inputs move one at a time, the fewest moves after which
    next_state differs from the stored level, with the clear released throughout. The run with the fewest
    edges is taken, then the one with the fewest outputs high at the start, then the one that stores 0."""
    clock, found = model.clock, []
    for state in reachable:
        if pin_level(model, state, clock) == 0 and turns(model, state):
            after = model.moves(state, [clock, clock])
            setting = settings(model, after)
            if setting is not None:
                moves = [clock, clock] + setting + [clock]
                found.append((len(moves), sum(model.shown(state).values()), state[1], state, moves))
    if not found:
        raise CharError(f"{model.cell.name}: no input levels before two rises of {model.clock} make next_state "
                        f"{model.flop.next_state!r} turn the stored level over and back, so {model.clock} cannot "
                        f"switch {', '.join(model.cell.outputs)} both ways")
    *_, start, moves = min(found)

    walked = [model.moves(start, moves[:k]) for k in range(len(moves) + 1)]
    for out in model.cell.outputs:
        levels = {model.shown(state)[out] for state in walked}
        if levels != {0, 1}:
            raise CharError(f"{model.cell.name}: {out} does not follow the stored level, so {clock} cannot "
                            f"switch it both ways")
    return start, moves


def turns(model, state):
    """Whether a rise of the clock from this state changes the stored level."""
    return model.move(state, model.clock)[1] != state[1]


def settings(model, state):
    """Fewest moves of inputs other than the clock, the clear released after each, after which a rise of the
    clock turns the stored level over, or None."""
    paths = {state: []}
    queue = collections.deque([state])
    while queue:
        here = queue.popleft()
        if turns(model, here):
            return paths[here]
        for pin in [pin for pin in model.inputs if pin != model.clock]:
            after = model.move(here, pin)
            if after not in paths and not model.cleared(after[0]):
                paths[after] = paths[here] + [pin]
                queue.append(after)
    return None


def pulses_and_constraints(cell, corner, model, reachable):
    """Pulse runs of each input from every state in which it is low, and the constraint searches."""
    runs = []
    for pin in model.inputs:
        cases = [(state, SLEW_ROW) for state in reachable if pin_level(model, state, pin) == 0]
        runs.append(EdgeRun(cell, corner, f"{pin}-pulses", pin, 2, cases))
    return runs + [search.SearchRun(cell, corner, constraint) for constraint in search.constraints(model)]


def pin_level(model, state, pin):
    return state[0][model.inputs.index(pin)]


# ----------------------------------------------------------------------------
# Liberty content
# ----------------------------------------------------------------------------

def nodeset(path):
    """The .ic lines that ngspice's wrnodev wrote, as .nodeset lines."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError):
        raise CharError(f"stored state {path} is missing") from None
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise CharError(f"stored state {path} holds no node voltages")
    return "\n".join(".nodeset " + line[len(".ic "):] for line in lines) + "\n"


def leakage_powers(results):
    """{state: leakage power in W} of the one leakage run."""
    runs = [run for run in results if run.kind == "leak"]
    if len(runs) != 1:
        raise CharError(f"a flip-flop needs one leakage run, has {len(runs)}")
    run = runs[0]
    powers = {state: -run.corner.vdd * current for state, current in results[run].items()}
    if any(value <= 0 for value in powers.values()):
        raise CharError(f"{run.cell.name}: a state draws no current from VDD")
    return powers


def edge_energy(run, state, point, values, k, leakage):
    """Energy of edge k in J: VDD's share over its window, less leakage and the load's CV2 of a rising output."""
    vdd = run.corner.vdd
    before, after = run.states[state][k], run.states[state][k + 1]
    starts = [time * 1e-9 for time in run.windows(point)]
    middle = starts[k] + ramp(SLEWS[point[0]]) * 1e-9 / 2
    energy = -vdd * values[f"e{k}"] - leakage[before] * (middle - starts[k]) - leakage[after] * (starts[k + 1] - middle)
    for out, level in run.model.shown(after).items():
        if level > run.model.shown(before)[out]:
            energy -= LOADS[point[1]] * 1e-12 * vdd * vdd
    return energy


def pin_capacitance(run, state, values, k):
    """(charge over swing of edge k of the run's pin in pF, whether the edge rises)."""
    rising = pin_level(run.model, run.states[state][k + 1], run.pin) == 1
    farads = (-values[f"c{k}"] if rising else values[f"c{k}"]) / run.corner.vdd
    if not farads > 0:
        raise CharError(f"{run.cell.name}: {run.pin} takes no charge on edge {k} from {run.model.name(state)}")
    return farads * 1e12, rising


def condition(model, state, pin):
    """Liberty when string of a state, without the pin that moves and with the outputs."""
    terms = {name: level for name, level in zip(model.inputs, state[0]) if name != pin}
    terms.update(model.shown(state))
    return function.condition(terms)


def input_figures(results, leakage):
    """({pin: (rise charges, fall charges)} at the capacitance point, {pin: {when: {table: 7 energies}}})."""
    charges, energies = {}, {}
    for run in [run for run in results if run.kind == "edges"]:
        model = run.model
        for (state, point), values in results[run].items():
            for k in [k for k, pin in enumerate(run.moves) if pin == run.pin]:
                if point == CAP_POINT:
                    farads, rising = pin_capacitance(run, state, values, k)
                    charges.setdefault(run.pin, ([], []))[0 if rising else 1].append(farads)
                before, after = run.states[state][k], run.states[state][k + 1]
                if point[1] != 0 or model.shown(before) != model.shown(after):
                    continue
                name = "rise_power" if pin_level(model, after, run.pin) else "fall_power"
                row = energies.setdefault(run.pin, {}).setdefault(condition(model, before, run.pin), {}) \
                    .setdefault(name, [None] * len(SLEWS))
                value = edge_energy(run, state, point, values, k, leakage) * 1e12
                row[point[0]] = value if row[point[0]] is None else max(row[point[0]], value)
    return charges, energies


def output_arcs(cell, results, leakage):
    """{output: (timing groups, internal_power groups)}: the worst start state of each related pin, entry by entry."""
    found = {out: [] for out in cell.outputs}
    for run in [run for run in results if run.kind == "edges"]:
        for state, points in run.cases:
            if sorted(points) != GRID:
                continue
            mine = {point: results[run][(state, point)] for point in points}
            for k, out, level in run.switching(state):
                edge = "rise" if level else "fall"
                found[out].append({
                    "related": run.pin, "edge": edge, "clear": run.model.cleared(run.states[state][k + 1][0]),
                    "follows": pin_level(run.model, run.states[state][k + 1], run.pin) == level, "gate": bool(run.model.gate),
                    f"cell_{edge}": _grid(lambda point: mine[point][f"d{k}"] * 1e9),
                    f"{edge}_transition": _grid(lambda point: mine[point][f"s{k}"] * 1e9),
                    f"{edge}_power": _grid(lambda point: edge_energy(run, state, point, mine[point], k, leakage) * 1e12),
                })

    arcs = {}
    for out, entries in found.items():
        timing, power = [], []
        for related in dict.fromkeys(entry["related"] for entry in entries):
            mine = [entry for entry in entries if entry["related"] == related]
            clear = all(entry["clear"] for entry in mine)
            arc = {"related": related, "when": None, "type": "clear" if clear else "rising_edge",
                   "sense": "positive_unate" if clear else "non_unate"}

            # A clock gate passes its clock through, so its arc is combinational and takes its sense from the edges.
            if all(entry["gate"] for entry in mine):
                follows = {entry["follows"] for entry in mine}
                sense = "non_unate" if len(follows) > 1 else "positive_unate" if follows.pop() else "negative_unate"
                arc.update(type="combinational", sense=sense)
            energy = {"related": related, "when": None}
            for edge in ("rise", "fall"):
                side = [entry for entry in mine if entry["edge"] == edge]
                if side:
                    for name in (f"cell_{edge}", f"{edge}_transition"):
                        arc[name] = tables.worst([entry[name] for entry in side])
                    energy[f"{edge}_power"] = tables.worst([entry[f"{edge}_power"] for entry in side])
            timing.append(arc)
            power.append(energy)
        arcs[out] = (timing, power)
    return arcs


def _grid(value):
    return [[value((i, j)) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def constraint_groups(cell, results):
    """{pin: [timing groups of its constraints]}, each entry the worst start state at its grid point."""
    found = {pin: [] for pin in cell.inputs}
    for run in [run for run in results if run.kind == "search"]:
        brackets = results[run]
        points = sorted({point for _, point in brackets})
        rows, columns = sorted({i for i, _ in points}), sorted({j for _, j in points})
        table = [[search.worst([high for (_, at), (_, high) in brackets.items() if at == (i, j)]) for j in columns]
                 for i in rows]
        kind = TIMING_TYPES[run.constraint]
        group = next((group for group in found[run.pin] if (group["type"], group["related"]) == (kind, run.related)), None)
        if group is None:
            group = {"type": kind, "related": run.related}
            found[run.pin].append(group)
        group["rise_constraint" if run.edge else "fall_constraint"] = table
    return found


def cell_data(cell, results):
    """Liberty content of a flip-flop slice from {run: values} of its runs at one corner."""
    model = machine.Machine(cell)
    leakage = leakage_powers(results)
    data = {"name": cell.name, "area": cell.area, "inputs": {}, "outputs": {},
            "leakage": [(model.condition(state), leakage[state] * 1e12) for state in sorted(leakage)],
            "ff": {"state": cell.flop.state, "inverted": cell.flop.inverted, "clocked_on": cell.flop.clock,
                   "next_state": cell.flop.next_state, "clear": cell.flop.clear}}
    data["cell_leakage"] = sum(value for _, value in data["leakage"]) / len(data["leakage"])

    for out, (timing, power) in output_arcs(cell, results, leakage).items():
        transitions = [arc[name] for arc in timing for name in ("rise_transition", "fall_transition") if name in arc]
        data["outputs"][out] = {"function": cell.functions[out], "arcs": timing, "powers": power,
                                "max_capacitance": tables.max_capacitance(transitions) if transitions else None}

    data["inputs"] = input_data(cell, results, leakage)
    return data


def input_data(cell, results, leakage):
    """{pin: Liberty content of an input}: charges, constraints and pin energies of a flip-flop or clock gate."""
    clock = machine.Machine(cell).clock
    charges, energies = input_figures(results, leakage)
    constraints = constraint_groups(cell, results)
    found = {}
    for pin in cell.inputs:
        rises, falls = charges.get(pin, ([], []))
        if not rises or not falls:
            raise CharError(f"{cell.name}: input {pin} has no charge on both edges at the capacitance point")
        groups = []
        for when, rows in sorted(energies.get(pin, {}).items()):
            for name, row in rows.items():
                if None in row:
                    raise CharError(f"{cell.name}: {pin} has no {name} at every slew when {when}")
            groups.append({"when": when, **{name: rows[name] for name in ("rise_power", "fall_power") if name in rows}})
        found[pin] = {
            "clock": pin == clock,
            "rise_capacitance": max(rises), "fall_capacitance": max(falls),
            "rise_range": (min(rises), max(rises)), "fall_range": (min(falls), max(falls)),
            "capacitance": max(max(rises), max(falls)),
            "constraints": constraints[pin], "powers": groups,
        }
    return found
