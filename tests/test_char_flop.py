# ============================================================================
# test_char_flop.py : runs, readers and Liberty content of a flip-flop slice
# ============================================================================

import pytest

from garc.char import CharError, cell, flop, search, spice, stimulus

from garc.char import arcs
from garc.char.arcs import CAP_POINT, LOADS, SETTLE_TOLERANCE, SLEWS
from conftest import fake_ngspice

VDD    = 1.2
TT     = spice.Corner("tt", "tt", VDD, 25)
INPUTS = ["CK", "T", "RST_N"]


def toggle(tmp_path):
    netlist = tmp_path / "garc_x_1.spice"
    netlist.write_text(".subckt garc_x_1 CK T RST_N Q VDD VSS\n.ends\n")
    return cell.Cell("garc_x_1", INPUTS + ["Q", "VDD", "VSS"], INPUTS, ["Q"], {"Q": "IQ"}, 56.2464, netlist,
                     cell.Flop("IQ", "IQN", "CK", "IQ ^ T", "!RST_N"))


@pytest.fixture
def slice_cell(tmp_path):
    return toggle(tmp_path)


@pytest.fixture
def runs(slice_cell):
    return flop.plan(slice_cell, TT)


def named(runs, name):
    return next(run for run in runs if run.name == name)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan(runs):
    assert [run.name for run in runs] == [
        "leakage", "CK-edges",
        "RST_N-clear-CK0T0RST_N1IQ1", "RST_N-clear-CK0T1RST_N1IQ1",
        "RST_N-clear-CK1T0RST_N1IQ1", "RST_N-clear-CK1T1RST_N1IQ1",
        "CK-pulses", "T-pulses", "RST_N-pulses",
        "setup-T-rise", "setup-T-fall", "hold-T-rise", "hold-T-fall",
        "recovery-RST_N-rise", "removal-RST_N-rise", "pulse-RST_N-fall", "pulse-CK-rise", "pulse-CK-fall"]
    clock = named(runs, "CK-edges")
    assert clock.cases[0][0] == ((0, 1, 1), 0) and clock.edges == 3 and len(clock.cases[0][1]) == 49
    assert clock.switching(clock.cases[0][0]) == [(0, "Q", 1), (2, "Q", 0)]
    assert [len(points) for _, points in named(runs, "T-pulses").cases] == [7] * 6


def test_windows_grow_with_slew_and_load(runs):
    clock = named(runs, "CK-edges")
    sharp, slow = clock.windows((0, 0)), clock.windows((6, 6))
    assert sharp[0] == slow[0] == stimulus.LEAD
    assert slow[1] - slow[0] > sharp[1] - sharp[0]


def test_flop_window_outlasts_a_gate_window(runs):
    clock = named(runs, "CK-edges")
    sharp = clock.windows((0, 0))
    gate = arcs.ramp(SLEWS[0]) + arcs.hold(LOADS[0])
    assert sharp[1] - sharp[0] == pytest.approx(gate + flop.FLOP_SETTLE)
    assert flop.FLOP_SETTLE >= 0.5


# ----------------------------------------------------------------------------
# Edge runs
# ----------------------------------------------------------------------------

def edge_values(run, state, point, k_changes=None):
    """Values of one point: settled levels, positive slews and delays, the pin's charge with its sign."""
    model = run.model
    values = {}
    for k in range(run.edges):
        after = run.states[state][k + 1]
        rising = after[0][model.inputs.index(run.moves[k])] == 1
        values[f"e{k}"] = -2e-14 / VDD
        values[f"c{k}"] = (-1 if rising else 1) * 0.003e-12 * VDD
        values[f"l{k}_q"] = model.shown(after)["Q"] * VDD
    for k, _, _ in run.switching(state):
        values[f"d{k}"] = 1e-10 * (1 + point[0] + point[1])
        values[f"s{k}"] = 5e-11
    values.update(k_changes or {})
    return values


