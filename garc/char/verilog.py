# ============================================================================
# verilog.py : Verilog models with specify delays from Liberty
# ============================================================================

import argparse
import pathlib
import re
import sys

from garc import tech
from garc.char import CharError, function, liberty

# Grid points tried for the specify delays, as (slew index, load index): a
# moderate edge into one neighbour and its wire first, then along the diagonal.
PREFERENCE = [(1, 1), (2, 2), (3, 3), (2, 1), (1, 2), (4, 4), (3, 2), (2, 3)]

# Grid points tried for the timing checks, as (constrained, related) slew
# index: equal edges from the sharpest up, then the unequal pairs.
CHECK_PREFERENCE = [(0, 0), (1, 1), (2, 2), (0, 1), (1, 0), (1, 2), (2, 1), (0, 2), (2, 0)]

# Delay arcs and the edges that each must state
DELAY_EDGES = {"combinational": ("cell_rise", "cell_fall"), "rising_edge": ("cell_rise", "cell_fall"),
               "clear": ("cell_fall",)}
CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


# ----------------------------------------------------------------------------
# Liberty arcs
# ----------------------------------------------------------------------------

def delay_arcs(library, kinds=None):
    """{cell: {(related pin, output): {edge: table}}} of the delay arcs without when.

    kinds, when given, gathers {cell: {(related pin, output): timing_type}}."""
    found = {}
    for cell in liberty.children(library, "cell"):
        arcs = {}
        for pin in liberty.children(cell, "pin"):
            for timing in liberty.children(pin, "timing"):
                kind = timing["attributes"].get("timing_type", "combinational")
                if "when" in timing["attributes"] or kind in CHECK_TYPES:
                    continue
                if kind not in DELAY_EDGES:
                    raise CharError(f"{cell['name']}/{pin['name']}: timing_type {kind} has no model here")
                related = timing["attributes"].get("related_pin")
                if related is None:
                    raise CharError(f"{cell['name']}/{pin['name']}: a timing group has no related_pin")
                tables = {}
                for edge in DELAY_EDGES[kind]:
                    groups = liberty.children(timing, edge)
                    if len(groups) != 1:
                        raise CharError(f"{cell['name']}: arc {related} to {pin['name']} has {len(groups)} {edge} tables")
                    tables[edge] = liberty.table(groups[0])
                if (related, pin["name"]) in arcs:
                    raise CharError(f"{cell['name']}: arc {related} to {pin['name']} has two timing groups without when")
                arcs[(related, pin["name"])] = tables
                if kinds is not None:
                    kinds.setdefault(cell["name"], {})[(related, pin["name"])] = kind
        found[cell["name"]] = arcs
    return found


def check_arcs(library):
    """{cell: {(timing_type, constrained pin, related pin): {edge: table}}} of the timing checks."""
    found = {}
    for cell in liberty.children(library, "cell"):
        checks = {}
        for pin in liberty.children(cell, "pin"):
            for timing in liberty.children(pin, "timing"):
                kind = timing["attributes"].get("timing_type")
                if kind not in CHECK_TYPES:
                    continue
                related = timing["attributes"].get("related_pin")
                if related is None:
                    raise CharError(f"{cell['name']}/{pin['name']}: a {kind} group has no related_pin")
                tables = {edge: liberty.table(groups[0]) for edge in ("rise_constraint", "fall_constraint")
                          if len(groups := liberty.children(timing, edge)) == 1}
                if not tables:
                    raise CharError(f"{cell['name']}/{pin['name']}: the {kind} against {related} has no table")
                if (kind, pin["name"], related) in checks:
                    raise CharError(f"{cell['name']}/{pin['name']}: two {kind} groups against {related}")
                checks[(kind, pin["name"], related)] = tables
        found[cell["name"]] = checks
    return found


def flops(library):
    """{cell: attributes of its ff group, with the state names} of the cells that have one."""
    found = {}
    for cell in liberty.children(library, "cell"):
        groups = liberty.children(cell, "ff")
        if len(groups) > 1:
            raise CharError(f"{cell['name']} has {len(groups)} ff groups")
        if groups:
            found[cell["name"]] = {**groups[0]["attributes"], "names": groups[0]["names"]}
    return found


def gates(library):
    """Names of the cells that are integrated clock gates."""
    return {cell["name"] for cell in liberty.children(library, "cell")
            if "clock_gating_integrated_cell" in cell["attributes"]}


def inside(value, table):
    values = [entry for row in table["values"] for entry in row]
    return min(values) <= value <= max(values)


