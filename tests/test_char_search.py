# ============================================================================
# test_char_search.py : bisection, races and replay of the constraint searches
# ============================================================================

import pytest

from garc.char import CharError, cell, machine, search, spice, stimulus
from garc.char.search import END_LEVEL, GLITCH, GUARD, LATE_LEVEL, START, STEPS

VDD  = 1.2
TT   = spice.Corner("tt", "tt", VDD, 25)
FLOP = cell.Flop("IQ", "IQN", "CK", "IQ ^ T", "!RST_N")


def toggle(tmp_path):
    netlist = tmp_path / "garc_x_1.spice"
    netlist.write_text(".subckt garc_x_1 CK T RST_N Q VDD VSS\n.ends\n")
    return cell.Cell("garc_x_1", ["CK", "T", "RST_N", "Q", "VDD", "VSS"], ["CK", "T", "RST_N"], ["Q"],
                     {"Q": "IQ"}, 56.2464, netlist, FLOP)


@pytest.fixture
def model(tmp_path):
    return machine.Machine(toggle(tmp_path))


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

class Counted:
    """A pass-fail trial that passes from a threshold on and counts its calls."""

    def __init__(self, threshold):
        self.threshold, self.gaps = threshold, []

    def __call__(self, gap):
        self.gaps.append(gap)
        return gap >= self.threshold


@pytest.mark.parametrize("threshold", [-0.4321, -0.01, 0.0, 0.123, 0.49])
def test_bisection_brackets_the_threshold(threshold):
    trial = Counted(threshold)
    low, high = search.bisect(-0.5, 0.5, STEPS, trial)
    assert low < threshold <= high
    assert high - low == pytest.approx(1.0 / 2 ** STEPS)
    assert len(trial.gaps) == STEPS


@pytest.mark.parametrize("steps", [2, 3, 10])
def test_bisection_stops_at_its_step_count(steps):
    trial = Counted(0.3)
    low, high = search.bisect(0.0, 1.0, steps, trial)
    assert len(trial.gaps) == steps
    assert high - low == pytest.approx(2.0 ** -steps)


def test_bisection_resolution_just_inside():
    trial = Counted(0.25 + 1e-9)
    low, high = search.bisect(0.0, 1.0, 2, trial)
    assert (low, high) == (0.25, 0.5)


def test_high_end_tried_only_when_no_step_passes():
    trial = Counted(0.999)
    assert search.bisect(0.0, 1.0, 4, trial) == (0.9375, 1.0)
    assert trial.gaps[-1] == 1.0 and len(trial.gaps) == 5


def test_low_end_tried_only_when_no_step_fails():
    trial = Counted(0.001)
    assert search.bisect(0.0, 1.0, 4, trial) == (0.0, 0.0625)
    assert trial.gaps[-1] == 0.0 and len(trial.gaps) == 5


@pytest.mark.parametrize("threshold, message", [
    pytest.param(1.5,  "high end 1 of the bracket fails too",  id="above-bracket"),
    pytest.param(-0.5, "low end 0 of the bracket passes too",  id="below-bracket"),
])
def test_bracket_without_crossing_fails(threshold, message):
    with pytest.raises(CharError, match=message):
        search.bisect(0.0, 1.0, STEPS, Counted(threshold))


@pytest.mark.parametrize("low, high, steps", [(1.0, 1.0, 4), (1.0, 0.0, 4), (0.0, 1.0, 0)])
def test_bisection_refuses_an_empty_bracket(low, high, steps):
    with pytest.raises(CharError, match="needs low < high"):
        search.bisect(low, high, steps, Counted(0.5))


# ----------------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.174, 0.125), (0.125, 0.174)], ids=["worse-first", "worse-second"])
def test_worst_state_is_the_longer_constraint(values):
    assert search.worst(list(values)) == 0.174


@pytest.mark.parametrize("values", [(-0.0996, -0.1493), (-0.1493, -0.0996)], ids=["worse-first", "worse-second"])
def test_worst_of_negative_constraints(values):
    assert search.worst(list(values)) == -0.0996


def test_worst_of_no_state():
    with pytest.raises(CharError, match="no state"):
        search.worst([])


# ----------------------------------------------------------------------------
# Races of the toggle flip-flop
# ----------------------------------------------------------------------------

def names(found):
    return [race.name for race in found]