def edge_log(run, changes=None, dropped=()):
    lines = []
    for at, (state, points) in enumerate(run.cases):
        for point in points:
            key = run.key(at, point)
            if key in dropped:
                continue
            values = edge_values(run, state, point, (changes or {}).get(key))
            lines.append(f"{spice.MARK} {key} " + " ".join(f"{name}={value}" for name, value in values.items()
                                                            if value is not None))
    return "\n".join(lines) + "\n"


def test_edge_run_reads_every_point(runs):
    clock = named(runs, "CK-edges")
    found = clock.read(edge_log(clock), "log")
    assert len(found) == 49
    assert found[(clock.cases[0][0], (2, 3))]["d2"] == pytest.approx(6e-10)


SETTLE = SETTLE_TOLERANCE * VDD


@pytest.mark.parametrize("changes, dropped, message", [
    pytest.param({"0:1,1": {"l0_q": f"{VDD - 1.02 * SETTLE:.6g}"}}, (), "Q at 1.176 V after edge 0, not settled at 1.2 V",
                 id="level-just-past"),
    pytest.param({"0:1,1": {"s2": "0"}},      (),        "s2 = 0 s is not positive",       id="zero-slew"),
    pytest.param({"0:1,1": {"d0": None}},     (),        "point 0:1,1 lacks d0",           id="missing-measurement"),
    pytest.param({"0:1,1": {"e1": "nan"}},    (),        "e1 of point 0:1,1 is not a number", id="garbled-value"),
    pytest.param({},                          ("0:6,6",), "point 0:6,6 is missing",         id="missing-point"),
])
def test_edge_run_refused(runs, changes, dropped, message):
    clock = named(runs, "CK-edges")
    with pytest.raises(CharError, match=message):
        clock.read(edge_log(clock, changes, dropped), "log")


def test_edge_run_level_just_inside(runs):
    clock = named(runs, "CK-edges")
    assert clock.read(edge_log(clock, {"0:1,1": {"l0_q": f"{VDD - 0.98 * SETTLE:.6g}"}}), "log")


def test_edge_run_stray_point(runs):
    clock = named(runs, "CK-edges")
    with pytest.raises(CharError, match="point 3:0,0 belongs to no case"):
        clock.read(edge_log(clock) + f"{spice.MARK} 3:0,0 e0=1\n", "log")


def test_edge_run_of_garbage(runs):
    with pytest.raises(CharError, match="point 0:0,0 is missing"):
        named(runs, "CK-edges").read("%%% garbage %%%\n", "log")


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def leak_log(run, changes=None, dropped=()):
    lines = []
    for state in run.states:
        key = run.model.name(state)
        if key in dropped:
            continue
        values = {"ivdd": -3e-10, "out_q": run.model.shown(state)["Q"] * VDD, **(changes or {}).get(key, {})}
        lines.append(f"{spice.MARK} {key} " + " ".join(f"{name}={value}" for name, value in values.items()
                                                        if value is not None))
    return "\n".join(lines) + "\n"


def test_leak_run_reads_every_state(runs):
    leak = named(runs, "leakage")
    found = leak.read(leak_log(leak), "log")
    assert len(found) == 12 and set(found.values()) == {-3e-10}


@pytest.mark.parametrize("changes, dropped, message", [
    pytest.param({"CK1T1RST_N1IQ1": {"out_q": f"{VDD - 1.02 * SETTLE:.6g}"}}, (), "where the state gives 1.2 V",
                 id="level-just-past"),
    pytest.param({"CK1T1RST_N1IQ1": {"out_q": None}}, (), "lacks out_q",                   id="missing-level"),
    pytest.param({}, ("CK0T0RST_N0IQ0",),                 "leakage of state CK0T0RST_N0IQ0 is missing", id="missing-state"),
])
def test_leak_run_refused(runs, changes, dropped, message):
    leak = named(runs, "leakage")
    with pytest.raises(CharError, match=message):
        leak.read(leak_log(leak, changes, dropped), "log")