def grid_point(typical, corners, preference=PREFERENCE):
    """The first preferred grid point whose typical values lie inside every corner's table of the same arc.

    A table of one row is read at the first index of the point."""
    for i, j in preference:
        fits = True
        for cell, arcs in typical.items():
            for arc, tables in arcs.items():
                for edge, table in tables.items():
                    row, column = (0, i) if table.get("index_2", []) is None else (i, j)
                    if row >= len(table["values"]) or column >= len(table["values"][0]):
                        raise CharError(f"grid point ({i}, {j}) lies outside the table of {cell} {arc[0]} to {arc[1]}")
                    value = table["values"][row][column]
                    for corner in corners:
                        other = corner.get(cell, {}).get(arc)
                        if other is None or edge not in other:
                            raise CharError(f"{cell}: arc {arc[0]} to {arc[1]} is missing at another corner")
                        if not inside(value, other[edge]):
                            fits = False
        if fits:
            return i, j
    raise CharError("no preferred grid point has typical values inside every corner's tables")


def entry(table, point):
    i, j = point
    return table["values"][0][i] if table.get("index_2", []) is None else table["values"][i][j]


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def behaviour(path, cell):
    """Module text of a behavioural model, from 'module' to 'endmodule', and its timescale."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read Verilog {path}: {error}") from error
    module = re.search(rf"^module\s+{re.escape(cell)}\b.*?^endmodule\b", text, re.S | re.M)
    if not module:
        raise CharError(f"{path} has no module {cell}")
    if "specify" in module.group(0):
        raise CharError(f"{path}: the behavioural model already has a specify block")
    timescale = re.search(r"^`timescale\s+.*$", text, re.M)
    return module.group(0), timescale.group(0) if timescale else "`timescale 1ns / 1ps"


def expression(tree, names):
    """Verilog text of a Liberty function tree, each name spelt as names gives it."""
    kind = tree[0]
    if kind == "var":
        if tree[1] not in names:
            raise CharError(f"{tree[1]} has no Verilog name")
        return names[tree[1]]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{expression(tree[1], names)}"
    left, right = (expression(branch, names) for branch in tree[1:])
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({left} {operator} {right})"


def flop_terms(cell, ff, functions):
    """(data source of the clock path, asserting edge of the clear) of a flip-flop's model."""
    names = ff.get("names") or []
    if len(names) != 2:
        raise CharError(f"{cell}: the ff group must name the state and its inverse")
    spelt = {}
    for pin, text in functions.items():
        if text.strip() == names[0]:
            spelt[names[0]] = pin
    if names[0] not in spelt:
        raise CharError(f"{cell}: no output shows the state {names[0]}")
    if "next_state" not in ff or "clear" not in ff:
        raise CharError(f"{cell}: the ff group lacks next_state or clear")
    tree = function.parse(ff["next_state"])
    inputs = function.names(tree) - set(names)
    data = expression(tree, {**spelt, **{pin: pin for pin in inputs}})
    clear = function.parse(ff["clear"])
    if clear[0] == "var":
        edge = f"posedge {clear[1]}"
    elif clear[0] == "not" and clear[1][0] == "var":
        edge = f"negedge {clear[1][1]}"
    else:
        raise CharError(f"{cell}: a clear of {ff['clear']!r} has no edge in a model path")
    return data[1:-1] if data.startswith("(") and data.endswith(")") else data, edge


def delay_lines(arcs, point, kinds, terms):
    i, j = point
    lines = []
    for (related, output), tables in sorted(arcs.items(), key=lambda item: item[0]):
        kind = kinds.get((related, output), "combinational")
        if kind == "clear":
            fall = tables["cell_fall"]["values"][i][j]
            lines.append(f"    ({terms[1]} => ({output} +: 1'b0)) = {fall:.3f};")
            continue
        rise = tables["cell_rise"]["values"][i][j]
        fall = tables["cell_fall"]["values"][i][j]
        if kind == "rising_edge":
            lines.append(f"    (posedge {related} => ({output} +: {terms[0]})) = ({rise:.3f}, {fall:.3f});")
        else:
            lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    return lines


def check_lines(checks, point):
    """Timing checks at a grid point: setup with hold and recovery with removal in one check each, as a negative
    limit is legal only there."""
    def value(kind, pin, related, edge):
        tables = checks.get((kind, pin, related))
        return None if tables is None or edge not in tables else entry(tables[edge], point)

    lines = []
    pairs = [(("setup_rising", "hold_rising"), "$setuphold", "$setup", "$hold"),
             (("recovery_rising", "removal_rising"), "$recrem", "$recovery", "$removal")]
    for (first, second), both, alone, other in pairs:
        for pin, related in sorted({(pin, related) for kind, pin, related in checks if kind in (first, second)}):
            for edge, word in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                early, late = value(first, pin, related, edge), value(second, pin, related, edge)
                if early is not None and late is not None:
                    if first == "setup_rising":
                        lines.append(f"    {both}(posedge {related}, {word} {pin}, {early:.3f}, {late:.3f});")
                    else:
                        lines.append(f"    {both}({word} {pin}, posedge {related}, {early:.3f}, {late:.3f});")
                elif early is not None:
                    lines.append(f"    {alone}({word} {pin}, posedge {related}, {early:.3f});")
                elif late is not None:
                    reference, data = (f"posedge {related}", f"{word} {pin}") if first == "setup_rising" else \
                        (f"{word} {pin}", f"posedge {related}")
                    lines.append(f"    {other}({reference}, {data}, {late:.3f});")
    for (kind, pin, related), tables in sorted(checks.items()):
        if kind == "min_pulse_width":
            for edge, word in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if edge in tables:
                    lines.append(f"    $width({word} {pin}, {entry(tables[edge], point):.3f});")
    return lines


