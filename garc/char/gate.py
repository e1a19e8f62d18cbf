# ============================================================================
# gate.py : runs and Liberty content of a clock-gating slice
# ============================================================================

from garc.char import CharError, flop, liberty, machine, stimulus, tables
from garc.char.flop import GRID, EdgeRun, LeakRun

EDGE_TABLES = ("rise_constraint", "fall_constraint")


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(cell, corner):
    """Every ngspice run of a clock-gating slice at one corner."""
    model = machine.Machine(cell)
    if model.gate is None:
        raise CharError(f"{cell.name} has no [icg] in char.toml")
    clock, reachable = model.clock, sorted(model.reachable())
    runs = [LeakRun(cell, corner)]

    # Clock to out, enable high
    passing = [state for state in reachable if flop.pin_level(model, state, clock) == 0
               and all(level == 0 for level in model.shown(state).values())
               and model.shown(model.move(state, clock)) != model.shown(state)]
    if not passing:
        raise CharError(f"{cell.name}: no state from which {clock} rising switches the out")
    edges = EdgeRun(cell, corner, f"{clock}-edges", clock, 2, [(passing[0], GRID)], stimulus.ACCURATE)
    if len(edges.switching(passing[0])) != 2:
        raise CharError(f"{cell.name}: a pulse of {clock} from {model.name(passing[0])} does not pulse the out")
    runs.append(edges)

    # Clock edges from the other states in which they switch the out
    covered = set(edges.walk(passing[0])[:-1])
    for state in reachable:
        if state not in covered and model.shown(model.move(state, clock)) != model.shown(state):
            runs.append(EdgeRun(cell, corner, f"{clock}-edge-{model.name(state)}", clock, 1, [(state, GRID)],
                                stimulus.ACCURATE))

    # Input pulses, the out held low with the enable low among them, and constraints
    return runs + flop.pulses_and_constraints(cell, corner, model, reachable)


# ----------------------------------------------------------------------------
# Liberty content
# ----------------------------------------------------------------------------

def cell_data(cell, results):
    """Liberty content of a clock-gating slice from {run: values} of its runs at one corner."""
    model = machine.Machine(cell)
    gate = cell.gate
    if gate is None:
        raise CharError(f"{cell.name} has no [icg] in char.toml")
    leakage = flop.leakage_powers(results)
    data = {"name": cell.name, "area": cell.area, "inputs": {}, "outputs": {},
            "leakage": [(model.condition(state), leakage[state] * 1e12) for state in sorted(leakage)],
            "icg": {"kind": gate.kind, "state": gate.state, "inverted": gate.inverted,
                    "enable": f"!{gate.clock}", "data_in": gate.enable}}
    data["cell_leakage"] = sum(value for _, value in data["leakage"]) / len(data["leakage"])

    # The out's energy is that of a clock pulse passed with the enable held, as in use. The runs from the
    # other states give delays and slews alone, since their falling clock also turns the latch over.
    passed = {run: values for run, values in results.items() if run.kind == "edges" and run.name == f"{gate.clock}-edges"}
    if len(passed) != 1:
        raise CharError(f"{cell.name}: needs one run {gate.clock}-edges, has {len(passed)}")
    powers = flop.output_arcs(cell, passed, leakage)
    for out, (timing, _) in flop.output_arcs(cell, results, leakage).items():
        power = powers[out][1]
        clock_arcs = [arc for arc in timing if arc["related"] == gate.clock]
        if len(clock_arcs) != 1 or len(timing) != 1:
            raise CharError(f"{cell.name}: {out} needs one arc, from {gate.clock}, "
                            f"not {', '.join(arc['related'] for arc in timing) or 'none'}")
        missing = [name for name in ("cell_rise", "cell_fall") if name not in clock_arcs[0]]
        if missing:
            raise CharError(f"{cell.name}: the arc from {gate.clock} to {out} has no {' or '.join(missing)}")
        transitions = [clock_arcs[0][name] for name in ("rise_transition", "fall_transition")]
        data["outputs"][out] = {"function": None, "state_function": gate.function, "clock_gate": "out",
                                "arcs": timing, "powers": power,
                                "max_capacitance": tables.max_capacitance(transitions)}

    data["inputs"] = flop.input_data(cell, results, leakage)
    data["inputs"][gate.clock]["clock_gate"] = "clock"
    data["inputs"][gate.enable]["clock_gate"] = "enable"
    return data


# ----------------------------------------------------------------------------
# Enable figures
# ----------------------------------------------------------------------------

def worse_edge(group, point):
    """The worse of the enable's two edges in a setup or hold group at one grid point, and that edge's table.

    A constraint is worse the longer it is, so a negative hold is better than a zero one."""
    found = []
    for name in EDGE_TABLES:
        tables = liberty.children(group, name)
        if len(tables) != 1:
            raise CharError(f"Liberty: the {group['attributes'].get('timing_type', 'constraint')} group has "
                            f"{len(tables) or 'no'} {name} tables")
        values = liberty.table(tables[0])["values"]
        i, j = point
        if not (0 <= i < len(values) and 0 <= j < len(values[0])):
            raise CharError(f"Liberty: grid point {point} lies outside the {name} table")
        found.append((values[i][j], name))
    return max(found)


def enable_figures(library, cell, point=(0, 0)):
    """{timing_type: (value in ns, edge table)} of the enable's setup and hold, the worse edge of each."""
    cells = liberty.children(library, "cell", cell)
    if len(cells) != 1:
        raise CharError(f"Liberty: {len(cells) or 'no'} cell {cell}")
    enables = [pin for pin in liberty.children(cells[0], "pin")
               if pin["attributes"].get("clock_gate_enable_pin") == "true"]
    if len(enables) != 1:
        raise CharError(f"Liberty: {cell} has {len(enables) or 'no'} clock_gate_enable_pin")
    found = {}
    for timing in liberty.children(enables[0], "timing"):
        kind = timing["attributes"].get("timing_type")
        if kind in ("setup_rising", "hold_rising"):
            if kind in found:
                raise CharError(f"Liberty: {cell} has two {kind} groups on its enable")
            found[kind] = worse_edge(timing, point)
    missing = [kind for kind in ("setup_rising", "hold_rising") if kind not in found]
    if missing:
        raise CharError(f"Liberty: the enable of {cell} has no {' or '.join(missing)}")
    return found