def test_constraints_of_the_toggle(model):
    assert search.constraints(model) == [
        ("setup", "T", "CK", 1), ("setup", "T", "CK", 0), ("hold", "T", "CK", 1), ("hold", "T", "CK", 0),
        ("recovery", "RST_N", "CK", 1), ("removal", "RST_N", "CK", 1), ("pulse", "RST_N", "RST_N", 0),
        ("pulse", "CK", "CK", 1), ("pulse", "CK", "CK", 0)]


def counted(name):
    return [name, f"{name}_counted"]


@pytest.mark.parametrize("constraint, starts, switching", [
    pytest.param(("setup", "T", "CK", 1),  [*counted("CK0T0RST_N1IQ0"), "CK0T0RST_N1IQ1"], True,  id="setup-rise"),
    pytest.param(("setup", "T", "CK", 0),  [*counted("CK0T1RST_N1IQ0"), "CK0T1RST_N1IQ1"], False, id="setup-fall"),
    pytest.param(("hold", "T", "CK", 1),   [*counted("CK0T0RST_N1IQ0"), "CK0T0RST_N1IQ1"], False, id="hold-rise"),
    pytest.param(("hold", "T", "CK", 0),   [*counted("CK0T1RST_N1IQ0"), "CK0T1RST_N1IQ1"], True,  id="hold-fall"),
    pytest.param(("recovery", "RST_N", "CK", 1), counted("CK0T1RST_N0IQ0"), True,                id="recovery"),
    pytest.param(("removal", "RST_N", "CK", 1),  counted("CK0T1RST_N0IQ0"), False,               id="removal"),
    pytest.param(("pulse", "CK", "CK", 1), [*counted("CK0T1RST_N1IQ0"), "CK0T1RST_N1IQ1"], True,  id="clock-high"),
    pytest.param(("pulse", "CK", "CK", 0), [*counted("CK1T1RST_N1IQ0"), "CK1T1RST_N1IQ1"], True,  id="clock-low"),
    pytest.param(("pulse", "RST_N", "RST_N", 0),
                 ["CK0T0RST_N1IQ1", "CK0T1RST_N1IQ1", "CK1T0RST_N1IQ1", "CK1T1RST_N1IQ1"], True, id="clear-low"),
])
def test_races(model, constraint, starts, switching):
    found = search.races(model, *constraint)
    assert names(found) == starts
    assert {race.switching for race in found} == {switching}


@pytest.mark.parametrize("constraint, changes_at, following", [
    pytest.param(("setup", "T", "CK", 1), 1, 0, id="setup-at-clock"),
    pytest.param(("hold", "T", "CK", 0),  0, 0, id="hold-at-clock"),
    pytest.param(("pulse", "CK", "CK", 0), 1, 1, id="low-pulse-at-its-end"),
    pytest.param(("pulse", "RST_N", "RST_N", 0), 0, 0, id="clear-at-its-start"),
])
def test_output_follows_the_right_edge(model, constraint, changes_at, following):
    race = search.races(model, *constraint)[0]
    assert race.changes_at == changes_at
    assert search.Search(race, (0, 0), VDD).following() == following


def test_counted_race_walks_the_counting_path(model):
    reset, count, _ = search.races(model, "pulse", "CK", "CK", 0)
    assert reset.start == count.start and not reset.counted and count.counted
    assert reset.path() == model.path(reset.start)
    assert count.path() == model.counting()[count.start]
    assert model.follow(count.path())[1] == "clock"


def test_walk_of_a_path_that_leads_elsewhere(model):
    reset, count, _ = search.races(model, "pulse", "CK", "CK", 0)
    other = search.races(model, "pulse", "CK", "CK", 1)[1]
    with pytest.raises(CharError, match="does not lead to state CK1T1RST_N1IQ0"):
        stimulus.store(model, count.start, "state0", VDD, other.path())
    assert stimulus.store(model, count.start, "state0", VDD, count.path(), 0.1)[-3] == "tran 0.1n 6n 0 0.1n"


def test_race_without_a_deciding_state(model):
    with pytest.raises(CharError, match="no state in which the setup of RST_N"):
        search.races(model, "setup", "RST_N", "CK", 0)


def test_race_of_unknown_kind(model):
    with pytest.raises(CharError, match="unknown constraint 'skew'"):
        search.Race(model, "skew", "T", "CK", 1, ((0, 0, 1), 0))


def test_release_edge_of_the_clear(model):
    assert search.release(model, "RST_N") == 1


def test_search_grid(model):
    found = search.searches(model, "setup", "T", "CK", 1, VDD)
    assert len(found) == 27
    assert [search.point for search in found[:3]] == [(0, 0), (0, 1), (0, 2)]
    pulses = search.searches(model, "pulse", "CK", "CK", 1, VDD)
    assert [found.point for found in pulses] == [(0, 0), (0, 1), (0, 2)] * 3


