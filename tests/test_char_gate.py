# ============================================================================
# test_char_gate.py : runs, races and views of a clock-gating slice
# ============================================================================

import pytest

from garc.char import CharError, cell, gate, liberty, machine, search, spice, verilog
from garc.char.arcs import CAP_POINT
from garc.char.search import END_LEVEL, GLITCH, GUARD
from conftest import ROOT, fake_ngspice
from test_char_cell import load as load_slice

VDD    = 1.2
TT     = spice.Corner("tt", "tt", VDD, 25)
SS     = spice.Corner("ss", "ss", 1.08, 125)
NAME   = "garc_x_1"
CASES  = ROOT / "tests" / "cases" / "icg"
SAMPLE = "garc_testicg_1"
GATE   = cell.Gate("latch_posedge", "IQ", "IQN", "HIT", "SHUT", "CK")


def clock_gate(tmp_path):
    netlist = tmp_path / f"{NAME}.spice"
    netlist.write_text(f".subckt {NAME} HIT SHUT CK VDD VSS\n.ends\n")
    return cell.Cell(NAME, ["HIT", "SHUT", "CK", "VDD", "VSS"], ["HIT", "SHUT"], ["CK"], {"CK": GATE.function},
                     18.144, netlist, gate=GATE)


@pytest.fixture
def gate_cell(tmp_path):
    return clock_gate(tmp_path)


@pytest.fixture
def model(gate_cell):
    return machine.Machine(gate_cell)


@pytest.fixture
def runs(gate_cell):
    return gate.plan(gate_cell, TT)


def named(runs, name):
    return next(run for run in runs if run.name == name)


# ----------------------------------------------------------------------------
# char.toml table
# ----------------------------------------------------------------------------

ICG_TOML = '[icg]\nkind = "latch_posedge"\nclock = "HIT"\nenable = "SHUT"\nout = "CK"\nstate = ["IQ", "IQN"]\n'
ICG_FILES = {
    "char.toml": ICG_TOML,
    "verilog":   (f"module {NAME} (HIT, SHUT, CK);\n  input  HIT;\n  input  SHUT;\n  output CK;\n  reg    IQ;\n"
                  "endmodule\n"),
    "netlist":   f".subckt {NAME} HIT SHUT CK VDD VSS\nX0 CK HIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n",
}
THREE_INPUTS = {
    "verilog": (f"module {NAME} (HIT, SHUT, TE, CK);\n  input  HIT;\n  input  SHUT;\n  input  TE;\n  output CK;\n"
                "endmodule\n"),
    "netlist": f".subckt {NAME} HIT SHUT TE CK VDD VSS\n.ends\n",
}


def load_gate(tmp_path, toml=ICG_TOML, changes=None):
    return load_slice(tmp_path, {**ICG_FILES, "char.toml": toml, **(changes or {})})


def test_clock_gate_slice(tmp_path):
    found = load_gate(tmp_path)
    assert found.flop is None and found.functions == {"CK": "HIT & IQ"}
    assert (found.gate.kind, found.gate.clock, found.gate.enable, found.gate.out) == ("latch_posedge", "HIT", "SHUT", "CK")
    assert found.gate.levels(0) == {"IQ": 0, "IQN": 1}


def test_sample_clock_gate_loads():
    found = cell.load(SAMPLE, CASES / "cells" / SAMPLE / f"{SAMPLE}.spice", CASES / "lef" / f"{SAMPLE}.lef", root=CASES)
    assert found.gate.function == "HIT & IQ" and found.area == pytest.approx(4.80 * 3.78)