def model(cell, source, arcs, point, command, slews, loads, sequential=None):
    """Text of a model with specify delays at point; sequential adds the clock and clear paths and the
    timing checks of a flip-flop."""
    module, timescale = behaviour(source, cell)
    i, j = point
    lines = [
        "// " + "=" * 76,
        f"// {cell}.v : model of {cell} with typical delays",
        "// " + "=" * 76,
        f"// Generated by: {command}",
        f"// Delays at input slew {slews[i]:g} ns and load {loads[j]:g} pF." if arcs else "// The cell has no timing arc.",
    ]
    if sequential:
        first, second = (sequential["slews"][at] for at in sequential["point"])
        lines.append(f"// Timing checks at constrained slew {first:g} ns and related slew {second:g} ns.")
    lines += ["", timescale, ""]
    body = module[:module.rindex("endmodule")].rstrip("\n")
    lines.append(body)
    if arcs or sequential:
        lines += ["", "  specify"]
        kinds, terms = (sequential["kinds"], sequential["terms"]) if sequential else ({}, None)
        lines += delay_lines(arcs, point, kinds, terms)
        if sequential:
            lines += check_lines(sequential["checks"], sequential["point"])
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def functions(library, cell):
    found = liberty.children(library, "cell", cell)
    if len(found) != 1:
        raise CharError(f"the library has {len(found)} cells {cell}")
    return {pin["name"]: pin["attributes"]["function"] for pin in liberty.children(found[0], "pin")
            if "function" in pin["attributes"]}


def write(cells, typical_path, other_paths, out, root=tech.ROOT):
    typical = liberty.read(typical_path)
    others = [liberty.read(path) for path in other_paths]
    kinds = {}
    arcs = delay_arcs(typical, kinds)
    corners = [delay_arcs(library) for library in others]
    point = grid_point(arcs, corners)
    checks = check_arcs(typical)
    ff = flops(typical)
    sequential_cells = set(ff) | gates(typical)
    wanted = {cell: checks[cell] for cell in cells if cell in sequential_cells}
    check_point = grid_point(wanted, [check_arcs(library) for library in others], CHECK_PREFERENCE) if wanted else None
    template = liberty.children(typical, "lu_table_template", liberty.DELAY_TEMPLATE)
    if not template:
        raise CharError(f"{typical_path} has no lu_table_template {liberty.DELAY_TEMPLATE}")
    slews = [float(value) for value in template[0]["complex"]["index_1"][0][0].split(",")]
    loads = [float(value) for value in template[0]["complex"]["index_2"][0][0].split(",")]
    command = f"python3 -m garc.char.verilog --typical {typical_path} " + \
              " ".join(f"--corner {path}" for path in other_paths) + f" --out {out} {' '.join(cells)}"
    if pathlib.Path(root).resolve() != tech.ROOT.resolve():
        command = command.replace(" --out ", f" --root {root} --out ", 1)
    written = []
    for cell in cells:
        if cell not in arcs:
            raise CharError(f"{typical_path} has no cell {cell}")
        sequential = None
        if cell in sequential_cells:
            if not checks[cell]:
                raise CharError(f"{typical_path}: {cell} has no timing check")
            tables = next(iter(next(iter(checks[cell].values())).values()))
            terms = flop_terms(cell, ff[cell], functions(typical, cell)) if cell in ff else None
            sequential = {"kinds": kinds.get(cell, {}), "checks": checks[cell], "point": check_point,
                          "slews": tables["index_1"], "terms": terms}
        text = model(cell, pathlib.Path(root) / "cells" / cell / f"{cell}.v", arcs[cell], point, command, slews, loads,
                     sequential)
        path = pathlib.Path(out) / f"{cell}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written, point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.char.verilog",
                                     description="Write Verilog models with delays from the typical Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--typical", required=True, help="Liberty of the typical corner")
    parser.add_argument("--corner", action="append", default=[], help="Liberty of another corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=str(tech.ROOT), help="folder that holds cells/NAME/NAME.v")
    args = parser.parse_args(argv)
    try:
        written, point = write(args.cells, args.typical, args.corner, args.out, args.root)
    except CharError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"verilog: wrote {path} at grid point {point}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