def test_bracket_and_resolution(model):
    race = search.races(model, "setup", "T", "CK", 1)[0]
    sharp, slow = search.Search(race, (0, 0), VDD), search.Search(race, (2, 2), VDD)
    assert sharp.low == pytest.approx(-sharp.high)
    assert sharp.resolution == pytest.approx((2 * 0.0186 / 0.6 + 2 * search.SPAN) / 2 ** STEPS)
    assert slow.resolution > sharp.resolution
    assert sharp.centre - 0.0186 / 0.6 / 2 - sharp.far >= search.LEAD - 1e-12


# ----------------------------------------------------------------------------
# Pass criterion
# ----------------------------------------------------------------------------

def switching_search(model):
    return search.Search(search.races(model, "setup", "T", "CK", 1)[0], (0, 0), VDD)


def standing_search(model):
    return search.Search(search.races(model, "hold", "T", "CK", 1)[0], (0, 0), VDD)


@pytest.mark.parametrize("middle, end, passed", [
    pytest.param(LATE_LEVEL + 2 * GUARD, END_LEVEL + 2 * GUARD, True,  id="just-inside"),
    pytest.param(LATE_LEVEL - 2 * GUARD, 1.0,                   False, id="late-just-past"),
    pytest.param(1.0,                    END_LEVEL - 2 * GUARD, False, id="end-just-past"),
])
def test_switching_verdict(model, middle, end, passed):
    assert switching_search(model).verdict({"qmid": middle * VDD, "qend": end * VDD}) == (passed, True)


@pytest.mark.parametrize("middle, end, passed", [
    pytest.param(GLITCH - 2 * GUARD, 0.0,                True,  id="just-inside"),
    pytest.param(GLITCH + 2 * GUARD, 0.0,                False, id="glitch-just-past"),
    pytest.param(0.0,                GLITCH + 2 * GUARD, False, id="end-just-past"),
])
def test_standing_verdict(model, middle, end, passed):
    assert standing_search(model).verdict({"qmid": middle * VDD, "qend": end * VDD}) == (passed, True)


def test_verdict_inside_the_guard(model):
    passed, clear = switching_search(model).verdict({"qmid": (LATE_LEVEL + GUARD / 2) * VDD, "qend": VDD})
    assert passed and not clear


def test_verdict_of_a_falling_output(model):
    falling = search.Search(search.races(model, "setup", "T", "CK", 1)[2], (0, 0), VDD)
    assert falling.race.before == 1
    assert falling.verdict({"qmid": 0.4 * VDD, "qend": 0.05 * VDD}) == (True, True)
    assert falling.verdict({"qmid": 0.6 * VDD, "qend": 0.05 * VDD}) == (False, True)


# ----------------------------------------------------------------------------
# Replay of printed trials
# ----------------------------------------------------------------------------

DELAY = 0.2     # ns at the far gap


def printed(found, threshold, changes=None):
    """Marker lines that ngspice would print for a trial that passes from a gap of threshold ns on."""
    lines = []
    for one in found:
        def line(label, gap, passed):
            def level(share):
                return (one.race.before + (1 - 2 * one.race.before) * share) * VDD

            middle, end = (1.0, 1.0) if passed else (0.0, 0.0)
            if not one.race.switching:
                middle, end = (0.0, 0.0) if passed else (0.3, 0.9)
            fields = {"gap": f"{gap * 1e-9:.6g}", "qstart": f"{level(0.0):g}",
                      "qmid": f"{level(middle):.6g}", "qend": f"{level(end):.6g}",
                      "dref": f"{DELAY * 1e-9 if one.race.switching else 0:g}", "pass": str(int(passed))}
            fields.update((changes or {}).get(f"{one.key}:{label}", {}))
            lines.append(f"{spice.MARK} {one.key}:{label} " + " ".join(f"{name}={value}" for name, value in fields.items()
                                                                        if value is not None))

        if one.race.switching:
            line("far", one.far, True)
        steps = iter(range(STEPS))

        def trial(gap):
            step = next(steps, None)
            label = f"step{step}" if step is not None else ("high" if gap == one.high else "low")
            line(label, gap, gap >= threshold)
            return gap >= threshold

        try:
            search.bisect(one.low, one.high, STEPS, trial)
        except CharError:
            pass
    return "\n".join(lines) + "\n"


class Run:
    """The part of a SearchRun that the reader needs."""

    name = "setup-T-rise"

    def __init__(self, model, constraint=("setup", "T", "CK", 1)):
        self.searches = search.searches(model, *constraint, VDD)