ICG_REFUSED = [
    pytest.param(ICG_TOML + 'test = "TE"\n',                        "unknown keys test",               id="unknown-key"),
    pytest.param(ICG_TOML.replace('out = "CK"\n', ""),              "\\[icg\\] lacks out",             id="no-out"),
    pytest.param(ICG_TOML.replace('"latch_posedge"', '"latch_negedge"'), "kind must be latch_posedge", id="negedge"),
    pytest.param(ICG_TOML.replace('"latch_posedge"', "1"),          "kind must be latch_posedge",      id="kind-garbled"),
    pytest.param(ICG_TOML.replace('clock = "HIT"', 'clock = "CK"'), "clock must name one input pin",   id="clock-is-output"),
    pytest.param(ICG_TOML.replace('clock = "HIT"', 'clock = "!HIT"'), "clock must name one input pin", id="clock-inverted"),
    pytest.param(ICG_TOML.replace('enable = "SHUT"', 'enable = "EN"'), "enable must name one input",   id="enable-unknown"),
    pytest.param(ICG_TOML.replace('enable = "SHUT"', 'enable = "HIT"'), "are the same pin HIT",        id="enable-is-clock"),
    pytest.param(ICG_TOML.replace('out = "CK"', 'out = "SHUT"'),    "out must name one output pin",    id="out-is-input"),
    pytest.param(ICG_TOML.replace('out = "CK"', 'out = ["CK"]'),    "out must name one output pin",    id="out-garbled"),
    pytest.param(ICG_TOML.replace('["IQ", "IQN"]', '["IQ"]'),       "two different names",             id="one-state"),
    pytest.param(ICG_TOML.replace('["IQ", "IQN"]', '["IQ", "IQ"]'), "two different names",             id="same-names"),
    pytest.param(ICG_TOML.replace('["IQ", "IQN"]', '["IQ", "I Q"]'), "two different names",            id="not-a-name"),
    pytest.param(ICG_TOML.replace('["IQ", "IQN"]', '["IQ", "CK"]'), "state name CK is also a pin",     id="state-is-pin"),
    pytest.param(ICG_TOML + '\n[output.CK]\nfunction = "HIT & IQ"\n', "whose function the \\[icg\\] table states",
                 id="out-described-twice"),
    pytest.param(ICG_TOML + '\n[ff]\nstate = ["IQ", "IQN"]\n',      "both \\[ff\\] and \\[icg\\]",      id="ff-and-icg"),
    pytest.param(ICG_TOML.replace("[icg]\n", "icg = 1\n[fx]\n"),    "\\[icg\\] of char.toml must be a table", id="icg-not-table"),
    pytest.param(ICG_TOML.replace('"latch_posedge"', '"latch_posedge'), "cannot read",                 id="garbled-toml"),
]


@pytest.mark.parametrize("toml, message", ICG_REFUSED)
def test_icg_refused(tmp_path, toml, message):
    with pytest.raises(CharError, match=message):
        load_gate(tmp_path, toml)


def test_icg_with_an_input_it_has_no_runs_for(tmp_path):
    with pytest.raises(CharError, match="has the inputs HIT and SHUT and the output CK alone"):
        load_gate(tmp_path, changes=THREE_INPUTS)


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------

def test_latch_is_open_while_the_clock_is_low(model):
    assert model.starts() == [((0, 0), 0), ((0, 1), 1)]
    assert model.move(((0, 0), 0), "SHUT") == ((0, 1), 1)
    assert model.move(((1, 0), 0), "SHUT") == ((1, 1), 0)
    assert model.move(((1, 1), 0), "HIT") == ((0, 1), 1)
    assert model.move(((0, 1), 1), "HIT") == ((1, 1), 1)
    assert not model.cleared((0, 0))


def test_reachable_states_and_conditions(model):
    states = sorted(model.reachable())
    assert [model.name(state) for state in states] == [
        "HIT0SHUT0IQ0", "HIT0SHUT1IQ1", "HIT1SHUT0IQ0", "HIT1SHUT0IQ1", "HIT1SHUT1IQ0", "HIT1SHUT1IQ1"]
    assert len({model.condition(state) for state in states}) == 6
    assert model.shown(((1, 0), 1)) == {"CK": 1}


