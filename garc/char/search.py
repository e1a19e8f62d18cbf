# ============================================================================
# search.py : setup, hold, recovery, removal and pulse width by bisection
# ============================================================================

import itertools

from garc.char import CharError, function, machine, spice, stimulus
from garc.char.arcs import SLEWS, ramp
from garc.char.stimulus import LEAD, seconds

CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[3], SLEWS[6])     # ns, both axes of every constraint table

STEPS       = 7         # halvings of every bracket
SPAN        = 0.5       # ns, bracket reach past the half ramps of the two edges
PULSE_LEAST = 0.001     # ns, low end of a pulse-width bracket
SETTLE      = 1.5       # ns after the last edge of a race
WATCH       = 0.2       # ns from the deadline of a switching output to the end, at least

# Pass criterion in shares of the output swing
PUSH_OUT   = 0.10       # the output delay may exceed its value at the far gap by this share
LATE_LEVEL = 0.5        # a switching output stays past this share from its deadline to the end
END_LEVEL  = 0.9        # and ends past this share
GLITCH     = 0.1        # a standing output moves by this share at most
START      = 0.1        # the output starts within this share of its level
GUARD      = 1e-4       # within this share of a threshold, ngspice's own verdict stands

KINDS  = ("setup", "hold", "recovery", "removal", "pulse")
VALUES = ("gap", "qstart", "qmid", "qend", "dref", "pass")

# The constrained pin moves first in setup, recovery and a pulse, the related pin in hold and removal.
LEADS = {"setup": True, "recovery": True, "pulse": True, "hold": False, "removal": False}


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(low, high, steps, passes):
    """Bracket (low, high) of the least passing value after a fixed number of halvings.

    An end of the first bracket is tried only when no step fell on its side, so a bracket that holds no
    crossing fails after one more trial."""
    if steps < 1 or not low < high:
        raise CharError(f"a bisection needs low < high and one step or more, not {low:g}, {high:g}, {steps}")
    passed = failed = False
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high, passed = middle, True
        else:
            low, failed = middle, True
    if not passed and not passes(high):
        raise CharError(f"the high end {high:.6g} of the bracket fails too, so the bracket holds no crossing")
    if not failed and passes(low):
        raise CharError(f"the low end {low:.6g} of the bracket passes too, so the bracket holds no crossing")
    return low, high


def worst(values):
    """The worse of several states' constraints at one grid point: the longest."""
    if not values:
        raise CharError("no state to take the worst of")
    return max(values)


# ----------------------------------------------------------------------------
# Races
# ----------------------------------------------------------------------------

class Race:
    """Two edges from one start state whose order decides the output, with the outcome of the right order.

    The start state is reached by the shortest path from power-up, or with counted set by the path of a
    counting flip-flop (Machine.counting)."""

    def __init__(self, model, kind, pin, related, edge, start, counted=False):
        if kind not in KINDS:
            raise CharError(f"unknown constraint {kind!r}")
        self.model, self.kind, self.pin, self.related, self.edge, self.start = model, kind, pin, related, edge, start
        self.counted = counted
        self.order = [pin, related] if LEADS[kind] else [related, pin]
        states = [start, model.move(start, self.order[0])]
        states.append(model.move(states[1], self.order[1]))
        self.output = model.cell.outputs[0]
        levels = [model.shown(state)[self.output] for state in states]
        self.before, self.after = levels[0], levels[2]
        self.pulsing = False
        if levels[0] != levels[2]:
            self.switching, self.changes_at = True, 0 if levels[1] != levels[0] else 1
        elif levels[1] == levels[0]:
            self.switching, self.changes_at = False, None
        elif kind == "pulse":
            self.switching, self.changes_at, self.pulsing = False, None, True
        else:
            raise CharError(f"{model.cell.name}: the {kind} of {pin} from {model.name(start)} pulses {self.output}, "
                            "which no criterion here judges")

    @property
    def name(self):
        return self.model.name(self.start) + ("_counted" if self.counted else "")

    @property
    def origin(self):
        return self.start, self.counted

    def path(self):
        return self.model.counting()[self.start] if self.counted else self.model.path(self.start)


