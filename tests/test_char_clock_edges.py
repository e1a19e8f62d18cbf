# ============================================================================
# test_char_clock_edges.py : both clock to output edges of flip-flop forms
# ============================================================================

import re

import pytest

from garc.char import CharError, cell, flop, machine, spice, stimulus
from garc.char.arcs import DELAY_AT, SETTLE_TOLERANCE, SLEWS, ramp
from conftest import ROOT, fake_ngspice
from test_char_flop import edge_log, results_of

VDD    = 1.2
TT     = spice.Corner("tt", "tt", VDD, 25)
CASES  = ROOT / "tests" / "cases" / "dff"
SAMPLE = "garc_testdff_1"
DECKS  = ROOT / "tests" / "cases" / "toggle_plan" / "garc_x_1.decks"
SETTLE = SETTLE_TOLERANCE * VDD


def sample():
    folder = CASES / "cells" / SAMPLE
    return cell.load(SAMPLE, folder / f"{SAMPLE}.spice", CASES / "lef" / f"{SAMPLE}.lef", root=CASES)


def made_up(tmp_path, inputs, next_state, clear="!RST_N", functions=None):
    netlist = tmp_path / "garc_x_1.spice"
    outputs = list(functions or {"Q": "IQ"})
    netlist.write_text(f".subckt garc_x_1 {' '.join(inputs + outputs)} VDD VSS\n.ends\n")
    return cell.Cell("garc_x_1", inputs + outputs + ["VDD", "VSS"], inputs, outputs, functions or {"Q": "IQ"},
                     20.0, netlist, cell.Flop("IQ", "IQN", "CK", next_state, clear))


def clock_run(found):
    return next(run for run in flop.plan(found, TT) if run.name == "CK-edges")


def edges_of(run):
    """{output: [(edge index, new level)]} of the run's one start state."""
    found = {}
    for k, out, level in run.switching(run.cases[0][0]):
        found.setdefault(out, []).append((k, level))
    return found


@pytest.fixture
def clock_of_sample():
    return clock_run(sample())


# ----------------------------------------------------------------------------
# Test D flip-flop of tests/cases/dff
# ----------------------------------------------------------------------------

def test_sample_d_flip_flop_gets_both_clock_edges():
    run = clock_run(sample())
    start = run.cases[0][0]
    assert [(out, level) for _, out, level in run.switching(start)] == [("Q", 1), ("Q", 0)]
    assert run.model.name(start) == "CK0D1RST_N1IQ0" and run.switching(start) == [(0, "Q", 1), (3, "Q", 0)]
    assert run.moves == ["CK", "CK", "D", "CK"] and run.edges == 4 and len(run.cases[0][1]) == 49


def test_sample_d_flip_flop_writes_both_clock_edges():
    found = sample()
    runs = flop.plan(found, TT)
    clock = next(arc for arc in flop.cell_data(found, results_of(runs))["outputs"]["Q"]["arcs"]
                 if arc["related"] == "CK")
    assert (clock["type"], clock["sense"]) == ("rising_edge", "non_unate")
    assert {"cell_rise", "rise_transition", "cell_fall", "fall_transition"} <= set(clock)
    assert clock["cell_fall"][2][3] == pytest.approx(0.6)


def test_data_moves_between_the_clock_fall_and_rise(kit):
    run = clock_run(sample())
    deck = run.files()["deck.sp"]
    slew = SLEWS[0]
    starts = run.windows((0, 0))
    middle = starts[2] + ramp(slew) / 2
    falling = stimulus.pwl([(0.0, VDD)] + stimulus.edge(middle, slew, VDD, 0.0))
    assert f"alter @vd[pwl] = [ {falling} ]" in deck
    assert f"meas tran c2 integ i(vd) from={stimulus.seconds(starts[2])}" in deck
    assert f"meas tran d3 trig v(ck) val={DELAY_AT * VDD:g} td={stimulus.seconds(starts[3])} rise=1" in deck
    assert "meas tran d2" not in deck


def test_data_move_gives_no_figure():
    """A D edge of the clock run with a charge and an energy unlike any other leaves D's figures alone."""
    found = sample()
    runs = flop.plan(found, TT)
    plain = flop.cell_data(found, results_of(runs))["inputs"]["D"]
    results = results_of(runs)
    clock = next(run for run in runs if run.name == "CK-edges")
    for values in results[clock].values():
        values["c2"] *= -40.0
        values["e2"] *= 40.0
    assert flop.cell_data(found, results)["inputs"]["D"] == plain


def test_sample_clock_run_through_a_fake_ngspice(tmp_path, monkeypatch, kit):
    run = clock_run(sample())
    fake_ngspice(tmp_path, monkeypatch, edge_log(run))
    found = run.execute(tmp_path / "run")
    assert len(found) == 49
    assert found[(run.cases[0][0], (2, 3))]["d3"] == pytest.approx(6e-10)