def test_machine_needs_ff_or_icg(tmp_path):
    plain = cell.Cell(NAME, ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], {"Y": "A"}, 1.0, tmp_path / "x.spice")
    with pytest.raises(CharError, match="has no \\[ff\\] or \\[icg\\]"):
        machine.Machine(plain)


# ----------------------------------------------------------------------------
# Plan and races
# ----------------------------------------------------------------------------

def test_plan(runs):
    assert [run.name for run in runs] == [
        "leakage", "HIT-edges", "HIT-edge-HIT1SHUT0IQ1", "HIT-pulses", "SHUT-pulses",
        "setup-SHUT-rise", "setup-SHUT-fall", "hold-SHUT-rise", "hold-SHUT-fall", "pulse-HIT-rise", "pulse-HIT-fall"]
    edges = named(runs, "HIT-edges")
    assert edges.cases[0][0] == ((0, 1), 1) and edges.edges == 2 and len(edges.cases[0][1]) == 49
    assert edges.switching(edges.cases[0][0]) == [(0, "CK", 1), (1, "CK", 0)]
    other = named(runs, "HIT-edge-HIT1SHUT0IQ1")
    assert other.switching(other.cases[0][0]) == [(0, "CK", 0)]
    assert [state for state, _ in named(runs, "SHUT-pulses").cases] == [((0, 0), 0), ((1, 0), 0), ((1, 0), 1)]


def test_plan_refuses_a_flip_flop(tmp_path):
    from test_char_flop import toggle
    with pytest.raises(CharError, match="has no \\[icg\\]"):
        gate.plan(toggle(tmp_path), TT)


def outcome(model, kind, edge):
    return [(race.name, race.switching, race.pulsing, race.changes_at)
            for race in search.races(model, kind, "HIT" if kind == "pulse" else "SHUT", "HIT", edge)]


@pytest.mark.parametrize("kind, edge, found", [
    pytest.param("setup", 1, [("HIT0SHUT0IQ0", True, False, 1)],  id="setup-rise"),
    pytest.param("setup", 0, [("HIT0SHUT1IQ1", False, False, None)], id="setup-fall"),
    pytest.param("hold",  1, [("HIT0SHUT0IQ0", False, False, None)], id="hold-rise"),
    pytest.param("hold",  0, [("HIT0SHUT1IQ1", True, False, 0)],  id="hold-fall"),
    pytest.param("pulse", 1, [("HIT0SHUT1IQ1", False, True, None)], id="clock-high"),
    pytest.param("pulse", 0, [("HIT1SHUT0IQ1", True, False, 0), ("HIT1SHUT1IQ0", True, False, 1)], id="clock-low"),
])
def test_races(model, kind, edge, found):
    assert outcome(model, kind, edge) == found


def search_of(model, kind, edge):
    return search.searches(model, kind, "HIT" if kind == "pulse" else "SHUT", "HIT", edge, VDD)[0]


@pytest.mark.parametrize("middle, end, passed", [
    pytest.param(END_LEVEL + 2 * GUARD, GLITCH - 2 * GUARD, True,  id="inside"),
    pytest.param(END_LEVEL - 2 * GUARD, GLITCH - 2 * GUARD, False, id="short-pulse"),
    pytest.param(END_LEVEL + 2 * GUARD, GLITCH + 2 * GUARD, False, id="not-back"),
])
def test_verdict_of_a_passed_pulse(model, middle, end, passed):
    found = search_of(model, "pulse", 1)
    assert found.verdict({"qmid": middle * VDD, "qend": end * VDD}) == (passed, True)


def test_passed_pulse_trial_has_no_far_trial(model):
    found = search_of(model, "pulse", 1)
    lines = search.search_lines(found)
    assert not any(":far" in line for line in lines)
    assert f"let pass = (qmid ge {END_LEVEL * VDD:.6g}) and (qend le {GLITCH * VDD:.6g})" in lines
    assert any(line.startswith("meas tran qmid max v(ck)") for line in lines)