def test_leak_run_level_just_inside(runs):
    leak = named(runs, "leakage")
    assert leak.read(leak_log(leak, {"CK1T1RST_N1IQ1": {"out_q": f"{VDD - 0.98 * SETTLE:.6g}"}}), "log")


def test_leak_run_stray_state(runs):
    leak = named(runs, "leakage")
    with pytest.raises(CharError, match="state CK2 is no state"):
        leak.read(leak_log(leak) + f"{spice.MARK} CK2 ivdd=-1e-10 out_q=0\n", "log")


# ----------------------------------------------------------------------------
# Liberty content
# ----------------------------------------------------------------------------

def results_of(runs, clear_slowdown=None, constraint_shift=None):
    """Made-up results of every run: one clear state slower in chosen entries, one start state later."""
    found = {}
    for run in runs:
        if run.kind == "leak":
            found[run] = {state: -3e-10 for state in run.states}
        elif run.kind == "edges":
            values = {}
            for state, points in run.cases:
                for point in points:
                    entry = edge_values(run, state, point)
                    factor = (clear_slowdown or {}).get((run.name, point))
                    if factor:
                        entry["d0"] *= factor
                    values[(state, point)] = entry
            found[run] = values
        else:
            values = {}
            for one in run.searches:
                high = 0.1 + 0.01 * one.point[0] + (constraint_shift or {}).get(one.race.name, 0.0)
                values[(one.race.origin, one.point)] = (high - one.resolution, high)
            found[run] = values
    return found


def test_cell_data_of_the_toggle(slice_cell, runs):
    data = flop.cell_data(slice_cell, results_of(runs))
    assert data["ff"] == {"state": "IQ", "inverted": "IQN", "clocked_on": "CK", "next_state": "IQ ^ T", "clear": "!RST_N"}
    assert len(data["leakage"]) == 12 and data["leakage"][0][0] == "!CK&!T&!RST_N&!Q"
    assert data["cell_leakage"] == pytest.approx(3e-10 * VDD * 1e12)

    timing = {arc["related"]: arc for arc in data["outputs"]["Q"]["arcs"]}
    assert (timing["CK"]["type"], timing["CK"]["sense"]) == ("rising_edge", "non_unate")
    assert (timing["RST_N"]["type"], timing["RST_N"]["sense"]) == ("clear", "positive_unate")
    assert "cell_rise" not in timing["RST_N"] and len(timing["RST_N"]["cell_fall"]) == 7
    powers = {power["related"]: power for power in data["outputs"]["Q"]["powers"]}
    assert set(powers["CK"]) >= {"rise_power", "fall_power"} and "rise_power" not in powers["RST_N"]

    clock = data["inputs"]["CK"]
    assert clock["clock"] and not data["inputs"]["T"]["clock"]
    assert clock["capacitance"] == pytest.approx(0.003)
    kinds = {(group["type"], group["related"]): group for pin in data["inputs"].values() for group in pin["constraints"]}
    assert set(kinds) == {("setup_rising", "CK"), ("hold_rising", "CK"), ("recovery_rising", "CK"),
                          ("removal_rising", "CK"), ("min_pulse_width", "RST_N"), ("min_pulse_width", "CK")}
    assert len(kinds[("setup_rising", "CK")]["rise_constraint"]) == 3
    assert len(kinds[("min_pulse_width", "CK")]["fall_constraint"]) == 1
    assert "fall_constraint" not in kinds[("recovery_rising", "CK")]

    whens = [group["when"] for group in clock["powers"]]
    assert "T&RST_N&!Q" in whens and "!T&RST_N&Q" in whens
    toggling = next(group for group in clock["powers"] if group["when"] == "T&RST_N&!Q")
    assert "rise_power" not in toggling and len(toggling["fall_power"]) == len(SLEWS)