@pytest.mark.parametrize("constraint", [("setup", "T", "CK", 1), ("hold", "T", "CK", 1)], ids=["switching", "standing"])
def test_replay_finds_each_threshold(model, constraint):
    run = Run(model, constraint)
    found = search.read(run, printed(run.searches, 0.0777), "log")
    assert len(found) == 27
    for one in run.searches:
        low, high = found[(one.race.origin, one.point)]
        assert low < 0.0777 <= high and high - low == pytest.approx(one.resolution)


def test_replay_of_a_threshold_past_the_bracket(model):
    run = Run(model)
    with pytest.raises(CharError, match="high end .* fails too"):
        search.read(run, printed(run.searches, 99.0), "log")


def test_replay_of_a_threshold_below_the_bracket(model):
    run = Run(model)
    with pytest.raises(CharError, match="low end .* passes too"):
        search.read(run, printed(run.searches, -99.0), "log")


def first_key(model, label="step2"):
    return f"{Run(model).searches[0].key}:{label}"


@pytest.mark.parametrize("label, field, value, message", [
    pytest.param("step1", "pass",   "0",      "ngspice decided fail, the criterion pass", id="verdict-differs"),
    pytest.param("step0", "pass",   "1",      "ngspice decided pass, the criterion fail", id="verdict-differs-other-way"),
    pytest.param("step0", "pass",   "0.5",    "printed pass=0.5",                         id="verdict-not-boolean"),
    pytest.param("step0", "gap",    "1e-9",   "ran at 1 ns, where the bisection takes",  id="gap-differs"),
    pytest.param("step0", "qstart", f"{(START + 0.01) * VDD:g}", "not in state",           id="start-just-past"),
    pytest.param("step0", "qmid",   "abc",    "qmid of point .* is not a number",         id="garbled-value"),
    pytest.param("step0", "qend",   None,     "lacks qend",                               id="missing-measurement"),
])
def test_replay_refused(model, label, field, value, message):
    run = Run(model)
    key = first_key(model, label)
    with pytest.raises(CharError, match=message):
        search.read(run, printed(run.searches, 0.0777, {key: {field: value}}), "log")


def test_replay_start_just_inside(model):
    run = Run(model)
    key = first_key(model, "step0")
    found = search.read(run, printed(run.searches, 0.0777, {key: {"qstart": f"{(START - 0.01) * VDD:g}"}}), "log")
    assert len(found) == 27


def test_replay_of_a_missing_trial(model):
    run = Run(model)
    text = "\n".join(line for line in printed(run.searches, 0.0777).splitlines() if f"{first_key(model)} " not in line)
    with pytest.raises(CharError, match=f"trial {first_key(model)} is missing"):
        search.read(run, text, "log")


def test_replay_of_a_stray_trial(model):
    run = Run(model)
    text = printed(run.searches, 0.0777) + f"{spice.MARK} {run.searches[0].key}:low gap=0 qstart=0 qmid=0 qend=0 dref=0 pass=0\n"
    with pytest.raises(CharError, match="does not belong to the bisection"):
        search.read(run, text, "log")


def test_replay_of_a_trial_of_no_search(model):
    run = Run(model)
    text = printed(run.searches, 0.0777) + f"{spice.MARK} CK9@00:step0 gap=0 qstart=0 qmid=0 qend=0 dref=0 pass=0\n"
    with pytest.raises(CharError, match="belongs to no search"):
        search.read(run, text, "log")


def test_replay_of_garbage(model):
    with pytest.raises(CharError, match="is missing"):
        search.read(Run(model), "%%% garbage %%%\nno values here\n", "log")


def test_far_gap_must_pass(model):
    run = Run(model)
    key = first_key(model, "far")
    with pytest.raises(CharError, match="fails at the far gap"):
        search.read(run, printed(run.searches, 0.0777, {key: {"pass": "0", "qmid": "0"}}), "log")


@pytest.mark.parametrize("delay, message", [
    pytest.param("0",     "output delay at the far gap is 0", id="no-delay"),
    pytest.param("-1e-11", "output delay at the far gap is -0.01", id="negative-delay"),
])
def test_far_delay_must_be_positive(model, delay, message):
    run = Run(model)
    key = first_key(model, "far")
    with pytest.raises(CharError, match=message):
        search.read(run, printed(run.searches, 0.0777, {key: {"dref": delay}}), "log")