def test_passed_pulse_replays(model):
    found = search_of(model, "pulse", 1)
    threshold = 0.3
    trials, low, high = {}, found.low, found.high
    for step in range(search.STEPS):
        gap = (low + high) / 2
        passed = gap >= threshold
        trials[f"{found.key}:step{step}"] = {"gap": gap * 1e-9, "qstart": 0.0, "qmid": VDD if passed else 0.3,
                                             "qend": 0.0, "dref": 0.0, "pass": float(passed)}
        low, high = (low, gap) if passed else (gap, high)
    assert search.replay(found, trials, "log") == (low, high)
    assert low < threshold <= high


# ----------------------------------------------------------------------------
# Liberty content
# ----------------------------------------------------------------------------

def edge_values(run, state, point, slower=1.0, costlier=1.0):
    """Values of one point: settled levels, positive slews and delays, the pin's charge with its sign."""
    model, values = run.model, {}
    for k in range(run.edges):
        after = run.states[state][k + 1]
        rising = after[0][model.inputs.index(run.pin)] == 1
        values[f"e{k}"] = -2e-14 / VDD * costlier
        values[f"c{k}"] = (-1 if rising else 1) * 0.003e-12 * VDD
        values[f"l{k}_ck"] = model.shown(after)["CK"] * VDD
    for k, _, _ in run.switching(state):
        values[f"d{k}"] = 1e-10 * (1 + point[0] + point[1]) * slower
        values[f"s{k}"] = 5e-11
    return values


def edge_log(run):
    lines = [f"{spice.MARK} {run.key(at, point)} " + " ".join(f"{name}={value}" for name, value in
                                                              edge_values(run, state, point).items())
             for at, (state, points) in enumerate(run.cases) for point in points]
    return "\n".join(lines) + "\n"


def results_of(runs, slower=None, costlier=None, shift=None):
    """Made-up results of every run: chosen runs slower or costlier, chosen searches longer."""
    found = {}
    for run in runs:
        if run.kind == "leak":
            found[run] = {state: -3e-10 for state in run.states}
        elif run.kind == "edges":
            found[run] = {(state, point): edge_values(run, state, point, (slower or {}).get((run.name, point), 1.0),
                                                      (costlier or {}).get(run.name, 1.0))
                          for state, points in run.cases for point in points}
        else:
            values = {}
            for one in run.searches:
                high = 0.1 + 0.01 * one.point[0] + 0.02 * one.point[1] + (shift or {}).get(run.name, 0.0)
                values[(one.race.start, one.point)] = (high - one.resolution, high)
            found[run] = values
    return found


def test_cell_data_of_the_gate(gate_cell, runs):
    data = gate.cell_data(gate_cell, results_of(runs))
    assert data["icg"] == {"kind": "latch_posedge", "state": "IQ", "inverted": "IQN", "enable": "!HIT", "data_in": "SHUT"}
    assert len(data["leakage"]) == 6 and "ff" not in data
    out = data["outputs"]["CK"]
    assert (out["state_function"], out["function"], out["clock_gate"]) == ("HIT & IQ", None, "out")
    [arc] = out["arcs"]
    assert (arc["related"], arc["type"], arc["sense"]) == ("HIT", "combinational", "positive_unate")
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= set(arc)
    assert data["inputs"]["HIT"]["clock"] and data["inputs"]["HIT"]["clock_gate"] == "clock"
    assert data["inputs"]["SHUT"]["clock_gate"] == "enable" and not data["inputs"]["SHUT"]["clock"]
    kinds = {(group["type"], group["related"]) for pin in data["inputs"].values() for group in pin["constraints"]}
    assert kinds == {("setup_rising", "HIT"), ("hold_rising", "HIT"), ("min_pulse_width", "HIT")}
    whens = {group["when"] for group in data["inputs"]["HIT"]["powers"]}
    assert whens == {"!SHUT&!CK"}


