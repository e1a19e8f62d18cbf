# ============================================================================
# cell.py : ports, functions and area of a slice
# ============================================================================

import pathlib
import re
import tomllib

from garc import area, lef, tech
from garc.char import CharError, function

SUPPLIES = ("VDD", "VSS")
MOS      = ("sg13_lv_nmos", "sg13_lv_pmos")
FF_KEYS  = ("state", "clocked_on", "next_state", "clear")
ICG_KEYS = ("kind", "clock", "enable", "out", "state")
ICG_KINDS = ("latch_posedge",)


class Flop:
    """A positive-edge flip-flop with an asynchronous clear, as Liberty's ff group states it."""

    def __init__(self, state, inverted, clock, next_state, clear):
        self.state, self.inverted = state, inverted
        self.clock, self.next_state, self.clear = clock, next_state, clear

    def levels(self, level):
        return {self.state: level, self.inverted: 1 - level}


class Gate:
    """An integrated clock gate of kind latch_posedge: a latch open while the clock is low holds the enable, and
    the out is the clock and the latched enable."""

    def __init__(self, kind, state, inverted, clock, enable, out):
        self.kind, self.state, self.inverted = kind, state, inverted
        self.clock, self.enable, self.out = clock, enable, out

    def levels(self, level):
        return {self.state: level, self.inverted: 1 - level}

    @property
    def function(self):
        return f"{self.clock} & {self.state}"


class Cell:
    def __init__(self, name, ports, inputs, outputs, functions, area_um2, netlist, flop=None, gate=None):
        self.name      = name
        self.ports     = ports
        self.inputs    = inputs
        self.outputs   = outputs
        self.functions = functions
        self.area      = area_um2
        self.netlist   = pathlib.Path(netlist)
        self.flop      = flop
        self.gate      = gate

    def trees(self):
        return {pin: function.parse(text) for pin, text in self.functions.items()}