def test_window_just_long_enough(model):
    run = Run(model)
    one = run.searches[0]
    room = (one.end - search.WATCH - one.centre - one.offsets(one.far)[1][0]) / (1 + search.PUSH_OUT)
    inside = printed(run.searches, 0.0777, {f"{one.key}:far": {"dref": f"{(room - 1e-3) * 1e-9:.9g}"}})
    past = printed(run.searches, 0.0777, {f"{one.key}:far": {"dref": f"{(room + 1e-3) * 1e-9:.9g}"}})
    assert search.read(run, inside, "log")
    with pytest.raises(CharError, match="too late for the window"):
        search.read(run, past, "log")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_stores_each_start_once(model, tmp_path, monkeypatch):
    root = tmp_path / "nokit"
    (root / spice.MODELS).parent.mkdir(parents=True)
    (root / spice.MODELS).write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    run = search.SearchRun(toggle(tmp_path), TT, ("setup", "T", "CK", 1))
    files = run.files()
    deck = files["deck.sp"]
    assert sorted(files) == ["deck.sp", "state0.sp", "state1.sp", "state2.sp"]
    assert deck.count("wrnodev") == 3 and deck.count("source state") == 3
    assert deck.count("while step < 7") == 27
    assert '.include "state1.ic"' in files["state1.sp"]
    assert deck.count(f"tran {stimulus.SEARCH_STEP:g}n ") == 3 + 27 * 4 and "tran 0.5n" not in deck
    assert "* path to CK0T0RST_N1IQ0\n" in deck and deck.count("* path to CK0T0RST_N1IQ0\n") == 2


@pytest.mark.parametrize("share, accepted", [(LATE_LEVEL + GUARD / 2, True), (LATE_LEVEL + 2 * GUARD, False)],
                         ids=["inside-guard-ngspice-stands", "just-past-guard-refused"])
def test_guard_around_a_threshold(model, share, accepted):
    run = Run(model)
    key = first_key(model, "step1")
    text = printed(run.searches, 0.3, {key: {"qmid": f"{share * VDD:.9g}", "qend": f"{VDD:g}"}})
    if accepted:
        assert search.read(run, text, "log")[(run.searches[0].race.origin, (0, 0))][1] >= 0.3
    else:
        with pytest.raises(CharError, match="ngspice decided fail, the criterion pass"):
            search.read(run, text, "log")


@pytest.mark.parametrize("share, accepted", [(0.5e-5, True), (2e-5, False)], ids=["just-inside", "just-past"])
def test_gap_tolerance(model, share, accepted):
    run = Run(model)
    one = run.searches[0]
    gap = (one.low + one.high) / 2 + share * (one.far - one.low)
    text = printed(run.searches, 0.0777, {f"{one.key}:step0": {"gap": f"{gap * 1e-9:.12g}"}})
    if accepted:
        assert search.read(run, text, "log")
    else:
        with pytest.raises(CharError, match="where the bisection takes"):
            search.read(run, text, "log")


# ----------------------------------------------------------------------------
# Output at the deadline in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [(LATE_LEVEL - 0.05, 0), (LATE_LEVEL + 0.05, 1)],
                         ids=["just-short-at-the-deadline", "just-past-at-the-deadline"])
def test_late_output_is_read_at_its_deadline(model, tmp_path, share, passed):
    """Q rises straight through its deadline, from share of VDD there to VDD 0.4 ns later. With a largest time
    step of 0.5 ns ngspice may place no point between, and the trial must still read the level at the deadline."""
    one = search.Search(search.races(model, "setup", "T", "CK", 1)[0], (0, 0), VDD, step=0.5)
    gap, delay = 0.05, 0.3
    due = one.deadline(gap, delay) * 1e-9
    rise = 0.4e-9
    points = f"0 0 {due - share * rise / (1 - share):.6e} 0 {due + rise:.6e} {VDD:g}"
    deck = "\n".join(["* late output at its deadline",
                      f"vck ck 0 pwl(0 0 1 0)", "vt t 0 pwl(0 0 1 0)", f"vrst_n rst_n 0 pwl(0 {VDD:g} 1 {VDD:g})",
                      f"vq q 0 pwl({points})", "rq q 0 1k",
                      ".control", f"let gap = {gap * 1e-9:.9e}", f"let dref = {delay * 1e-9:.9e}",
                      *search._trial(one, "late"), "quit", ".endc", ".end", ""])
    found = spice.blocks(spice.run(tmp_path / "run", deck), search.VALUES)[f"{one.key}:late"]
    assert found["qmid"] == pytest.approx(share * VDD, abs=1e-3)
    assert found["pass"] == passed