@pytest.mark.parametrize("reverse", [False, True], ids=["given-order", "reversed"])
def test_clock_fall_takes_the_slower_state_in_either_order(gate_cell, runs, reverse):
    results = results_of(runs, slower={("HIT-edge-HIT1SHUT0IQ1", (2, 3)): 4.0})
    if reverse:
        results = dict(reversed(list(results.items())))
    [arc] = gate.cell_data(gate_cell, results)["outputs"]["CK"]["arcs"]
    assert arc["cell_fall"][2][3] == pytest.approx(0.6 * 4.0)
    assert arc["cell_fall"][1][1] == pytest.approx(0.3)
    assert arc["cell_rise"][2][3] == pytest.approx(0.6)


def test_out_energy_is_the_passed_pulse_alone(gate_cell, runs):
    plain = gate.cell_data(gate_cell, results_of(runs))["outputs"]["CK"]["powers"][0]
    costly = gate.cell_data(gate_cell, results_of(runs, costlier={"HIT-edge-HIT1SHUT0IQ1": 5.0}))["outputs"]["CK"]["powers"][0]
    assert costly["fall_power"] == plain["fall_power"]


@pytest.mark.parametrize("shift", [{"setup-SHUT-rise": 0.05}, {"setup-SHUT-fall": 0.05}], ids=["rise-worse", "fall-worse"])
def test_each_enable_edge_keeps_its_own_table(gate_cell, runs, shift):
    data = gate.cell_data(gate_cell, results_of(runs, shift=shift))
    setup = next(group for group in data["inputs"]["SHUT"]["constraints"] if group["type"] == "setup_rising")
    worse, better = ("rise_constraint", "fall_constraint") if "setup-SHUT-rise" in shift else ("fall_constraint", "rise_constraint")
    assert setup[worse][2][1] == pytest.approx(0.19) and setup[better][2][1] == pytest.approx(0.14)


def test_cell_data_without_the_passed_pulse(gate_cell, runs):
    results = results_of(runs)
    del results[named(runs, "HIT-edges")]
    with pytest.raises(CharError, match="needs one run HIT-edges, has 0"):
        gate.cell_data(gate_cell, results)


def test_cell_data_with_no_clock_arc(gate_cell, runs):
    results = {run: values for run, values in results_of(runs).items() if not run.name.startswith("HIT-edge")}
    with pytest.raises(CharError, match="needs one run HIT-edges"):
        gate.cell_data(gate_cell, results)


def test_cell_data_without_leakage(gate_cell, runs):
    results = results_of(runs)
    del results[named(runs, "leakage")]
    with pytest.raises(CharError, match="needs one leakage run, has 0"):
        gate.cell_data(gate_cell, results)


def test_cell_data_with_a_charge_of_the_wrong_sign(gate_cell, runs):
    results = results_of(runs)
    edges = named(runs, "HIT-edges")
    results[edges][(edges.cases[0][0], CAP_POINT)]["c0"] *= -1
    with pytest.raises(CharError, match="HIT takes no charge on edge 0"):
        gate.cell_data(gate_cell, results)


# ----------------------------------------------------------------------------
# Liberty and Verilog forms
# ----------------------------------------------------------------------------

def gate_library(gate_cell, runs, scale=1.0, corner=TT):
    data = gate.cell_data(gate_cell, results_of(runs))
    for pin in data["inputs"].values():
        for group in pin["constraints"]:
            for name in ("rise_constraint", "fall_constraint"):
                group[name] = [[value * scale for value in row] for row in group[name]]
    return liberty.write(corner, [data], "nokit")