@pytest.mark.parametrize("level, message", [
    pytest.param(f"{VDD - 1.02 * SETTLE:.6g}", "Q at 1.176 V after edge 2, not settled at 1.2 V", id="level-just-past"),
    pytest.param("0",  "Q at 0 V after edge 2, not settled at 1.2 V", id="q-falls-on-the-data-edge"),
    pytest.param(None, "point 0:1,1 lacks l2_q",                      id="missing-level"),
    pytest.param("x",  "l2_q of point 0:1,1 is not a number",         id="garbled-level"),
])
def test_clock_run_refuses_a_data_window_that_moves_q(clock_of_sample, level, message):
    with pytest.raises(CharError, match=message):
        clock_of_sample.read(edge_log(clock_of_sample, {"0:1,1": {"l2_q": level}}), "log")


def test_clock_run_takes_a_data_window_just_inside(clock_of_sample):
    assert clock_of_sample.read(edge_log(clock_of_sample, {"0:1,1": {"l2_q": f"{VDD - 0.98 * SETTLE:.6g}"}}), "log")


@pytest.mark.ngspice
def test_sample_clock_run_in_ngspice(tmp_path):
    """Two grid points of the clock run on the schematic: Q rises, stands through the D edge, and falls."""
    found, run = sample(), clock_run(sample())
    start = run.cases[0][0]
    run = flop.EdgeRun(found, TT, run.name, "CK", run.edges, [(start, [(0, 0), (6, 6)])], stimulus.ACCURATE, run.moves)
    values = run.execute(tmp_path / "run")
    for point in ((0, 0), (6, 6)):
        assert 0 < values[(start, point)]["d0"] < 2e-9 and 0 < values[(start, point)]["d3"] < 2e-9
        assert values[(start, point)]["s3"] > 0


# ----------------------------------------------------------------------------
# Made-up forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("inputs, next_state, clear, moves, start", [
    pytest.param(["CK", "D", "RST_N"], "D", "!RST_N", ["CK", "CK", "D", "CK"], "CK0D1RST_N1IQ0", id="d"),
    pytest.param(["CK", "D", "RST_N"], "!D", "!RST_N", ["CK", "CK", "D", "CK"], "CK0D0RST_N1IQ0", id="inverted-d"),
    pytest.param(["CK", "D", "RST_N"], "IQN", "!RST_N", ["CK", "CK", "CK"], "CK0D0RST_N1IQ0", id="plain-toggle"),
    pytest.param(["CK", "D", "EN", "RST_N"], "D & EN | IQ & !EN", "!RST_N", ["CK", "CK", "D", "CK"],
                 "CK0D1EN1RST_N1IQ0", id="enable"),
    pytest.param(["CK", "A", "B", "RST_N"], "A & B | IQ & (A | B)", "!RST_N", ["CK", "CK", "A", "B", "CK"],
                 "CK0A1B1RST_N1IQ0", id="two-data-moves"),
    pytest.param(["CK", "D", "RST_N", "CLR"], "D", "!RST_N | CLR", ["CK", "CK", "D", "CK"],
                 "CK0D1RST_N1CLR0IQ0", id="two-clear-pins"),
])
def test_forms_get_both_clock_edges(tmp_path, inputs, next_state, clear, moves, start):
    run = clock_run(made_up(tmp_path, inputs, next_state, clear))
    first = run.cases[0][0]
    assert run.moves == moves and run.model.name(first) == start
    assert edges_of(run) == {"Q": [(0, 1), (len(moves) - 1, 0)]}
    assert not any(run.model.cleared(state[0]) for state in run.states[first])


@pytest.mark.parametrize("clear, start, moves", [
    pytest.param("!D & E", "CK0D1E0IQ0", ["CK", "CK", "D", "CK"],      id="from-e-low"),
    pytest.param("!D & !E", "CK0D1E1IQ0", ["CK", "CK", "D", "CK"],     id="from-e-high"),
    pytest.param("!D & E & F", "CK0D1E0F0IQ0", ["CK", "CK", "D", "CK"], id="from-both-low"),
])
def test_setting_moves_keep_the_clear_released(tmp_path, clear, start, moves):
    """With D low the clear follows the other data pins, so D falls only from a start that holds it released.

    The constraint planner refuses a clear that reads a pin of next_state, so the clock run is planned alone."""
    inputs = ["CK", "D", "E", "F"] if "F" in clear else ["CK", "D", "E"]
    model = machine.Machine(made_up(tmp_path, inputs, "D", clear))
    first, found = flop.clock_moves(model, sorted(model.reachable()))
    assert model.name(first) == start and found == moves
    walked = [model.moves(first, found[:k]) for k in range(len(found) + 1)]
    assert [state[1] for state in walked] == [0, 1, 1, 1, 0]
    assert not any(model.cleared(state[0]) for state in walked)


def test_setting_moves_around_the_clear(tmp_path):
    """From a start with E high, D can fall only after E has fallen."""
    model = machine.Machine(made_up(tmp_path, ["CK", "D", "E"], "D", "!D & E"))
    after = model.moves(((0, 1, 1), 0), ["CK", "CK"])
    assert flop.settings(model, after) == ["E", "D"]


