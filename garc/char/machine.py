# ============================================================================
# machine.py : flip-flop and clock-gate states, moves and paths
# ============================================================================

import collections

from garc.char import CharError, function


class Machine:
    """The states of a flip-flop or clock-gate cell as its char.toml states them, one input move at a time.

    A state is (vector, level): the input levels as a tuple in the cell's input order, and the stored level.
    A clock gate's latch takes the enable while the clock is low, so its next_state is the enable and it has
    no clear."""

    def __init__(self, cell):
        if cell.flop is None and cell.gate is None:
            raise CharError(f"{cell.name} has no [ff] or [icg] in char.toml")
        self.cell, self.flop, self.gate, self.inputs = cell, cell.flop, cell.gate, list(cell.inputs)
        self.storage = cell.flop or cell.gate
        self.clock = self.storage.clock
        if self.gate:
            self.next_state, self.clear = ("var", self.gate.enable), ("const", 0)
        else:
            self.next_state = function.parse(cell.flop.next_state)
            self.clear = function.parse(cell.flop.clear)
        self.outputs = cell.trees()

    def values(self, vector, level):
        return {**dict(zip(self.inputs, vector)), **self.storage.levels(level)}

    def cleared(self, vector):
        return function.evaluate(self.clear, dict(zip(self.inputs, vector))) == 1

    def move(self, state, pin):
        """The state after one pin turns over."""
        vector, level = state
        at = self.inputs.index(pin)
        after = vector[:at] + (1 - vector[at],) + vector[at + 1:]
        if self.cleared(after):
            return after, 0
        if self.gate:
            if after[self.inputs.index(self.clock)] == 0:
                level = function.evaluate(self.next_state, self.values(after, level))
        elif pin == self.clock and after[at] == 1:
            level = function.evaluate(self.next_state, self.values(after, level))
        return after, level

    def moves(self, state, pins):
        for pin in pins:
            state = self.move(state, pin)
        return state

    def shown(self, state):
        return {name: function.evaluate(tree, self.values(*state)) for name, tree in self.outputs.items()}

    def starts(self):
        """States that power-up settles in, in binary order: every vector that holds the clear active, or for a
        clock gate every vector that holds its latch open."""
        if self.gate:
            return [(tuple(vector.values()), function.evaluate(self.next_state, vector))
                    for vector in function.states(self.inputs) if vector[self.clock] == 0]
        found = [(tuple(vector.values()), 0) for vector in function.states(self.inputs) if self.cleared(tuple(vector.values()))]
        if not found:
            raise CharError(f"{self.cell.name}: no input vector holds the clear active, so no state is known at power-up")
        return found

    def walks(self, history=None):
        """{(state, tag): shortest path of vectors from power-up}, the tag following history(state, pin, after,
        tag) from None at power-up, or None throughout where no history is given."""
        paths = {(start, None): [start[0]] for start in self.starts()}
        queue = collections.deque(paths)
        while queue:
            state, tag = queue.popleft()
            for pin in self.inputs:
                after = self.move(state, pin)
                node = (after, history(state, pin, after, tag) if history else None)
                if node not in paths:
                    paths[node] = paths[(state, tag)] + [after[0]]
                    queue.append(node)
        return paths

    def reachable(self):
        """Every state, with its shortest path of vectors from power-up."""
        return {state: path for (state, _), path in self.walks().items()}

    def written(self, state, pin, after, history):
        """How the stored level was last written after one move: by a clock edge that turned it over ("clock"),
        by the clear asserted after such an edge ("clear"), or otherwise (None)."""
        was, now = self.cleared(state[0]), self.cleared(after[0])
        if now and not was:
            return "clear" if history == "clock" else None
        if was and not now:
            return None
        if pin == self.clock and after[0][self.inputs.index(pin)] == 1 and not now:
            return "clock" if after[1] != state[1] else None
        return history

    def counting(self):
        """{state: shortest path} of every state that a counting flip-flop reaches by another path than the
        shortest one from power-up.

        On such a path the last clock edge turned the stored level over, and the clear was asserted after it
        only where the state holds it. A clock gate has none, since its latch follows the enable whenever the
        clock is low."""
        if self.gate:
            return {}
        shortest = self.reachable()
        found = {}
        for (state, history), path in self.walks(self.written).items():
            wanted = "clear" if self.cleared(state[0]) else "clock"
            if history == wanted and self.follow(shortest[state])[1] != wanted:
                found[state] = path
        return found

    def follow(self, path):
        """(state, how the level was last written, as written() tells) at the end of a path of vectors from
        power-up."""
        found = [start for start in self.starts() if start[0] == tuple(path[0])]
        if len(found) != 1:
            raise CharError(f"{self.cell.name}: a path starts from no power-up state")
        state, history = found[0], None
        for vector in path[1:]:
            moved = [pin for pin, old, new in zip(self.inputs, state[0], vector) if old != new]
            if len(moved) != 1:
                raise CharError(f"{self.cell.name}: a path moves {len(moved)} inputs at once")
            after = self.move(state, moved[0])
            state, history = after, self.written(state, moved[0], after, history)
        return state, history

    def path(self, state):
        paths = self.reachable()
        if state not in paths:
            raise CharError(f"{self.cell.name}: state {self.name(state)} cannot be reached")
        return paths[state]

    def name(self, state):
        vector, level = state
        return "".join(f"{pin}{value}" for pin, value in zip(self.inputs, vector)) + f"{self.storage.state}{level}"

    def condition(self, state):
        """Liberty when string of a state, with the outputs standing in for the stored level."""
        vector, level = state
        terms = dict(zip(self.inputs, vector))
        terms.update(self.shown(state))
        return function.condition(terms)