@pytest.mark.parametrize("reverse", [False, True], ids=["given-order", "reversed"])
def test_clear_delay_takes_the_slowest_state_entry_by_entry(slice_cell, runs, reverse):
    slow = {("RST_N-clear-CK0T1RST_N1IQ1", (1, 1)): 3.0, ("RST_N-clear-CK1T0RST_N1IQ1", (4, 2)): 2.0}
    results = results_of(runs, slow)
    if reverse:
        results = dict(reversed(list(results.items())))
    clear = next(arc for arc in flop.cell_data(slice_cell, results)["outputs"]["Q"]["arcs"] if arc["related"] == "RST_N")
    assert clear["cell_fall"][1][1] == pytest.approx(0.3 * 3.0)
    assert clear["cell_fall"][4][2] == pytest.approx(0.7 * 2.0)
    assert clear["cell_fall"][0][0] == pytest.approx(0.1)


@pytest.mark.parametrize("shift", [{"CK0T0RST_N1IQ1": 0.05}, {"CK0T0RST_N1IQ0": 0.05}, {"CK0T0RST_N1IQ0_counted": 0.05},
                                   {"CK0T0RST_N1IQ0": 0.05, "CK0T0RST_N1IQ0_counted": 0.04},
                                   {"CK0T0RST_N1IQ0": 0.04, "CK0T0RST_N1IQ0_counted": 0.05}],
                         ids=["second-state", "first-state", "counted-start", "reset-start-later", "counted-start-later"])
def test_constraint_takes_the_worse_state(slice_cell, runs, shift):
    data = flop.cell_data(slice_cell, results_of(runs, constraint_shift=shift))
    setup = next(group for group in data["inputs"]["T"]["constraints"] if group["type"] == "setup_rising")
    assert setup["rise_constraint"][2][1] == pytest.approx(0.12 + 0.05)


def test_cell_data_without_leakage(slice_cell, runs):
    results = results_of(runs)
    del results[named(runs, "leakage")]
    with pytest.raises(CharError, match="needs one leakage run, has 0"):
        flop.cell_data(slice_cell, results)


def test_cell_data_with_a_state_that_draws_nothing(slice_cell, runs):
    results = results_of(runs)
    leak = named(runs, "leakage")
    results[leak][leak.states[0]] = 0.0
    with pytest.raises(CharError, match="draws no current"):
        flop.cell_data(slice_cell, results)


def test_cell_data_with_a_charge_of_the_wrong_sign(slice_cell, runs):
    results = results_of(runs)
    clock = named(runs, "CK-edges")
    results[clock][(clock.cases[0][0], CAP_POINT)]["c0"] *= -1
    with pytest.raises(CharError, match="CK takes no charge on edge 0"):
        flop.cell_data(slice_cell, results)


def test_load_energy_comes_off_the_rising_output(runs):
    clock = named(runs, "CK-edges")
    state = clock.cases[0][0]
    leakage = {found: 0.0 for found in named(runs, "leakage").states}
    values = edge_values(clock, state, (0, 3))
    rise = flop.edge_energy(clock, state, (0, 3), values, 0, leakage)
    fall = flop.edge_energy(clock, state, (0, 3), values, 2, leakage)
    assert fall - rise == pytest.approx(LOADS[3] * 1e-12 * VDD * VDD)


# ----------------------------------------------------------------------------
# Waveforms and stored states
# ----------------------------------------------------------------------------

def test_pwl_refuses_times_that_do_not_rise():
    with pytest.raises(CharError, match="do not rise"):
        stimulus.pwl([(0.0, 0.0), (1.0, 0.0), (1.0, 1.2)])


def test_path_points(runs):
    clock = named(runs, "CK-edges")
    path = clock.model.path(((1, 1, 1), 1))
    points = stimulus.path_points(clock.model, path, "CK", VDD)
    assert points[0] == (0.0, 0.0)
    assert len(points) == 1 + 2 * sum(first[0] != second[0] for first, second in zip(path, path[1:]))


