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

    def reachable(self):
        """Every state, with its shortest path of vectors from power-up."""
        paths = {start: [start[0]] for start in self.starts()}
        queue = collections.deque(paths)
        while queue:
            state = queue.popleft()
            for pin in self.inputs:
                after = self.move(state, pin)
                if after not in paths:
                    paths[after] = paths[state] + [after[0]]
                    queue.append(after)
        return paths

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
