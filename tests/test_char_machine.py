# ============================================================================
# test_char_machine.py : states, moves and paths of a flip-flop
# ============================================================================

import pytest

from garc.char import CharError, cell, machine

INPUTS = ["CK", "T", "RST_N"]


def flop_cell(next_state="IQ ^ T", clear="!RST_N", functions=None):
    flop = cell.Flop("IQ", "IQN", "CK", next_state, clear)
    return cell.Cell("garc_x_1", INPUTS + ["Q", "VDD", "VSS"], INPUTS, ["Q"], functions or {"Q": "IQ"}, 1.0,
                     "garc_x_1.spice", flop)


@pytest.fixture
def model():
    return machine.Machine(flop_cell())


def state(ck, t, rst_n, level):
    return (ck, t, rst_n), level


@pytest.mark.parametrize("start, pin, after", [
    pytest.param(state(0, 1, 1, 0), "CK",    state(1, 1, 1, 1), id="clock-toggles"),
    pytest.param(state(0, 1, 1, 1), "CK",    state(1, 1, 1, 0), id="clock-toggles-back"),
    pytest.param(state(0, 0, 1, 1), "CK",    state(1, 0, 1, 1), id="clock-holds"),
    pytest.param(state(1, 1, 1, 1), "CK",    state(0, 1, 1, 1), id="falling-clock"),
    pytest.param(state(0, 0, 1, 1), "T",     state(0, 1, 1, 1), id="data-moves-alone"),
    pytest.param(state(1, 1, 1, 1), "RST_N", state(1, 1, 0, 0), id="clear"),
    pytest.param(state(0, 1, 0, 0), "CK",    state(1, 1, 0, 0), id="clock-while-cleared"),
    pytest.param(state(0, 1, 0, 0), "RST_N", state(0, 1, 1, 0), id="release"),
])
def test_moves(model, start, pin, after):
    assert model.move(start, pin) == after


def test_reachable_states(model):
    found = model.reachable()
    assert len(found) == 12
    assert all(level == 0 for (vector, level) in found if vector[2] == 0)
    assert found[state(1, 1, 1, 1)][0][2] == 0


def test_paths_start_where_the_clear_holds(model):
    assert model.starts() == [state(0, 0, 0, 0), state(0, 1, 0, 0), state(1, 0, 0, 0), state(1, 1, 0, 0)]
    path = model.path(state(0, 0, 1, 1))
    assert path[0][2] == 0 and path[-1] == (0, 0, 1)
    assert all(sum(a != b for a, b in zip(first, second)) == 1 for first, second in zip(path, path[1:]))
    walked = (path[0], 0)
    for first, second in zip(path, path[1:]):
        walked = model.move(walked, INPUTS[[a != b for a, b in zip(first, second)].index(True)])
    assert walked == state(0, 0, 1, 1)


def test_names_and_conditions(model):
    assert model.name(state(1, 0, 1, 1)) == "CK1T0RST_N1IQ1"
    assert model.condition(state(1, 0, 1, 1)) == "CK&!T&RST_N&Q"
    assert model.shown(state(1, 0, 1, 1)) == {"Q": 1}


def test_inverted_output():
    model = machine.Machine(flop_cell(functions={"Q": "IQN"}))
    assert model.shown(state(0, 0, 0, 0)) == {"Q": 1}


def test_unreachable_state(model):
    with pytest.raises(CharError, match="state CK0T0RST_N0IQ1 cannot be reached"):
        model.path(state(0, 0, 0, 1))


def test_clear_that_never_holds():
    with pytest.raises(CharError, match="no input vector holds the clear active"):
        machine.Machine(flop_cell(clear="RST_N & !RST_N")).starts()


def test_combinational_cell():
    plain = cell.Cell("garc_x_1", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], {"Y": "A"}, 1.0, "garc_x_1.spice")
    with pytest.raises(CharError, match="has no \\[ff\\]"):
        machine.Machine(plain)


# ----------------------------------------------------------------------------
# Paths of a counting flip-flop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, pin, history, written", [
    pytest.param(state(0, 1, 1, 0), "CK",    None,    "clock", id="clock-turns-over"),
    pytest.param(state(0, 0, 1, 1), "CK",    "clock", None,    id="clock-holds"),
    pytest.param(state(1, 1, 1, 1), "CK",    "clock", "clock", id="falling-clock-keeps"),
    pytest.param(state(0, 1, 1, 1), "T",     "clock", "clock", id="data-keeps"),
    pytest.param(state(1, 1, 1, 1), "RST_N", "clock", "clear", id="clear-after-count"),
    pytest.param(state(1, 1, 1, 0), "RST_N", None,    None,    id="clear-without-count"),
    pytest.param(state(0, 1, 0, 0), "CK",    "clear", "clear", id="clock-while-cleared"),
    pytest.param(state(0, 1, 0, 0), "RST_N", "clear", None,    id="release"),
])
def test_how_the_level_was_written(model, before, pin, history, written):
    assert model.written(before, pin, model.move(before, pin), history) == written


def moves_of(path):
    return [INPUTS[[a != b for a, b in zip(first, second)].index(True)] for first, second in zip(path, path[1:])]


def test_counting_path_ends_on_the_toggling_edge(model):
    found = model.counting()
    path = found[state(1, 1, 1, 0)]
    assert moves_of(path)[-3:] == ["CK", "CK", "CK"]
    assert model.follow(path) == (state(1, 1, 1, 0), "clock")
    assert model.follow(model.path(state(1, 1, 1, 0))) == (state(1, 1, 1, 0), None)


def test_counting_path_of_a_cleared_state_counts_first(model):
    path = model.counting()[state(0, 1, 0, 0)]
    assert moves_of(path)[-1] == "RST_N"
    assert "CK" in moves_of(path)
    assert model.follow(path) == (state(0, 1, 0, 0), "clear")


def test_no_second_path_where_the_shortest_counts(model):
    found = model.counting()
    assert len(found) == 8
    assert all(level == 0 for _, level in found)
    assert model.follow(model.path(state(1, 1, 1, 1)))[1] == "clock"


def test_counting_paths_of_a_d_flip_flop():
    model = machine.Machine(cell.Cell("garc_x_1", ["CK", "D", "RST_N", "Q", "VDD", "VSS"], ["CK", "D", "RST_N"],
                                      ["Q"], {"Q": "IQ"}, 1.0, "garc_x_1.spice",
                                      cell.Flop("IQ", "IQN", "CK", "D", "!RST_N")))
    path = model.counting()[((1, 0, 1), 0)]
    assert model.follow(path) == (((1, 0, 1), 0), "clock")
    assert moves_of(path)[-1] == "CK"


def test_clock_gate_has_no_counting_path():
    gate = cell.Cell("garc_x_1", ["HIT", "SHUT", "CK", "VDD", "VSS"], ["HIT", "SHUT"], ["CK"], {"CK": "HIT & IQ"},
                     1.0, "garc_x_1.spice", gate=cell.Gate("latch_posedge", "IQ", "IQN", "HIT", "SHUT", "CK"))
    assert machine.Machine(gate).counting() == {}


@pytest.mark.parametrize("path, message", [
    pytest.param([(0, 1, 0), (1, 0, 0)],   "moves 2 inputs at once",   id="two-moves"),
    pytest.param([(0, 1, 0), (0, 1, 0)],   "moves 0 inputs at once",   id="no-move"),
    pytest.param([(0, 1, 1), (1, 1, 1)],   "starts from no power-up",  id="not-from-power-up"),
])
def test_path_refused(model, path, message):
    with pytest.raises(CharError, match=message):
        model.follow(path)