def subckt_ports(netlist, name):
    try:
        text = pathlib.Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read netlist {netlist}: {error}") from error
    text = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{netlist} has no .subckt {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    for supply in SUPPLIES:
        if supply not in ports:
            raise CharError(f"{netlist}: .subckt {name} has no port {supply}")

    # The other cells of a library netlist are not simulated, so only this cell and the lines outside every
    # .subckt are searched.
    strange, inside = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 else ""
            continue
        if words and words[0].lower() == ".ends":
            inside = None
            continue
        if inside not in (None, name.lower()):
            continue
        if not words or words[0][0] in "*.+" or words[0][0].upper() in "CR":
            continue
        model = [word for word in words if "=" not in word][-1] if words[0][0].upper() == "X" else words[0]
        if model.lower() not in MOS:
            strange.add(model)
    if strange:
        raise CharError(f"{netlist}: devices other than low-voltage MOS: {', '.join(sorted(strange))}")
    return ports


def load(name, netlist, lef_path=None, root=tech.ROOT, verilog=None):
    """Describe a slice from its netlist, Verilog, char.toml and LEF."""
    folder = pathlib.Path(root) / "cells" / name
    try:
        description = tomllib.loads((folder / "char.toml").read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {folder / 'char.toml'}: {error}") from error
    try:
        directions = lef.read_directions(verilog or folder / f"{name}.v", name)
    except lef.LefError as error:
        raise CharError(str(error)) from error
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(directions):
        raise CharError(f"{name}: netlist ports {signals} differ from Verilog ports {list(directions)}")
    inputs = [port for port in signals if directions[port] == "INPUT"]
    outputs = [port for port in signals if directions[port] == "OUTPUT"]
    if "ff" in description and "icg" in description:
        raise CharError(f"{name}: char.toml has both [ff] and [icg]; a slice is one or the other")
    flop = read_flop(name, description["ff"], inputs) if "ff" in description else None
    gate = read_gate(name, description["icg"], inputs, outputs) if "icg" in description else None
    known = set(inputs) | ({flop.state, flop.inverted} if flop else set())
    described = description.get("output", {})
    if not isinstance(described, dict) or not all(isinstance(entry, dict) for entry in described.values()):
        raise CharError(f"{name}: every output of char.toml must be a table [output.PIN]")
    functions = {gate.out: gate.function} if gate else {}
    for pin, entry in described.items():
        if gate and pin == gate.out:
            raise CharError(f"{name}: char.toml describes {pin}, whose function the [icg] table states")
        if pin not in outputs:
            raise CharError(f"{name}: char.toml describes {pin}, which is not an output")
        if "function" not in entry:
            raise CharError(f"{name}: output {pin} has no function in char.toml")
        tree = function.parse(entry["function"])
        unknown = function.names(tree) - known
        if unknown:
            kinds = "inputs or states" if flop else "inputs"
            raise CharError(f"{name}: function of {pin} uses {', '.join(sorted(unknown))}, not {kinds}")
        if flop and function.names(tree) & set(inputs):
            raise CharError(f"{name}: function of {pin} reads inputs; an output of a flip-flop follows its state only")
        functions[pin] = entry["function"]
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise CharError(f"{name}: outputs without a function in char.toml: {', '.join(missing)}")
    lef_path = lef_path or pathlib.Path(root) / "lef" / f"{name}.lef"
    try:
        _, _, size = area.placement_area(lef_path, name)
    except area.AreaError as error:
        raise CharError(str(error)) from error
    return Cell(name, ports, inputs, outputs, functions, size, netlist, flop, gate)


def _table(name, section, entry, keys):
    """Refuse a char.toml section that is no table, or has unknown or missing keys."""
    if not isinstance(entry, dict):
        raise CharError(f"{name}: [{section}] of char.toml must be a table")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise CharError(f"{name}: [{section}] has unknown keys {', '.join(unknown)}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise CharError(f"{name}: [{section}] lacks {', '.join(missing)}")


def _state_names(name, section, names, stored, pins):
    """Two different identifiers for a stored level and its inverse, neither a pin."""
    if not (isinstance(names, list) and len(names) == 2 and all(isinstance(word, str) for word in names)
            and all(re.fullmatch(r"[A-Za-z_]\w*", word) for word in names) and names[0] != names[1]):
        raise CharError(f"{name}: [{section}] state must be two different names, {stored} and its inverse")
    clash = sorted(set(names) & set(pins))
    if clash:
        raise CharError(f"{name}: [{section}] state name {clash[0]} is also a pin")
    return names


def read_flop(name, entry, inputs):
    """The [ff] table of char.toml: state names, clock pin, next state and clear."""
    _table(name, "ff", entry, FF_KEYS)
    names = _state_names(name, "ff", entry["state"], "the state", inputs)

    clock = entry["clocked_on"]
    if not isinstance(clock, str) or clock not in inputs:
        raise CharError(f"{name}: [ff] clocked_on must name one input pin, rising edge, not {clock!r}")

    next_state = function.parse(entry["next_state"])
    unknown = function.names(next_state) - (set(inputs) | set(names))
    if unknown:
        raise CharError(f"{name}: [ff] next_state uses {', '.join(sorted(unknown))}, not inputs or states")
    if clock in function.names(next_state):
        raise CharError(f"{name}: [ff] next_state reads the clock {clock}")

    clear = function.parse(entry["clear"])
    unknown = function.names(clear) - set(inputs)
    if unknown:
        raise CharError(f"{name}: [ff] clear uses {', '.join(sorted(unknown))}, not inputs")
    if clock in function.names(clear) or not function.names(clear):
        raise CharError(f"{name}: [ff] clear must be a function of inputs other than the clock")
    return Flop(names[0], names[1], clock, entry["next_state"], entry["clear"])


def read_gate(name, entry, inputs, outputs):
    """The [icg] table of char.toml: kind, clock, enable and out pins, and the names of the latched enable."""
    _table(name, "icg", entry, ICG_KEYS)

    kind = entry["kind"]
    if kind not in ICG_KINDS:
        raise CharError(f"{name}: [icg] kind must be {' or '.join(ICG_KINDS)}, not {kind!r}")
    for key, pins, what in (("clock", inputs, "input"), ("enable", inputs, "input"), ("out", outputs, "output")):
        if not isinstance(entry[key], str) or entry[key] not in pins:
            raise CharError(f"{name}: [icg] {key} must name one {what} pin, not {entry[key]!r}")
    if entry["clock"] == entry["enable"]:
        raise CharError(f"{name}: [icg] clock and enable are the same pin {entry['clock']}")

    # Inputs beyond clock and enable, such as a test enable, have no runs here.
    if sorted(inputs) != sorted([entry["clock"], entry["enable"]]) or outputs != [entry["out"]]:
        raise CharError(f"{name}: a clock gate has the inputs {entry['clock']} and {entry['enable']} and the "
                        f"output {entry['out']} alone, not {', '.join(inputs + outputs)}")

    names = _state_names(name, "icg", entry["state"], "the latched enable", inputs + outputs)
    return Gate(kind, names[0], names[1], entry["clock"], entry["enable"], entry["out"])