def races(model, kind, pin, related, edge):
    """Every start state in which the order of the two edges decides the outputs, once from the shortest path
    and once more where a counting flip-flop reaches it by another path.

    A pulse decides where it leaves the outputs changed. Where no pulse of the pin does, as with the clock of a
    clock gate held open, the pulse decides where the outputs pass it on."""
    found, passed = [], []
    for state in sorted(model.reachable()):
        vector = dict(zip(model.inputs, state[0]))
        if vector[pin] != 1 - edge:
            continue
        if kind == "pulse":
            decides = model.shown(model.moves(state, [pin, pin])) != model.shown(state)
            if not decides and model.shown(model.move(state, pin)) != model.shown(state):
                passed.append(Race(model, kind, pin, related, edge, state))
        else:
            decides = vector[related] == 0 and \
                model.shown(model.moves(state, [pin, related])) != model.shown(model.moves(state, [related, pin]))
        if decides:
            found.append(Race(model, kind, pin, related, edge, state))
    found = found or passed
    if not found:
        raise CharError(f"{model.cell.name}: no state in which the {kind} of {pin} against {related} decides an output")
    counting = model.counting()
    return [each for race in found for each in
            [race] + ([Race(model, kind, pin, related, edge, race.start, True)] if race.start in counting else [])]


def release(model, pin):
    """The edge of a clear pin that lets the flip-flop go."""
    edges = set()
    for state in model.reachable():
        if model.cleared(state[0]) and not model.cleared(model.move(state, pin)[0]):
            edges.add(1 - dict(zip(model.inputs, state[0]))[pin])
    if len(edges) != 1:
        raise CharError(f"{model.cell.name}: {pin} releases the clear on {len(edges)} edges, not one")
    return edges.pop()


def constraints(model):
    """(kind, pin, related, edge) of every constraint of a flip-flop, edge being the first move of pin."""
    clock = model.clock
    data = [pin for pin in model.inputs if pin in function.names(model.next_state)]
    clears = [pin for pin in model.inputs if pin in function.names(model.clear)]
    found = [(kind, pin, clock, edge) for kind in ("setup", "hold") for pin in data for edge in (1, 0)]
    for pin in clears:
        edge = release(model, pin)
        found += [("recovery", pin, clock, edge), ("removal", pin, clock, edge), ("pulse", pin, pin, 1 - edge)]
    return found + [("pulse", clock, clock, 1), ("pulse", clock, clock, 0)]


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