def test_liberty_of_the_gate(gate_cell, runs):
    library = liberty.parse(gate_library(gate_cell, runs))
    assert liberty.children(library, "lu_table_template", "constraint_3x3")
    [found] = liberty.children(library, "cell", NAME)
    assert found["attributes"]["clock_gating_integrated_cell"] == "latch_posedge"
    [latch] = liberty.children(found, "latch")
    assert latch["names"] == ["IQ", "IQN"] and latch["attributes"] == {"enable": "!HIT", "data_in": "SHUT"}
    assert not liberty.children(found, "ff")
    pins = {pin["name"]: pin["attributes"] for pin in liberty.children(found, "pin")}
    assert pins["CK"]["clock_gate_out_pin"] == "true" and pins["CK"]["state_function"] == "HIT & IQ"
    assert "function" not in pins["CK"]
    assert pins["HIT"]["clock"] == "true" and pins["HIT"]["clock_gate_clock_pin"] == "true"
    assert pins["SHUT"]["clock_gate_enable_pin"] == "true" and "clock" not in pins["SHUT"]
    [timing] = liberty.children(liberty.children(found, "pin", "CK")[0], "timing")
    assert timing["attributes"]["timing_type"] == "combinational"
    assert timing["attributes"]["timing_sense"] == "positive_unate"


def test_verilog_of_the_gate(tmp_path, gate_cell, runs):
    folder = tmp_path / "cells" / NAME
    folder.mkdir(parents=True)
    (folder / f"{NAME}.v").write_text((CASES / "cells" / SAMPLE / f"{SAMPLE}.v").read_text().replace(SAMPLE, NAME))
    typical, slow = tmp_path / "tt.lib", tmp_path / "ss.lib"
    typical.write_text(gate_library(gate_cell, runs))
    slow.write_text(gate_library(gate_cell, runs, 1.1, SS))
    [path], _ = verilog.write([NAME], typical, [slow], tmp_path / "out", root=tmp_path)
    text = path.read_text()
    assert "(HIT => CK) = (" in text
    assert "$setuphold(posedge HIT, posedge SHUT, " in text and "$setuphold(posedge HIT, negedge SHUT, " in text
    assert "$width(posedge HIT, " in text and "$width(negedge HIT, " in text
    assert f"--root {tmp_path} " in text


def test_verilog_of_a_gate_without_checks(tmp_path, gate_cell, runs):
    data = gate.cell_data(gate_cell, results_of(runs))
    for pin in data["inputs"].values():
        pin["constraints"] = []
    typical = tmp_path / "tt.lib"
    typical.write_text(liberty.write(TT, [data], "nokit"))
    assert verilog.gates(liberty.read(typical)) == {NAME}
    with pytest.raises(CharError, match=f"{NAME} has no timing check"):
        verilog.write([NAME], typical, [typical], tmp_path / "out", root=tmp_path)


# ----------------------------------------------------------------------------
# Enable figures
# ----------------------------------------------------------------------------

CONSTRAINT_GROUP = """library (x) {{
  cell (g) {{
    clock_gating_integrated_cell : "latch_posedge";
    pin (SHUT) {{
      clock_gate_enable_pin : true;
      {groups}
    }}
  }}
}}"""
TABLE = 'index_1 ("0.1, 0.2"); index_2 ("0.1, 0.2"); values ("{a}, 0.5", "0.5, 0.5");'


def group(kind, rise, fall):
    return (f'timing () {{ related_pin : "HIT"; timing_type : {kind}; rise_constraint (c) {{ {TABLE.format(a=rise)} }} '
            f'fall_constraint (c) {{ {TABLE.format(a=fall)} }} }}')


@pytest.mark.parametrize("rise, fall, worse", [
    pytest.param(0.12, 0.08, (0.12, "rise_constraint"), id="rise-worse"),
    pytest.param(0.08, 0.12, (0.12, "fall_constraint"), id="fall-worse"),
    pytest.param(-0.03, -0.01, (-0.01, "fall_constraint"), id="negative"),
])
def test_worse_enable_edge_in_either_order(rise, fall, worse):
    text = CONSTRAINT_GROUP.format(groups=group("setup_rising", rise, fall) + group("hold_rising", fall, rise))
    found = gate.enable_figures(liberty.parse(text), "g")
    assert found["setup_rising"] == worse
    assert found["hold_rising"][0] == worse[0]