def test_netlist_copy_spells_hash(tmp_path, slice_cell):
    slice_cell.netlist.write_text(".subckt garc_x_1 CK T RST_N Q VDD VSS\nX0 a_1# CK VSS VSS sg13_lv_nmos\n.ends\n")
    copy = stimulus.netlist(slice_cell, tmp_path / "run")
    assert "a_1_h" in copy.read_text() and "#" not in copy.read_text()


def test_netlist_copy_refuses_a_clash(tmp_path, slice_cell):
    slice_cell.netlist.write_text(".subckt garc_x_1 CK T RST_N Q VDD VSS\nX0 a# CK a_h VSS sg13_lv_nmos\n.ends\n")
    with pytest.raises(CharError, match="node a_h exists already"):
        stimulus.netlist(slice_cell, tmp_path / "run")


def test_missing_netlist(tmp_path, slice_cell):
    slice_cell.netlist.unlink()
    with pytest.raises(CharError, match="cannot read netlist"):
        stimulus.netlist(slice_cell, tmp_path / "run")


# ----------------------------------------------------------------------------
# Runs through a fake ngspice
# ----------------------------------------------------------------------------



def test_fake_edge_run(tmp_path, monkeypatch, kit, runs):
    clock = named(runs, "CK-edges")
    fake_ngspice(tmp_path, monkeypatch, edge_log(clock))
    found = clock.execute(tmp_path / "run")
    assert len(found) == 49
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == \
        [".spiceinit", "cell.spice", "deck.sp", "ngspice.log", "state0.sp"]


@pytest.mark.parametrize("name", ["CK-edges", "leakage", "setup-T-rise"])
def test_garbled_output_fails(tmp_path, monkeypatch, kit, runs, name):
    fake_ngspice(tmp_path, monkeypatch, "%%% garbage %%%\nno values here")
    with pytest.raises(CharError, match="is missing"):
        named(runs, name).execute(tmp_path / "run")


def test_failed_far_measure_fails(tmp_path, monkeypatch, kit, runs):
    fake_ngspice(tmp_path, monkeypatch, "meas tran qcross when v(q)=0.6 cross=last failed!")
    with pytest.raises(CharError, match="measure qcross failed"):
        named(runs, "setup-T-rise").execute(tmp_path / "run")


def test_error_on_clean_exit_fails(tmp_path, monkeypatch, kit, runs):
    clock = named(runs, "CK-edges")
    fake_ngspice(tmp_path, monkeypatch, edge_log(clock) + "Error: unknown model type sg13_lv_nmos")
    with pytest.raises(CharError, match="ngspice: Error: unknown model type"):
        clock.execute(tmp_path / "run")


# ----------------------------------------------------------------------------
# Leakage operating points from stored voltages
# ----------------------------------------------------------------------------

def test_stored_voltages_become_nodesets(tmp_path):
    path = tmp_path / "state0.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(q) = 1.2\n.ic v(xdut.s) = 0\n")
    assert flop.nodeset(path) == ".nodeset v(q) = 1.2\n.nodeset v(xdut.s) = 0\n"


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "is missing", id="missing"),
    pytest.param("* no voltages\n", "holds no node voltages", id="empty"),
])
def test_stored_voltages_missing_or_empty_fail(tmp_path, text, message):
    path = tmp_path / "state0.ic"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=message):
        flop.nodeset(path)


def test_leak_operating_points_start_from_nodesets(tmp_path, runs):
    leak = named(runs, "leakage")
    for at in range(len(leak.states)):
        (tmp_path / f"state{at}.ic").write_text(".ic v(q) = 0\n")
    files = leak.op_files(tmp_path)
    deck = files.pop("deck.sp")
    assert deck.count("\nop\n") == len(leak.states) == 12
    assert '.include "state0.ns"' in files["op0.sp"] and ".ic" not in files["state0.ns"]
    assert "wrnodev" in leak.files()["deck.sp"] and "\nop\n" not in leak.files()["deck.sp"]