class Search:
    """One bisection: a race at one grid point (constrained slew, related slew), times in ns."""

    def __init__(self, race, point, vdd, step=None):
        self.race, self.point, self.vdd = race, point, vdd
        self.step = stimulus.SEARCH_STEP if step is None else step
        if race.kind == "pulse":
            self.slews = (CONSTRAINT_SLEWS[point[1]],) * 2
            self.low, self.high = PULSE_LEAST, ramp(self.slews[0]) + SPAN
        else:
            self.slews = (CONSTRAINT_SLEWS[point[0]], CONSTRAINT_SLEWS[point[1]])
            reach = (ramp(self.slews[0]) + ramp(self.slews[1])) / 2
            self.low, self.high = -reach - SPAN, reach + SPAN
        self.far = self.high + SPAN

        widest = self.far if race.switching else self.high
        ends = [edge for gap in (self.low, widest) for edge in self.offsets(gap)]
        self.centre = LEAD - min(time - width / 2 for time, width in ends)
        self.end = self.centre + max(time + width / 2 for time, width in ends) + SETTLE

    @property
    def key(self):
        return f"{self.race.name}@{self.point[0]}{self.point[1]}"

    @property
    def resolution(self):
        return (self.high - self.low) / 2 ** STEPS

    def offsets(self, gap):
        """(time, ramp) of the two edges in the race's order, against the related edge."""
        constrained, related = ramp(self.slews[0]), ramp(self.slews[1])
        if self.race.kind == "pulse":
            return [(0.0, constrained), (gap, constrained)]
        if LEADS[self.race.kind]:
            return [(-gap, constrained), (0.0, related)]
        return [(0.0, related), (gap, constrained)]

    def moving(self):
        """Coefficient of the gap in the time of the constrained pin's moving edge."""
        return -1 if self.race.kind != "pulse" and LEADS[self.race.kind] else 1

    def following(self):
        """Coefficient of the gap in the time of the edge after which the output switches."""
        at = self.race.changes_at
        return self.offsets(1.0)[at][0] - self.offsets(0.0)[at][0]

    def deadline(self, gap, delay):
        at = self.race.changes_at
        return self.centre + self.offsets(gap)[at][0] + (1 + PUSH_OUT) * delay

    def progress(self, volts):
        """Share of the way from the output's level before the race to the other rail."""
        start = self.race.before * self.vdd
        return (volts - start) / (self.vdd - 2 * start)

    def verdict(self, values):
        """(whether a trial passes, whether every level lies clear of its threshold)."""
        middle, end = self.progress(values["qmid"]), self.progress(values["qend"])
        if self.race.switching:
            checks = [(middle, LATE_LEVEL, True), (end, END_LEVEL, True)]
        elif self.race.pulsing:
            checks = [(middle, END_LEVEL, True), (end, GLITCH, False)]
        else:
            checks = [(middle, GLITCH, False), (end, GLITCH, False)]
        passed = all(share >= limit if above else share <= limit for share, limit, above in checks)
        clear = all(abs(share - limit) > GUARD for share, limit, _ in checks)
        return passed, clear


def searches(model, kind, pin, related, edge, vdd, step=None):
    grid = [(0, j) for j in range(len(CONSTRAINT_SLEWS))] if kind == "pulse" else \
        list(itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2))
    return [Search(race, point, vdd, step) for race in races(model, kind, pin, related, edge) for point in grid]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _trial(search, label, far=False):
    """Control lines of one trial at the gap held in the vector gap, in seconds."""
    race, vdd = search.race, search.vdd
    pin, out = race.pin.lower(), race.output.lower()
    width = ramp(search.slews[0]) * 1e-9
    level = race.start[0][race.model.inputs.index(race.pin)] * vdd
    other = vdd - level
    centre, end = search.centre * 1e-9, search.end * 1e-9

    # A pulse shorter than its ramps is cut to a trapezoid, as the two ramps add up.
    if race.kind == "pulse":
        lines = [f"let rise = (gap + {width:.9e} - abs(gap - {width:.9e})) / 2",
                 f"let tb = {centre - width / 2:.9e} + rise",
                 f"let tc = tb + abs(gap - {width:.9e}) + 1e-15",
                 "let td = tc + rise",
                 f"let top = {level:.6g} + {other - level:.6g} * rise / {width:.9e}",
                 f"alter @v{pin}[pwl] = [ 0 {level:.6g} {centre - width / 2:.9e} {level:.6g} "
                 f"$&tb $&top $&tc $&top $&td {level:.6g} ]"]
    else:
        lines = [f"let ta = {centre - width / 2:.9e} + {search.moving()} * gap",
                 f"let tb = ta + {width:.9e}",
                 f"alter @v{pin}[pwl] = [ 0 {level:.6g} $&ta {level:.6g} $&tb {other:.6g} ]"]

    lines += [f"tran {search.step:g}n {end + 2 * search.step * 1e-9:.9e} 0 {search.step:g}n",
              f"meas tran qstart find v({out}) at={seconds(LEAD / 2)}",
              f"meas tran qend find v({out}) at={end:.9e}"]
    before = race.before * vdd
    swing = vdd - 2 * before
    if race.switching:
        reference = f"{centre:.9e} + {search.following():g} * gap"
        if far:
            lines += [f"meas tran qcross when v({out})={0.5 * vdd:.6g} cross=last",
                      f"let dref = qcross - ({reference})"]
        # ngspice's min and max start at the first time point after from=, which can lie far past the
        # deadline, so the level at the deadline is read apart and the worse of the two is judged.
        worse = "lt" if swing > 0 else "gt"
        lines += [f"let deadline = {reference} + {1 + PUSH_OUT:g} * dref",
                  f"meas tran qdue find v({out}) at=$&deadline",
                  f"meas tran qpast {'min' if swing > 0 else 'max'} v({out}) from=$&deadline to={end:.9e}",
                  f"let qmid = qdue * (qdue {worse} qpast) + qpast * (1 - (qdue {worse} qpast))"]
        middle, final = (LATE_LEVEL, swing > 0), (END_LEVEL, swing > 0)
    else:
        lines.append(f"meas tran qmid {'max' if swing > 0 else 'min'} v({out}) from={seconds(LEAD / 2)} to={end:.9e}")
        middle = (END_LEVEL, swing > 0) if race.pulsing else (GLITCH, swing < 0)
        final = (GLITCH, swing < 0)
    compare = [f"{name} {'ge' if toward else 'le'} {before + share * swing:.6g}"
               for name, (share, toward) in (("qmid", middle), ("qend", final))]
    lines += [f"let pass = ({compare[0]}) and ({compare[1]})",
              f'echo "{spice.MARK} {search.key}:{label} gap=$&gap qstart=$&qstart qmid=$&qmid qend=$&qend '
              'dref=$&dref pass=$&pass"',
              "destroy all"]
    return lines