@pytest.mark.parametrize("groups, message", [
    pytest.param(group("setup_rising", 0.1, 0.1), "has no hold_rising", id="no-hold"),
    pytest.param(group("setup_rising", 0.1, 0.1) * 2 + group("hold_rising", 0.1, 0.1), "two setup_rising",
                 id="two-setups"),
    pytest.param(group("setup_rising", 0.1, 0.1).replace("fall_constraint", "fall_power") + group("hold_rising", 0.1, 0.1),
                 "no fall_constraint", id="one-edge"),
    pytest.param(group("setup_rising", 0.1, 0.1).replace('"0.5, 0.5"', '"0.5"') + group("hold_rising", 0.1, 0.1),
                 "cannot be read|2 rows for 2 by 2", id="garbled-table"),
])
def test_enable_figures_refused(groups, message):
    with pytest.raises(CharError, match=message):
        gate.enable_figures(liberty.parse(CONSTRAINT_GROUP.format(groups=groups)), "g")


def test_enable_figures_point_outside():
    text = CONSTRAINT_GROUP.format(groups=group("setup_rising", 0.1, 0.1) + group("hold_rising", 0.1, 0.1))
    with pytest.raises(CharError, match="lies outside"):
        gate.enable_figures(liberty.parse(text), "g", (2, 0))


def test_enable_figures_of_a_cell_without_enable():
    text = CONSTRAINT_GROUP.format(groups="").replace("clock_gate_enable_pin : true;", "")
    with pytest.raises(CharError, match="no clock_gate_enable_pin"):
        gate.enable_figures(liberty.parse(text), "g")


# ----------------------------------------------------------------------------
# Runs through a fake ngspice
# ----------------------------------------------------------------------------

def test_fake_edge_run(tmp_path, monkeypatch, kit, runs):
    edges = named(runs, "HIT-edges")
    fake_ngspice(tmp_path, monkeypatch, edge_log(edges))
    found = edges.execute(tmp_path / "run")
    assert len(found) == 49


def test_fake_edge_run_with_the_out_held_wrong(tmp_path, monkeypatch, kit, runs):
    edges = named(runs, "HIT-edges")
    fake_ngspice(tmp_path, monkeypatch, edge_log(edges).replace(f"l0_ck={VDD}", "l0_ck=0.0", 1))
    with pytest.raises(CharError, match="CK at 0 V after edge 0, not settled at 1.2 V"):
        edges.execute(tmp_path / "run")


@pytest.mark.parametrize("name", ["HIT-edges", "leakage", "setup-SHUT-rise", "pulse-HIT-rise"])
def test_garbled_output_fails(tmp_path, monkeypatch, kit, runs, name):
    fake_ngspice(tmp_path, monkeypatch, "%%% garbage %%%\nno values here")
    with pytest.raises(CharError, match="is missing"):
        named(runs, name).execute(tmp_path / "run")


def test_leak_run_reads_every_state(runs):
    leak = named(runs, "leakage")
    text = leak_log_of_gate(leak)
    assert len(leak.read(text, "log")) == 6


def leak_log_of_gate(run):
    lines = [f"{spice.MARK} {run.model.name(state)} ivdd=-3e-10 out_ck={run.model.shown(state)['CK'] * VDD}"
             for state in run.states]
    return "\n".join(lines) + "\n"


def test_characterise_reads_char_toml_under_the_root(tmp_path):
    from garc.char import __main__ as main
    with pytest.raises(CharError, match=f"cannot read {tmp_path / 'cells' / SAMPLE / 'char.toml'}"):
        main.characterise([SAMPLE], [TT], CASES / "cells" / SAMPLE, CASES / "lef", tmp_path, tmp_path, 1, tmp_path)