def test_outputs_of_both_senses(tmp_path):
    found = made_up(tmp_path, ["CK", "D", "RST_N"], "D", functions={"Q": "IQ", "QN": "IQN"})
    run = clock_run(found)
    assert run.model.name(run.cases[0][0]) == "CK0D1RST_N1IQ0"
    assert edges_of(run) == {"Q": [(0, 1), (3, 0)], "QN": [(0, 0), (3, 1)]}


def test_output_of_the_inverse_starts_low(tmp_path):
    run = clock_run(made_up(tmp_path, ["CK", "D", "RST_N"], "D", functions={"QN": "IQN"}))
    assert run.model.name(run.cases[0][0]) == "CK0D0RST_N1IQ1"
    assert edges_of(run) == {"QN": [(0, 1), (3, 0)]}


@pytest.mark.parametrize("functions, clear, start", [
    pytest.param({"Q": "IQ", "QN": "IQN"}, "!RST_N", "CK0D1RST_N1IQ0", id="stores-0-first"),
    pytest.param({"QN": "IQN"},            "!RST_N", "CK0D0RST_N1IQ1", id="outputs-low-first"),
    pytest.param({"Q": "IQ"},              "!RST_N | !D & !EN", "CK0D1EN1RST_N1IQ0", id="fewest-edges-first"),
])
@pytest.mark.parametrize("reverse", [False, True], ids=["sorted", "reversed"])
def test_clock_run_choice_does_not_depend_on_the_order_of_states(tmp_path, functions, clear, start, reverse):
    found = made_up(tmp_path, ["CK", "D", "EN", "RST_N"] if "EN" in clear else ["CK", "D", "RST_N"], "D", clear,
                    functions)
    model = machine.Machine(found)
    first, moves = flop.clock_moves(model, sorted(model.reachable(), reverse=reverse))
    assert model.name(first) == start and len(moves) == 4


@pytest.mark.parametrize("next_state", [
    pytest.param("IQ",     id="holds"),
    pytest.param("0",      id="constant-low"),
    pytest.param("1",      id="constant-high"),
    pytest.param("D | IQ", id="sets-only"),
    pytest.param("D & IQ", id="resets-only"),
    pytest.param("D ^ D",  id="low-through-data"),
])
def test_forms_without_both_edges_are_refused(tmp_path, next_state):
    message = f"make next_state '{next_state}' turn the stored level over and back, so CK cannot switch Q both ways"
    with pytest.raises(CharError, match=re.escape(message)):
        flop.plan(made_up(tmp_path, ["CK", "D", "RST_N"], next_state), TT)


def test_setting_that_needs_the_clear_is_refused(tmp_path):
    """D can fall only by way of the clear, which takes the stored level down without the clock."""
    with pytest.raises(CharError, match="turn the stored level over and back"):
        flop.plan(made_up(tmp_path, ["CK", "D", "RST_N"], "D", "!RST_N | !D"), TT)


def test_output_that_does_not_follow_the_state_is_refused(tmp_path):
    found = made_up(tmp_path, ["CK", "D", "RST_N"], "D", functions={"Q": "IQ", "Z": "IQ & IQN"})
    with pytest.raises(CharError, match="Z does not follow the stored level, so CK cannot switch it both ways"):
        flop.plan(found, TT)


# ----------------------------------------------------------------------------
# Edge runs with setting moves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edges, moves, message", [
    pytest.param(3, ["CK", "CK"],      "are not 3 edges that include CK", id="too-few-moves"),
    pytest.param(2, ["D", "D"],        "are not 2 edges that include CK", id="without-the-pin"),
    pytest.param(2, ["RST_N", "CK"],   "edge 0 of RST_N from CK0D1RST_N1IQ1 switches Q, and only edges of CK may",
                 id="setting-move-switches"),
])
def test_edge_run_refuses_moves(tmp_path, edges, moves, message):
    found = made_up(tmp_path, ["CK", "D", "RST_N"], "D")
    with pytest.raises(CharError, match=message):
        flop.EdgeRun(found, TT, "x", "CK", edges, [(((0, 1, 1), 1), [(0, 0)])], moves=moves)


# ----------------------------------------------------------------------------
# Toggle form of garc_cntbit_1
# ----------------------------------------------------------------------------

def test_toggle_plans_the_runs_it_had(tmp_path, kit):
    """Every edge and leakage deck of the IQ ^ T form at tt, as the planner wrote them before setting moves."""
    found = made_up(tmp_path, ["CK", "T", "RST_N"], "IQ ^ T")
    written = []
    for run in [run for run in flop.plan(found, TT) if run.kind != "search"]:
        for name, text in sorted(run.files().items()):
            written.append(f"==== tt {run.name} {name}\n{text.replace(str(kit), 'nokit')}")
    stored = DECKS.read_text()
    assert "".join(written) == stored[stored.index("==== "):]


def test_toggle_clock_run_has_no_setting_move(tmp_path):
    run = clock_run(made_up(tmp_path, ["CK", "T", "RST_N"], "IQ ^ T"))
    assert run.moves == ["CK"] * 3 and run.model.name(run.cases[0][0]) == "CK0T1RST_N1IQ0"
    assert edges_of(run) == {"Q": [(0, 1), (2, 0)]}