def search_lines(search):
    """The bisection of one search in the circuit of its start state, as the reader replays it."""
    lines = [f"* {search.race.kind} of {search.race.pin} from {search.race.name}, slews {search.slews[0]:g} "
             f"and {search.slews[1]:g} ns"]
    if search.race.kind != "pulse":
        related = search.race.related
        level = search.race.start[0][search.race.model.inputs.index(related)] * search.vdd
        points = [(0.0, level), *stimulus.edge(search.centre, search.slews[1], level, search.vdd - level)]
        lines.append(f"alter @v{related.lower()}[pwl] = [ {stimulus.pwl(points)} ]")
    lines += ["let dref = 0", "let passed = 0", "let failed = 0",
              f"let low = {search.low * 1e-9:.9e}", f"let high = {search.high * 1e-9:.9e}"]
    if search.race.switching:
        lines += [f"let gap = {search.far * 1e-9:.9e}", *_trial(search, "far", far=True)]
    lines += ["let step = 0", f"while step < {STEPS}", "let gap = (low + high) / 2", *_trial(search, "step$&step"),
              "if pass", "let high = gap", "let passed = 1", "else", "let low = gap", "let failed = 1", "end",
              "let step = step + 1", "end",
              "if passed eq 0", "let gap = high", *_trial(search, "high"), "end",
              "if failed eq 0", "let gap = low", *_trial(search, "low"), "end"]
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class SearchRun:
    """Every search of one constraint, in one ngspice process."""

    kind = "search"

    def __init__(self, cell, corner, constraint, step=None):
        self.cell, self.corner = cell, corner
        self.step = stimulus.SEARCH_STEP if step is None else step
        self.constraint, self.pin, self.related, self.edge = constraint
        self.model = machine.Machine(cell)
        self.searches = searches(self.model, *constraint, corner.vdd, step)
        self.starts = list(dict.fromkeys(search.race for search in self.searches))

    @property
    def name(self):
        return f"{self.constraint}-{self.pin}-{'rise' if self.edge else 'fall'}"

    def files(self):
        """Deck and the circuit of every start state, by file name."""
        cell, corner, model = self.cell, self.corner, self.model
        names = {race.origin: f"state{k}" for k, race in enumerate(self.starts)}
        lines = stimulus.circuit(cell, corner, f"{cell.name} {self.name} at {corner.name}", self.starts[0].start[0],
                                 options=stimulus.ACCURATE)
        lines += [".control"]
        lines += [f"let {name} = 0" for name in ("low", "high", "gap", "dref", "pass", "passed", "failed", "step",
                                                 "deadline", "ta", "tb", "tc", "td", "rise", "top", "qmid")]
        for race in self.starts:
            lines += stimulus.store(model, race.start, names[race.origin], corner.vdd, race.path(), self.step)
        for race in self.starts:
            lines.append(f"source {names[race.origin]}.sp")
            for search in self.searches:
                if search.race.origin == race.origin:
                    lines += search_lines(search)
        lines += ["quit", ".endc", ".end", ""]
        found = {"deck.sp": "\n".join(lines)}
        for race in self.starts:
            found[f"{names[race.origin]}.sp"] = stimulus.state_file(cell, corner, model, race.start,
                                                                     names[race.origin], stimulus.ACCURATE)
        return found

    def execute(self, folder):
        stimulus.netlist(self.cell, folder)
        files = self.files()
        deck = files.pop("deck.sp")
        return read(self, spice.run(folder, deck, files), folder / "ngspice.log")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def replay(search, found, log):
    """Bracket of one search, from the trials that ngspice printed, checked against the bisection here."""
    steps = iter(range(STEPS))
    used = []

    def trial(label, gap):
        key = f"{search.key}:{label}"
        if key not in found:
            raise CharError(f"trial {key} is missing")
        values = found[key]
        used.append(key)
        if abs(values["gap"] * 1e9 - gap) > 1e-5 * (search.far - search.low):
            raise CharError(f"trial {key} ran at {values['gap'] * 1e9:.6g} ns, where the bisection takes {gap:.6g} ns")
        if abs(search.progress(values["qstart"])) > START:
            raise CharError(f"trial {key} starts with {search.race.output} at {values['qstart']:.4g} V, "
                            f"not in state {search.race.name}")
        if values["pass"] not in (0.0, 1.0):
            raise CharError(f"trial {key} printed pass={values['pass']:g}")
        passed, clear = search.verdict(values)
        if clear and passed != bool(values["pass"]):
            raise CharError(f"trial {key}: ngspice decided {'pass' if values['pass'] else 'fail'}, "
                            f"the criterion {'pass' if passed else 'fail'}")
        return bool(values["pass"])

    def passes(gap):
        step = next(steps, None)
        if step is not None:
            return trial(f"step{step}", gap)
        return trial("high" if gap == search.high else "low", gap)

    try:
        delay = None
        if search.race.switching:
            if not trial("far", search.far):
                raise CharError(f"trial {search.key}:far fails at the far gap {search.far:.6g} ns")
            delay = found[f"{search.key}:far"]["dref"] * 1e9
            if not delay > 0:
                raise CharError(f"the output delay at the far gap is {delay:.6g} ns")
            if max(search.deadline(gap, delay) for gap in (search.low, search.far)) > search.end - WATCH:
                raise CharError(f"the output answers {delay:.6g} ns after its edge, too late for the window")
        low, high = bisect(search.low, search.high, STEPS, passes)
        extra = [key for key in found if key.startswith(f"{search.key}:") and key not in used]
        if extra:
            raise CharError(f"trial {extra[0]} does not belong to the bisection")
    except CharError as error:
        raise CharError(f"{log}: {search.key}: {error}") from None
    return low, high


def read(run, text, log):
    """{((start state, counted), grid point): (low, high)} of every search of a run, in ns."""
    found = spice.blocks(text, VALUES, log)
    known = {search.key for search in run.searches}
    strange = [key for key in found if key.partition(":")[0] not in known]
    if strange:
        raise CharError(f"{log}: trial {strange[0]} belongs to no search of {run.name}")
    return {(search.race.origin, search.point): replay(search, found, log) for search in run.searches}
